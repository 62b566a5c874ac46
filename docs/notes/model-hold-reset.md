# Model: the hold reset both capacitors and hid the pump during the band search

**Seen.** With vc_hold high the model set both of the filter's capacitors to cp_vchold_v at
every event and ignored the pump's current, so the band search counted at exactly the hold
level. The pump's hold (spice/pasco_cp.sp) is a divider behind switches, a source of 13.8 kohm
at tt (17.98 at ss_hot, 10.63 at ff_cold), and the PFD was reset by div_rstb, which the old
sequencer raises for the search: in the circuit the PFD runs during the search and the pump
pushes its current into the held node.

**Cause.** A hold modelled as an ideal source, and one reset for the PFD and the divider.

**Fix.** The hold is a source behind cp_hold_r_kohm, solved with R1, C1 and C2 (model/loop_filter.h);
the pump's current flows into the held node; the PFD follows the logic's own pfd_rstb (the
shared interface's new output), the counter div_rstb. With the RTL before pfd_rstb (the model
takes div_rstb for it) a cold start now shows what the old sequencer does (model runs
`pasco_model P benches/model_cold.txt mode=fractional m=M f=F t_end_us=25`, P the parameter
files of CI's bench model with this round's keys): over the band search vctrl moved by -14.0,
-20.3, -15.8 mV at 2.48 GHz and -17.8, -1.5, -10.9 mV at 3.5 GHz (tt, ss_hot, ff_cold), spanning
16 to 35 mV; with the PFD held in reset while vctrl is held (`pfd_rstb=unheld`, the interface's
levels) the change is 0.98, 4.72 and 0.06 mV, the hold still settling from its start (the old
LDO wait, 5 us, against a slow time constant of 1.0 to 1.46 us). The logic bench's checks of
the searched band and of vctrl in FAIL (within 1 mV of the hold at once) assume the old
ideal hold.

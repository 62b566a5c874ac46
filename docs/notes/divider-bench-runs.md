# Divider bench: four ways its runs failed while the phase mux was redone

1. A bench script edited while it ran. bash reads a script as it goes, so a run of
   `benches/divider.sh` that was simulating when the script was changed went on with the new
   text at its figures and stopped on a variable that the old part had not set
   ("x: unbound variable"). Fix: no edit to a bench while a run of it is under way; the
   waveforms were kept and measured afterwards.
2. signoff's limit for a bench. With the four cases run one at a time (DIVIDER_JOBS=1, to
   keep to two ngspice runs on the machine with two corners side by side) the bench ran past
   the 30 minutes that signoff gives a bench without a `minutes` key, and signoff stopped it in
   its third case. A case takes 11 to 16 minutes of one core. Fix: DIVIDER_JOBS defaults to
   the number of cases (every case at once, about 16 minutes); where fewer runs may go at once,
   DIVIDER_CASES takes a subset of the cases, two at a time.
3. The MASH case's alignment. The check that lines up the measured divisions with the
   reference MASH's sequence took a best offset below zero for "no offset found" and stopped
   the bench although every division matched (the measured sequence starts two places before
   the reference's). Fix: a flag of its own for "found".
4. The first divisions after the reset. At ss_hot the third fb period read 98.42 eighths of
   the window's VCO period against the 99 that the logic asked for: the ring is still settling
   then (the periods of ck grow by about 3 % over the first 20 ns). Fix: the comparison starts
   at the sixth fb period; every one from there matched at tt and ss_hot.

**Cost later (moved from benches/divider.sh's header).** A case, 114 to 135 simulated ns (the
release at 41 ns, then 21 divisions at the bound), took 18.4 to 22.5 wall minutes of one core at
tt on a busy machine, so four cases at once take about 22.5 minutes of four cores; two cases one
after the other did not fit the 34-minute time-out of that time.

**Moved from benches/divider.sh's header (the results on the phase mux of 373 devices, its
enable flops on r_(i+1)), as they stood:**

Results (transistors, the logic under d_cosim), tt only, each case a bench run of its own,
two at a time beside six to twelve other runs:
  DIVIDER_JOBS=1 DIVIDER_CASES=X signoff sim signoff/pasco.toml divider --corner tt, X = a, b, c, d
  release_ns = 41.0493 in every case (49 ps after the reference's edge 11); tvco_ps = 284.92
  (3.510 GHz, band 5 at 0.325 V)
  spacing_sys_rms_ps_a / _b = 0.0589 / 0.0768 (largest step 0.1184 / 0.1569)
  ratio_err_ppm_a / _b / _c / _d = 0.03051 / -0.06069 / -0.8234 / -1.378
  mash_mismatches_d = 0 (every fb period from the sixth; K_t over a span of 2)
  fb_spread_ps_a / _b / _c = 0.5592 / 0.5722 / 0.2876
  ck_min_high_ps / ck_min_low_ps 158.59 / 125.34 (a), 158.6 / 125.37 (b), 158.58 / 125.94 (c),
  158.59 / 125.39 (d): no glitch; clkout_rise_ps 17.955 to 17.96
  run_minutes 23.3 / 22.0 / 30.7 / 28.3 (a, b: with the d_cosim library built before the
  sequencer's last change, which is in its band search, unused here)
Not run on this netlist: ss_hot and ff_cold, and case d's failure check (added after these
runs). On the phase mux before its Gray-code compare this bench failed: at tt the first ck
edge on p4 after each step from 3 to 4 came 25 ps early (docs/notes/pmux-enable-decode-timing.md),
at ss_hot the mux lost whole ck pulses (mash_mismatches_d = 12; docs/notes/pmux-pointer-timing.md).

**Moved from spice/pasco_counter.sp's and spice/pasco_retime.sp's headers (the same text in both;
an earlier cut of the mux and the counter), as it stood:**

Measured with the divider bench, the ring at about 3.5 GHz (tt band 4 at 0.29 V, Tvco
  287.0 ps; ss_hot band 1 at 0.38 V, 283.9 ps), `signoff sim signoff/pasco.toml divider
  --corner tt` and `--corner ss_hot`, cases a and b (a: M 12, Fi 3; b: M 9, Fi 7):
  ratio_err_ppm_a / _b = -0.43 / -0.21 (tt), 2.91 / 3.03 (ss_hot); ck_min_high_ps /
  ck_min_low_ps = 145.3 / 132.8 (tt), 152.6 / 125.9 (ss_hot), no glitch; clkout_rise_ps =
  17.1 (tt), 28.9 (ss_hot), 20-80 % into 50 fF; vreg 0.551 V (tt), 0.545 V (ss_hot).
  Case d (M 12, F = 3 * 65536 + 23130, the MASH acting, `DIVIDER_CASES=d` in the same
  command): the divider follows the reference MASH's sequence
  (K_t = 98 to 100 at this x) in each of the 24 fb periods from the sixth after the reset,
  mash_mismatches_d = 0 at tt and ss_hot (at tt also from the third; at ss_hot the third, in
  the ring's settling, read 98.42 eighths of the window's Tvco against 99);
  ratio_err_ppm_d = -28.7 (tt), -40.0 (ss_hot) over 16 divisions, over which the spacing
  errors at the window's two ends do not cancel; ck_min_low_ps 132.8 (tt), 125.9 (ss_hot).
  That run stopped on a fault of the bench's own alignment check (a best offset below zero
  read as none), fixed since; its figures are the fixed figure code run on its waveforms.
  Cases a and b ran in one run of the bench at each corner (DIVIDER_JOBS=1), which signoff's
  30-minute limit for a bench stopped during case c: the figures of a and b are the bench's
  own figure code run on their waveforms afterwards, and no figure of case c (integer) is from
  this netlist. Case d ran in a run of its own. Not run: ff_cold, mismatch.

**The runs on the current mux, and their cost.** The runs in benches/divider.sh's header (development runs in a
copy of the project whose netlists' device lines are those of commit 7aa75f0 (its header comments
were edited after), `signoff sim signoff/pasco.toml divider --corner C`, one corner at a time, the four cases side by side, nothing else on the
machine; not kept) took 6.5 to 7.8 wall minutes a case at ss_hot, 7.1 to 8.6 at tt and 9.9 to
11.9 at ff_cold (its 2 ps step), the bench 7.8, 8.6 and 11.9 minutes.

**Moved from benches/divider.sh's header (the runs above on the current mux, on the earlier
ring).** The phase mux, counter, retime flop and output buffer of these runs are today's; the
ring, bias and LDO are those before commit 82e41b5 (band unit 31 fins, vreg from the earlier
beta-multiplier reference: docs/notes/ldo-header-history.md), and the bench's band and vctrl
points (tt band 5 at 0.325 V, ss_hot band 1 at 0.39 V, ff_cold band 10 at 0.37 V) put that ring
at about 3.5 GHz. As it stood:

```
Results (transistors, the logic under d_cosim; every case at once, one corner at a time;
development runs on the current netlists, named in docs/notes/divider-bench-runs.md):
  signoff sim signoff/pasco.toml divider --corner C, C = tt, ss_hot, ff_cold
  tt (band 5 at 0.325 V, tvco_ps 284.92): spacing_sys_rms_ps_a / _b = 0.0605 / 0.0665 (largest
    step 0.1019 / 0.1289); ratio_err_ppm_a / _b / _c / _d = 2.294 / 2.108 / -0.9039 / -0.7686;
    ck_min_high_ps / ck_min_low_ps 158.96 / 125.10; clkout_rise_ps 17.96
  ss_hot (band 1 at 0.39 V, 286.01): 0.0732 / 0.0705 (0.1474 / 0.1183); 1.24 / -0.4882 /
    -0.9791 / -2.091; 174.21 / 110.72; 27.23
  ff_cold (band 10 at 0.37 V, 285.43): 0.0596 / 0.0602 (0.0920 / 0.1247); -0.04788 / 0.6162 /
    -0.4674 / -1.665; 150.46 / 134.11; 12.24
  mash_mismatches_d = 0 and mash_k_span_d = 2 at every corner; release_ns 41.04 to 41.06.
  No mismatch drawn.
```

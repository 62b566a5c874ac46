# Charge pump: cascodes switched at their gates left a dead zone

**What failed.** A cut of the redesigned pump steered each side's current at the cascode: two
cascodes on the mirror's drain, one to out and one to the rail, their gates switched between the
cascode bias and the rail (vcp and vdd on the up side, vcn and vss on the down side) by inverters
whose low (high) rail was vcp (vcn); 29 FinFETs. Its static sweeps were good (window 0.123 to
0.494 V at ss_hot, 62 pA with both sides off), but in the pump bench's dynamic deck (tt, 2 ps)
the charge a cycle at 5 and 20 ps of phase error was that of less than 0.6 uA where the pump
gave 13 uA, and at 200 ps that of 5.6 and 10.4 uA: a dead zone wider than the PFD's 70 ps pulses.

**Cause.** The inverters' devices that reach the bias rail have only about 0.31 V of gate drive
(vdd - vcp, vcn - vss). Two-fin devices moved the 78-fin cascodes' gates by about 0.1 V in
55 ps (0.73 to 0.62 V on the up side), so the output cascode never turned on within a pulse.
The gates' charge also flowed into vcp through its 20 kohm filter and raised it by 8 to 11 mV.

**Fix.** The switches moved to the cascodes' drains and are driven rail to rail by the PFD's
own outputs: upb and dn on the output switches, up and dnb on the dump followers (the pump's
opening comment). Drivers fast enough at the cascodes' gates would have needed many times their
fins, and their inputs would then load the PFD's one- to four-fin output inverters.

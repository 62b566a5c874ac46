# Results: Power-up of the 20 mismatch seeds (`make mismatch-start`)

The README's row (section Results) gives the figure, its corners and its run, and this note what
it measures and the figures beside it, from the same runs.

**What is measured.** Power-up of the 20 mismatch seeds (`make mismatch-start`: bias, LDO, the
pump's hold and the loop filter, the ring at the sequencer's start band 0 with vctrl on the hold,
its phases loaded as in the mux; vdd ramped from 0, no initial condition on any node; every
FinFET's threshold drawn, benches/lib/mismatch.sh): the ring's start from en to its first full
swing on p0 (the ldo bench's definition), and vreg and vref over 235 to 250 ns.

**The figures (the ring of commit 82e41b5: latch and skew inverters, vreg = vref = 0.86 vdd).**
Every seed's ring started at both corners. ss_hot: 39.82 to 43.23 ns from en; vreg 0.523 to
0.610 V (mean 0.5753, sd 18.64 mV), vref mean 0.5720 V, sd 0.01 mV (the bias's resistor
divider); the ring at 4.24 to 4.81 GHz at the start band and the hold level; the bias's copied
current 11.32 uA mean, sd 9.2 %. ff_cold: 16.6 to 38.52 ns; vreg 0.573 to 0.662 V (mean 0.6233,
sd 19.01 mV), vref 0.6321 V, sd 0.01 mV; the ring at 7.95 to 9.21 GHz; the bias's current 9.38 uA
mean, sd 16.9 %. vreg a seed (seeds 1 to 20, V):
- ss_hot: 0.5716 0.5713 0.5231 0.5884 0.5791 0.5658 0.5689 0.5714 0.5847 0.5581 0.5769 0.5816
  0.5626 0.6097 0.5854 0.5936 0.5857 0.5489 0.5825 0.5962
- ff_cold: 0.6233 0.6162 0.5731 0.6377 0.6297 0.6138 0.6184 0.6219 0.6361 0.6092 0.6252 0.6164
  0.6132 0.6624 0.6133 0.6428 0.6366 0.5992 0.6303 0.6477

**Source and run.** Transistors; `make mismatch-start` on commit decedf8 (`signoff sim
signoff/pasco.toml mismatch_start --corner C`, C = ss_hot then ff_cold; eight seeds at a time
beside other runs: 61.8 and 63.8 wall minutes, 171.2 and 344.9 processor-minutes). The pump sits
in the deck as the hold only; its DAC's step was halved after this run (spice/pasco_cp.sp), which
leaves the hold and the bias's core as they were.

**Earlier ring (commit 2990ed1).** ss_hot: 48.4 to 82.4 ns; vreg 0.416 to 0.579 V (mean 0.538, sd
41.7 mV), vref sd 28.3 mV. ff_cold: 19.0 to 51.6 ns; vreg 0.364 to 0.624 V (mean 0.537, sd 69.6
mV), vref sd 62.1 mV. The six seeds lowest in vreg at ss_hot (3, 7, 12, 18, 2 and 19: 0.416 to
0.525 V) were the six whose band 0 could not reach 3.5 GHz there (the spacing bench).

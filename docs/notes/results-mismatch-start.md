# Results: Power-up of the 20 mismatch seeds (`make mismatch-start`)

CI here is the README's (section Results): `.ci/run` on a clean clone of commit 53b6b2c; the
README's row gives the figure, its corners and its run, and this note what it measures and the
figures beside it, from the same runs.

**What is measured.** Power-up of the 20 mismatch seeds (`make mismatch-start`: bias, LDO, the
pump's hold and the loop filter, the ring at the sequencer's start band 0 with vctrl on the hold,
its phases loaded as in the mux; vdd ramped from 0, no initial condition on any node; every
FinFET's threshold drawn, benches/lib/mismatch.sh): the ring's start from en to its first full
swing on p0 (the ldo bench's definition), and vreg and vref over 235 to 250 ns.

**The figures.** Every seed's ring started at both corners. ss_hot: 48.4 to 82.4 ns; vreg 0.416 to
0.579 V (mean 0.538, sd 41.7 mV), vref sd 28.3 mV. ff_cold: 19.0 to 51.6 ns; vreg 0.364 to 0.624 V
(mean 0.537, sd 69.6 mV), vref sd 62.1 mV. The six seeds lowest in vreg at ss_hot (3, 7, 12, 18, 2
and 19: 0.416 to 0.525 V) are the six whose band 0 cannot reach 3.5 GHz there (the spacing bench):
the bias's and the LDO's spread under mismatch sets them apart, not the ring's start.

**Source and run.** Transistors; `make mismatch-start` on commit 2990ed1 (`signoff sim
signoff/pasco.toml mismatch_start --corner C`, C = ss_hot then ff_cold; eight seeds at a time
beside the spacing-200 run: 11.0 and 44.5 wall minutes, 73.5 and 310.1 core-minutes as the seeds'
wall minutes, which that wait inflates).

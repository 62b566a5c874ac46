# Loop bench, the step's agreement: fb's edges looked for in a window shorter than fb's period

**What failed.** CI on a clean clone of commit a9f92ed: the bench `loop` at ff_cold ran its whole
735 ns (79.6 minutes of transient) and measured its lock (4.58 ppm), then stopped in the step's
agreement (benches/lib/preset_agreement.sh, step_agreement): "pasco_measure first: ... column
'v(fb)' ...: no edge in the window", so lock_corners and model_agreement had no value at ff_cold.

**Cause.** The function looked for the first fb edge after the tick's reference edge within 4 ns,
and for the one before it within 3.5 ns. fb's period is 4 ns only on average: each division is N
VCO periods give or take the MASH's eighths, so single fb periods run from about 3.85 to 4.2 ns,
and at ff_cold the edge after the tick fell more than 4 ns after it. The first cut of the
transistor series also started at the tick's edge at the PFD itself, so that the reference
period which that edge begins could fall outside the window by the interpolation of a crossing
(the series then started one period late).

**Fix.** The edge after the tick within 5 ns, the last one before it from the edges of the 9 ns
before it (pasco_measure freq's last_edge_s); the transistor series and the comparison from the
tick's edge at its source (TICKREF, a few tens of ps before the PFD's), as the preset start's
window runs from TPFD0.

**Checked.** The fixed function on CI's own waveforms of that run (a development recomputation,
not a bench run): ff_cold 8.21 % of the step (rms 4.06 %; fb edge 144, 20.4 ps before the tick's
edge), ss_hot 3.59 % (3.5889 % from the bench's first cut in CI), tt 3.80 % as in CI.

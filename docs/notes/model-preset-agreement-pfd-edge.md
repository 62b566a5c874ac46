# Preset agreement: the start phase error from the PFD's own reference input

**Seen.** benches/lib/preset_agreement.sh gave the model a start phase error of fb's first
edge after the release less TPFD0, the reference's edge at its source (loop_ref_edge, the start
of the source's 20 ps rise). The PFD sees the reference at the node ref, after 100 ohm and the
kit's BUFx4 (benches/lib/loop_deck.sh, logic_ref_lines), 21 to 26 ps later; the model's PFD
sees its reference's edges directly, so the model started from an error that the transistor
PFD never saw. A review's runs on an earlier ring gave, with the error taken at the PFD's
input, largest differences of 5.05 / 4.86 / 5.27 % at tt / ss_hot / ff_cold against 2.87 /
2.75 / 3.52 % with the source's edge.

**Change.** The script measures the PFD's reference edge in the loop deck's waveform (v(ref),
already saved: the PFD's ref input) with pasco_measure (the first rising crossing of vdd/2
within 1 ns of TPFD0, which must lie 0 to 100 ps after it), takes the start phase error as fb's
first edge less that edge, aligns the model's release on it (TPFD0's other role, the same
edge), and prints the delay as `preset_agreement_ref_delay_ps`. The window of compared cycles
stays [TPFD0, TPFD0 + AGREE_SPAN]; the transistor series' cycles were already the ones between
ref's own edges (refavg --ref v(ref)). benches/loop.sh's `phase_error_start_ns` and
`phase_error_fb4_ns` stay at the source's edges, as its presets' reference steps are set. The
bench model takes no start phase from a deck.

**Measured** (a short development run, not CI: the loop deck of benches/loop.sh at tt, stopped
at TPFD0 + 100 ns + 2 ns = 147 ns, AGREE_SPAN = 100 ns, 24 cycles compared; 17.3 wall minutes,
8.5 ns a minute, one thread on a loaded machine; the model on benches/model_params/tt.txt; the
script before and after on the same waveform):

| | start phase error (ns) | rms (%) | largest (%) | model peak / transistor peak (ppm) | mean difference (ppm) |
|---|---|---|---|---|---|
| source's edge (before) | -0.3451 | 1.727 | 3.060 | -18687 / -19073 | +274.8 |
| PFD's input (after) | -0.3683 | 1.133 | 2.379 | -19055 / -19073 | +51.3 |

The reference's delay to the PFD's input was 23.15 ps. The model's alignment on the PFD's edge
alone (start phase error from the source's edge) gave the figures before to the last digit: the
start phase error makes the whole difference. At tt on the current ring the PFD's error agrees
better, the other way round from the earlier ring's runs above; ss_hot and ff_cold and the full
150 ns window are measured by the bench loop in CI.

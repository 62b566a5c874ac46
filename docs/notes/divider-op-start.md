# Divider bench: no operating point with the divider's flops on the ring

What was seen: a deck with pasco_bias, pasco_ldo, pasco_vco and the four divider blocks
(pasco_pmux, pasco_counter, pasco_retime, pasco_outbuf) failed its operating point at tt
("Transient op failed, timestep too small" after gmin and source stepping), with singular
matrices reported at the internal nodes of the transmission gates. The same deck without the
divider blocks converged. A start with `uic` from all-zero nodes brought vreg up in the LDO
alone (0.55 V by 40 ns with a resistive load) but not with the ring on it: after 30 ns the ring
sat with p0 high and p4 low and did not oscillate, and vreg stayed near 0 with the divider on.

Cause: the divider's TSPC flops have nodes that are held by charge alone while their clock is
low (no DC path), and the transmission-gate muxes leave nodes between two off devices; with
the phases static at the operating point these nodes have no DC solution beyond gmin.

Fix: the bench runs in two decks. benches/divider_op.sp finds the operating point of the
supply chain and the ring alone (`gminsteps=0 noopiter`, source stepping, as in the ring and
LDO benches) and writes it with `wrnodev`; benches/divider.sh sets q0 high and q4 low in that
file and benches/divider_case.sp starts from it with `uic`, every divider node at 0 V. The ring
starts at once and the divider's flops settle within a few VCO periods.

The source stepping of the first deck reports "singular matrix" warnings at the inner nodes of
the ring's MOS capacitors on its way and then completes; spice_run (benches/lib/spice.sh) takes
that word for a fault, so benches/divider.sh checks this one run itself (exit status, no error
line, "stepping completed", the deck's final echo).

Still open: the ring bench (benches/ring_sweep.sp) finds its operating point with the phase
mux on the phases. A deck like it (ring, bias, LDO, pasco_pmux with sel = ld = 0 through kit
buffers, `gminsteps=0`, .ic q0/q4, `tran` without uic) failed at tt with "source stepping
failed ... Transient op failed, timestep too small"; the same with the default stepping, with
`rshunt=1e9`, and with a 1 Gohm resistor to vss on every local net of pasco_pmux (so it is not
the charge-held nodes alone; the flops' loops through a partly transparent TSPC at the static
phases' mid levels are the likely cause). The ring bench needs the start used here (operating
point without the mux, then uic), or the mux a DC-friendly form.

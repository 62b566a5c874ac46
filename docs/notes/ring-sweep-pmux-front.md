# Ring sweep: the phase mux's input side as the phases' load

**Why a stand-in.** The ring's sweeps (benches/ring_sweep.sp: the benches ring and vco and the
model bench's ring stage) load each phase with what it drives in pasco_pmux, not with the whole
mux: benches/lib/pmux_front.sp, each phase's level-restoring inverter r_k, its fan-out as one
inverter, the dummy of pasco_outbuf's first stage and the mux's wire loads.

**Measured** (moved here from the deck's header). With the whole pasco_pmux in the front's place
(and ck into a kit inverter) the ring at ss_hot, 125 C, bands 0 and 15 at 0.138 and 0.496 V, ran
at the same frequencies to within 1 ppm (2.846779 against 2.846780 GHz, band 0 at 0.138 V), in
116 s of wall time against 381 s: development runs of benches/dev/ring_points.sh with the
sweep's deck and with one that held pasco_pmux, on the ring's earlier band unit of 38 fins. Not
run again on the current ring or mux.

# Bench vco: over signoff's 30-minute time-out on a busy machine

**What was seen.** `signoff sim signoff/pasco.toml vco --corner ss_hot` stopped with "the command
of bench vco had not finished after 30 minutes", with six to eight other ngspice runs on the
eight cores. The same script, run outside signoff with signoff's environment for the corner
(its header, cell list and start-up file), took about 30 minutes at ss_hot, 31 at tt and 34 at
ff_cold beside each other and those other runs.

**Cause.** The bench is one transient of 80 segments (16 bands at five control voltages) of the
ring behind the LDO with the phase mux as its load, at a largest step of 2 ps: on a loaded
machine its length sits at the time-out.

**Fix.** Not made here: the bench and the configuration are unchanged, and figures from the runs
outside signoff are design inputs, not bench results. To stay inside the time-out the bench needs
a shorter deck (fewer control voltages, or the bands split over runs) or a machine with fewer
runs on it.

**Since.** The benches ring and vco load the phases with what each drives in the mux
(benches/lib/pmux_front.sp) in place of the whole pasco_pmux: 191 devices in the deck against
489, at the same frequencies to within 1 ppm (benches/ring_sweep.sp), and their segments are
5.6 periods long against 6.5. `signoff sim signoff/pasco.toml vco --corner tt` took 16.2 minutes
of wall time beside five to eight other runs, and the bench ring 8 to 11 minutes a point
(bench_minutes) with four points side by side.

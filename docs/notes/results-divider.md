# Results: Divider bench

The README's row (section Results) gives the figure, its corners and its run, and this note what
it measures and the figures beside it, from the same runs.

**What is measured.** Divider bench (the whole divider behind the ring with the logic under
d_cosim): cases a to d at the ring's 3.5 GHz point of each corner (the bench model's op stage's
band and vctrl), their MASH case d; case e at the top of what the divider counts while the
sequencer calibrates (the search's fastest trial, or at ss_hot the gain's count N1), the counter
released while the ring still runs in band 0, as the sequencer's first trial releases it
(benches/divider.sh gives the points and why).

**The figures (today's ring).** Tt, the ring at 3.498 GHz (Tvco 285.86 ps): systematic spacing
at ck 0.064 and 0.066 ps rms (cases a and b; largest step error 0.100 and 0.136 ps); ratio
errors -0.86 / 2.44 / 1.03 / 0.46 ppm in cases a / b / c (integer) / d (the MASH acting); ss_hot
(Tvco 285.74 ps): 0.079 and 0.090 ps rms (0.127 and 0.168 ps); 1.23 / -1.83 / 0.25 / -0.90 ppm;
ff_cold (Tvco 285.88 ps; case a only of a to d): 0.058 ps rms (0.085 ps), 1.60 ppm; every division of case d the reference MASH's (mash_mismatches_d 0) at every
corner run; shortest ck high / low 148.3 / 136.7 ps at tt, 156.7 / 128.0 at ss_hot, 140.5 / 144.6 at ff_cold (no
glitch); clkout's rise 17.97, 27.23, 12.25 ps into 50 fF. Case e, every division from the sixth
fb period the logic's MASH (mash_mismatches_e 0), the first three by M at sel 0: tt band 4 at the
hold level 0.335 V, 4.550 GHz (6.967 GHz in band 0 before the release); ss_hot band 5 at V1,
0.3973 V, 3.667 GHz (5.577); ff_cold band 8 at 0.3572 V, 3.982 GHz (9.604); ff at 125 C band 4
at 0.3572 V, 4.912 GHz (8.300). ck's pulses at the release are those of band 0 (at tt 50.87 ps
low against 51.56 before it; ff_cold 34.46 against 35.5), none shorter; from 1 ns after the
release 97.15 ps low at tt, 115.50 at ss_hot, 123.07 at ff_cold and 92.06 at ff, 125 C.

**Source and run.** Transistors, logic under d_cosim; `DIVIDER_JOBS=1 DIVIDER_CASES=X signoff
sim signoff/pasco.toml divider --corner C`, each case a run of its own beside eight to twelve
other simulations (14.8 to 19.8 wall minutes a case at tt and ss_hot, 28.5 for ff_cold's e at
its 2 ps step); development runs of this project's netlists, not kept. Not run: ff_cold cases b, c and d (the MASH case d among them); the other temperature ends but ff, 125 C (case e only); mismatch. The
earlier ring's figures (band unit 31 fins, the earlier vreg): docs/notes/divider-bench-runs.md.

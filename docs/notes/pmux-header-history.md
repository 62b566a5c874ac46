# spice/pasco_pmux.sp: earlier cuts' measurements, moved out of the block's header

The block's header gives its design and the commands of the benches that measure it. It carried
these figures of the cut before the hand-over's repair and the direct Gray increment
(docs/notes/pmux-handover-timing.md), 373 devices, enable flops clocked by r_(i+1), quoted as they stood:

- a development copy of that stage's deck with this cut at ss_hot and tt (47.6 ns, the
  pointer's nodes saved): ck settles on every phase; ck after p0's edge at sel 0..7:
  83.2, 118.8, 154.6, 190.4, 225.9, 261.4, 297.5, 333.4 ps at ss_hot (Tvco 285.9 ps, steps
  35.5 to 36.1 ps against 35.7) and 63, 99.0, 134.7, 170.5, 206.2, 241.8, 277.7, 313.8 ps
  at tt (Tvco 286.5 ps); at every ck edge the pointer's next-state inputs were within 2 mV
  of a rail, and the latest of them crossed vdd/2 192 ps (ss_hot) and 138 ps (tt) after its
  ck edge, within the 286 ps period (docs/notes/pmux-pointer-timing.md).
- the bench divider (the whole divider with the logic under d_cosim, benches/divider.sh),
  `DIVIDER_JOBS=1 DIVIDER_CASES=X signoff sim signoff/pasco.toml divider --corner tt` for
  X = a, b, c, d, the ring at band 5 and 0.325 V (Tvco 284.92 ps): systematic spacing at ck
  0.0589 ps rms (case a; largest step 0.1184 ps) and 0.0768 ps (case b; 0.1569 ps), ratio
  errors 0.031 / -0.061 / -0.82 / -1.38 ppm (a / b / c / d), every division of case d the
  reference MASH's, ck's shortest pulses 158.6 / 125.3 ps; ss_hot and ff_cold were not run
  on this cut (the earlier cut lost the step 3 -> 4 at tt and whole ck pulses at ss_hot
  there: docs/notes/pmux-enable-decode-timing.md).
The earlier combiner (NOR/NOR4/NAND2, no dummies) read 5.15 ps rms of step error at tt and
6.42 ps at ss_hot in the divider bench (docs/notes/pmux-phase-symmetry.md).

The divider bench's tt figures above are from that cut; the README gives the current cut's.

# Divider bench: four ways its runs failed while the phase mux was redone

1. A bench script edited while it ran. bash reads a script as it goes, so a run of
   `benches/divider.sh` that was simulating when the script was changed went on with the new
   text at its figures and stopped on a variable that the old part had not set
   ("x: unbound variable"). Fix: no edit to a bench while a run of it is under way; the
   waveforms were kept and measured afterwards.
2. signoff's limit for a bench. With the four cases run one at a time (DIVIDER_JOBS=1, to
   keep to two ngspice runs on the machine with two corners side by side) the bench ran past
   the 30 minutes that signoff gives a bench without a `minutes` key, and signoff stopped it in
   its third case. A case takes 11 to 16 minutes of one core. Fix: DIVIDER_JOBS defaults to
   the number of cases (every case at once, about 16 minutes); where fewer runs may go at once,
   DIVIDER_CASES takes a subset of the cases, two at a time.
3. The MASH case's alignment. The check that lines up the measured divisions with the
   reference MASH's sequence took a best offset below zero for "no offset found" and stopped
   the bench although every division matched (the measured sequence starts two places before
   the reference's). Fix: a flag of its own for "found".
4. The first divisions after the reset. At ss_hot the third fb period read 98.42 eighths of
   the window's VCO period against the 99 that the logic asked for: the ring is still settling
   then (the periods of ck grow by about 3 % over the first 20 ns). Fix: the comparison starts
   at the sixth fb period; every one from there matched at tt and ss_hot.

**Cost later (moved from benches/divider.sh's header).** A case, 114 to 135 simulated ns (the
release at 41 ns, then 21 divisions at the bound), took 18.4 to 22.5 wall minutes of one core at
tt on a busy machine, so four cases at once take about 22.5 minutes of four cores; two cases one
after the other did not fit the 34-minute time-out of that time.

**Moved from benches/divider.sh's header (the results on the phase mux of 373 devices, its
enable flops on r_(i+1)), as they stood:**

Results (transistors, the logic under d_cosim), tt only, each case a bench run of its own,
two at a time beside six to twelve other runs:
  DIVIDER_JOBS=1 DIVIDER_CASES=X signoff sim signoff/pasco.toml divider --corner tt, X = a, b, c, d
  release_ns = 41.0493 in every case (49 ps after the reference's edge 11); tvco_ps = 284.92
  (3.510 GHz, band 5 at 0.325 V)
  spacing_sys_rms_ps_a / _b = 0.0589 / 0.0768 (largest step 0.1184 / 0.1569)
  ratio_err_ppm_a / _b / _c / _d = 0.03051 / -0.06069 / -0.8234 / -1.378
  mash_mismatches_d = 0 (every fb period from the sixth; K_t over a span of 2)
  fb_spread_ps_a / _b / _c = 0.5592 / 0.5722 / 0.2876
  ck_min_high_ps / ck_min_low_ps 158.59 / 125.34 (a), 158.6 / 125.37 (b), 158.58 / 125.94 (c),
  158.59 / 125.39 (d): no glitch; clkout_rise_ps 17.955 to 17.96
  run_minutes 23.3 / 22.0 / 30.7 / 28.3 (a, b: with the d_cosim library built before the
  sequencer's last change, which is in its band search, unused here)
Not run on this netlist: ss_hot and ff_cold, and case d's failure check (added after these
runs). On the phase mux before its Gray-code compare this bench failed: at tt the first ck
edge on p4 after each step from 3 to 4 came 25 ps early (docs/notes/pmux-enable-decode-timing.md),
at ss_hot the mux lost whole ck pulses (mash_mismatches_d = 12; docs/notes/pmux-pointer-timing.md).

**Moved from spice/pasco_counter.sp's and spice/pasco_retime.sp's headers (the same text in both;
an earlier cut of the mux and the counter), as it stood:**

Measured with the divider bench, the ring at about 3.5 GHz (tt band 4 at 0.29 V, Tvco
  287.0 ps; ss_hot band 1 at 0.38 V, 283.9 ps), `signoff sim signoff/pasco.toml divider
  --corner tt` and `--corner ss_hot`, cases a and b (a: M 12, Fi 3; b: M 9, Fi 7):
  ratio_err_ppm_a / _b = -0.43 / -0.21 (tt), 2.91 / 3.03 (ss_hot); ck_min_high_ps /
  ck_min_low_ps = 145.3 / 132.8 (tt), 152.6 / 125.9 (ss_hot), no glitch; clkout_rise_ps =
  17.1 (tt), 28.9 (ss_hot), 20-80 % into 50 fF; vreg 0.551 V (tt), 0.545 V (ss_hot).
  Case d (M 12, F = 3 * 65536 + 23130, the MASH acting, `DIVIDER_CASES=d` in the same
  command): the divider follows the reference MASH's sequence
  (K_t = 98 to 100 at this x) in each of the 24 fb periods from the sixth after the reset,
  mash_mismatches_d = 0 at tt and ss_hot (at tt also from the third; at ss_hot the third, in
  the ring's settling, read 98.42 eighths of the window's Tvco against 99);
  ratio_err_ppm_d = -28.7 (tt), -40.0 (ss_hot) over 16 divisions, over which the spacing
  errors at the window's two ends do not cancel; ck_min_low_ps 132.8 (tt), 125.9 (ss_hot).
  That run stopped on a fault of the bench's own alignment check (a best offset below zero
  read as none), fixed since; its figures are the fixed figure code run on its waveforms.
  Cases a and b ran in one run of the bench at each corner (DIVIDER_JOBS=1), which signoff's
  30-minute limit for a bench stopped during case c: the figures of a and b are the bench's
  own figure code run on their waveforms afterwards, and no figure of case c (integer) is from
  this netlist. Case d ran in a run of its own. Not run: ff_cold, mismatch.

**The runs on the current mux, and their cost.** The runs in benches/divider.sh's header (development runs in a
copy of the project whose netlists' device lines are those of commit 7aa75f0 (its header comments
were edited after), `signoff sim signoff/pasco.toml divider --corner C`, one corner at a time, the four cases side by side, nothing else on the
machine; not kept) took 6.5 to 7.8 wall minutes a case at ss_hot, 7.1 to 8.6 at tt and 9.9 to
11.9 at ff_cold (its 2 ps step), the bench 7.8, 8.6 and 11.9 minutes.

**Moved from benches/divider.sh's header (the runs above on the current mux, on the earlier
ring).** The phase mux, counter, retime flop and output buffer of these runs are today's; the
ring, bias and LDO are those before commit 82e41b5 (band unit 31 fins, vreg from the earlier
beta-multiplier reference: docs/notes/ldo-header-history.md), and the bench's band and vctrl
points (tt band 5 at 0.325 V, ss_hot band 1 at 0.39 V, ff_cold band 10 at 0.37 V) put that ring
at about 3.5 GHz. As it stood:

```
Results (transistors, the logic under d_cosim; every case at once, one corner at a time;
development runs on the current netlists, named in docs/notes/divider-bench-runs.md):
  signoff sim signoff/pasco.toml divider --corner C, C = tt, ss_hot, ff_cold
  tt (band 5 at 0.325 V, tvco_ps 284.92): spacing_sys_rms_ps_a / _b = 0.0605 / 0.0665 (largest
    step 0.1019 / 0.1289); ratio_err_ppm_a / _b / _c / _d = 2.294 / 2.108 / -0.9039 / -0.7686;
    ck_min_high_ps / ck_min_low_ps 158.96 / 125.10; clkout_rise_ps 17.96
  ss_hot (band 1 at 0.39 V, 286.01): 0.0732 / 0.0705 (0.1474 / 0.1183); 1.24 / -0.4882 /
    -0.9791 / -2.091; 174.21 / 110.72; 27.23
  ff_cold (band 10 at 0.37 V, 285.43): 0.0596 / 0.0602 (0.0920 / 0.1247); -0.04788 / 0.6162 /
    -0.4674 / -1.665; 150.46 / 134.11; 12.24
  mash_mismatches_d = 0 and mash_k_span_d = 2 at every corner; release_ns 41.04 to 41.06.
  No mismatch drawn.
```

5. Case e's operating point in band 0. The first run of the new case e at tt
   (`DIVIDER_JOBS=1 DIVIDER_CASES=e signoff sim signoff/pasco.toml divider --corner tt`) stopped
   with exit 4 before its transient: deck 1 at band 0 (every band bit clear) and vctrl 0.335 V
   failed its source stepping ("singular matrix" at n.xvco.nc15#di, the inner drain node of a
   band-3 MOS capacitor, then "Transient op failed, timestep too small"), so there was no
   operating point and no case deck. The same deck at band 4 and at band 7 converged (one
   singular-matrix warning on the way, as the bench allows). Cause not traced further than
   that: the stepping meets singular matrices at the band capacitors' inner nodes at every band,
   and from band 0's start it did not recover. Fix: case e's deck 1 is at the case's band
   (EBAND), and its band sources hold band 0 from t = 0 to the counter's release, so the ring
   runs in band 0 for 41 ns before it (fvco_pre_ghz_e 6.9672 GHz over the last 5 ns at tt,
   against 6.960 GHz in the model bench's table at the hold level).

6. No operating point at ff_cold at today's point. The first run of case e at ff_cold
   (`DIVIDER_JOBS=1 DIVIDER_CASES=e signoff sim signoff/pasco.toml divider --corner ff_cold`)
   stopped with exit 4 in deck 1 of cases a to d, band 9 at 0.3165 V (today's 3.5 GHz point;
   the earlier ring's band 10 at 0.37 V had converged): source stepping alone (`gminsteps=0
   noopiter`) met a singular matrix at n.xvco.nc35#di, a band capacitor's inner node, and the
   transient op stopped ("Timestep too small"). The model bench's guess of the nodes (its
   `.nodeset` of vreg, vref and the ring, benches/model_op.sp) did not help here; ngspice's
   default stepping (dynamic gmin stepping) converged at once, with or without the guess, to
   the same node voltages (vreg 0.6295 V, vref 0.6319 V). Fix: benches/divider.sh finds each
   operating point with source stepping alone as before and, where that fails, once more with
   the default stepping, and says so on stderr. Every case at tt and ss_hot ran with its first
   operating point (no retry), so their decks are unchanged by it.

**Today's ring (the runs in benches/divider.sh's header).** The ring, bias and LDO of commit
82e41b5 and after (vreg = 0.86 vdd, latch and skew inverters, band unit 25 fins at l = 120 nm),
today's phase mux, counter, retime flop and output buffer. The points of cases a to d are the
bench model's op stage's (`signoff sim signoff/pasco.toml model --corner C`, CI on a clean
clone of commit 8d72d59: band_3p5ghz, vctrl_3p5ghz_v): tt band 7 at 0.3130 V, ss_hot band 4 at
0.2975 V, ff_cold band 9 at 0.3165 V, where its divider stage read 3.4977, 3.4986 and 3.4979
GHz. DIVIDER_TBOUND's 0.32 ns holds the 0.2857 ns of 3.5 GHz with 12 % to spare. Case e (new:
the top of what the divider counts while the sequencer calibrates, the counter released into
band 0's speed) is described in the bench's header. Each case ran as a run of its own, one or
two at a time, beside eight to twelve other simulations on the eight cores:
`DIVIDER_JOBS=1 DIVIDER_CASES=X signoff sim signoff/pasco.toml divider --corner C` (a and b at
tt together, `DIVIDER_JOBS=2 DIVIDER_CASES="a b"`); figures as the header gives them, and:

- tt, cases a to d: Tvco 285.86 ps (3.498 GHz); spacing 0.0637 / 0.0659 ps rms; ratio errors
  -0.8561 / 2.44 / 1.026 / 0.4614 ppm (the earlier ring's 2.294 / 2.108 / -0.9039 / -0.7686);
  mash_mismatches_d 0; shortest ck pulses 148.29 high, 136.67 low; clkout's rise 17.966 ps.
- tt, case e: band 0 at 0.335 V 6.9672 GHz before the release, band 4 4.550 GHz in the window;
  mash_mismatches_e 0 over the 18 fb periods from the sixth; the first three fb periods 104
  eighths (M = 13 at sel 0, as the fb domain's reset gives), then K_t 110 to 112 as the logic's
  MASH; ck's pulses in band 0 before the release 51.56 low / 91.96 high, at the release 50.87
  low (no glitch), from 1 ns after it 97.15 / 121.69 at the least.
- ss_hot: Tvco 285.74 ps (3.500 GHz); spacing 0.0785 / 0.09 ps rms (a, b), ratio errors a / b /
  c / d 1.23 / -1.825 / 0.2451 / -0.9046 ppm; mash_mismatches_d 0; shortest ck pulses 156.7 /
  127.99 ps; case e at band 5, 0.3973 V (V1): 5.577 GHz in band 0 before the release, 3.667 GHz in the window,
  mash_mismatches_e 0, ck at the release 54.73 ps low against 55.31 in band 0 before it.
- ff_cold: deck 1 by the default stepping (item 6); Tvco 285.88 ps (3.498 GHz); case a spacing
  0.0577 ps rms, ratio error 1.595 ppm, shortest ck pulses 140.5 / 144.56 ps; case e at band 8,
  0.3572 V: 9.604 GHz in band 0 before the release, 3.982 GHz in the window,
  mash_mismatches_e 0, ck at the release 34.46 ps low against 35.5 in band 0 before it.
- ff at 125 C, case e with band 4 at 0.3572 V (code 4 at ff_cold's hold level: the fastest
  trial over the temperature ends in the ring bench's tables; `DIVIDER_JOBS=1 DIVIDER_CASES=e
  DIVIDER_E_BAND=4 DIVIDER_E_VCTRL=0.3572 DIVIDER_E_TBOUND=0.24e-9 signoff sim
  signoff/pasco.toml divider --corner ff_cold --at temp=125`): 8.300 GHz in band 0, 4.912 GHz in
  the window, mash_mismatches_e 0, from 1 ns after the release ck 110.58 / 92.06 ps at the least.
- Cost: 17.6 to 19.8 wall minutes a case at tt (e 18.6), 14.8 to 17.3 at ss_hot, 26.9 and
  28.5 at ff_cold (a, e; its 2 ps step), 21.4 at ff, 125 C.
- Not run on today's ring: ff_cold cases b, c and d (the MASH case d among them); the other temperature ends but ff, 125 C (case e only); mismatch.

# Model bench: the noise stage and the random jitter estimate

**What it is.** The bench `model`'s stage noise/ (benches/model.sh, its Noise paragraph) measures
the noise keys of the parameter file on transistors at the 3.5 GHz band, and the model's analytic
noise stage (model/loop_noise.h) shapes them through the linearised loop; pasco_measure pnjitter
integrates the spectrum from 10 kHz to 125 MHz into rj_ps (row random_jitter). Random jitter here
is an estimate from simulated sensitivities and device noise: ngspice has no periodic noise
analysis and its devices are silent in transient.

**Method** (A. Hajimiri and T. H. Lee, "A General Theory of Phase Noise in Electrical
Oscillators", IEEE JSSC 1998, Sections III to V; measure/phase_noise.h gives the equations):
- ISF: 32 triangular kicks of 0.3 fC (6 ps at the base) into q0, five periods apart, a 32nd of
  the period later in the cycle each time, in one transient of the ring loaded as in the kvreg
  stage (benches/model_isf.sp, 1.5 ps step); the same deck with the opposite kicks beside it.
  Each shift is half the two runs' p0 edge offset, after the kick (from two periods on) against
  before. Gamma(x) = 2 pi dphi q_max / q_kick, dphi in cycles, positive when the edges come
  earlier; phase 0 at p0's rising edge (q0 falling). q0 stands for the eight nodes: the ring's
  nodes carry the same devices and loads (p0's output buffer sits behind its phase buffer), and
  their noise sources are taken as uncorrelated.
- Node noise: `.noise` of q0's current at the kicks' 32 phases, the ring's nodes and vsn held at
  the values of one cycle before the first kick (benches/model_noise.sp), fitted as S_w + K/f
  (1 kHz to 1 GHz); the node's capacitance from an AC analysis at each point, q_max = its mean
  times q0's swing. The kit's BSIM-CMG computes flicker noise (its card's noise section is empty:
  NOIA, NOIB, NOIC at the model's defaults).
- vsn's footers (vsn is held steady by Cvsn, so their bias is the same all cycle): `.noise` of
  vsn's current referred to vctrl's source, at the cycle's mean vsn with every ring node held at
  vsn (the ring's NMOS devices then carry no current and add nothing): the noise voltage on vctrl
  that moves the footers' current as a noise current into vsn does, fitted as S_v + K_v/f.
- Pump: `.noise` of pasco_cp's output current, up and dn on at trim 6, the output held at vctrl
  (benches/model_cpnoise.sp), fitted up to 125 MHz; one side's density is the figure over sqrt(2).
- R1: 4 k T R1 at the corner's temperature and R scale; reference: the specification states no
  reference noise, so ref_jitter_fs_rms = 0 and rj_ref_ps = 0.

**Figures** (schematic for the noise keys, model for the jitter; ss_hot, band 4, vctrl 0.2975 V,
the ring at 3.49975 GHz in the ISF deck). The stage's decks: `MODEL_STAGES="op noise" bash
benches/model.sh` in a folder of signoff's ss_hot header (`signoff sim signoff/pasco.toml model
--corner ss_hot --out $TMPDIR/case`, stopped after it wrote the header), the band table of
benches/model_params/ss_hot.txt (CI's, commit b2e3fe2) standing in for the ring stage
(benches/dev/noise_dev.sh does all of this):
- ISF: Gamma_rms 0.326, Gamma_dc -0.146 (the mean is large: the starved falling edge is slower
  and wider than the rising one), largest shift 0.00192 cycles, the settled offsets within 18 fs,
  the widest gap between kick phases 0.037 of the cycle; q_max 14.6 fC (swing 0.414 V), the kick
  2.05 % of it.
- q0's noise: white 64.5 pA^2/Hz (the cycle's mean), flicker corner 0.150 MHz, fits within 0.07 %;
  Gamma_eff_rms 0.318, Gamma_eff_dc -0.132; the ring's 1/f^3 corner 26 kHz; its free-running phase
  noise -84.97 dBc/Hz at 1 MHz and -105.07 at 10 MHz.
- Footers: 7.07 nV/rtHz on vctrl, flicker corner 1.02 MHz (fit within 0.001 %).
- Pump: 1.90 pA/rtHz with both sides on (1.34 one side), flicker corner 17 kHz (fit 12 %: the
  output noise rolls off above some 30 MHz, so the white model, d i_n^2 with d = 0.0888, is an
  upper bound for the pump).
- Jitter, the model on CI's ss_hot file with these noise keys (`pasco_model <that file>
  benches/model_bandwidth.txt bw_m=14 bw_ring_scales= noise_spectrum=$TMPDIR/case/pn.txt`, then
  `pasco_measure pnjitter $TMPDIR/case/pn.txt --col l_<source> --from 1e4 --to 125e6 --f0 F0`):
  rj_ps 4.300 (limit 6); rj_vco_ps 2.586 (the ring's nodes), rj_footer_ps 1.218, rj_cp_ps 1.264,
  rj_r1_ps 2.954, rj_ref_ps 0. R1's thermal noise dominates (24 kohm at 125 C against a detector
  gain of 3.06 uA; bandwidth 4.35 MHz, Kvco 4.25 GHz/V), then the ring's nodes; the small-signal
  integral of the same sources but the footers (jitter_m14_eq_ps) gives 4.126, this stage 4.124
  without them.
- The step: the same stage at a 0.75 ps largest step gave Gamma_rms 0.3260 (0.3256 at 1.5 ps),
  Gamma_dc -0.1461 (-0.1465), L at 1 MHz -84.962 dBc/Hz (-84.969).
- Cost: the stage took 3.3 to 4.8 wall minutes on a machine loaded beyond its eight cores (the
  two ISF transients side by side, one ngspice thread each, 56 simulated ns at 1.5 ps; the two
  `.noise` decks 4 s); 6.6 minutes at 0.75 ps (without the footers' point, which adds 1 s).

**Not in the figure.** The noise of the bias and the LDO (the README's estimate of the vreg term:
0.68 ps rms at ss_hot, which would add about 0.05 ps in quadrature; the fixed footer's gate on
vref is not in that estimate); correlation between the ring's nodes; the PFD's own noise; the PFD's sampling
(the model is continuous in time).

**Design failures met.**
- A reference run without kicks against the kicked run (the first cut): the ISF came out as with
  the opposite kicks (Gamma_rms 0.329 against 0.326, Gamma_dc -0.1465 in both, L at 1 MHz 0.07 dB
  apart), so the large mean is the ring's, not the kicks' breakpoints acting on the time step; the opposite kicks are kept because they cancel
  that effect and any even-order response by construction, and double the signal.
- The ring noise deck hung (ngspice ran on without an error until stopped): its comment named
  the control block's field with at-signs, and the bench's fill put the 32 points' lines into the
  comment as well, leaving a broken deck. The comment no longer names the field.
- A `read` of the bias cycle's two edges from a line without its newline stopped the stage under
  `set -e`: the two edges are now printed on one whole line.
- An apostrophe in a comment inside the bench's single-quoted awk program ended the program early
  ("missing }"), and the stage failed before the noise deck: the comment has none now.

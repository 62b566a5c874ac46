# bias: a 64 MHz reference filter let vref follow the supply; a fast-start switch from logic

**What was seen.** With the reference filter cut to 50 kohm and 50 fF (64 MHz, chosen so that
vref came up with the LDO without a bypass: docs/notes/bias-bypass-timestep.md), the ldo bench
gave psrr_1mhz_db = -10.4, psrr_10mhz_db = -10.4, psrr_25mhz_db = -11.3 and psrr_100mhz_db = -23.4
at tt (`signoff sim signoff/pasco.toml ldo --corner tt`): vref follows vdd by about 0.31 V/V
(docs/notes/bias-vref-supply-rejection.md) and the LDO passes vref to vreg. The ring's gain to
vreg is about 8.3 GHz/V (band 6), so 10 mV pp of 25 MHz ripple moves the ring by
8.3 GHz/V * 3 mV = 25 MHz pp, a time error of 25 MHz / (2 pi * 25 MHz * 3.5 GHz) = 46 ps pp at
3.5 GHz (the loop, at a few MHz of bandwidth, does not follow 25 MHz): three times the
specification's 15 ps.

**Cause.** A filter fast enough to come up within the LDO's start-up on its own is too fast to
reject 25 MHz; the rejection needs a corner of 100 kHz or less, a time constant of 1.6 us or
more, and a plain RC then takes 5 time constants (8 us or more) to bring vref up from en.

**Fix.** The filter is 12 Mohm with 0.25 pF (53 kHz at tt, 83 kHz at ff_cold with rscale and
cscale 0.8, 37 kHz at ss_hot), and a new input of pasco_bias, fst, at the end of its port list
(and of pasco_pll's), shorts the resistor through a 2-fin PMOS (Nfs) while it is high. fst is
driven by the sequencer, a logic signal with a kit-cell edge: it rises with en and is held for
at least 40 ns after en rises (ten cycles of the 250 MHz reference), then falls. The capacitor
is small (0.25 pF) so that P3's 40 uA charges it within the hold: with 1 pF and a 2 Mohm
resistor, vref was still 20 mV low at tt and 95 mV low at ss_hot when fst fell at 40 ns (ldo
bench, development runs, not kept). A 1-fin dummy (Nfsd, source and drain on vref, gate on fst)
takes back the switch's charge when it opens. The bypass that stopped transients was a device
whose gate followed en through an RC, so it left conduction over tens of ns; this one switches
in tens of ps, and the ldo bench's power-up (vdd ramped from 0, fst from a kit buffer, released
at 40 ns) runs through at its 4 ps step at every corner it was run at.

**Figures** (ldo bench, fst released at 128 ns, the bias loaded by the pump;
`signoff sim signoff/pasco.toml ldo --corner C`), supply rejection at 1 / 10 / 25 / 100 MHz:
- tt: -35.8 / -46.7 / -49.9 / -52.9 dB (-10.4 / -10.4 / -11.3 / -23.4 dB before), fst_step_mv =
  0.014, vref_start_err_mv = 0.28, rf_drop_mv = -0.28 (leakage of the gates on vref, among them
  a stand-in for the ring's footer, across the 12 Mohm), start_ns = 46.7;
- ss_hot: -30.0 / -33.3 / -37.4 / -46.7 dB, fst_step_mv = 0.023, vref_start_err_mv = 0.41,
  rf_drop_mv = -0.59, start_ns = 65.8;
- ff_cold: -34.1 / -50.0 / -46.2 / -43.6 dB, fst_step_mv = 0.016, vref_start_err_mv = 0.13,
  rf_drop_mv = -0.12, start_ns = 29.0 (its start-up deck at 2 ps: at 4 ps it stopped with
  "Timestep too small" 25 ns in).
The AC deck (benches/ldo_ac.sp) leaves the pump off the bias; with pasco_cp on the rejecting
copy's vbn and vbp (a development run at tt) psrr_25mhz_db was -48.6 instead of -49.9.
Below the filter's corner vref still follows vdd (psrr_worst_db = -10.6 at tt, at 10 kHz),
where the loop follows the ring.

**Supply-induced jitter, an estimate** from these rejections and the ring's gain to vreg, not a
simulation of the jitter: 10 mV pp at 25 MHz on vdd gives vreg 10 mV * 10^(psrr_25mhz_db/20) pp,
the ring moves by K times that (K, the ring's gain to vreg with the footer on vref:
docs/notes/vco-footer-gate.md), and a frequency deviation of df pp at fm = 25 MHz, far above
the loop's bandwidth, is a time error of df / (2 pi fm f0) pp at f0 = 3.5 GHz:
- tt: psrr -49.9 dB, vreg 0.032 mV pp, K 6.52 GHz/V (band 6 at 0.325 V, 3.21 GHz): 0.38 ps pp;
- ss_hot: psrr -37.4 dB, 0.135 mV pp, K 8.45 GHz/V (band 1 at 0.40 V, 3.61 GHz): 2.1 ps pp;
- ff_cold: psrr -46.2 dB, 0.049 mV pp, K 8.20 GHz/V (band 6 at 0.325 V, 3.81 GHz): 0.73 ps pp;
- before (tt, psrr -11.3 dB, footer on vreg, K 8.44 GHz/V): 42 ps pp.
The estimate leaves out what vdd does to the blocks that run from it after the ring (the phase
mux and the output buffer, whose delays move with vdd); the supply-jitter bench that simulates
the whole path is not built.

**The loop's start from an operating point.** The loop deck (benches/lib/loop_deck.sh) does not
drive fst yet. A development copy of its operating-point deck (write_loop_op_deck's output with
fst added to the Xpll line and held low through 1 kohm, the presets of benches/loop_presets.txt;
build/exp, not kept) converged at tt, ss_hot and ff_cold: vreg_op = 0.55174, 0.54427 and
0.55170 V, vref_op = 0.54938, 0.53873 and 0.55028 V.

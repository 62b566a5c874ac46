# Bias jitter estimate: the ring gains it rests on

**What the header said.** The bias header's jitter estimate from the bias's and the LDO's noise,
J <= (Kvreg * vreg_lp4m + Kfix * vref_lp4m) / (4 MHz * 2 pi f0), was given "at f0 = 3.5 GHz":
3.8 ps rms at tt, 3.8 at ss_hot and 4.7 at ff_cold (3.05 + 0.79, 3.46 + 0.38 and 3.73 + 0.95 ps,
the vreg and vref terms). Its gains were not taken at 3.5 GHz: Kvreg 6.29 and Kfix 1.77 GHz/V at
band 6, 0.325 V, 2.96 GHz (tt); 7.72 and 1.09 at band 1, 0.40 V, 3.22 GHz (ss_hot); 8.03 and 2.11
at band 6, 0.325 V, 3.55 GHz (ff_cold). The gains of one band were divided by another frequency.

**Where the gains come from.** `bash benches/dev/ring_vreg_gain.sh HEADER BAND VCTRL`, a
development script on transistors (the ring alone on a vreg source at 0.545 and 0.555 V, the
footer's gate held, then tied to vreg; Kfix is the second gain less the first), with each
corner's header of the runs on commit 40c518a (as the notes "bias: the reference filter's 12
Mohm was a noise source on vref, vreg and the ring's footer", section Jitter, an estimate, and
"spice/pasco_bias.sp: the earlier vref filter's figures, moved out of the block's header" give
it; the runs were not kept). The estimate and its gains came in with commit 00d50e4, whose ring
had a band unit of 38 fins and no start-up (91 FinFETs); commit 101bca7 made the unit 31 fins
and added the start-up. The frequencies agree with that: today's ring runs band
6 at 0.325 V at 3.3653 GHz at tt (the vco bench, in pasco_vco's header), not 2.96 GHz. So the
gains are an earlier ring's.

**The restatement.** With each gain's own band frequency as f0 the same equation gives (a
calculation; the noise integrals are the bias header's ldo runs: vreg_lp4m 42.58 / 39.48 /
40.93 uV, vref_lp4m 39.37 / 30.7 / 39.45 uV at tt / ss_hot / ff_cold):
- tt, f0 = 2.96 GHz: 3.60 + 0.94 = 4.5 ps rms;
- ss_hot, f0 = 3.22 GHz: 3.77 + 0.41 = 4.2 ps rms;
- ff_cold, f0 = 3.55 GHz: 3.68 + 0.93 = 4.6 ps rms.
Added as powers instead of amplitudes: 3.7, 3.8 and 3.8 ps.

**What is measured at 3.5 GHz.** Only Kvreg, on the current ring: the model bench's kvreg stage
on transistors (vreg moved by 10 mV either way through the LDO's own reference input, the footer
on the bias's vref) at the band and vctrl where its ring table reaches 3.5 GHz, which its
divider stage shares and whose line in the parameter files names them: band 5 at 0.3223 V (tt),
band 0 at 0.3103 V (ss_hot) and band 9 at 0.3214 V (ff_cold). It gave 7.8179, 8.3323 and 7.1668
GHz/V (the bench model's parameter files of development runs on commit ab2c428, which the
README's Results table gives as CI's, 7.82 / 8.33 / 7.17). With them the vreg term at 3.5 GHz is 3.78, 3.74 and 3.34 ps
rms (calculation). No run has measured Kfix on the current ring, so the vref term at 3.5 GHz has
no gain to rest on; a run of `ring_vreg_gain.sh` at those bands and vctrl levels would give it.

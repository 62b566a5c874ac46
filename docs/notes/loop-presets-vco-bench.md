# Loop presets: a preset off by 4.5 %, now from each corner's own vco bench

**What was seen.** The loop's ss_hot preset of band 3 at 0.35 V gave 3.056 GHz in the loop's
deck, 4.5 % below N_F x 250 MHz = 3.2 GHz: the loop then starts far from lock, and its settle
(the largest part of a lock run) grows.

**Cause.** A preset taken from a ring at another corner or from another deck's loads: band 3 at
ss_hot reaches only about 3.09 GHz at 0.35 V (vco bench at ss_hot: 3.0506 GHz at 0.325 V,
3.1793 GHz at 0.40 V).

**Fix.** Each corner's preset is taken from that corner's own vco bench (benches/vco.sh prints
preset_band and preset_vctrl_v: of the bands that reach 3.2 GHz inside the window, the one
whose crossing lies nearest 0.325 V), after the changes to the bias's filter and the ring's
footer, with the output buffer on p0 as in the loop; benches/loop_presets.txt lists the
commands and figures. The bench presets (benches/presets.sh) measures the preset in the loop's
own deck and is the check of it.

The ff_cold line came from a run at 2 ps (RING_TSTEP=2e-12), the bench's step when it was run;
the bench now runs ff_cold at 1.5 ps (benches/lib/ring_sweep.sh), and the same command at
1.5 ps gives band 9 at 0.2996 V (f 3.0892 / 3.2567 / 3.4602 GHz at 0.25 / 0.325 / 0.40 V).

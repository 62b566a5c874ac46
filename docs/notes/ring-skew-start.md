# Ring: no latched state, by skew inverters (the start-up timer removed)

**Seen.** The eight main inverters of pasco_vco (q(k) = NOT q(k+3)) close one loop of eight
inversions, so the ring had a stable DC state besides its oscillation: every pair common
(q(k) = q(k+4)), the even nodes high and the odd low or the reverse, each node held by its main
inverter against its latch inverter (docs/notes/vco-ring-dead-state.md). The earlier design held
the pairs apart with a timer while vreg came up (300 kohm and 0.1 pF from vreg, 12 devices); the
timer lagged vreg by 19 to 43 ns, and a vreg ramp slower than about twice its time constant would
have ended the forcing before vreg was up.

**Cause, in modes.** Linearised at the ring's symmetric mid-point, with gm_m, gm_l and gm_s the
transconductances of a node's main, latch and skew inverters (inputs q(k+3), q(k+4), q(k+2)),
a pattern v_k = w^k of the eight nodes grows at the rate (per node capacitance)
  Re(-gm_m w^3 - gm_l w^4 - gm_s w^2) - g_out.
  - w = e^(-i pi/4), the oscillation with q(k) one eighth of a period behind q(k-1):
    0.707 gm_m + gm_l (grows);
  - w = -1, the latched state (even nodes against odd, pairs common): gm_m - gm_l - gm_s;
  - w = +-i, pairs in phase (two rings of four): gm_s - gm_l;
  - w = e^(+-i 3 pi/4), the ring's third mode: gm_l - 0.707 gm_m.
Without skew inverters (gm_s = 0) the latched mode grows whenever gm_l < gm_m, and a latch as
strong as the main inverter makes the third mode grow instead: no latch ratio removes it. A skew
inverter from q(k+2) (an early, feed-forward path: NOT q(k+2) leads q(k) by a quarter period)
adds -gm_s to the latched mode and +gm_s to the pairs-in-phase mode. All three unwanted modes
decay when gm_m - gm_l < gm_s < gm_l < 0.707 gm_m; the widest margin (each about 0.10 gm_m) is at
gm_l = 0.60 and gm_s = 0.50 gm_m.

**Large signal.** A vote of each node's three inverters (weights 1, wl, ws on NOT of their
inputs; script in development, every one of the 256 rail states tried): the two alternating
states are the only stable rail states while wl + ws < 1 (wl = 0.375 with ws up to 0.6), and no
rail state is stable for wl = 0.6, ws = 0.5.

**Design.** Main inverters 40/50 fins, latch 24/30 (0.6), skew 20/25 (0.5), all at l = 40 nm,
their NMOS on the starving node vsn and their PMOS on vreg, so the ratios hold at every corner
and control voltage (the three kinds of inverter see the same bias). The timer, its two
inverters and the eight forcing devices are gone (91 FinFETs against 103), and so are the forcing
devices' drains on the ring nodes.

**Checked (development runs, ideal vreg ramped from 0 to 0.86 vdd in 40 ns and vfix with it,
every phase loaded by benches/lib/pmux_front.sp and p0 by pasco_outbuf into 50 fF, a power-up
with no initial condition, band 0 and vctrl at the window's middle; the main, latch and skew
NMOS' thresholds shifted by +30 mV on the even nodes and -30 mV on the odd, or the reverse, or
not at all):**
  - the ring with the latch at 12/16 fins and no skew inverters (a control): latched in both
    shifted cases at ss_hot, 125 C (nodes at 0.53 and 0.18 V, alternating);
  - the design: oscillating in all three cases at tt (25 C and -40 C), at ss_hot (125 C) and at
    ff_cold (-40 C, a 1 ns ramp too), and at ss_hot, -40 C with band 15; the first full swing of
    p0 within 0.3 to 1 ns of vreg's end of ramp.
The same check through the real bias and LDO (on the ring before its phase buffers were put
back) is in docs/notes/vco-header-history.md.

# vco: the ring bench swept a fixed 0.15 to 0.50 V, not the pump's own window

**What was seen.** The bench ring judged range and overlap over vctrl = 0.15 to 0.50 V at every
corner and temperature, the window that docs/architecture.md states; the pump holds its current
over a window that moves with corner and temperature (0.149 to 0.490 V at ss_hot in the pump
bench's note, docs/notes/cp-window-headroom.md), and the loop can only use that one. The ring
bench also left out the output buffer that p0 drives in the loop.

**Cause.** The window was a constant of the bench, not a figure of the pump at that corner.

**Fix.** The bench ring first runs the pump bench's static deck (benches/pump_static.sp:
pasco_bias and pasco_cp, DC sweeps of the output for trims 0, 6 and 15; benches/lib/
pump_window.sh) at its own corner and temperature, takes each trim's window by the pump bench's
test (up and down within 10 % of their values at 0.325 V and within 5 % of each other), and
sweeps the ring over the part that the three trims share; it prints the window beside the
figures. Nothing is carried over from another bench or run. p0 now drives pasco_outbuf into
50 fF in the ring's deck (benches/ring_sweep.sp), as in pasco_pll, so the benches ring and vco
see the loop's loads.

**Figures** (`signoff sim signoff/pasco.toml ring --corner C --at temp=T`):
- ss_hot, 125 C: window 0.148 to 0.477 V (trims 0 / 6 / 15: 0.125-0.506, 0.133-0.502,
  0.148-0.477 V); f_low_ghz = 1.6025, f_high_ghz = 3.852, overlap 11.52 to 20.22 %
  (0.15 to 0.50 V before: f_high 3.8835 GHz, overlap at least 10.18 %);
- ff_cold, -40 C: window 0.094 to 0.605 V (0.079-0.649, 0.082-0.640, 0.094-0.605 V);
  f_low_ghz = 2.0746 (2.2255 before), f_high_ghz = 6.3674, overlap 17.23 to 28.89 %.
  At this window the ring's deck stopped at the bench's 2 ps step ("Timestep too small" at
  127.6 ns, 1.9 ns after the band stepped from 8 to 7 with vctrl at 0.605 V); ff_cold now runs
  at 1.5 ps (benches/lib/ring_sweep.sh).
- ss_hot, -40 C: window 0.090 to 0.563 V; f_low_ghz = 1.8258, f_high_ghz = 4.6127, overlap
  19.49 to 27.22 %;
- ff_cold, 125 C (1.5 ps): window 0.153 to 0.531 V (0.125-0.567, 0.136-0.564, 0.153-0.531 V);
  f_low_ghz = 1.8842, f_high_ghz = 5.5356, overlap 10.84 to 22.7 %;
- tt, -40 C: window 0.091 to 0.588 V; f_low_ghz = 1.9675, f_high_ghz = 5.3944, overlap 18.74
  to 28.08 %;
- tt, 125 C: window 0.149 to 0.506 V; f_low_ghz = 1.7616, f_high_ghz = 4.6212, overlap 11.78
  to 21.44 %.
Every row is met at every corner's both temperature ends; the lowest f_high is 3.852 GHz
(ss_hot, 125 C), the highest f_low 2.0746 GHz (ff_cold, -40 C), the least overlap 10.84 %
(ff_cold, 125 C).

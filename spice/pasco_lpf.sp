* pasco_lpf: the loop's second-order passive filter on vctrl.
*
* Topology: R1 in series with C1 from vctrl to vss (the loop's zero), and C2 from vctrl to vss
* (the pole that smooths the pump's pulses). Ideal elements scaled by the corner's rscale and
* cscale; the kit has no resistors or capacitors. The one local net (mid, between R1 and C1)
* carries {cwire}.
*
* Sizes: R1 = 5 kohm, C1 = 60 pF, C2 = 2 pF (zero at 0.53 MHz, C1/C2 = 30), designed for the
* specification's 4 MHz closed-loop bandwidth with peaking under 1.5 dB from the oscillator gain
* measured on the transistor ring at tt, 25 C, band 6 (the band of 3.2 GHz): 1.93 GHz/V at the
* middle of the control window (ring behind the LDO, every phase loaded by 0.6 fF in the
* development sweep of the ring bench's deck; the bench `vco` measures every band's gain with
* the phase mux as the load: signoff sim signoff/pasco.toml vco --corner tt), a pump current of
* 25 uA (trim code 6) and N = 12.8. For that gain the type-II third-order loop
*   G(s) = Icp*Kvco/N * (1 + s*R1*C1) / (s^2 * (C1 + C2) * (1 + s*R1*C1*C2/(C1 + C2)))
* has its closed-loop -3 dB bandwidth at 4.07 MHz, peaking 1.11 dB, unity gain at 2.9 MHz with
* 69.6 degrees of phase margin; at 1.6 and 2.3 GHz/V the bandwidth is 3.4 and 4.9 MHz and the
* peaking 1.35 and 1.04 dB (hand calculation of the equation above; the C++ loop model that
* holds the bandwidth and peaking rows is not built yet).
*
* With the phase mux as the ring's load (bench vco at tt, build/signoff/vco_tt3), band 6's gain
* at the middle of the window is 2.275 GHz/V, and the pump gives 26.1 uA at trim 6 (bench pump at tt): by the same
* equation the loop's bandwidth is then 5.0 MHz and its peaking 0.96 dB at trim 6; trim 4
* (about 21 uA) brings it back to 4.0 MHz, 1.12 dB. The trim that holds 4 MHz over M and bands is the
* sequencer's (not built yet); the loop bench runs at trim 4 at tt (benches/loop_presets.txt).
*
* Measured: as the load of the pump in bench pump, and in the closed loop (bench loop).
*   signoff sim signoff/pasco.toml loop --corner tt
.subckt pasco_lpf vctrl vss
.param r1=5k c1=60p c2=2p
R1 vctrl mid {r1*rscale}
C1 mid vss {c1*cscale}
C2 vctrl vss {c2*cscale}
Cw_mid mid vss {cwire}
.ends pasco_lpf

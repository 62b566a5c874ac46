* pasco_lpf: the loop's second-order passive filter on vctrl.
*
* Topology: R1 in series with C1 from vctrl to vss (the loop's zero), and C2 from vctrl to vss
* (the pole that smooths the pump's pulses). Ideal elements scaled by the corner's rscale and
* cscale; the kit has no resistors or capacitors. The one local net (mid, between R1 and C1)
* carries {cwire}.
*
* Sizes: R1 = 10 kohm, C1 = 100 pF, C2 = 2 pF (zero at 159 kHz, C1/C2 = 50), for the
* specification's 4 MHz closed-loop bandwidth from band 6's oscillator gain measured on the
* transistor ring at tt (2.275 GHz/V at the middle of the control window with the phase mux as
* the load: signoff sim signoff/pasco.toml vco --corner tt, run folder build/signoff/vco_tt3),
* a pump current of 10 uA (trim 4 of a 1.25 uA unit: Icp = Iu*(4 + t)) and N = 12.8. The
* type-II third-order loop
*   G(s) = Icp*Kvco/N * (1 + s*R1*C1) / (s^2 * (C1 + C2) * (1 + s*R1*C1*C2/(C1 + C2)))
* then has its closed-loop -3 dB bandwidth at 3.94 MHz, peaking 0.43 dB, unity gain at
* 2.65 MHz with 68.5 degrees of phase margin; with R and C 20 % low (ff_cold) the peaking is
* 0.72 dB, 20 % high (ss_hot) 0.41 dB (hand calculation of the equation above; the C++ loop
* model that holds the bandwidth and peaking rows is not built yet).
* Why so damped: the loop must settle a 1 ns phase error fast (the lock rows measure the mean
* frequency over 100 reference cycles after a settle, and the transistor loop costs about a
* minute of simulation for every 5 to 10 ns). A time-domain model of the linear loop (the
* pump's mean current Icp*error/Tref into this filter, the ring's gain, phase integrated per
* step of 0.5 ns), searched over R1 3 to 16 kohm, C1 20 to 140 pF, C1/C2 8 to 80 and Icp 10 to
* 15 uA with the bandwidth held at 3.6 to 4.6 MHz and the peaking under 1.2 dB (1.5 dB with R and
* C 20 % off), put this filter among the fastest: the mean frequency error of the 100 reference
* cycles after a 250 ns settle is 54 ppm for the 1 ns step alone, 97 ppm with the preset's
* frequency 0.1 % off and 139 ppm with 0.2 % (the previous filter, R1 5 kohm, C1 60 pF, C2 2 pF
* with 21 uA, left 209 ppm after 300 ns for the step alone: docs/notes/loop-settling-tail.md).
* Its price is a slow integral path: a preset 0.5 % off still leaves 130 to 190 ppm after
* 250 ns, so the presets must be close (benches/loop_presets.txt).
*
* Measured: as the load of the pump in bench pump, and in the closed loop (bench loop, in CI's
* `signoff run` and alone as `signoff sim signoff/pasco.toml loop --corner tt`): from a 1 ns
* phase error the loop settles to -46.2 ppm at tt and -54.7 ppm at ss_hot over the 100 reference
* cycles after a 150 ns settle (CI on commit 1cb4942; at ff_cold the run stops before lock:
* docs/notes/loop-first-run-second-fb-edge.md).
.subckt pasco_lpf vctrl vss
.param r1=10k c1=100p c2=2p
R1 vctrl mid {r1*rscale}
C1 mid vss {c1*cscale}
C2 vctrl vss {c2*cscale}
Cw_mid mid vss {cwire}
.ends pasco_lpf

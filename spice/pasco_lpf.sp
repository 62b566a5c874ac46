* pasco_lpf: the loop's second-order passive filter on vctrl.
*
* Topology: R1 in series with C1 from vctrl to vss (the loop's zero), and C2 from vctrl to vss
* (the pole that smooths the pump's pulses). Ideal elements scaled by the corner's rscale and
* cscale; the kit has no resistors or capacitors. The one local net (mid, between R1 and C1)
* carries {cwire}.
*
* Sizes: R1 = 20 kohm, C1 = 30 pF, C2 = 0.25 pF (zero at 265 kHz, pole at 32 MHz, C1/C2 = 120).
* The loop holds K = Icp*Kvco/N at 1006 A*Hz/V (the sequencer's trim, spice/pasco_cp.sp: about
* 2.9 uA at tt's band 9 and 4.41 GHz/V and N = 12.8, benches/loop_presets.txt). The type-II third-order loop
*   G(s) = K * (1 + s*R1*C1) / (s^2 * (C1 + C2) * (1 + s*R1*C1*C2/(C1 + C2)))
* then has, at K exactly (a calculation of the equation above, not a simulation; the rows
* bandwidth and peaking are the C++ loop model's, bench model, whose figures the README gives):
*   R and C nominal (tt):       -3 dB bandwidth 3.83 MHz, peaking 0.54 dB, unity gain 3.17 MHz,
*                               phase margin 79.6 degrees
*   R and C 20 % low (ff_cold): 3.10 MHz, 0.92 dB
*   R and C 20 % high (ss_hot): 4.78 MHz, 0.34 dB
* With R and C 20 % off the bandwidth moves with R1 (the proportional path sets the crossover),
* so the design centres it in the 3 to 5 MHz row: with K 3.8 % off either way (half a trim step
* at the trims the loop uses) the span over the three scales is 3.01 to 5.01 MHz and the peaking
* at most 0.95 dB. The sequencer's gain measurement holds Icp*R1*Kvco/N instead (its count
* goes through the pump's hold resistance, made of R1's resistors: rtl/pasco_seq.sv), which
* takes R1's scale out: with that product at 1006 A*Hz/V x 20 kohm the same calculation gives
* 3.80 / 3.81 / 3.88 MHz and 0.54 / 0.77 / 0.40 dB at nominal / 20 % low / 20 % high R and C.
* The loop bench's presets take their trims by that product (benches/loop_presets.txt).
* Why these values: the loop must settle a 1 ns phase error fast (the lock rows take the mean
* frequency over 100 reference cycles after a settle, and the transistor loop costs about a minute
* of simulation for every 5 to 10 ns). In a time-domain model of the same linear loop (the pump's
* mean current Icp*error/Tref into this filter, the ring's gain, integrated exactly in steps of
* 0.5 ns), the mean frequency error of the 100 cycles that start 150 ns after the 1 ns step is
* 36 ppm at nominal R and C, 93 ppm with them 20 % low and 0 ppm 20 % high, and the last time
* that the 100-cycle mean is off by more than 200 ppm is 112, 132 and 92 ns after the step.
* A search over R1 8 to 50 kohm, C1 5 to 100 pF, C2 0.25 to 3 pF and K (bandwidth centred in
* 3 to 5 MHz over the scales and K 3.5 to 5 % off, peaking under 1.5 dB) found none faster:
* the bandwidth row, not the filter, bounds the settling. The previous filter fell under the
* bandwidth row with R and C 20 % low (its figures: docs/notes/lpf-header-history.md). C2 is
* small: a charge q a reference cycle moves vctrl by q/C2 (0.4 mV for 0.1 fC), and the
* reference spur that it gives (its 250 MHz component through C2 into the ring's gain) is near
* -65 dBc for 0.1 fC (from that relation and the ring's gain; not simulated).
* The development scripts of this calculation are not kept; the C++ model is to redo it.
*
* Run as the load of the pump in bench pump (`signoff sim signoff/pasco.toml pump --corner tt`),
* in the closed transistor loop (bench loop: `signoff sim signoff/pasco.toml loop --corner tt`)
* and in the C++ loop model (bench model), which reads R1, C1 and C2 from this file.
.subckt pasco_lpf vctrl vss
.param r1=20k c1=30p c2=0.25p
R1 vctrl mid {r1*rscale}
C1 mid vss {c1*cscale}
C2 vctrl vss {c2*cscale}
Cw_mid mid vss {cwire}
* the ports' wires inside the block
Cw_vctrl vctrl vss {cwire}
.ends pasco_lpf

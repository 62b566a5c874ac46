* ldo bench, deck 3: noise of vref and vreg about the operating point (.noise).
* The script replaces @HEADER@, @NETLIST@ and @RLOAD@ as in deck 2 (ldo_ac.sp): bias and LDO on
* a quiet supply, en high and the bias's fast-start input fst low (each through 1 kohm), the
* ring replaced by the resistor @RLOAD@ ohm that draws its measured mean current, and a stand-in
* for the ring's fixed footer's gate on vref (pasco_vco's Nfix). The bench's own resistors (en's,
* fst's and the ring's stand-in) are noiseless (noisy=0): the figures are the bias's and the
* LDO's device noise alone (every FinFET's noise as the kit's BSIM-CMG models give it, and the
* thermal noise of the blocks' resistors); the ring's own noise is not part of them.
* KLU breaks .noise: no `klu` here, and the script checks that the log names ngspice's default
* solver (Sparse).
* Runs, each printed as "name = number":
*   spot densities of v(vref) and v(vreg) at 10 kHz, 100 kHz, 500 kHz, 1 MHz and 10 MHz (V/rtHz);
*   the integral of each over 10 kHz to 125 MHz (V rms, ngspice's onoise_total);
*   the same integral of each node seen through a noiseless first-order 4 MHz low-pass (a probe:
*   an ideal voltage copy, loading nothing, into R and C with noisy=0): that is
*   sqrt(fb^2 * integral of S(f)/(f^2 + fb^2) df) with fb = 4 MHz, which is what a loop of 4 MHz
*   bandwidth, taken as a first-order high-pass on the ring's phase, leaves of a frequency
*   modulation by the node: jitter = K * (this figure) / (fb * 2 pi f0) for a ring gain K (Hz/V)
*   at a carrier f0 (a calculation from these figures; benches/ldo.sh's header).
.include "@HEADER@"
.include "@NETLIST@"
.options method=trap reltol=1e-4
Vdd vdd 0 DC {vdd} AC 1
Ven ensrc 0 {vdd}
Ren ensrc en 1k noisy=0
Vfst fstsrc 0 0
Rfst fstsrc fst 1k noisy=0
Xb vdd 0 en vbn vbp vref fst pasco_bias
Xl vdd 0 en vref vbn vreg pasco_ldo
Rl vreg 0 @RLOAD@ noisy=0
* the ring's fixed footer's gate on vref (pasco_vco's Nfix, 50 fins at l = 40 nm; drain and
* source at vss)
Nfx 0 vref 0 0 nmos_lvt nfin=50 l=40n asej={fj_area(50)} adej={fj_area(50)} psej={fj_perim(50)} pdej={fj_perim(50)}
* probes: noiseless 4 MHz low-passes of vref and vreg (R = 1 kohm, C = 1/(2 pi 4 MHz 1 kohm))
Epf pfi 0 vref 0 1
Rpf pfi pfo 1k noisy=0
Cpf pfo 0 39.78874p
Epg pgi 0 vreg 0 1
Rpg pgi pgo 1k noisy=0
Cpg pgo 0 39.78874p
.control
op
let vref_op = v(vref)
echo "noise_vref_op_v = $&vref_op"
let vreg_op = v(vreg)
echo "noise_vreg_op_v = $&vreg_op"
noise v(vref) Vdd dec 50 1e4 1.25e8
let nt = onoise_total
echo "vref_int_v = $&nt"
noise v(vreg) Vdd dec 50 1e4 1.25e8
let nt = onoise_total
echo "vreg_int_v = $&nt"
noise v(pfo) Vdd dec 50 1e4 1.25e8
let nt = onoise_total
echo "vref_lp4m_v = $&nt"
noise v(pgo) Vdd dec 50 1e4 1.25e8
let nt = onoise_total
echo "vreg_lp4m_v = $&nt"
noise v(vref) Vdd dec 1 1e4 1e4
let s = onoise_spectrum
echo "vref_sd_10khz = $&s"
noise v(vref) Vdd dec 1 1e5 1e5
let s = onoise_spectrum
echo "vref_sd_100khz = $&s"
noise v(vref) Vdd dec 1 5e5 5e5
let s = onoise_spectrum
echo "vref_sd_500khz = $&s"
noise v(vref) Vdd dec 1 1e6 1e6
let s = onoise_spectrum
echo "vref_sd_1mhz = $&s"
noise v(vref) Vdd dec 1 1e7 1e7
let s = onoise_spectrum
echo "vref_sd_10mhz = $&s"
noise v(vreg) Vdd dec 1 1e4 1e4
let s = onoise_spectrum
echo "vreg_sd_10khz = $&s"
noise v(vreg) Vdd dec 1 1e5 1e5
let s = onoise_spectrum
echo "vreg_sd_100khz = $&s"
noise v(vreg) Vdd dec 1 5e5 5e5
let s = onoise_spectrum
echo "vreg_sd_500khz = $&s"
noise v(vreg) Vdd dec 1 1e6 1e6
let s = onoise_spectrum
echo "vreg_sd_1mhz = $&s"
noise v(vreg) Vdd dec 1 1e7 1e7
let s = onoise_spectrum
echo "vreg_sd_10mhz = $&s"
.endc
.end

* pasco_logic under ngspice's d_cosim: a development smoke deck (run by benches/dev/cosim_smoke.sh
* from the project root, after `make cosim-build`). It is no signoff bench.
*
* The logic (build/cosim/pasco_logic.so, Verilated by ngspice's vlnggen) sees one input vector
* in[28:0] = {M[3:0], F[18:0], preset, dn, up, rst_n, fb, ref} (rtl/pasco_logic.sv) and drives
* one output vector out[21:0], of which out[6:0] = {sel, n} are brought out here. The preset
* start is used (M and F on the preset pins); ref, up and dn are held low. d_cosim lists a
* vector's bits most significant first (the shim maps port index 0 to the vector's top bit),
* so the bracketed lists below run from in[28] down to in[0] and from out[21] down to out[0].
*
* Stimulus: a 250 MHz clock with 20 ps edges through 100 ohm into a kit buffer (node clk, the
* stand-in for fb), reset low from 1 ns to 3 ns, M and F from DC sources, all through
* adc_bridge. Outputs through dac_bridge (20 ps edges) and 100 ohm of source impedance into
* kit buffers (BUFx2), each loaded by a second buffer as its next stage. Reset is pulsed low
* from 1 to 3 ns; the first clock edge is at 5 ns; 15 edges are simulated.
*
* abstol=1e-10: with the default 1e-12 A, the kit cells fed by bridges failed Newton
* convergence at almost every step (about 20 fs steps, a quarter of them rejected, some
* 3 minutes a nanosecond); with 1e-10 A the same deck takes 1 ps steps with none rejected.
* The maximum step of 1 ps bounds the adc_bridge's timing jitter on the clock.

.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include build/kit/asap7sc7p5t_28_L_schematic.sp
.temp 25
.param vdd=0.7
* N_F = 11 + 498752/(8*2^16) = 11.951171875: Fi = 7, F[15:0] = 40000, so n steps between 11 and 12
.param mval=11 fval=498752

Vdd vdd 0 {vdd}
Vclk clk_src 0 PULSE(0 {vdd} 5n 20p 20p 1.98n 4n)
Rclk clk_src clk_a 100
Xclkbuf clk_a vdd 0 clk BUFx2_ASAP7_75t_L
Vrst rst_n 0 PWL(0 {vdd} 1n {vdd} 1.02n 0 3n 0 3.02n {vdd})
Vm0 m0 0 {vdd*(floor(mval/1)-2*floor(mval/2))}
Vm1 m1 0 {vdd*(floor(mval/2)-2*floor(mval/4))}
Vm2 m2 0 {vdd*(floor(mval/4)-2*floor(mval/8))}
Vm3 m3 0 {vdd*(floor(mval/8)-2*floor(mval/16))}
Vf0 f0 0 {vdd*(floor(fval/1)-2*floor(fval/2))}
Vf1 f1 0 {vdd*(floor(fval/2)-2*floor(fval/4))}
Vf2 f2 0 {vdd*(floor(fval/4)-2*floor(fval/8))}
Vf3 f3 0 {vdd*(floor(fval/8)-2*floor(fval/16))}
Vf4 f4 0 {vdd*(floor(fval/16)-2*floor(fval/32))}
Vf5 f5 0 {vdd*(floor(fval/32)-2*floor(fval/64))}
Vf6 f6 0 {vdd*(floor(fval/64)-2*floor(fval/128))}
Vf7 f7 0 {vdd*(floor(fval/128)-2*floor(fval/256))}
Vf8 f8 0 {vdd*(floor(fval/256)-2*floor(fval/512))}
Vf9 f9 0 {vdd*(floor(fval/512)-2*floor(fval/1024))}
Vf10 f10 0 {vdd*(floor(fval/1024)-2*floor(fval/2048))}
Vf11 f11 0 {vdd*(floor(fval/2048)-2*floor(fval/4096))}
Vf12 f12 0 {vdd*(floor(fval/4096)-2*floor(fval/8192))}
Vf13 f13 0 {vdd*(floor(fval/8192)-2*floor(fval/16384))}
Vf14 f14 0 {vdd*(floor(fval/16384)-2*floor(fval/32768))}
Vf15 f15 0 {vdd*(floor(fval/32768)-2*floor(fval/65536))}
Vf16 f16 0 {vdd*(floor(fval/65536)-2*floor(fval/131072))}
Vf17 f17 0 {vdd*(floor(fval/131072)-2*floor(fval/262144))}
Vf18 f18 0 {vdd*(floor(fval/262144)-2*floor(fval/524288))}

.model adcb adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1e-12 fall_delay=1e-12)
Vpre pre 0 {vdd}
Vlow lowl 0 0
Aadc [ m3 m2 m1 m0 f18 f17 f16 f15 f14 f13 f12 f11 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0 pre lowl lowl rst_n clk lowl ]
+ [ di28 di27 di26 di25 di24 di23 di22 di21 di20 di19 di18 di17 di16 di15 di14 di13 di12 di11 di10 di9 di8 di7 di6 di5 di4 di3 di2 di1 di0 ] adcb

.model pasco_cosim d_cosim(simulation="build/cosim/pasco_logic.so" delay=1e-12 queue_size=1024)
Alogic [ di28 di27 di26 di25 di24 di23 di22 di21 di20 di19 di18 di17 di16 di15 di14 di13 di12 di11 di10 di9 di8 di7 di6 di5 di4 di3 di2 di1 di0 ]
+ [ do21 do20 do19 do18 do17 do16 do15 do14 do13 do12 do11 do10 do9 do8 do7 do6 do5 do4 do3 do2 do1 do0 ] pasco_cosim

.model dacb dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=2e-11 t_fall=2e-11)
Adac [ do6 do5 do4 do3 do2 do1 do0 ]
+ [ a_s2 a_s1 a_s0 a_n3 a_n2 a_n1 a_n0 ] dacb
Rs_n0 a_n0 ar_n0 100
Xb_n0 ar_n0 vdd 0 y_n0 BUFx2_ASAP7_75t_L
Xl_n0 y_n0 vdd 0 z_n0 BUFx2_ASAP7_75t_L
Rs_n1 a_n1 ar_n1 100
Xb_n1 ar_n1 vdd 0 y_n1 BUFx2_ASAP7_75t_L
Xl_n1 y_n1 vdd 0 z_n1 BUFx2_ASAP7_75t_L
Rs_n2 a_n2 ar_n2 100
Xb_n2 ar_n2 vdd 0 y_n2 BUFx2_ASAP7_75t_L
Xl_n2 y_n2 vdd 0 z_n2 BUFx2_ASAP7_75t_L
Rs_n3 a_n3 ar_n3 100
Xb_n3 ar_n3 vdd 0 y_n3 BUFx2_ASAP7_75t_L
Xl_n3 y_n3 vdd 0 z_n3 BUFx2_ASAP7_75t_L
Rs_s0 a_s0 ar_s0 100
Xb_s0 ar_s0 vdd 0 y_s0 BUFx2_ASAP7_75t_L
Xl_s0 y_s0 vdd 0 z_s0 BUFx2_ASAP7_75t_L
Rs_s1 a_s1 ar_s1 100
Xb_s1 ar_s1 vdd 0 y_s1 BUFx2_ASAP7_75t_L
Xl_s1 y_s1 vdd 0 z_s1 BUFx2_ASAP7_75t_L
Rs_s2 a_s2 ar_s2 100
Xb_s2 ar_s2 vdd 0 y_s2 BUFx2_ASAP7_75t_L
Xl_s2 y_s2 vdd 0 z_s2 BUFx2_ASAP7_75t_L

.options method=trap abstol=1e-10
.control
tran 1p 66n 0 1p
set wr_singlescale
set wr_vecnames
wrdata build/cosim/cosim_smoke_wave.txt v(clk) v(y_n0) v(y_n1) v(y_n2) v(y_n3) v(y_s0) v(y_s1) v(y_s2)
let pasco_tlast = time[length(time)-1]
echo "pasco_tend = $&pasco_tlast"
.endc
.end

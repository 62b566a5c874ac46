* Development top for the behavioural divider: the same ports as spice/pasco_pll.sp, with
* pasco_pmux, pasco_counter, pasco_retime and the divider logic replaced by one d_cosim model
* (build/behavioural/bh_divider_logic.so from bh_divider_logic.v: ngspice holds one d_cosim
* instance a run, so the logic joins the stand-ins here, and the deck then has no logic of its
* own). The ratio's bits are written in by benches/behavioural/loop_dev.sh. For the development deck
* only; no signoff bench includes it. The other blocks are whatever the deck includes.
.subckt pasco_pll vdd vss en ref band0 band1 band2 band3 trim0 trim1 trim2 trim3
+ n0 n1 n2 n3 sel0 sel1 sel2 rstb fb clkout vctrl hold fst
Xbias vdd vss en vbn vbp vref fst pasco_bias
Xldo vdd vss en vref vbn vreg pasco_ldo
Xvco vreg vss vctrl band0 band1 band2 band3 p0 p1 p2 p3 p4 p5 p6 p7 vref pasco_vco
Xpfd vdd vss ref fb up upb dn dnb rstb pasco_pfd
Xcp vdd vss up upb dn dnb vbn vbp trim0 trim1 trim2 trim3 vctrl hold pasco_cp
Xlpf vctrl vss pasco_lpf
Xob vdd vss p0 clkout pasco_outbuf
* RATIO_BITS: the development script puts a d_pullup or d_pulldown here for each bit of M and F
.model bh_one d_pullup
.model bh_zero d_pulldown
Aadcp [p0 p1 p2 p3 p4 p5 p6 p7 rstb] [dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 drst] bh_top_adc_ph
Acos [df18 df17 df16 df15 df14 df13 df12 df11 df10 df9 df8 df7 df6 df5 df4 df3 df2 df1 df0
+ dm3 dm2 dm1 dm0 drst dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0]
+ [ds2 ds1 ds0 dn3 dn2 dn1 dn0 dtc dck dfb] bh_top_cosim
Adac [dfb dck dtc] [fb ck tc] bh_top_dac
.model bh_top_cosim d_cosim(simulation="build/behavioural/bh_divider_logic.so" delay=3e-12 queue_size=8192)
.model bh_top_adc_ph adc_bridge(in_low=0.22 in_high=0.33 rise_delay=1e-12 fall_delay=1e-12)
.model bh_top_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10e-12 t_fall=10e-12)
.ends pasco_pll

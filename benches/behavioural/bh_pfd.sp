* Behavioural stand-in for pasco_pfd, for the development deck only. Same ports.
* Two XSPICE flip-flops with D = 1, clocked by ref and fb, cleared together by AND(up, dn)
* after a reset delay of 60 ps, and held cleared while rstb is low; every delay is set
* (XSPICE's default is 1 ns).
.subckt pasco_pfd vdd vss ref fb up upb dn dnb rstb
Aadc [ref fb rstb] [dref dfb drstb] bh_pfd_adc
Ainv drstb nrst bh_pfd_inv
Ahi hi bh_pfd_pullup
Afu hi dref nul rst qu nqu bh_pfd_dff
Afd hi dfb nul rst qd nqd bh_pfd_dff
Aand [qu qd] rsta bh_pfd_and
Aor [rsta nrst] rst bh_pfd_or
Alo nul bh_pfd_pulldown
Adac [qu nqu qd nqd] [up upb dn dnb] bh_pfd_dac
.model bh_pfd_adc adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1e-12 fall_delay=1e-12)
.model bh_pfd_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10e-12 t_fall=10e-12)
.model bh_pfd_dff d_dff(clk_delay=5e-12 set_delay=5e-12 reset_delay=5e-12 rise_delay=5e-12 fall_delay=5e-12)
.model bh_pfd_and d_and(rise_delay=60e-12 fall_delay=5e-12)
.model bh_pfd_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model bh_pfd_or d_or(rise_delay=1e-12 fall_delay=1e-12)
.model bh_pfd_pullup d_pullup
.model bh_pfd_pulldown d_pulldown
.ends pasco_pfd

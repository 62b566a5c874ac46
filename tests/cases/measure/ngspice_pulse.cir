* Known-answer input for the measurement code: ngspice's own wrdata format.
* A 1.6 GHz clock inside a subcircuit (linear 20 ps edges, 0 to 0.55 V, mid-swing rises at
* 110 ps + 625 ps*k, falls 312.5 ps later) and a 250 MHz reference (0 to 0.7 V, rises at
* 1.015 ns + 4 ns*k). Run from this folder: ngspice -b ngspice_pulse.cir
.subckt clk out
vp n1 0 pulse(0 0.55 0.1n 20p 20p 292.5p 625p)
r1 n1 out 1k
r2 out 0 1meg
.ends
xdut out clk
vref ref 0 pulse(0 0.7 1n 30p 30p 1.97n 4n)
.tran 10p 9.5n
.control
set wr_singlescale
set wr_vecnames
run
wrdata ngspice_pulse.txt v(xdut.n1) v(ref)
.endc
.end

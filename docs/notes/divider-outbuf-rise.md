# pasco_outbuf: the first taper was too weak for 50 fF

What was seen: with stages of 2/1, 3/3, 10/10 and 32/32 fins (NMOS/PMOS) the divider bench
(`signoff sim signoff/pasco.toml divider --corner tt`) measured a 20-80 % rise of clkout into
50 fF of 25 ps, against under 20 ps wanted.

Cause: 32 fins of PMOS give about 1.2 mA at full drive; the mean current through the 20-80 %
swing is well below that, and 50 fF times 0.42 V over 20 ps needs about 1 mA on average.

Fix: stages of 4/4, 14/14 and 48/48 fins (the first stage stays 2/1, the size of each input
of pasco_pmux). That first stage is a load on p0 that the other phases did not have, which
made p0's edge late at the mux's output; pasco_pmux now carries a dummy of it on each of
p1..p7 (docs/notes/pmux-phase-symmetry.md).

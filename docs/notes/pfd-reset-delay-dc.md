# PFD: stacked-device inverters in the reset delay broke the DC operating point at -40 C

**What failed.** The first reset delay was four inverters of two series devices each (two
series nmos, two series pmos, same gate), a compact way to get slow stages. In each such
stage the middle node of the off side sits between two off devices with equal gates. At -40 C
(ss and ff) ngspice could not find the PFD's DC operating point at all ("Timestep too small",
node l1_p), even with the PFD alone on ideal inputs; at 25 C it converged.

**Fix.** Six plain inverters, the first five of one fin at L = 40 nm (twice the minimum) and the
last of three fins: the same reset delay (pulses 59 and 62 ps at tt against 58 and 61 ps) with
no such node. The PFD alone then converges at ss and ff, -40 C.

**Later.** To cut the device count the delay became one one-fin inverter into a 2 fF capacitor
and one three-fin inverter, with the reset gate a two-input nand of up and dn (56 devices in
all, against 68). It has no stacked node of that kind either; pulses 66 and 68 ps at tt.

# ldo: the OTA's output range and the light-load error

**What failed.** The first OTA (NMOS pair, minimum-length PMOS mirror, 20-fin inputs)
regulated to within 1 mV at 3 mA but left vreg 6 mV (tt) to 21 mV (ff, 125 C) above vref at
0.3 mA. The 3000-fin pass device needs only 0.13 to 0.2 V of source-gate voltage at light
load, so the OTA's output sits within 0.13 to 0.2 V of vdd, where the output-side mirror
device (Nm4) is nearly out of saturation: it sourced 13% less than the diode side and its
output conductance was five times that side's. The OTA's gain there fell to about 8, and
its balance point (the output voltage at which both mirror devices see the same
source-drain voltage) sat near vdd - 0.3 V, far from the light-load output.

**Fix.** (1) Mirror and input devices at twice the minimum length (l = 42n), for less
drain-induced barrier lowering; (2) 2 kohm in series with the mirror's diode (Rd, between
Nm3's drain and the common gate): the diode's source-drain voltage is then about 0.11 V
less than its source-gate voltage, which moves the balance point into the middle of the
output's working range; (3) the bleeder (a vbn mirror) keeps a minimum load. The light-load
error fell to 2 to 9 mV over corners (see the ldo bench).

**Later.** With the ring as the load (0.35 to 0.62 mA) the 3000-fin pass device was again too
wide for the OTA's output range; docs/notes/ldo-pass-size-light-load.md has the resizing
(600 fins, Rd 300 ohm for a 100 uA side current).

* Development stand-in for pasco_bias in the pump bench only (not part of the IP):
* ideal 10 uA sources into a 4-fin nmos_lvt diode (vbn) and a 4-fin pmos_lvt diode (vbp),
* the bias that "Pasco: architecture and block interfaces" (Bias currents) promises. The
* pump bench takes it only when PUMP_BIAS_STANDIN names this file; by default it uses pasco_bias.
.subckt pump_bias_standin vdd vss vbn vbp
Ibn vdd vbn 10u
Nbn vbn vbn vss vss nmos_lvt nfin=4
Ibp vbp vss 10u
Nbp vbp vbp vdd vdd pmos_lvt nfin=4
Cbn vbn vss 1p
Cbp vbp vdd 1p
.ends pump_bias_standin

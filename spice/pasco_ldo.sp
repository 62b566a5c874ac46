* pasco_ldo: PMOS pass device and a five-transistor OTA; vreg (0.55 V) feeds the ring.
*
* Topology. OTA: NMOS input pair Nm1 (gate vreg) and Nm2 (gate vref), 30 fins at l = 42n, PMOS
* mirror load Nm3/Nm4 (48 fins, l = 42n) with Rd (2 kohm) in series with the diode side, tail
* Nt (160 fins, a 40:1 mirror of the bias's 4-fin vbn diode: 400 uA) over the enable switch
* Ntsw (64 fins). The OTA's output g drives the pass device Npass (3000 fins) through the lag
* network Rg (1 kohm) and Cq (10 pF to vdd), and Cout (120 pF) is on vreg.
* Sizes. Twice the minimum length in the pair and mirror, and Rd, keep the OTA's gain at the
* gate voltages of light load (docs/notes/ldo-light-load-offset.md). The pass device is wide so
* that it works in weak inversion with 0.115 V across it at ss_hot (more gm and output
* resistance than a narrow one in triode; docs/notes/ldo-psrr-pass-gds.md). Cout sets the
* dominant pole and holds vreg against the ring's current pulses; above the zero of Rg and Cq
* the OTA's gain is gm*Rg, which sets the loop's crossover. The tail is 400 uA and Cq 10 pF so
* that the OTA slews the gate by about 40 mV/ns and vreg settles within 30 ns of en
* (docs/notes/ldo-start-up-slew.md). Cq to vdd makes the gate follow vdd above the loop's
* bandwidth, so the pass device's source-gate voltage holds against ripple.
* Enable: en low turns the pass device off (Npoff pulls g to vdd), opens the tail and bleeder
* switches and pulls vreg to vss (Nvoff, from a local inverter Npi/Nni). Rtn, Rts and Rbs give
* the tail and switch nodes a DC path while en is low (docs/notes/ldo-en-edge-newton.md).
* Bleeder: Nbl, a 20-fin vbn mirror (50 uA) over Nbsw, a minimum load on vreg.
* Devices: 13 FinFETs.
*
* Measured (bench ldo: the ring pasco_vco running as the load at band 8 and vctrl 0.325 V,
* started from 0 V with en high through 1 kohm; AC with the ring as its mean resistance), with
*   signoff sim signoff/pasco.toml ldo --corner tt
* in build/signoff/pasco.sim.ldo/spec/ldo/tt: vreg_v = 0.5503 (vref 0.5496), iring_ma = 0.459,
* fring_ghz = 2.93, start_ns = 23.4 (en to vreg within 2 %), start_peak_v = 0.553,
* psrr_1mhz_db = -13.2, psrr_10mhz_db = -12.6, psrr_25mhz_db = -14.5, psrr_100mhz_db = -31.4
* (AC, bias included), psrr_100mhz_ring_db = -31.7 (transient, ring running),
* load_reg_mv_per_ma = 4.5, loop_dc_db = 41.5, ugb_mhz = 33.6, pm_deg = 70.6.
.subckt pasco_ldo vdd vss en vref vbn vreg
* OTA: NMOS pair, PMOS mirror load (diode side through Rd), tail mirrored from vbn
Nm1 d1 vreg tn vss nmos_lvt nfin=30 l=42n
Nm2 g vref tn vss nmos_lvt nfin=30 l=42n
Nm3 d1a d1 vdd vdd pmos_lvt nfin=48 l=42n
Rd d1a d1 {2k*rscale}
Nm4 g d1 vdd vdd pmos_lvt nfin=48 l=42n
Nt tn vbn ts vss nmos_lvt nfin=160
Ntsw ts en vss vss nmos_lvt nfin=64
* keep-alive resistors: tn, ts and bs are otherwise held only by leakage while en is low
Rtn tn vss {2Meg*rscale}
Rts ts vss {1Meg*rscale}
* pass device and the gate's lag network (Rg, Cq to vdd)
Npass vreg g vdd vdd pmos_lvt nfin=3000
Rg g q {1k*rscale}
Cq q vdd {10p*cscale}
* en low: gate to vdd (pass off), tail and bleeder cut
Npoff g en vdd vdd pmos_lvt nfin=4
* en low: vreg held at vss (enb from a local inverter)
Npi enb en vdd vdd pmos_lvt nfin=1
Nni enb en vss vss nmos_lvt nfin=1
Nvoff vreg enb vss vss nmos_lvt nfin=2
* bleeder: a vbn mirror that holds a minimum load on vreg
Nbl vreg vbn bs vss nmos_lvt nfin=20
Nbsw bs en vss vss nmos_lvt nfin=8
Rbs bs vss {1Meg*rscale}
Cout vreg vss {120p*cscale}
Cw1 d1 vss {cwire}
Cw2 d1a vss {cwire}
Cw3 tn vss {cwire}
Cw4 g vss {cwire}
Cw5 ts vss {cwire}
Cw6 q vss {cwire}
Cw7 bs vss {cwire}
Cw8 vreg vss {cwire}
Cw9 en vss {cwire}
Cw10 enb vss {cwire}
.ends pasco_ldo

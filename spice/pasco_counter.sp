* pasco_counter: the VCO-rate programmable counter. It counts n = 8*n3 + 4*n2 + 2*n1 + n0
* periods of ck (8 to 15) and raises tc for the last of them. State c (4 bits): at a rising
* edge of ck with tc high, c <= n; else c <= c - 1; tc = (c == 1), kept in a flop of its own
* (its D is c == 2), so tc is a flop output with a clean edge. The counter takes n at the edge
* where it reloads, the edge at which tc is high (the one on which fb rises). While rstb is
* low it loads n at every edge and holds tc low (its D is gated by rstb); it counts from n
* after rstb rises. From any power-up state it reaches the cycle within 16 edges (c = 0 counts
* on to 15, any c down to 1, then it reloads).
*
* Topology (115 devices): five TSPC flops (as in pasco_retime: 9 devices and an inverter
* each) clocked by ck, transmission-gate muxes and static gates.
*   c_k  = NOT cb_k, cb_k the stage-3 output of flop k (dynamic, held while ck is low)
*   ld   = NAND(tcbi, rstb) = tc OR NOT rstb; ldb = NOT ld
*   c - 1: dec0 = cb0; dec1 = c0 ? c1 : cb1; b2 = NOR(c0, c1); dec2 = b2 ? cb2 : c2;
*          b3 = NOR(NOT b2, c2); dec3 = b3 ? cb3 : c3 (transmission-gate muxes)
*   d_k  = ld ? n_k : dec_k (transmission-gate muxes into the flops' first stages)
*   tcn  = NOR(c3, c2, NAND(cb0, c1), NOT rstb) = rstb AND (c == 2), into the tc flop;
*   tc   = NOT tcbi (2/2 fins: it drives the retime flop, the mux's ld and its inverter)
* Sizes: one fin, but the TSPC stage-2 pull-down and stage-3 PMOS (2 fins, see pasco_retime)
*   and the NOR gates' series PMOS (2 fins). The longest path (ck -> c0 -> b2 -> b3 -> dec3
*   -> d3) is about seven gate delays, far inside a VCO period (250 ps at 4 GHz).
* Measured with the divider bench (the whole divider behind the ring, the logic under d_cosim):
*   `signoff sim signoff/pasco.toml divider --corner C`; not run on the current ring (its
*   figures at tt, ss_hot and ff_cold on the earlier ring: docs/notes/divider-bench-runs.md and
*   the README). Not run: mismatch.
* every FinFET's source and drain junctions, by one rule (fj_area, fj_perim)
.include pasco_junctions.inc
.subckt pasco_counter vdd vss ck n0 n1 n2 n3 rstb tc
* state flops c0..c3: D_k from the load mux; stage 3 cb_k (= NOT c_k), inverter c_k
Nc0p10 c0_a d0 vdd vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nc0pc1 c0_x ck c0_a vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nc0n10 c0_x d0 vss vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nc0pc2 c0_y ck vdd vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nc0n2 c0_y c0_x c0_b vss nmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Nc0nc2 c0_b ck vss vss nmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Nc0p3 cb0 c0_y vdd vdd pmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Nc0nc3 cb0 ck c0_c vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nc0n3 c0_c c0_y vss vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nic0n c0 cb0 vss vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nic0p c0 cb0 vdd vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nc1p10 c1_a d1 vdd vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nc1pc1 c1_x ck c1_a vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nc1n10 c1_x d1 vss vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nc1pc2 c1_y ck vdd vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nc1n2 c1_y c1_x c1_b vss nmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Nc1nc2 c1_b ck vss vss nmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Nc1p3 cb1 c1_y vdd vdd pmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Nc1nc3 cb1 ck c1_c vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nc1n3 c1_c c1_y vss vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nic1n c1 cb1 vss vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nic1p c1 cb1 vdd vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nc2p10 c2_a d2 vdd vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nc2pc1 c2_x ck c2_a vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nc2n10 c2_x d2 vss vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nc2pc2 c2_y ck vdd vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nc2n2 c2_y c2_x c2_b vss nmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Nc2nc2 c2_b ck vss vss nmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Nc2p3 cb2 c2_y vdd vdd pmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Nc2nc3 cb2 ck c2_c vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nc2n3 c2_c c2_y vss vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nic2n c2 cb2 vss vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nic2p c2 cb2 vdd vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nc3p10 c3_a d3 vdd vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nc3pc1 c3_x ck c3_a vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nc3n10 c3_x d3 vss vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nc3pc2 c3_y ck vdd vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nc3n2 c3_y c3_x c3_b vss nmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Nc3nc2 c3_b ck vss vss nmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Nc3p3 cb3 c3_y vdd vdd pmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Nc3nc3 cb3 ck c3_c vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nc3n3 c3_c c3_y vss vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nic3n c3 cb3 vss vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nic3p c3 cb3 vdd vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
* tc flop: D = tcn = rstb AND (c == 2); stage 3 tcbi; tc = NOT tcbi
Ntp10 t_a tcn vdd vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Ntpc1 t_x ck t_a vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Ntn10 t_x tcn vss vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Ntpc2 t_y ck vdd vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Ntn2 t_y t_x t_b vss nmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Ntnc2 t_b ck vss vss nmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Ntp3 tcbi t_y vdd vdd pmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Ntnc3 tcbi ck t_c vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Ntn3 t_c t_y vss vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nitcn tc tcbi vss vss nmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Nitcp tc tcbi vdd vdd pmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
* load control: ld = tc OR NOT rstb = NAND(tcbi, rstb); ldb
Ngldn1 ld tcbi gld_m vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Ngldn2 gld_m rstb vss vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Ngldp1 ld tcbi vdd vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Ngldp2 ld rstb vdd vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nildbn ldb ld vss vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nildbp ldb ld vdd vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
* decrement c - 1: dec0 = cb0; dec1 = c0 ? c1 : cb1; borrow b2 = NOR(c0,c1), b3 = b2 AND NOT c2
Nmdec1an dec1 c0 c1 vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nmdec1ap dec1 cb0 c1 vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nmdec1bn dec1 cb0 cb1 vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nmdec1bp dec1 c0 cb1 vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Ngb2p0 gb2_s0 c0 vdd vdd pmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Ngb2p1 b2 c1 gb2_s0 vdd pmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Ngb2n0 b2 c0 vss vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Ngb2n1 b2 c1 vss vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nib2n b2b b2 vss vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nib2p b2b b2 vdd vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nmdec2an dec2 b2 cb2 vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nmdec2ap dec2 b2b cb2 vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nmdec2bn dec2 b2b c2 vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nmdec2bp dec2 b2 c2 vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Ngb3p0 gb3_s0 b2b vdd vdd pmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Ngb3p1 b3 c2 gb3_s0 vdd pmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Ngb3n0 b3 b2b vss vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Ngb3n1 b3 c2 vss vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nib3n b3b b3 vss vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nib3p b3b b3 vdd vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nmdec3an dec3 b3 cb3 vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nmdec3ap dec3 b3b cb3 vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nmdec3bn dec3 b3b c3 vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nmdec3bp dec3 b3 c3 vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
* load mux: d_k = ld ? n_k : dec_k
Nmld0an d0 ld n0 vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nmld0ap d0 ldb n0 vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nmld0bn d0 ldb cb0 vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nmld0bp d0 ld cb0 vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nmld1an d1 ld n1 vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nmld1ap d1 ldb n1 vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nmld1bn d1 ldb dec1 vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nmld1bp d1 ld dec1 vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nmld2an d2 ld n2 vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nmld2ap d2 ldb n2 vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nmld2bn d2 ldb dec2 vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nmld2bp d2 ld dec2 vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nmld3an d3 ld n3 vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nmld3ap d3 ldb n3 vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nmld3bn d3 ldb dec3 vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nmld3bp d3 ld dec3 vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
* terminal count: tcn = NOR(c3, c2, NAND(cb0, c1), NOT rstb)
Ngtcan1 tca cb0 gtca_m vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Ngtcan2 gtca_m c1 vss vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Ngtcap1 tca cb0 vdd vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Ngtcap2 tca c1 vdd vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nirstn rstbb rstb vss vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nirstp rstbb rstb vdd vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Ngtcp0 gtc_s0 c3 vdd vdd pmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Ngtcp1 gtc_s1 c2 gtc_s0 vdd pmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Ngtcp2 gtc_s2 tca gtc_s1 vdd pmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Ngtcp3 tcn rstbb gtc_s2 vdd pmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Ngtcn0 tcn c3 vss vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Ngtcn1 tcn c2 vss vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Ngtcn2 tcn tca vss vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Ngtcn3 tcn rstbb vss vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
* ---- wire load on every local net
Cw_b2 b2 vss {cwire}
Cw_b2b b2b vss {cwire}
Cw_b3 b3 vss {cwire}
Cw_b3b b3b vss {cwire}
Cw_c0 c0 vss {cwire}
Cw_c0_a c0_a vss {cwire}
Cw_c0_b c0_b vss {cwire}
Cw_c0_c c0_c vss {cwire}
Cw_c0_x c0_x vss {cwire}
Cw_c0_y c0_y vss {cwire}
Cw_c1 c1 vss {cwire}
Cw_c1_a c1_a vss {cwire}
Cw_c1_b c1_b vss {cwire}
Cw_c1_c c1_c vss {cwire}
Cw_c1_x c1_x vss {cwire}
Cw_c1_y c1_y vss {cwire}
Cw_c2 c2 vss {cwire}
Cw_c2_a c2_a vss {cwire}
Cw_c2_b c2_b vss {cwire}
Cw_c2_c c2_c vss {cwire}
Cw_c2_x c2_x vss {cwire}
Cw_c2_y c2_y vss {cwire}
Cw_c3 c3 vss {cwire}
Cw_c3_a c3_a vss {cwire}
Cw_c3_b c3_b vss {cwire}
Cw_c3_c c3_c vss {cwire}
Cw_c3_x c3_x vss {cwire}
Cw_c3_y c3_y vss {cwire}
Cw_cb0 cb0 vss {cwire}
Cw_cb1 cb1 vss {cwire}
Cw_cb2 cb2 vss {cwire}
Cw_cb3 cb3 vss {cwire}
Cw_d0 d0 vss {cwire}
Cw_d1 d1 vss {cwire}
Cw_d2 d2 vss {cwire}
Cw_d3 d3 vss {cwire}
Cw_dec1 dec1 vss {cwire}
Cw_dec2 dec2 vss {cwire}
Cw_dec3 dec3 vss {cwire}
Cw_gb2_s0 gb2_s0 vss {cwire}
Cw_gb3_s0 gb3_s0 vss {cwire}
Cw_gld_m gld_m vss {cwire}
Cw_gtc_s0 gtc_s0 vss {cwire}
Cw_gtc_s1 gtc_s1 vss {cwire}
Cw_gtc_s2 gtc_s2 vss {cwire}
Cw_gtca_m gtca_m vss {cwire}
Cw_ld ld vss {cwire}
Cw_ldb ldb vss {cwire}
Cw_rstbb rstbb vss {cwire}
Cw_t_a t_a vss {cwire}
Cw_t_b t_b vss {cwire}
Cw_t_c t_c vss {cwire}
Cw_t_x t_x vss {cwire}
Cw_t_y t_y vss {cwire}
Cw_tca tca vss {cwire}
Cw_tcbi tcbi vss {cwire}
Cw_tcn tcn vss {cwire}
Cw_ck ck vss {cwire}
Cw_n0 n0 vss {cwire}
Cw_n1 n1 vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_n3 n3 vss {cwire}
Cw_rstb rstb vss {cwire}
Cw_tc tc vss {cwire}
.ends pasco_counter

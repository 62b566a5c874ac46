`timescale 1ns / 1ps
`default_nettype none
// pasco_logic: the thin wrapper of pasco_core for ngspice's d_cosim, which wants exactly one
// input vector and one output vector (each 32 bits or fewer, no inout; Verilator, through
// `ngspice vlnggen`, reorders the ports of a module, so each side is one vector). It holds
// no logic: wiring and tie-offs only. The C++ model instantiates pasco_core itself.
//
// Input fields, bit 0 first:
//     in[0]      ref_clk     the reference (rising edge)
//     in[1]      fb_clk      fb, the divider output (rising edge)
//     in[2]      rst_n       active-low reset, driven explicitly (the Verilator side is
//                            two-state)
//     in[3]      pfd_up      the PFD's up
//     in[4]      pfd_dn      the PFD's dn
//     in[5]      preset_i    preset start: the fb domain's ratio word from in[28:6]
//     in[24:6]   F           preset_w_i[18:0], the fractional word
//     in[28:25]  M           preset_w_i[22:19], the integer part; N_F = M + F / (8 * 2^16)
// Output fields, bit 0 first:
//     out[3:0]   n           the counter's count for the next division
//     out[6:4]   sel         the phase mux's select for the next division
//     out[10:7]  band        the ring's band code
//     out[14:11] trim        the pump's trim code
//     out[15]    ldo_en      the analog en (bias and LDO)
//     out[16]    vc_hold     holds vctrl at mid-window during band search
//     out[17]    div_rstb    releases the counter and the PFD
//     out[18]    lock
//     out[19]    lol         sticky loss of lock
//     out[20]    cal_fail
//     out[21]    fst         the bias's fast start (added at the end: every bit below keeps
//                            its place, and a deck that wires out[20:0] alone leaves it
//                            unwired)
// The register port is tied off here (no write; read data not brought out): both vectors
// would need 26 and 16 more bits than d_cosim takes, and the ngspice decks start the loop
// from the preset pins (benches/lib/loop_deck.sh). The C++ model, on pasco_core, writes
// the registers.
//
// The wrapper is for simulation only: synthesis (which defines SYNTHESIS) skips it, so that
// the synthesised top is pasco_core.
`ifndef SYNTHESIS
module pasco_logic (
    input  logic [28:0] in,
    output logic [21:0] out
);
    logic [15:0] reg_rdata_unused;

    pasco_core u_core (
        .ref_clk    (in[0]),
        .fb_clk     (in[1]),
        .rst_n      (in[2]),
        .pfd_up     (in[3]),
        .pfd_dn     (in[4]),
        .reg_we     (1'b0),
        .reg_addr   (4'd0),
        .reg_wdata  (16'd0),
        .reg_rdata  (reg_rdata_unused),
        .ldo_en     (out[15]),
        .band       (out[10:7]),
        .trim       (out[14:11]),
        .vc_hold    (out[16]),
        .div_rstb   (out[17]),
        .n          (out[3:0]),
        .sel        (out[6:4]),
        .lock       (out[18]),
        .lol        (out[19]),
        .cal_fail   (out[20]),
        .preset_i   (in[5]),
        .preset_w_i (in[28:6]),
        .fst        (out[21])
    );
endmodule
`endif
`default_nettype wire

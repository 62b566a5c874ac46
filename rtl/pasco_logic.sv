`timescale 1ns / 1ps
`default_nettype none
// pasco_logic: the thin wrapper of pasco_core for ngspice's d_cosim, which wants exactly one
// input vector and one output vector (each 32 bits or fewer, no inout; Verilator, through
// `ngspice vlnggen`, reorders the ports of a module, so each side is one vector). It holds
// no logic: wiring, tie-offs and one inversion (out[15], below). The C++ model instantiates
// pasco_core itself.
//
// Input fields, bit 0 first:
//     in[0]      ref_clk     the reference (rising edge)
//     in[1]      fb_clk      fb, the divider output (rising edge)
//     in[2]      rst_n       active-low reset, driven explicitly (the Verilator side is
//                            two-state)
//     in[3]      pfd_up      the PFD's up, from its lock-detector output (pasco_pfd's up_ld)
//     in[4]      pfd_dn      the PFD's dn, from its lock-detector output (pasco_pfd's dn_ld)
//     in[5]      op_start_i  the start from an operating point (a strap; pasco_core, pasco_seq)
//     in[6]      reg_we      the register write port, taken at ref_clk's rising edge
//     in[10:7]   reg_addr
//     in[26:11]  reg_wdata
// In ngspice, bridge every input at one threshold (adc_bridge in_low = in_high, vdd/2, as
// benches/lib/loop_deck.sh does): an input that passes through the unknown state is two
// rising edges to the logic, so ref and fb would clock it twice (two MASH steps in one
// division, a sequencer and register port on doubled reference edges).
// Output fields, bit 0 first:
//     out[3:0]   n           the counter's count for the next division
//     out[6:4]   sel         the phase mux's select for the next division
//     out[10:7]  band        the ring's band code
//     out[14:11] trim        the pump's trim code
//     out[15]    ldo_en_n    the analog en (bias and LDO), inverted: see below
//     out[16]    vc_hold     holds vctrl at mid-window during band search
//     out[17]    div_rstb    releases the counter and the PFD
//     out[18]    lock
//     out[19]    lol         sticky loss of lock
//     out[20]    cal_fail
//     out[21]    fst         the bias's fast start
//     out[22]    pfd_rstb    the PFD's own reset (pasco_seq): rises with div_rstb at the close
//
// Why these fields. The 32-bit limit leaves room for the register write port (21 bits) beside
// the clocks, the reset, up, dn and one strap, but not also for the 23-bit preset word pins, so
// the wrapper carries the write port and ties the preset pins off (preset_i low): the deck
// writes the registers on reference edges as a chip's software would, and the logic that runs
// in the deck is the chip's (the registers' word through the crossing, the sequencer's preset
// path and its release of div_rstb on a reference edge), its one difference the op_start_i
// strap, which holds the analog part's operating-point levels (en high, fst and vc_hold low)
// from reset and lets a preset restart skip the LDO's wait. The read data (16 bits) does not
// fit in the output beside the 23 bits above and is not brought out; status is on out[20:18].
// The C++ model, on pasco_core, keeps the preset pins.
//
// Why out[15] is inverted. d_cosim posts every output with its delay, so until its first step
// (at t = delay) each output bit is 0, in the transient's operating point too. A deck that
// starts from the analog part's operating point needs en high from t = 0 (no power-down
// glitch of the LDO and bias), and en is the one output whose level there is high (vc_hold,
// fst, div_rstb, pfd_rstb, band and trim are 0 under op_start_i's reset): carried as its complement, it
// is 0 from the start and stays 0, and the deck's dac_bridge for it maps 0 to vdd and 1 to 0
// (benches/lib/loop_deck.sh), so en is high from the operating point on without a step.
//
// The wrapper is for simulation only: synthesis (which defines SYNTHESIS) skips it, so that
// the synthesised top is pasco_core.
`ifndef SYNTHESIS
module pasco_logic (
    input  logic [26:0] in,
    output logic [22:0] out
);
    logic [15:0] reg_rdata_unused;
    logic        ldo_en;

    pasco_core u_core (
        .ref_clk    (in[0]),
        .fb_clk     (in[1]),
        .rst_n      (in[2]),
        .pfd_up     (in[3]),
        .pfd_dn     (in[4]),
        .reg_we     (in[6]),
        .reg_addr   (in[10:7]),
        .reg_wdata  (in[26:11]),
        .reg_rdata  (reg_rdata_unused),
        .ldo_en     (ldo_en),
        .band       (out[10:7]),
        .trim       (out[14:11]),
        .vc_hold    (out[16]),
        .div_rstb   (out[17]),
        .n          (out[3:0]),
        .sel        (out[6:4]),
        .lock       (out[18]),
        .lol        (out[19]),
        .cal_fail   (out[20]),
        .preset_i   (1'b0),
        .preset_w_i (23'd0),
        .fst        (out[21]),
        .op_start_i (in[5]),
        .pfd_rstb   (out[22])
    );
    assign out[15] = ~ldo_en;
endmodule
`endif
`default_nettype wire

`timescale 1ns / 1ps
// pasco_logic: the top of Pasco's logic, clocked by the divider output fb.
//
// Under ngspice it runs inside d_cosim, which wants exactly one input vector and one
// output vector (each 32 bits or fewer, no inout). Fields, bit 0 first:
//     in[0]      clk    fb, the divider output (rising edge)
//     in[1]      rst_n  active-low reset, driven explicitly (the Verilator side is two-state)
//     in[5:2]    M      integer part of the ratio, 9..14
//     in[24:6]   F      fractional word, N_F = M + F / (8 * 2^16)
//     out[3:0]   n      the counter's count for the next division
//     out[6:4]   sel    the phase mux's select for the next division
// For now it holds the divider's logic alone (MASH and divider control). Later blocks
// (sequencer, lock detector, registers, triangle) add fields above the present ones.
module pasco_logic (
    input  logic [24:0] in,
    output logic [6:0]  out
);
    localparam int IN_CLK   = 0;
    localparam int IN_RSTN  = 1;
    localparam int IN_M_LSB = 2;   // in[5:2]
    localparam int IN_F_LSB = 6;   // in[24:6]
    localparam int OUT_N_LSB   = 0; // out[3:0]
    localparam int OUT_SEL_LSB = 4; // out[6:4]

    logic              clk, rst_n;
    logic [3:0]        m;
    logic [18:0]       f;
    logic signed [3:0] y;
    logic [3:0]        n;
    logic [2:0]        sel;

    assign clk   = in[IN_CLK];
    assign rst_n = in[IN_RSTN];
    assign m     = in[IN_M_LSB +: 4];
    assign f     = in[IN_F_LSB +: 19];

    pasco_mash u_mash (
        .clk   (clk),
        .rst_n (rst_n),
        .x     (f[15:0]),
        .y     (y)
    );

    pasco_divctl u_divctl (
        .clk   (clk),
        .rst_n (rst_n),
        .m     (m),
        .fi    (f[18:16]),
        .y     (y),
        .n     (n),
        .sel   (sel)
    );

    assign out[OUT_N_LSB +: 4]   = n;
    assign out[OUT_SEL_LSB +: 3] = sel;
endmodule

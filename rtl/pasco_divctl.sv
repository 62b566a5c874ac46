`timescale 1ns / 1ps
// pasco_divctl: the divider's pair (n, sel) for each reference cycle.
//
// Each cycle the divider must span K eighths of a VCO period,
//     K = 8*M + Fi + y,
// with M the integer part (9..14), Fi = F[18:16] the integer eighths of the fractional word
// and y (-3..+4) the MASH output. At each rising edge of clk (the divider output fb):
//     sel <= (sel + K) mod 8
//     n   <= floor(K / 8)
// so that the next division lasts n*Tvco + ((sel' - sel) mod 8)*Tvco/8 = K*Tvco/8.
// Both outputs are registered and change just after the edge; the counter and the phase
// mux take them at the following fb edge (see the architecture's section on fractional
// division by multiphase switching).
//
// For M in 9..14, K is 69..123 and n is 8..15. Outside that range (a register not yet
// written) n is held to the counter's range 8..15 while sel still advances by K mod 8;
// the ratio is then wrong, but the counter is never given a count that it cannot take.
//
// Active-low asynchronous reset: sel = 0, and n = M until the first edge (a flag selects
// M until then), so the divider divides by M from reset.
module pasco_divctl (
    input  logic              clk,
    input  logic              rst_n,
    input  logic [3:0]        m,
    input  logic [2:0]        fi,
    input  logic signed [3:0] y,
    output logic [3:0]        n,
    output logic [2:0]        sel
);
    logic signed [8:0] k;        // K = 8*M + Fi + y, -3 .. 131
    logic [3:0]        n_next;
    logic [3:0]        n_q;
    logic              started;  // 0 from reset to the first edge: n reads M

    // Written as continuous assignments rather than always_comb: Icarus warns about
    // constant part-selects inside always_* processes.
    assign k      = $signed({2'b00, m, 3'b000}) + $signed({6'b000000, fi}) + 9'(y);
    assign n_next = (k < 9'sd64)  ? 4'd8  :
                    (k > 9'sd127) ? 4'd15 : k[6:3];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sel     <= 3'd0;
            n_q     <= 4'd0;
            started <= 1'b0;
        end else begin
            sel     <= sel + k[2:0];
            n_q     <= n_next;
            started <= 1'b1;
        end
    end

    assign n = started ? n_q : m;
endmodule

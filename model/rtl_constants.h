// Constants that the model copies from the RTL (rtl/), gathered here so that each has one
// place: each names the RTL parameter that it copies. They are the logic's, not a circuit's
// figure; once pasco_core exposes them to Verilator the model should read them from the
// Verilated model instead (and these copies go).
#pragma once

namespace pasco::rtl {

// The ratio word {M, F} (N_F = w / 2^19) as pasco_divctl clamps it: W_MIN = ceil(9.95 * 2^19)
// (rtl/pasco_divctl.sv localparam W_MIN, also pasco_regs' W_MIN) and W_MAX = 14 * 2^19
// (pasco_divctl's W_MAX, also pasco_regs').
constexpr long kWordMin = 5216666;
constexpr long kWordMax = 7340032;
// The largest spread depth that the register block takes, in units of 2^-16 of N_F:
// floor(0.005 * 2^16) = 327, 0.499 % (rtl/pasco_regs.sv localparam D_MAX).
constexpr int kDepthMax = 327;
// The spread triangle's period in reference cycles: 2 x STEPS steps (rtl/pasco_triangle.sv
// localparam STEPS = 500, steps a half period) of one tick each, a tick every 8 reference
// cycles (rtl/pasco_core.sv, pre_q: "the tick: one cycle in 8").
constexpr long kTriangleSteps = 500;
constexpr long kTickCycles = 8;
constexpr long kTriangleCycles = 2 * kTriangleSteps * kTickCycles;  // 8000

// The depth code that a depth (a fraction of N_F) programmes: floor(d 2^16), at most kDepthMax.
inline int depth_code(double depth) {
    const double dq = depth * 65536.0;
    if (!(dq > 0)) return 0;
    return dq >= kDepthMax ? kDepthMax : static_cast<int>(dq);
}
// The depth (a fraction of N_F) that the registers then hold: the code / 2^16.
inline double programmed_depth(double depth) { return depth_code(depth) / 65536.0; }

}  // namespace pasco::rtl

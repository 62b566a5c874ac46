// Constants of the logic that the model needs outside the logic itself, read from the
// Verilated pasco_core (rtl/pasco_core.sv exposes them to Verilator as public parameters), so
// that the model copies none of them: a change in the RTL reaches the model at its next build.
#pragma once
// Verilator's generated headers are not held to the project's warning flags (as its generated
// code is not: model/CMakeLists.txt), so this header, which only reads constants, includes them
// as a system header.
#pragma GCC system_header

#include "Vpasco_core_pasco_core.h"

namespace pasco::rtl {

using Core = Vpasco_core_pasco_core;

// The ratio word {M, F} (N_F = w / 2^19) as pasco_divctl and pasco_regs clamp it
// (pasco_core's WORD_MIN = ceil(9.95 * 2^19) and WORD_MAX = 14 * 2^19).
constexpr long kWordMin = static_cast<long>(Core::WORD_MIN);
constexpr long kWordMax = static_cast<long>(Core::WORD_MAX);
// The largest spread depth that the register block takes, in units of 2^-16 of N_F
// (pasco_core's DEPTH_MAX, floor(0.005 * 2^16) = 327: 0.499 %).
constexpr int kDepthMax = static_cast<int>(Core::DEPTH_MAX);
// The spread triangle's period in reference cycles (pasco_core's TRI_PERIOD = 2 TRI_STEPS
// TRI_TICK: 500 steps a half period, a step every 8 reference cycles).
constexpr long kTriangleCycles = static_cast<long>(Core::TRI_PERIOD);
// The gain measurement's forced trim (pasco_core's GAIN_TRIM, pasco_seq: the pump's up on at
// this trim pushes the held vctrl from Vh to V1, the chord over which the ring's gain is counted).
constexpr int kGainTrim = static_cast<int>(Core::GAIN_TRIM);

// The depth code that a depth (a fraction of N_F) programmes: floor(d 2^16), at most kDepthMax.
inline int depth_code(double depth) {
    const double dq = depth * 65536.0;
    if (!(dq > 0)) return 0;
    return dq >= kDepthMax ? kDepthMax : static_cast<int>(dq);
}
// The depth (a fraction of N_F) that the registers then hold: the code / 2^16.
inline double programmed_depth(double depth) { return depth_code(depth) / 65536.0; }

}  // namespace pasco::rtl

// Reference model of a third-order MASH 1-1-1 with 16-bit accumulators, written from the
// modulator's equations and not from the RTL's register structure.
//
// With Q = 2^16, a constant input x and the first accumulator started at a1 (the RTL's
// seed is 1; the later stages start at 0), the unreduced running sums are
//     S1[t] = a1 + (t+1) * x                  (first integrator of x, from its seed)
//     S2[t] = sum_{j<=t} (S1[j] mod Q)        (second stage integrates the first's residue)
//     S3[t] = sum_{j<=t} (S2[j] mod Q)        (third stage integrates the second's residue)
// with S1[-1] = a1, S2[-1] = S3[-1] = 0, and each stage's carry is how many times its sum
// crossed a multiple of Q in that cycle:
//     c_k[t] = floor(S_k[t] / Q) - floor(S_k[t-1] / Q),    c_k[t] = 0 for t < 0.
// The output is the error-cancelling combination
//     y[t] = c1[t] + (c2[t] - c2[t-1]) + (c3[t] - 2 c3[t-1] + c3[t-2])     (carry form)
// which must also satisfy the noise-transfer identity
//     Q * y[t] = x - (r3[t] - 3 r3[t-1] + 3 r3[t-2] - r3[t-3]),  r3 = S3 mod Q   (NTF form)
// where the seed enters as the residues before time 0: r3[-1] = r3[-2] = 0, r3[-3] = a1
// (the values that make the carries before time 0 zero: the second stage's residue at
// t = -2 is -a1, the third's at t = -3 is a1). mash_reference() computes both forms and
// throws if they ever disagree.
#pragma once
#include <cstddef>
#include <cstdint>
#include <vector>

namespace pasco_ref {

constexpr int64_t kQ = 65536;
constexpr int64_t kSeed = 1;  // the RTL's first-accumulator seed (rtl/pasco_mash.sv)

// The first `count` outputs y[0], y[1], ... from the reset state (first accumulator at
// `seed`, the rest at zero), for constant x.
// Throws std::invalid_argument for x or seed outside 0..Q-1, std::logic_error if the carry
// form and the noise-transfer form disagree.
std::vector<int> mash_reference(int64_t x, size_t count, int64_t seed = kSeed);

}  // namespace pasco_ref

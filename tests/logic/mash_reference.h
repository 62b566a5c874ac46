// Reference model of a third-order MASH 1-1-1 with 16-bit accumulators, written from the
// modulator's equations and not from the RTL's register structure.
//
// With Q = 2^16 and a constant input x, the unreduced running sums are
//     S1[t] = (t+1) * x                      (first integrator of x)
//     S2[t] = sum_{j<=t} (S1[j] mod Q)        (second stage integrates the first's residue)
//     S3[t] = sum_{j<=t} (S2[j] mod Q)        (third stage integrates the second's residue)
// and each stage's carry is how many times its sum crossed a multiple of Q in that cycle:
//     c_k[t] = floor(S_k[t] / Q) - floor(S_k[t-1] / Q).
// The output is the error-cancelling combination
//     y[t] = c1[t] + (c2[t] - c2[t-1]) + (c3[t] - 2 c3[t-1] + c3[t-2])     (carry form)
// which must also satisfy the noise-transfer identity
//     Q * y[t] = x - (r3[t] - 3 r3[t-1] + 3 r3[t-2] - r3[t-3]),  r3 = S3 mod Q   (NTF form).
// mash_reference() computes both forms and throws if they ever disagree.
#pragma once
#include <cstddef>
#include <cstdint>
#include <vector>

namespace pasco_ref {

constexpr int64_t kQ = 65536;

// The first `count` outputs y[0], y[1], ... from the all-zero state, for constant x.
// Throws std::invalid_argument for x outside 0..Q-1, std::logic_error if the carry form
// and the noise-transfer form disagree.
std::vector<int> mash_reference(int64_t x, size_t count);

}  // namespace pasco_ref

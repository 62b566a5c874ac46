#include "mash_reference.h"

#include <stdexcept>
#include <string>

namespace pasco_ref {

namespace {
int64_t floor_div(int64_t a, int64_t b) {
    int64_t q = a / b;
    if ((a % b != 0) && ((a < 0) != (b < 0))) --q;
    return q;
}
int64_t mod_q(int64_t a) { return a - floor_div(a, kQ) * kQ; }
}  // namespace

std::vector<int> mash_reference(int64_t x, size_t count, int64_t seed) {
    if (x < 0 || x >= kQ) throw std::invalid_argument("mash_reference: x out of 0..65535");
    if (seed < 0 || seed >= kQ) throw std::invalid_argument("mash_reference: seed out of 0..65535");
    // Unreduced sums; index t+1 holds time t, index 0 holds time -1.
    // S2 and S3 add at most Q-1 a cycle, so they stay below (t+1)*Q and fit in 64 bits.
    std::vector<int64_t> s1(count + 1, 0), s2(count + 1, 0), s3(count + 1, 0);
    s1[0] = seed;
    for (size_t i = 1; i <= count; ++i) {
        s1[i] = seed + static_cast<int64_t>(i) * x;
        s2[i] = s2[i - 1] + mod_q(s1[i]);
        s3[i] = s3[i - 1] + mod_q(s2[i]);
    }
    auto carry = [](const std::vector<int64_t>& s, long i) -> int64_t {
        if (i <= 0) return 0;  // before time 0 the carries are zero
        return floor_div(s[i], kQ) - floor_div(s[i - 1], kQ);
    };
    // r3 before time 0: r3[-1] = r3[-2] = 0, r3[-3] = seed (index i = t + 1)
    auto r3 = [&](long i) -> int64_t {
        if (i >= 1) return mod_q(s3[i]);
        return i == -2 ? seed : 0;
    };

    std::vector<int> y(count);
    for (size_t t = 0; t < count; ++t) {
        long i = static_cast<long>(t) + 1;
        int64_t yc = carry(s1, i) + (carry(s2, i) - carry(s2, i - 1))
                   + (carry(s3, i) - 2 * carry(s3, i - 1) + carry(s3, i - 2));
        int64_t num = x - (r3(i) - 3 * r3(i - 1) + 3 * r3(i - 2) - r3(i - 3));
        if (mod_q(num) != 0 || num / kQ != yc)
            throw std::logic_error("mash_reference: carry form and noise-transfer form differ at t=" +
                                   std::to_string(t));
        y[t] = static_cast<int>(yc);
    }
    return y;
}

}  // namespace pasco_ref

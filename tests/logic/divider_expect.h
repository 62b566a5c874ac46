// The divider control's expected n and sel against the reference MASH (mash_reference.h), shared
// by the tests that drive pasco_divctl's sequence through pasco_core (test_core) and through the
// d_cosim wrapper's register port (test_logic).
#pragma once
#include <cstdint>
#include <vector>

#include "check.h"
#include "mash_reference.h"

namespace pasco_ref {

// The ratio words both tests run: every M, F's integer eighths 0 and 7, fractions at both ends
// and between, and the loop bench's word (12 + 419430/2^19).
struct DividerCase {
    uint32_t m, f;
};
constexpr DividerCase kDividerCases[] = {{9, 7u * 65536u + 39322u}, {11, 5u * 65536u + 12345u},
                                         {12, 3u * 65536u + 32768u}, {13, 7u * 65536u + 65535u},
                                         {14, 0u}, {10, 1u}, {12, 419430u}};

// Runs `edges` fb edges (edge() advances the device by one, n() and sel() read it) for the
// ratio word M + F/(8*2^16), F = fi*2^16 + x, and counts the edges whose n or sel differ from
// the expected: by M alone up to edge 2; from edge 3 on, K = 8*M + fi + y[t-4] with y the
// reference MASH's outputs for x (y taken as 0 at edge 3), n = K / 8 and sel advanced by
// K mod 8 from 0. The first three mismatches are reported through check(), tagged `tag`.
template <class Edge, class ReadN, class ReadSel>
int divider_mismatches(const char* tag, uint32_t m, uint32_t f, int edges, Edge edge, ReadN n_of, ReadSel sel_of) {
    const uint32_t fi = f >> 16, x = f & 0xFFFF;
    const std::vector<int> y = mash_reference(x, size_t(edges));
    int sel = 0, mism = 0;
    for (int t = 1; t <= edges; ++t) {
        int n = int(m);
        if (t >= 3) {
            const int yin = t == 3 ? 0 : y[size_t(t - 4)];
            const int k = 8 * int(m) + int(fi) + yin;
            n = k / 8;
            sel = (sel + k) % 8;
        }
        edge();
        if (n_of() != n || sel_of() != sel) {
            if (mism < 3)
                pasco_test::check(false, "%s M=%u F=%u edge %d: n=%d sel=%d, expected n=%d sel=%d", tag, m, f, t,
                                  n_of(), sel_of(), n, sel);
            ++mism;
        }
    }
    return mism;
}

}  // namespace pasco_ref

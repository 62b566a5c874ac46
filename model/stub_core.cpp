#include "stub_core.h"

#include "rtl_constants.h"

#include <cmath>
#include <stdexcept>

namespace pasco {

void StubCore::set_rst_n(bool rst_n) {
    rst_n_ = rst_n;
    if (!rst_n) {
        out_ = CoreOutputs();
        out_.n = m_;
        started_ = false;
        ref_count_ = 0;
        a1_ = 1;  // odd, as pasco_mash's seed
        a2_ = a3_ = 0;
        c2d_ = c3d_ = c3dd_ = 0;
    }
}

void StubCore::setup(const CoreSetup& s) {
    if (!s.preset) throw std::runtime_error("the stub core has no sequencer: it runs preset starts only (build with the RTL for a cold start)");
    s_ = s;
    m_ = s.m;
    f_ = s.f;
    out_.n = m_;
}

void StubCore::ref_edge(bool, bool) {
    if (!rst_n_) return;
    ++ref_count_;
    out_.ldo_en = true;
    out_.band = s_.band;
    out_.trim = s_.trim;
    if (ref_count_ >= 2) out_.div_rstb = out_.pfd_rstb = true;  // the PFD with the divider
    const uint64_t w0 = (static_cast<uint64_t>(m_) << 19) + f_;
    if (s_.mode == Mode::Spread) {
        const long per = rtl::kTriangleCycles, half = per / 2;
        const long k = ref_count_ % per;
        const double tri = k < half ? static_cast<double>(k) / half : static_cast<double>(per - k) / half;
        w_now_ = w0 - static_cast<uint64_t>(std::llround(static_cast<double>(w0) * rtl::programmed_depth(s_.spread_depth) * tri));
    } else {
        w_now_ = w0;
    }
}

void StubCore::fb_edge() {
    if (!rst_n_ || !out_.div_rstb) return;
    uint64_t w = w_now_ ? w_now_ : (static_cast<uint64_t>(m_) << 19) + f_;
    // The word clamped to N_F 9.95 .. 14, as pasco_divctl does.
    const uint64_t w_min = rtl::kWordMin, w_max = rtl::kWordMax;
    w = w < w_min ? w_min : (w > w_max ? w_max : w);
    const uint32_t x = static_cast<uint32_t>(w & 0xffff);
    int y = 0;
    if (s_.mode != Mode::Integer) {
        const uint32_t s1 = a1_ + x, c1 = s1 >> 16;
        a1_ = s1 & 0xffff;
        const uint32_t s2 = a2_ + a1_, c2 = s2 >> 16;
        a2_ = s2 & 0xffff;
        const uint32_t s3 = a3_ + a2_, c3 = s3 >> 16;
        a3_ = s3 & 0xffff;
        y = static_cast<int>(c1) + (static_cast<int>(c2) - c2d_) + (static_cast<int>(c3) - 2 * c3d_ + c3dd_);
        c2d_ = static_cast<int>(c2);
        c3dd_ = c3d_;
        c3d_ = static_cast<int>(c3);
    }
    const int k = static_cast<int>(w >> 16) + y;
    out_.sel = (out_.sel + k) & 7;
    int n = k >> 3;
    out_.n = n < 8 ? 8 : (n > 15 ? 15 : n);
    started_ = true;
}

}  // namespace pasco

#include "phase_mux.h"

#include <cmath>
#include <string>

namespace pasco {

PhaseMux::PhaseMux(const ParamFile& p) {
    const double fmeas = p.get("div_phase_err_ghz", 0.1, 100.0) * 1e9;
    for (int k = 0; k < 8; ++k)
        err_[k] = p.get("div_phase_err_p" + std::to_string(k) + "_ps", -1e3, 1e3) * 1e-12 * fmeas;
    d_mux_ = p.get("div_mux_delay_ps", 0.0, 1e4) * 1e-12;
}

double PhaseMux::edge_phase(int64_t p) const {
    const int k = static_cast<int>(((p % 8) + 8) % 8);
    return static_cast<double>(p) / 8.0 + err_[k];
}

int64_t PhaseMux::first_edge_after(double phi) const {
    // Edges on the current ptr: P = 8 j + ptr.
    int64_t j = static_cast<int64_t>(std::floor(phi - ptr_ / 8.0 - err_[ptr_]));
    int64_t p = 8 * j + ptr_;
    while (edge_phase(p) < phi) p += 8;
    return p;
}

int PhaseMux::reload(int64_t p, int sel) {
    const int now = static_cast<int>(((p % 8) + 8) % 8);
    const int d = ((sel - now) % 8 + 8) % 8;
    ptr_ = sel & 7;  // reached within the next d periods
    return d;
}

}  // namespace pasco

// The PFD and the pump against the bench figures they are built from.
//   PFD (the development file's pulses, spice/pasco_cp.sp's table at tt): ref at 0 and fb at
//   e = 300 ps: up from 0 to e + 85.5 ps, dn from e to e + 85.9 ps; fb first (e = -300 ps):
//   dn from 0 to 300 + 85.9 ps, up from 300 ps to 300 + 85.5 ps;
//   a second ref edge while up is high is lost; rstb low holds both low and drops any edge.
//   Pump (the development file's tt figures, spice/pasco_cp.sp's table): at 0.325 V the
//   currents at trims 0, 6 and 15 are the bench's (up 1.76 / 3.01 / 4.90 uA, down 1.77 / 3.03 /
//   4.92), trim 4 is linear between 0 and 6 (up 2.5933 uA), and the leakage (+0.0187 nA) adds
//   to either side; at 0.15 and 0.50 V trim 6 gives the file's; up falls linearly to 0 at vdd
//   above the window (0.099 .. 0.589 V) and dn to 0 at 0 V below it; the charge of a cycle at
//   zero error is the bench's charge a cycle at zero error at 0.15, 0.325 and 0.50 V (0.6191,
//   0.0046, -0.7249 fC) at any trim; the PFD gives the pair's error, t(fb) - t(ref) (+300 ps
//   and -300 ps). The charge table itself: test_model_qtab.
#include "charge_pump.h"
#include "model_test.h"
#include "pfd.h"

int main(int argc, char** argv) {
    return mt::run_test("test_model_pump", argc, argv, [](const mt::Args& a) {
        const pasco::ParamFile p = mt::dev_params(a);
        const double du = 85.5e-12, dd = 85.9e-12;
        {
            pasco::Pfd f(p);
            f.set_rstb(true);
            f.ref_edge(0.0);
            CHECK(f.up() && !f.dn());
            f.ref_edge(100e-12);  // lost: up is high already
            f.fb_edge(300e-12);
            CHECK(f.up() && f.dn());
            CHECK_NEAR(f.next_event(), 300e-12 + du, 1e-18);
            CHECK(!f.fire(300e-12 + du));
            CHECK(!f.up() && f.dn());
            CHECK_NEAR(f.next_event(), 300e-12 + dd, 1e-18);
            CHECK(f.fire(300e-12 + dd));
            CHECK(!f.up() && !f.dn());
            CHECK_NEAR(f.error(), 300e-12, 1e-18);
        }
        {
            pasco::Pfd f(p);
            f.set_rstb(true);
            f.fb_edge(0.0);
            CHECK(!f.up() && f.dn());
            f.ref_edge(300e-12);
            CHECK_NEAR(f.next_event(), 300e-12 + du, 1e-18);
            f.fire(300e-12 + du);
            CHECK(!f.up() && f.dn());
            f.fire(300e-12 + dd);
            CHECK(!f.dn());
            CHECK_NEAR(f.error(), -300e-12, 1e-18);
        }
        {
            pasco::Pfd f(p);
            f.ref_edge(0.0);
            f.fb_edge(0.0);
            CHECK(!f.up() && !f.dn());
            f.set_rstb(true);
            f.ref_edge(1e-9);
            f.set_rstb(false);
            CHECK(!f.up());
        }
        pasco::ChargePump cp(p);
        cp.set_trim(0);
        CHECK_NEAR(cp.i_up(0.325), 1.76e-6, 1e-12);
        CHECK_NEAR(cp.i_dn(0.325), 1.77e-6, 1e-12);
        cp.set_trim(15);
        CHECK_NEAR(cp.i_up(0.325), 4.90e-6, 1e-12);
        CHECK_NEAR(cp.i_dn(0.325), 4.92e-6, 1e-12);
        cp.set_trim(4);
        CHECK_NEAR(cp.i_up(0.325), 1.76e-6 + (3.01e-6 - 1.76e-6) * 4 / 6, 1e-12);
        CHECK_NEAR(cp.current(true, false, 0.325), cp.i_up(0.325) + 0.0187e-9, 1e-15);
        CHECK_NEAR(cp.current(false, true, 0.325), -cp.i_dn(0.325) + 0.0187e-9, 1e-15);
        cp.set_trim(6);
        CHECK_NEAR(cp.i_up(0.15), 3.0183e-6, 1e-12);
        CHECK_NEAR(cp.i_dn(0.15), 2.9886e-6, 1e-12);
        CHECK_NEAR(cp.i_up(0.50), 2.9935e-6, 1e-12);
        CHECK_NEAR(cp.i_dn(0.50), 3.0383e-6, 1e-12);
        CHECK_NEAR(cp.i_up(0.70), 0.0, 1e-15);
        CHECK_NEAR(cp.i_dn(0.0), 0.0, 1e-15);
        // Beyond the window: the trim-6 line continued, times (vdd - v)/(vdd - 0.589) for up
        // and v / 0.099 for dn.
        CHECK_NEAR(cp.i_up(0.64), (3.01 + (2.9935 - 3.01) * 0.315 / 0.175) * 0.06 / 0.111 * 1e-6, 1e-12);
        CHECK_NEAR(cp.i_dn(0.05), (2.9886 + (3.03 - 2.9886) * -0.10 / 0.175) * 0.05 / 0.099 * 1e-6, 1e-12);
        const double vs[3] = {0.15, 0.325, 0.50}, q0[3] = {0.6191e-15, 0.0046e-15, -0.7249e-15};
        for (int t : {0, 6, 15}) {
            cp.set_trim(t);
            for (int k = 0; k < 3; ++k) CHECK_NEAR(cp.cycle_charge(0.0, vs[k]), q0[k], 1e-21);
        }
    });
}

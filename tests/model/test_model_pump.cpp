// The PFD and the pump against the bench figures they are built from.
//   PFD: ref at 0 and fb at e = 300 ps: up from 0 to e + 70.77 ps, dn from e to e + 71.33 ps;
//   fb first (e = -300 ps): dn from 0 to 300 + 71.33 ps, up from 300 ps to 300 + 70.77 ps;
//   a second ref edge while up is high is lost; rstb low holds both low and drops any edge.
//   Pump (tt figures): at 0.325 V the currents at trims 0, 6 and 15 are the bench's, trim 4 is
//   linear between 0 and 6 (up 10.032 uA); at 0.15 and 0.50 V trim 6 gives the bench's; up
//   falls linearly to 0 at vdd above the window and dn to 0 at 0 V below it; the charge of a
//   cycle at zero error is the bench's charge a cycle at zero error at 0.15, 0.325 and 0.50 V
//   (0.4302, 0.0547, -0.4287 fC) at any trim; the PFD gives the pair's error, t(fb) - t(ref)
//   (+300 ps and -300 ps). The charge table itself: test_model_qtab.
#include "charge_pump.h"
#include "model_test.h"
#include "pfd.h"

int main(int argc, char** argv) {
    return mt::run_test("test_model_pump", argc, argv, [](const mt::Args& a) {
        const pasco::ParamFile p = mt::dev_params(a);
        const double du = 70.77e-12, dd = 71.33e-12;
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
        CHECK_NEAR(cp.i_up(0.325), 5.1331e-6, 1e-12);
        CHECK_NEAR(cp.i_dn(0.325), 5.1582e-6, 1e-12);
        cp.set_trim(15);
        CHECK_NEAR(cp.i_up(0.325), 23.5009e-6, 1e-12);
        CHECK_NEAR(cp.i_dn(0.325), 23.6614e-6, 1e-12);
        cp.set_trim(4);
        CHECK_NEAR(cp.i_up(0.325), 5.1331e-6 + (12.4809e-6 - 5.1331e-6) * 4 / 6, 1e-12);
        CHECK_NEAR(cp.current(true, false, 0.325), cp.i_up(0.325) - 0.0053e-9, 1e-15);
        CHECK_NEAR(cp.current(false, true, 0.325), -cp.i_dn(0.325) - 0.0053e-9, 1e-15);
        cp.set_trim(6);
        CHECK_NEAR(cp.i_up(0.15), 12.5125e-6, 1e-12);
        CHECK_NEAR(cp.i_dn(0.15), 12.3648e-6, 1e-12);
        CHECK_NEAR(cp.i_up(0.50), 12.3889e-6, 1e-12);
        CHECK_NEAR(cp.i_dn(0.50), 12.5968e-6, 1e-12);
        CHECK_NEAR(cp.i_up(0.70), 0.0, 1e-15);
        CHECK_NEAR(cp.i_dn(0.0), 0.0, 1e-15);
        // Beyond the window: the trim-6 line continued, times (vdd - v)/(vdd - 0.583) for up
        // and v / 0.102 for dn.
        CHECK_NEAR(cp.i_up(0.64), (12.4809 + (12.3889 - 12.4809) * 0.315 / 0.175) * 0.06 / 0.117 * 1e-6, 1e-12);
        CHECK_NEAR(cp.i_dn(0.05), (12.3648 + (12.5480 - 12.3648) * -0.10 / 0.175) * 0.05 / 0.102 * 1e-6, 1e-12);
        const double vs[3] = {0.15, 0.325, 0.50}, q0[3] = {0.4302e-15, 0.0547e-15, -0.4287e-15};
        for (int t : {0, 6, 15}) {
            cp.set_trim(t);
            for (int k = 0; k < 3; ++k) CHECK_NEAR(cp.cycle_charge(0.0, vs[k]), q0[k], 1e-21);
        }
    });
}

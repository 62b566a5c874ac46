#!/usr/bin/env python3
"""Writes the loop model's parameter files at the three corners for the logic's bench:
tests/cases/model/corner_tt.txt, corner_ss_hot.txt and corner_ff_cold.txt.

Run from the project's root:
    python3 tests/cases/model/corner_params.py            (writes the three files)
    python3 tests/cases/model/corner_params.py --check [DIR]   (exit 1 if a file in DIR, by
                                                  default this folder, differs or is missing)

They stand in until the model's own bench writes the corners' files from the block benches.
Every figure is typed from a block's opening comment in spice/ or from benches/loop_presets.txt,
which name the bench command that made it; a line of the output says where its figure came
from, and "no figure" marks a value that no bench has measured (a development value, as in
tests/cases/model/dev_params.sh). Where a key's figure was measured under other conditions
than the key's (another trim, an earlier cut of the ring), the line says so and how the value
was derived. The ring's bands between the measured ones are interpolated (below).
"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))

# The corners of signoff/pasco.limits.toml: vdd, temperature, rscale, cscale.
CORNERS = {
    "tt": dict(vdd=0.70, temp=25, rscale=1.0, cscale=1.0),
    "ss_hot": dict(vdd=0.665, temp=125, rscale=1.2, cscale=1.2),
    "ff_cold": dict(vdd=0.735, temp=-40, rscale=0.8, cscale=0.8),
}

# spice/pasco_cp.sp's table (bench pump: signoff sim signoff/pasco.toml pump --corner C), at the
# bench's trim 9 unless named: up / down at 0.325 V (uA) for trims 0, 6, 9, 15; trim 9 at 0.15
# and 0.50 V; the window; leakage; the PFD's up / dn pulse at zero error; the charge a cycle at
# zero error at 0.15, 0.325 and 0.50 V; the hold's level with the pump idle and its source
# resistance (kohm); kq: (q - q0)/error (uA) at -/+200, -/+20 and -/+5 ps (the header's
# "with the PFD" rows, at trim 9).
PUMP = {
    "tt": dict(t0=(1.76, 1.77), t6=(3.01, 3.03), t9=(3.64, 3.66), t15=(4.90, 4.92),
               t9_015=(3.65, 3.61), t9_050=(3.62, 3.67), win=(0.099, 0.589), leak=0.0187,
               pfd=(85.5, 85.9), q0=(0.6191, 0.0046, -0.7249), hold=0.3350,
               hold_r=13.81, kq=((3.64, 3.64), (3.55, 3.47), (3.56, 2.68))),
    "ss_hot": dict(t0=(2.13, 2.16), t6=(3.55, 3.58), t9=(4.26, 4.29), t15=(5.67, 5.71),
                   t9_015=(4.27, 4.14), t9_050=(4.12, 4.30), win=(0.131, 0.507), leak=2.7507,
                   pfd=(129.3, 129.9), q0=(0.5963, -0.1399, -0.9660), hold=0.3094,
                   hold_r=17.99, kq=((4.27, 4.25), (4.29, 4.24), (4.20, 3.97))),
    "ff_cold": dict(t0=(1.73, 1.74), t6=(2.98, 3.00), t9=(3.61, 3.63), t15=(4.86, 4.88),
                    t9_015=(3.62, 3.60), t9_050=(3.59, 3.64), win=(0.079, 0.647), leak=-0.0057,
                    pfd=(58.4, 58.7), q0=(0.6919, 0.1392, -0.6356), hold=0.3572,
                    hold_r=10.63, kq=((3.61, 3.60), (3.12, 3.24), (3.14, 2.39))),
}

# spice/pasco_ldo.sp's figures (bench ldo: signoff sim signoff/pasco.toml ldo --corner C):
# vreg, start (en to within 2 %), rejection at 1, 10 and 100 MHz.
LDO = {
    "tt": dict(vreg=0.5509, start=46.7, psrr=(-35.8, -46.7, -52.9)),
    "ss_hot": dict(vreg=0.5442, start=65.8, psrr=(-30.0, -33.3, -46.7)),
    "ff_cold": dict(vreg=0.5508, start=29.0, psrr=(-34.1, -50.0, -43.6)),
}
# The LDO's rejection below the bias's 53 kHz filter, at 10 kHz (spice/pasco_ldo.sp's header,
# psrr_worst_db, the same command).
LDO_10KHZ = {"tt": -10.5, "ss_hot": -6.8, "ff_cold": -12.0}

# The ring (spice/pasco_vco.sp's header). The anchor band: the band that holds 3.2 GHz at the
# corner, measured at all five points with the current cut (footer on vfix, pasco_outbuf on p0):
#   RING_BANDS="5 6 7" RING_TSTEP=3e-12 signoff sim signoff/pasco.toml vco --corner tt
#   RING_BANDS="2 3 4" RING_TSTEP=3e-12 signoff sim signoff/pasco.toml vco --corner ss_hot
#   RING_BANDS="8 9 10" signoff sim signoff/pasco.toml vco --corner ff_cold
# Bands 0 and 15 at 0.15 and 0.50 V: the header's earlier figures (tt: the vco bench with the
# phase mux as the load, before the footer moved to vfix; ss 125 C and ff -40 C: the header's
# development sweep with 0.6 fF loads in place of the mux); no figure of bands 0 and 15 at
# these points with the current cut.
VPTS = (0.15, 0.25, 0.325, 0.40, 0.50)
VNAMES = ("0p15", "0p25", "0p325", "0p4", "0p5")
RING = {
    "tt": dict(anchor=6, fa=(2.8436, 3.0438, 3.2176, 3.3812, 3.5155),
               b0=(4.143, 4.962), b15=(1.942, 2.461),
               ends_src="the vco bench at tt before the footer moved to vfix (kvco 2.755 and 1.729 GHz/V)"),
    "ss_hot": dict(anchor=2, fa=(2.8556, 3.049, 3.2218, 3.3511, 3.4593),
                   b0=(3.45, 4.11), b15=(1.68, 2.13),
                   ends_src="the development sweep at ss 125 C (0.6 fF loads in place of the mux)"),
    "ff_cold": dict(anchor=9, fa=(2.8962, 3.0889, 3.2564, 3.4598, 3.6204),
                    b0=(5.24, 6.28), b15=(2.23, 2.82),
                    ends_src="the development sweep at ff -40 C (0.6 fF loads in place of the mux)"),
}


def f4(x):
    return "%.4f" % x


def write(corner):
    c, p, l, r = CORNERS[corner], PUMP[corner], LDO[corner], RING[corner]
    pump_cmd = "signoff sim signoff/pasco.toml pump --corner %s" % corner
    ldo_cmd = "signoff sim signoff/pasco.toml ldo --corner %s" % corner
    o = []
    o.append("# Generated by tests/cases/model/corner_params.py (edit that script, not this file).")
    o.append("# The loop model's parameters at %s (%g C, vdd %g V, rscale %g, cscale %g), for the logic's"
             % (corner, c["temp"], c["vdd"], c["rscale"], c["cscale"]))
    o.append("# bench (benches/logic.sh) until the model's own bench writes the corners' files. Figures typed")
    o.append("# from the blocks' headers; each line says where it came from; \"no figure\" marks a value that")
    o.append("# no bench has measured.")
    o.append("")
    o.append("# Reference and supply (the specification's reference; the corner's vdd)")
    o.append("ref_freq_mhz = 250")
    o.append("ref_jitter_fs_rms = 100        # no figure: a development value (noise runs only)")
    o.append("vdd_v = %g" % c["vdd"])
    o.append("temp_c = %g                    # the corner's temperature (R1's thermal noise)" % c["temp"])
    o.append("")
    o.append("# Loop filter: spice/pasco_lpf.sp's R1 20 kohm, C1 30 pF, C2 0.25 pF at rscale %g, cscale %g"
             % (c["rscale"], c["cscale"]))
    o.append("lpf_r1_kohm = %g" % (20 * c["rscale"]))
    o.append("lpf_c1_pf = %g" % (30 * c["cscale"]))
    o.append("lpf_c2_pf = %g" % (0.25 * c["cscale"]))
    o.append("")
    o.append("# PFD with the pump: up / dn pulse at zero error, spice/pasco_cp.sp's table (%s)" % pump_cmd)
    o.append("pfd_up_min_ps = %g" % p["pfd"][0])
    o.append("pfd_dn_min_ps = %g" % p["pfd"][1])
    o.append("")
    o.append("# Charge pump, spice/pasco_cp.sp's table (%s), up / down at 0.325 V" % pump_cmd)
    for t in (0, 6, 15):
        o.append("cp_up_trim%d_ua = %g" % (t, p["t%d" % t][0]))
        o.append("cp_dn_trim%d_ua = %g" % (t, p["t%d" % t][1]))
    o.append("# trim 6 at 0.15 and 0.50 V: no figure at trim 6; the table's trim-9 currents there over")
    o.append("# trim 9's at 0.325 V, times trim 6's at 0.325 V")
    for side, k in (("up", 0), ("dn", 1)):
        for vn, key in (("v0p15", "t9_015"), ("v0p5", "t9_050")):
            val = p["t6"][k] * p[key][k] / p["t9"][k]
            o.append("cp_%s_trim6_%s_ua = %s" % (side, vn, f4(val)))
    o.append("cp_window_lo_v = %g              # the table's window (trim 9)" % p["win"][0])
    o.append("cp_window_hi_v = %g" % p["win"][1])
    o.append("cp_leak_na = %g                  # leakage, both switches off, 0.325 V" % p["leak"])
    o.append("# charge a cycle at zero error at 0.15, 0.325 and 0.50 V (the table's, at trim 9; the model")
    o.append("# takes it at every trim)")
    o.append("cp_q0_v0p15_fc = %g" % p["q0"][0])
    o.append("cp_q0_v0p325_fc = %g" % p["q0"][1])
    o.append("cp_q0_v0p5_fc = %g" % p["q0"][2])
    o.append("cp_noise_pa_rthz = 0.5           # no figure: a development value (noise runs only)")
    o.append("cp_vchold_v = %g               # the table's hold level, pump idle" % p["hold"])
    o.append("cp_hold_r_kohm = %g            # the table's hold source resistance" % p["hold_r"])
    o.append("cp_vchold_up_t15_v = %s        # no figure: a calculation, the hold level + trim 15's up current x"
             % f4(p["hold"] + p["t15"][0] * p["hold_r"] * 1e-3))
    o.append("                               # the source resistance")
    o.append("# The pump's charge a cycle against the phase error at trim 6, 0.325 V: derived, not measured")
    o.append("# there: q0 (cp_q0_v0p325_fc) + (q - q0)/error x error, the table's (q - q0)/error at trim 9")
    o.append("# times trim 6's current over trim 9's (the up side for e > 0, dn for e < 0)")
    pts = [-200, -20, -5, 0, 5, 20, 200]
    o.append("cp_qtab_n = %d" % len(pts))
    kidx = {200: 0, 20: 1, 5: 2}
    for i, e in enumerate(pts):
        if e == 0:
            q = p["q0"][1]
        else:
            side = 0 if e < 0 else 1
            ua = p["kq"][kidx[abs(e)]][side] * p["t6"][side] / p["t9"][side]
            q = p["q0"][1] + ua * e * 1e-3
        o.append("cp_qtab_ps_%d = %d" % (i, e))
        o.append("cp_qtab_fc_%d = %s" % (i, f4(q)))
    o.append("")
    o.append("# LDO, spice/pasco_ldo.sp (%s)" % ldo_cmd)
    o.append("ldo_vreg_v = %g" % l["vreg"])
    o.append("ldo_start_ns = %g" % l["start"])
    o.append("# rejection: 10 kHz the header's psrr_worst_db; 1, 10 and 100 MHz the table's; 1 GHz no")
    o.append("# figure, the 100 MHz figure held")
    o.append("ldo_psrr_n = 5")
    for i, (hz, db) in enumerate(((1e4, LDO_10KHZ[corner]), (1e6, l["psrr"][0]), (1e7, l["psrr"][1]),
                                  (1e8, l["psrr"][2]), (1e9, l["psrr"][2]))):
        o.append("ldo_psrr_hz_%d = %g" % (i, hz))
        o.append("ldo_psrr_db_%d = %g" % (i, db))
    o.append("")
    o.append("# Divider (phase mux, counter, retiming flop): no figures at this corner")
    o.append("div_phase_err_ghz = 3.5          # the specification's spacing row is at 3.5 GHz")
    o.append("div_mux_delay_ps = 30            # no figure: a development value")
    o.append("div_retime_delay_ps = 20         # no figure: a development value")
    o.append("div_counter_delay_ps = 25        # spice/pasco_retime.sp: tc \"about 25 ps at tt\"; no figure at other corners")
    for k in range(8):
        o.append("div_phase_err_p%d_ps = 0         # no figure (the mismatch bench is not built): ideal spacing" % k)
    o.append("")
    o.append("# Ring, spice/pasco_vco.sp")
    o.append("vco_table_vreg_v = %g         # no figure of the vco bench's vreg: the ldo bench's vreg_v here" % l["vreg"])
    o.append("vco_kvreg_ghz_per_v = 6.52       # benches/dev/ring_vreg_gain.sh at tt (vfix held); no figure at other corners")
    o.append("# Ring noise: no figure (.noise and the ISF have not been run): tests/cases/model/dev_params.sh's")
    o.append("# development values")
    o.append("vco_noise_nodes = 8")
    o.append("vco_noise_in_pa2_per_hz = 0.48")
    o.append("vco_noise_flicker_corner_mhz = 6.25")
    o.append("vco_isf_eff_rms = 0.25")
    o.append("vco_isf_eff_dc = 0.1")
    o.append("vco_qmax_fc = 5.5")
    a = r["anchor"]
    o.append("# Band tables. Band %d at the five points: the vco bench with the current cut (RING_BANDS around" % a)
    o.append("# it, benches/loop_presets.txt's command at %s). Bands 0 and 15 at 0.15 and 0.50 V:" % corner)
    o.append("# %s." % r["ends_src"])
    o.append("# Derived here, not measured: bands 0 and 15 at 0.25, 0.325 and 0.40 V from band %d's shape" % a)
    o.append("# across the window, (f - f(0.15)) / (f(0.50) - f(0.15)); the other bands at every point: 1/f")
    o.append("# linear in the band code between bands 0, %d and 15 (tests/cases/model/dev_params.sh's rule)." % a)
    fa = r["fa"]
    f0, f15 = [], []
    for k in range(5):
        s = (fa[k] - fa[0]) / (fa[4] - fa[0])
        f0.append(r["b0"][0] + s * (r["b0"][1] - r["b0"][0]))
        f15.append(r["b15"][0] + s * (r["b15"][1] - r["b15"][0]))
    for b in range(16):
        for k in range(5):
            if b <= a:
                inv = 1 / f0[k] + (1 / fa[k] - 1 / f0[k]) * b / a
            else:
                inv = 1 / fa[k] + (1 / f15[k] - 1 / fa[k]) * (b - a) / (15 - a)
            val = fa[k] if b == a else 1 / inv
            o.append("vco_f_b%d_%s_ghz = %s" % (b, VNAMES[k], f4(val)))
    return "\n".join(o) + "\n"


def main():
    args = sys.argv[1:]
    check = bool(args) and args[0] == "--check"
    if (check and len(args) > 2) or (not check and args):
        sys.stderr.write("usage: corner_params.py [--check [DIR]]\n")
        return 2
    folder = args[1] if check and len(args) == 2 else HERE
    bad = 0
    for corner in CORNERS:
        path = os.path.join(folder, "corner_%s.txt" % corner)
        text = write(corner)
        if check:
            try:
                with open(path) as fh:
                    same = fh.read() == text
            except OSError:
                same = False
            if not same:
                print("corner_params: %s is not what the generator writes" % path)
                bad += 1
        else:
            with open(path, "w") as fh:
                fh.write(text)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Writes rtl/pasco_gain_table.sv, the pump's trim from the sequencer's gain measurement Delta
(run from the project root: python3 tools/gen_gain_table.py [OUT]).

What Delta is. The sequencer (rtl/pasco_seq.sv) counts fb's edges over GAIN_WIN reference
cycles twice at the chosen band: N0 with vctrl held at the hold level Vh, and N1 with vctrl
left floating at V1 = Vh + Icp(T0) * Rh, the level to which the pump's up current at the forced
trim T0 = GAIN_TRIM pushed the hold (Rh the hold's source resistance). So
    Delta = N1 - N0 = GAIN_WIN * Icp(T0) * Rh * (Kvco / N) / f_ref,
the product Icp * Kvco / N that sets the loop's bandwidth (with R1, which is made of the same
resistors as Rh), measured at the corner with trim T0's current.

Why T0 = GAIN_TRIM = 6 (it was 15). The ring's frequency against vctrl bends (its gain falls
above about 0.4 V), so the chord Vh .. V1 gives the gain at the lock point only where the chord
is short and sits where the loop locks (the band c + 1 locks just above Vh). Trim 15's chord,
Icp(15) * Rh, is about 110 mV at tt; trim 6's 57 mV (82 at ss_hot, 47 at ff_cold). In the
model, at the lock points of its bandwidth runs (build/cmake/model/pasco_model P
benches/model_bandwidth.txt, P the model bench's parameter files at tt, ss_hot and ff_cold;
its bw_m<M>_chord_gain_ratio and bw_m<M>_chord15_gain_ratio, M = 9 .. 14), the gain at the
lock point over the chord's is 1.01 to 1.44 with trim 15's chord and 0.89 to 1.22 with trim
6's (but at ff_cold M = 9 and 10, where band 15 locks at 0.157 V, below Vh: 0.77 and 0.78
against 0.67 and 0.68). The same runs' bandwidth at M = 9 .. 14 went from tt 3.87-4.51, ss_hot
4.47-5.42, ff_cold 3.01-4.64 MHz (trim 15) to tt 3.48-4.15, ss_hot 3.75-4.63, ff_cold
2.62-4.17 MHz (trim 6; ff_cold's M = 9 and 10 under the 3 MHz floor), with K unchanged.

The rule. The pump's current is Icp(t) = Iu * (a + t), a = I(trim 0) / Iu, so trim t gives
the product (a + t) / (a + T0) of trim T0's. The bandwidth is on target when that product is
the loop filter's design value; K is the Delta that the design value gives at trim T0, so
    t = round((a + T0) * K / Delta - a),   held to 0..15.
K does not depend on T0: on target Icp(T0) * Kvco / N is the design value 1006 A*Hz/V, so
K = GAIN_WIN * Rh * 1006 A*Hz/V / f_ref whatever T0 is. A larger Delta (a faster ring or a
larger pump or hold resistance at the corner) takes a smaller trim; Delta = K takes trim T0;
Delta at or above (a + T0) K / (a - 0.5) takes 0, at or below (a + T0) K / (a + 14.5) takes 15.

The constants (K_COUNTS is the one number to retune; GAIN_TRIM must equal pasco_core's, which
this script checks, failing if they differ; then rerun this script):
    GAIN_TRIM = 6, the forced trim T0 (rtl/pasco_core.sv's GAIN_TRIM, passed to pasco_seq).
    K_COUNTS = 1006 A*Hz/V * GAIN_WIN * Rh / f_ref = 1006 * 512 * 13.8e3 / 250e6 = 28.43
      1006 A*Hz/V: the loop filter's design value of Icp * Kvco / N (spice/pasco_lpf.sp);
      GAIN_WIN = 512 reference cycles (pasco_seq's default: a change of GAIN_WIN scales K);
      Rh = 13.8 kohm, the hold's source resistance at tt (bench pump);
      f_ref = 250 MHz.
      28.4 is its first value; it is to be tuned on the model at tt (the Delta that the model
      measures where the bandwidth is on target, times (a + T0) / (a + t) at the trim t there).
    A_RATIO = 4.19 = I(trim 0) / Iu = 1.72 uA / 0.41 uA at tt (spice/pasco_cp.sp, bench pump).

The table is written as fifteen thresholds on Delta: trim >= k exactly when
Delta <= TH[k] = floor((a + T0) K / (k + a - 0.5)), so the trim is the number of thresholds at
or above Delta; the script checks that form against the rule for every Delta of 1..4095.
Delta of 0 or less never reaches the table in use (pasco_seq ends in cal_fail below its
DELTA_MIN); the table gives 15 there.
"""
import math
import os
import re
import sys

GAIN_TRIM = 6     # the forced trim T0 of the gain measurement: must be rtl/pasco_core.sv's
K_COUNTS = 28.4   # the design's Delta (derivation above, any T0): the one number to retune
A_RATIO = 4.19    # I(trim 0) / I(unit)
DELTA_BITS = 12
CORE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "rtl", "pasco_core.sv")


def core_gain_trim(path=CORE):
    """pasco_core's GAIN_TRIM (its localparam), or an error if it is not there once."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise SystemExit(f"gen_gain_table: cannot read {path}: {e}")
    found = re.findall(r"localparam\s+int\s+GAIN_TRIM\b[^=]*=\s*(\d+)\s*;", text)
    if len(found) != 1:
        raise SystemExit(f"gen_gain_table: {path}: expected one localparam GAIN_TRIM, found {len(found)}")
    return int(found[0])


def rule(delta):
    if delta <= 0:
        return 15
    t = math.floor((A_RATIO + GAIN_TRIM) * K_COUNTS / delta - A_RATIO + 0.5)
    return max(0, min(15, t))


def thresholds():
    return {k: math.floor((A_RATIO + GAIN_TRIM) * K_COUNTS / (k + A_RATIO - 0.5)) for k in range(1, 16)}


def by_thresholds(delta, th):
    if delta <= 0:
        return 15
    return sum(1 for k in range(1, 16) if delta <= th[k])


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else os.path.join("rtl", "pasco_gain_table.sv")
    core = core_gain_trim()
    if core != GAIN_TRIM:
        raise SystemExit(f"gen_gain_table: rtl/pasco_core.sv's GAIN_TRIM is {core}, this script's {GAIN_TRIM}: "
                         "make them one")
    if not 0 <= GAIN_TRIM <= 15:
        raise SystemExit(f"gen_gain_table: GAIN_TRIM {GAIN_TRIM} is not a trim code (0..15)")
    th = thresholds()
    for d in range(1, 1 << DELTA_BITS):
        if by_thresholds(d, th) != rule(d):
            raise SystemExit(f"gen_gain_table: the thresholds disagree with the rule at Delta {d}")
    k_milli = int(round(K_COUNTS * 1000))
    a_milli = int(round(A_RATIO * 1000))
    lines = [
        "`timescale 1ns / 1ps",
        "`default_nettype none",
        "// pasco_gain_table: the pump's trim from the gain measurement Delta = N1 - N0 (pasco_seq).",
        "// GENERATED by tools/gen_gain_table.py (python3 tools/gen_gain_table.py), do not edit; the",
        "// generator gives the rule and its constants:",
        f"//     trim = round((a + T0) * K / Delta - a), held to 0..15, T0 = GAIN_TRIM = {GAIN_TRIM} (the forced",
        f"// trim, pasco_core's), K = {K_COUNTS} counts, a = {A_RATIO},",
        "// as thresholds: trim >= k exactly when Delta <= TH_k = floor((a + T0) K / (k + a - 0.5)).",
        "// Delta of 0 or less gives 15 (pasco_seq ends in cal_fail below its DELTA_MIN).",
        "// K_MILLI and A_MILLI (K and a in thousandths) and T0 are public to Verilator:",
        "// Vpasco_core_pasco_gain_table::K_MILLI in a model that Verilates pasco_core.",
        "module pasco_gain_table (",
        f"    input  logic [{DELTA_BITS - 1}:0] delta,   // Delta, 0 for a negative one",
        "    output logic [3:0]  trim",
        ");",
        "    /* verilator lint_off UNUSEDPARAM */",
        f"    localparam int K_MILLI /*verilator public*/ = {k_milli};",
        f"    localparam int A_MILLI /*verilator public*/ = {a_milli};",
        f"    localparam int T0      /*verilator public*/ = {GAIN_TRIM};",
        "    /* verilator lint_on UNUSEDPARAM */",
        "    always_comb begin",
    ]
    for k in range(15, 0, -1):
        kw = "if" if k == 15 else "else if"
        lines.append(f"        {kw} (delta <= {DELTA_BITS}'d{th[k]}) trim = 4'd{k};")
    lines += [
        "        else trim = 4'd0;",
        "    end",
        "endmodule",
        "`default_nettype wire",
        "",
    ]
    with open(out, "w") as f:
        f.write("\n".join(lines))
    print(f"T0 = GAIN_TRIM = {GAIN_TRIM}, K = {K_COUNTS} counts, a = {A_RATIO}; thresholds (trim k for Delta <= TH_k):")
    for k in range(15, 0, -1):
        print(f"  trim {k:2d}: Delta <= {th[k]}")
    print(f"  trim  0: Delta > {th[1]}")


if __name__ == "__main__":
    main()

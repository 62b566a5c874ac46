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

Why T0 = GAIN_TRIM = 12. The ring's frequency against vctrl bends (its gain falls above about
0.4 V), so the chord Vh .. V1 gives the gain at the lock point only where the chord is short and
sits where the loop locks (the band c + 1 locks just above Vh). Trim 12's chord, Icp(12) * Rh,
is 57 mV at tt (82 at ss_hot, 47 at ff_cold); the model's bandwidth runs read the gain at the
lock point over the chord's (bw_m<M>_chord_gain_ratio, bench model) at 0.97 to 1.03, but where
band 15 locks below Vh (pasco_seq's reach correction).

The rule. The pump's current is Icp(t) = Iu * (a + t), a = I(trim 0) / Iu, so trim t gives
the product (a + t) / (a + T0) of trim T0's. The bandwidth is on target when that product is
the loop filter's design value; K is the Delta at which trim T0 is the right trim, so
    t = round((a + T0) * K / Delta - a),   held to 0..15.
A larger Delta (a faster ring or a larger pump or hold resistance at the corner) takes a smaller
trim; Delta = K takes trim T0; Delta at or above (a + T0) K / (a - 0.5) takes 0, at or below
(a + T0) K / (a + 14.5) takes 15.

The constants (GAIN_TRIM and GAIN_WIN must equal pasco_core's, which this script checks,
failing if they differ; the table it writes takes both as parameters from pasco_seq and fails to
elaborate with other values; then rerun this script):
    GAIN_TRIM = 12, the forced trim T0 (rtl/pasco_core.sv's GAIN_TRIM, passed to pasco_seq).
    GAIN_WIN = 512, the counts' window in reference cycles: K scales with it.
    K_COUNTS = 30.7, tuned on the model at tt: its bandwidth runs (build/cmake/model/pasco_model
      P benches/model_bandwidth.txt, P the parameter file that CI's bench model writes at tt,
      commit 1c5e984's, with the pump's present DAC) put (a + t) * Delta, where t is the
      continuous trim that would give 4.0 MHz, at 630 on the six M at tt (within 1.3 %), 658 at
      ss_hot and 610 at ff_cold (band 15's reach aside: docs/notes/seq-trim-step.md);
      (a + T0) K = 20.42 * 30.7 = 627.
    A_RATIO = 8.42 = I(trim 0) / Iu = 1.761 uA / 0.2091 uA at tt (spice/pasco_cp.sp, bench
      pump: trim 0 and trim 15 up currents at 0.325 V, Iu their difference over 15).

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

GAIN_TRIM = 12    # the forced trim T0 of the gain measurement: must be rtl/pasco_core.sv's
GAIN_WIN = 512    # the gain counts' window (reference cycles): must be rtl/pasco_core.sv's
K_COUNTS = 30.7   # the Delta at which T0 is the right trim (above): the one number to retune
A_RATIO = 8.42    # I(trim 0) / I(unit)
DELTA_BITS = 12
CORE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "rtl", "pasco_core.sv")


def core_localparam(name, path=CORE):
    """pasco_core's localparam NAME (an integer), or an error if it is not there once."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise SystemExit(f"gen_gain_table: cannot read {path}: {e}")
    found = re.findall(r"localparam\s+int\s+" + name + r"\b[^=]*=\s*(\d+)\s*;", text)
    if len(found) != 1:
        raise SystemExit(f"gen_gain_table: {path}: expected one localparam {name}, found {len(found)}")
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
    for name, mine in (("GAIN_TRIM", GAIN_TRIM), ("GAIN_WIN", GAIN_WIN)):
        core = core_localparam(name)
        if core != mine:
            raise SystemExit(f"gen_gain_table: rtl/pasco_core.sv's {name} is {core}, this script's {mine}: "
                             "make them one (K rests on both)")
    if not 0 <= GAIN_TRIM <= 15:
        raise SystemExit(f"gen_gain_table: GAIN_TRIM {GAIN_TRIM} is not a trim code (0..15)")
    th = thresholds()
    for d in range(1, 1 << DELTA_BITS):
        if by_thresholds(d, th) != rule(d):
            raise SystemExit(f"gen_gain_table: the thresholds disagree with the rule at Delta {d}")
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
        f"// K rests on the gain window ({GAIN_WIN} reference cycles) and on the forced trim T0: pasco_seq",
        "// passes its own GAIN_WIN and GAIN_TRIM, and elaboration fails where either is not the",
        "// generator's (then rerun the generator with the new value and K retuned).",
        "module pasco_gain_table #(",
        f"    parameter int GAIN_WIN /*verilator public*/ = {GAIN_WIN},",
        f"    parameter int T0       /*verilator public*/ = {GAIN_TRIM}",
        ") (",
        f"    input  logic [{DELTA_BITS - 1}:0] delta,   // Delta, 0 for a negative one",
        "    output logic [3:0]  trim",
        ");",
        f"    if (GAIN_WIN != {GAIN_WIN}) begin : g_win_check",
        f"        $error(\"pasco_gain_table: generated for GAIN_WIN {GAIN_WIN} (tools/gen_gain_table.py)\");",
        "    end",
        f"    if (T0 != {GAIN_TRIM}) begin : g_t0_check",
        f"        $error(\"pasco_gain_table: generated for the forced trim {GAIN_TRIM} (tools/gen_gain_table.py)\");",
        "    end",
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

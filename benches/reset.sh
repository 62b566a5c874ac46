#!/bin/bash
# Reset bench of Pasco's logic: compiles rtl/*.sv with tests/logic/reset_tb.sv in Icarus
# Verilog (four-state), runs it, and prints exactly one line on stdout:
#     unknown_bits = <count>
# the number of output bits of pasco_logic that are X or Z at any point after reset, with
# every input driven. It exits non-zero, printing no figure, if a tool or file is missing,
# the compilation or the simulation fails, or the simulation's output cannot be read.
# RESET_TB_FLOAT_F=1 leaves F undriven (the bench's self-test: unknown bits must appear).
# Run from the project root.
set -euo pipefail
fail() { echo "reset bench: $*" >&2; exit 3; }
command -v iverilog >/dev/null 2>&1 || fail "iverilog is not on PATH"
command -v vvp >/dev/null 2>&1 || fail "vvp is not on PATH"
tb=tests/logic/reset_tb.sv
[ -s "$tb" ] || fail "the testbench $tb is missing"
shopt -s nullglob
rtl=(rtl/*.sv)
shopt -u nullglob
[ "${#rtl[@]}" -gt 0 ] || fail "no RTL in rtl/*.sv"
for f in rtl/pasco_logic.sv "${rtl[@]}"; do [ -s "$f" ] || fail "RTL file $f is missing or empty"; done

work=$(mktemp -d "${TMPDIR:-/tmp}/pasco_reset.XXXXXX")
trap 'rm -rf "$work"' EXIT
iverilog -g2012 -s reset_tb -o "$work/reset_tb.vvp" "${rtl[@]}" "$tb" > "$work/compile.log" 2>&1 \
  || { cat "$work/compile.log" >&2; fail "iverilog failed"; }
plus=()
[ "${RESET_TB_FLOAT_F:-0}" = 1 ] && plus=(+float_f)
rc=0
vvp -n "$work/reset_tb.vvp" "${plus[@]}" > "$work/sim.log" 2>&1 || rc=$?
sed 's/^/reset bench: /' "$work/sim.log" >&2
[ "$rc" = 0 ] || fail "vvp exited with $rc"
grep -q '^reset_tb: finished$' "$work/sim.log" || fail "the simulation did not finish"
n=$(grep -c '^reset_tb: unknown_bits = ' "$work/sim.log" || true)
[ "$n" = 1 ] || fail "expected one unknown_bits line from the simulation, found $n"
count=$(sed -n 's/^reset_tb: unknown_bits = \([0-9][0-9]*\)$/\1/p' "$work/sim.log")
[[ "$count" =~ ^[0-9]+$ ]] || fail "could not read the unknown-bit count"
echo "unknown_bits = $count"

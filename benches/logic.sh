#!/bin/bash
# Bench `logic` (signoff row logic_bench, figure logic.failures, at no transistor corner): the
# logic's self-checking Verilator bench closed around the C++ loop model. It runs
# build/cmake/benches/logic/pasco_logic_bench (benches/logic/logic_bench.cpp: the Verilated
# pasco_core in the model's loop, every case and check listed in its header) on the parameter
# files of the three corners, tests/cases/model/corner_{tt,ss_hot,ff_cold}.txt, and prints its
# lines: one a case ("case NAME: pass|fail (what it measured)"), then
#     failures = <the number of failed cases>
# It exits non-zero, printing no figure, if the bench's program is missing or older than any
# source it is built from (rtl/, model/, benches/logic/: run `make build`), if the parameter
# files are not what their generator (tests/cases/model/corner_params.py) writes, if the
# program exits non-zero (a case that could not run is listed as failed and counted, and the
# program then exits 3) or if its output holds no single failures line.
# Run from the project root; about half a minute of one core.
# The bench's own tests (tests/logic_bench/test_logic_bench.sh) replace the program with
# LOGIC_BENCH_BIN and the parameter files' folder with LOGIC_BENCH_CASES.
set -euo pipefail
fail() { echo "logic bench: $*" >&2; exit 3; }
bin=${LOGIC_BENCH_BIN:-build/cmake/benches/logic/pasco_logic_bench}
cases=${LOGIC_BENCH_CASES:-tests/cases/model}
[ -x "$bin" ] || fail "$bin is missing: run make build"
shopt -s nullglob
srcs=(rtl/*.sv model/*.h model/*.cpp benches/logic/*.h benches/logic/*.cpp)
shopt -u nullglob
[ "${#srcs[@]}" -gt 0 ] || fail "no sources found (run from the project root)"
for f in "${srcs[@]}"; do
  [ "$f" -nt "$bin" ] && fail "$bin is older than $f: run make build"
done
command -v python3 >/dev/null 2>&1 || fail "python3 is not on PATH (the parameter files' check)"
python3 tests/cases/model/corner_params.py --check "$cases" >&2 || fail "the corner parameter files differ from their generator"
out=$(mktemp "${TMPDIR:-/tmp}/pasco_logic_bench.XXXXXX")
trap 'rm -f "$out"' EXIT
rc=0
"$bin" "$cases" > "$out" 2>&1 || rc=$?
[ -n "${SIGNOFF_DIR:-}" ] && [ -d "${SIGNOFF_DIR}" ] && cp "$out" "$SIGNOFF_DIR/logic_bench.log"
n=$(grep -c '^failures = [0-9][0-9]*$' "$out" || true)
if [ "$rc" != 0 ]; then
  grep -v '^failures = ' "$out" >&2 || true
  fail "the bench's program exited with $rc (a case could not run, or a usage or parameter error)"
fi
[ "$n" = 1 ] || { cat "$out" >&2; fail "expected one failures line from the program, found $n"; }
cat "$out"

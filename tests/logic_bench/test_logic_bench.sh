#!/bin/bash
# Tests of the logic bench itself (benches/logic.sh, build/.../pasco_logic_bench), run by ctest
# from the project root: test_logic_bench.sh BENCH_PROGRAM SCRATCH_DIR
#  B1. Unplanted, a few cases at tt (a cold start, spread, a relock, a band search that cannot
#      succeed): each passes, failures = 0, exit 0.
#  B2. Each planted wrong expectation makes its case fail and is counted (failures = 1, the
#      case listed as fail, exit 0): the lock bound 20 -> 5 us, the band one code off (at N_F 14,
#      where the rule allows one band), fst's
#      least length 32 -> 40 cycles (it is 36), the triangle's period 8000 -> 4000 cycles and
#      its depth twice the register's, cal_fail's band 0 and 15 swapped, relock within 0.1 us,
#      a frequency tolerance of 0.001 ppm.
#  B3. The program on a missing cases folder, on a garbled parameter file and with an unknown
#      plant: exit 2 and no failures line; benches/logic.sh on a copy of the parameter files:
#      the whole bench, failures = 0; with a missing program, and with a parameter file that is
#      not its generator's (a line added to the copy): non-zero and no failures line.
#  B4. A case that cannot run (a falling band table in tt's copy): listed as failed and counted,
#      the other corner's case still passes, exit 3.
set -uo pipefail
bin=$1
scratch=$2
mkdir -p "$scratch"
fails=0
pass() { echo "$1: ok"; }
bad() { echo "$1: FAIL ($2)"; fails=$((fails + 1)); }
cases=tests/cases/model

# B1
out=$("$bin" "$cases" --only cold_tt_nf12.8 --only spread_tt_nf14 --only relock_tt_p3 --only calfail_tt_slow 2>&1); rc=$?
if [ "$rc" = 0 ] && echo "$out" | grep -q '^failures = 0$' && [ "$(echo "$out" | grep -c ': pass (')" = 4 ]; then
  pass "B1 unplanted: four cases pass"
else
  echo "$out"; bad "B1 unplanted" "rc $rc"
fi

# B2: plant, case
# band_offset on cold_tt_nf14, whose search's rule allows one band (5): at 12.8 the rule allows
# bands 6 and 7 (band 6 runs within the count's resolution of 3.2 GHz at the hold level, so c is
# 5 or 6 and the band c + 1 is 6 or 7), and the band taken, 7, is inside the planted 7..8 too
plants=("lock_max_us=5 cold_tt_nf12.8" "band_offset=1 cold_tt_nf14" "fst_min_cycles=40 cold_tt_nf12.8"
        "period_cycles=4000 spread_tt_nf14" "depth_scale=2 spread_tt_nf14" "calfail_band_swap=1 calfail_tt_slow"
        "relock_max_us=0.1 relock_tt_p3" "freq_tol_ppm=0.001 badwrite_tt_frac")
for pc in "${plants[@]}"; do
  plant=${pc% *}; case_=${pc#* }
  out=$("$bin" "$cases" --only "$case_" --plant "$plant" 2>&1); rc=$?
  if [ "$rc" = 0 ] && echo "$out" | grep -q '^failures = 1$' && echo "$out" | grep -q "^case $case_: fail (.*FAILED"; then
    pass "B2 planted $plant: $case_ fails"
  else
    echo "$out"; bad "B2 planted $plant" "rc $rc, the case did not fail"
  fi
done

# B3
out=$("$bin" "$scratch/no_such_folder" 2>&1); rc=$?
{ [ "$rc" = 2 ] && ! echo "$out" | grep -q '^failures'; } && pass "B3 missing cases folder: exit 2" || { echo "$out"; bad "B3 missing folder" "rc $rc"; }
mkdir -p "$scratch/garbled"
cp "$cases"/corner_*.txt "$scratch/garbled/"
sed -i 's/^lpf_c1_pf = .*/lpf_c1_pf 30/' "$scratch/garbled/corner_ss_hot.txt"
out=$("$bin" "$scratch/garbled" 2>&1); rc=$?
{ [ "$rc" = 2 ] && ! echo "$out" | grep -q '^failures'; } && pass "B3 garbled parameter line: exit 2" || { echo "$out"; bad "B3 garbled" "rc $rc"; }
out=$("$bin" "$cases" --plant no_such_key=1 2>&1); rc=$?
{ [ "$rc" = 2 ] && ! echo "$out" | grep -q '^failures'; } && pass "B3 unknown plant: exit 2" || { echo "$out"; bad "B3 unknown plant" "rc $rc"; }
out=$(LOGIC_BENCH_BIN="$scratch/no_such_program" bash benches/logic.sh 2>&1); rc=$?
{ [ "$rc" != 0 ] && ! echo "$out" | grep -q '^failures'; } && pass "B3 logic.sh, missing program: exit $rc" || { echo "$out"; bad "B3 logic.sh missing program" "rc $rc"; }
mkdir -p "$scratch/edited"
cp "$cases"/corner_*.txt "$scratch/edited/"
out=$(LOGIC_BENCH_CASES="$scratch/edited" bash benches/logic.sh 2>&1); rc=$?
{ [ "$rc" = 0 ] && echo "$out" | grep -q '^failures = 0$'; } && pass "B3 logic.sh on a copy of the parameter files: runs, failures = 0" || { echo "$out"; bad "B3 logic.sh on a copy" "rc $rc"; }
echo "# a stray line" >> "$scratch/edited/corner_tt.txt"
out=$(LOGIC_BENCH_CASES="$scratch/edited" bash benches/logic.sh 2>&1); rc=$?
{ [ "$rc" != 0 ] && ! echo "$out" | grep -q '^failures'; } && pass "B3 logic.sh, a parameter file not its generator's: exit $rc" || { echo "$out"; bad "B3 logic.sh edited parameter file" "rc $rc"; }

# B4: a case that cannot run (a falling band table: the model refuses it when the case builds
# its loop) is listed as failed, counted, and the program exits 3
mkdir -p "$scratch/falling"
cp "$cases"/corner_*.txt "$scratch/falling/"
sed -i 's/^vco_f_b6_0p25_ghz = .*/vco_f_b6_0p25_ghz = 2.0/' "$scratch/falling/corner_tt.txt"
out=$("$bin" "$scratch/falling" --only cold_tt_nf12.8 --only cold_ss_hot_nf12.8 2>&1); rc=$?
if [ "$rc" = 3 ] && echo "$out" | grep -q '^case cold_tt_nf12.8: fail (could not run' && echo "$out" | grep -q '^case cold_ss_hot_nf12.8: pass' &&
   echo "$out" | grep -q '^failures = 1$'; then
  pass "B4 a case that cannot run: listed as failed, counted, exit 3"
else
  echo "$out"; bad "B4 a case that cannot run" "rc $rc"
fi

if [ "$fails" = 0 ]; then echo "test_logic_bench: PASS"; exit 0; fi
echo "test_logic_bench: FAIL ($fails)"; exit 1

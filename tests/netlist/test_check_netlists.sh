#!/bin/bash
# Known-answer test of tests/netlist/check_netlists.py: a folder that keeps every rule passes;
# a folder that breaks each rule once fails and names every break; a missing folder fails.
set -u
chk="python3 tests/netlist/check_netlists.py"
fail=0
out=$($chk tests/cases/netlist/good 2>&1); rc=$?
[ $rc = 0 ] || { echo "FAIL: the good folder gave exit $rc: $out"; fail=1; }
out=$($chk tests/cases/netlist/bad 2>&1); rc=$?
[ $rc = 1 ] || { echo "FAIL: the bad folder gave exit $rc, not 1"; fail=1; }
for want in "inv: nn: asej is missing" "inv: np: psej is {fj_perim(2)}, not {fj_perim(3)}" \
            "inv: net y has no wire load" "inv: net a has no wire load" \
            "pasco_pll: cbad is a device in the top" "nojunc.sp: does not include pasco_junctions.inc"; do
  grep -q -F "$want" <<< "$out" || { echo "FAIL: the bad folder's report lacks: $want"; fail=1; }
done
n=$(grep -c -v '^check_netlists:' <<< "$out")
[ "$n" = 9 ] || { echo "FAIL: $n findings in the bad folder, 9 expected:"; echo "$out"; fail=1; }
$chk tests/cases/netlist/none > /dev/null 2>&1; rc=$?
[ $rc = 2 ] || { echo "FAIL: a missing folder gave exit $rc, not 2"; fail=1; }
# the project's own netlists
$chk spice || { echo "FAIL: spice/ breaks a netlist rule"; fail=1; }
[ $fail = 0 ] && echo "test_check_netlists: pass"
exit $fail

#!/bin/bash
# Known-answer test of tests/netlist/check_netlists.py. Each case runs the check on a folder of
# netlists (and stand-in files) from tests/cases/netlist and wants its exit code, every finding
# it names and no other finding:
#   good/ (with standin_good/front.sp, and with junctions/equivalent.inc as its junction rule)
#   passes; bad/ breaks each block rule and names every break; standin_bad/ breaks the rules in
#   stand-ins; each other junctions/*.inc, put in a copy of good/ as its pasco_junctions.inc,
#   breaks the junction rule once; a copy of good/ without its junction rule or its top fails;
#   a missing folder or stand-in file is bad input (exit 2). Then the project's own netlists
#   (spice/ and the stand-in benches/lib/pmux_front.sp) must pass.
set -u
chk="python3 tests/netlist/check_netlists.py"
cases=tests/cases/netlist
fail=0
tmp=$(mktemp -d) || exit 1
trap 'rm -rf "$tmp"' EXIT

# expect LABEL RC "ARGS" [FINDING ...]: the check on ARGS exits RC and reports exactly the
# findings named (each as a part of one line of its report, as many lines as named).
expect() {
  local label=$1 want_rc=$2 args=$3 out rc n f
  shift 3
  out=$($chk $args 2>&1); rc=$?
  [ "$rc" = "$want_rc" ] || { echo "FAIL: $label: exit $rc, not $want_rc:"; echo "$out"; fail=1; return; }
  for f in "$@"; do
    grep -q -F -- "$f" <<< "$out" || { echo "FAIL: $label: the report lacks: $f"; fail=1; }
  done
  n=$(grep -c -v '^check_netlists:' <<< "$out")
  [ "$n" = $# ] || { echo "FAIL: $label: $n findings, $# expected:"; echo "$out"; fail=1; }
}

# a copy of good/ with its junction rule replaced by FILE (or removed, if FILE is "none")
good_copy() {
  rm -rf "$tmp/good" && cp -r $cases/good "$tmp/good" || exit 1
  if [ "$1" = none ]; then rm "$tmp/good/pasco_junctions.inc"; else cp "$1" "$tmp/good/pasco_junctions.inc"; fi
}

expect "the good folder" 0 "$cases/good"
expect "the good folder with a stand-in" 0 "$cases/good $cases/standin_good/front.sp"
good_copy $cases/junctions/equivalent.inc
expect "the junction rule written another way" 0 "$tmp/good"

expect "the bad folder" 1 "$cases/bad" \
  "inv: nn: asej is missing" "inv: nn: adej is missing" "inv: nn: psej is missing" "inv: nn: pdej is missing" \
  "inv: np: psej is {fj_perim(2)}, not {fj_perim(3)}" \
  "inv: net y has no wire load" "inv: net a has no wire load" \
  "pasco_pll: cbad is a device in the top" "nojunc.sp: does not include pasco_junctions.inc" \
  "pmux_param.sp:5: pmux: '.param cwire=0' inside a subcircuit" \
  "vco_func.sp:5: vco: '.func fj_area(n) {0}' inside a subcircuit" \
  "mult.sp:6: mx: nm: m=2 is not an allowed FinFET instance parameter" \
  "mult.sp:7: mx: nf: nf=2 is not an allowed FinFET instance parameter" \
  "mult.sp:8: mx: nd: delvtrand=0.01 is not an allowed FinFET instance parameter" \
  "finfet_fields.sp:6: ff: nt: nfin given twice" \
  "finfet_fields.sp:7: ff: nl: l=0.04u is not a whole number of nanometres" \
  "finfet_fields.sp:8: ff: nx: unreadable text '2'" \
  "finfet_fields.sp:9: ff: nm: not four nodes and a model name" \
  "outside.sp:5: '.include other.inc' does not include the junction rule" \
  "outside.sp:6: '.param cwire=0' outside a subcircuit" \
  "outside.sp:7: '.option scale=0.5' outside a subcircuit" \
  "outside.sp:8: '.model nmos_lvt nmos level=72' outside a subcircuit" \
  "outside.sp:9: '.func fj_perim(n) {0}' outside a subcircuit" \
  "outside.sp:10: outside: parameters on the .subckt line" \
  "outside.sp:12: outside: cw_a: 5 fields, not 4" \
  "outside.sp: outside: net a has no wire load" \
  "outside.sp:14: cstray: an element outside a subcircuit" \
  "pasco_pfd.sp:4: pasco_pfd: '.param cdly=2f cwire=0': pasco_pfd may set only cdly"

expect "the bad stand-ins" 1 "$cases/good $cases/standin_bad/front_elsewhere.sp $cases/standin_bad/front_rules.sp" \
  "front_elsewhere.sp:3: '.include pasco_junctions.inc' does not include the junction rule" \
  "front_elsewhere.sp: does not include pasco_junctions.inc" \
  "front_rules.sp:5: front_rules: nn: asej is missing" "front_rules.sp:5: front_rules: nn: adej is missing" \
  "front_rules.sp:5: front_rules: nn: psej is missing" "front_rules.sp:5: front_rules: nn: pdej is missing" \
  "front_rules.sp:6: front_rules: np: m=2 is not an allowed FinFET instance parameter" \
  "front_rules.sp: front_rules: net r has no wire load"

for c in "area_zero:fj_area(1) is 0, not 9.18e-16" \
         "area_square:fj_area(2) is 3.672e-15, not 1.836e-15" \
         "perim_short:fj_perim(1) is 9.4e-08, not 1.22e-07" \
         "perim_missing:no definition of fj_perim" \
         "extra_param:'.param cwire=0': not one of the rule's two definitions" \
         "area_twice:fj_area is defined a second time" \
         "area_function:fj_area: cannot evaluate {max(n,1)*27n*34n}"; do
  good_copy "$cases/junctions/${c%%:*}.inc"
  expect "the junction rule ${c%%:*}" 1 "$tmp/good" "${c#*:}"
done
good_copy none
expect "no junction rule" 1 "$tmp/good" "pasco_junctions.inc: the junction rule is missing"
good_copy $cases/good/pasco_junctions.inc; rm "$tmp/good/pasco_pll.sp"
expect "no top" 1 "$tmp/good" "pasco_pll.sp: the top is missing"
$chk $cases/none > /dev/null 2>&1; rc=$?
[ $rc = 2 ] || { echo "FAIL: a missing folder gave exit $rc, not 2"; fail=1; }
$chk $cases/good $cases/standin_good/none.sp > /dev/null 2>&1; rc=$?
[ $rc = 2 ] || { echo "FAIL: a missing stand-in file gave exit $rc, not 2"; fail=1; }

# the project's own netlists: spice/ and the benches' stand-in for the phase mux's input side
out=$($chk 2>&1); rc=$?
echo "$out"
[ $rc = 0 ] || { echo "FAIL: spice/ or benches/lib/pmux_front.sp breaks a netlist rule"; fail=1; }
grep -q -F "netlists read in spice, 1 stand-ins (benches/lib/pmux_front.sp)" <<< "$out" ||
  { echo "FAIL: the project's check did not read spice/ and benches/lib/pmux_front.sp"; fail=1; }
[ $fail = 0 ] && echo "test_check_netlists: pass"
exit $fail

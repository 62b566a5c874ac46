#!/bin/bash
# Known-answer test of the mismatch draw, mismatch_cell in benches/lib/mismatch.sh, against an
# independent implementation of its documented formula (tests/mismatch/mismatch_ref.py). Run from
# the project's root; prints each failure and exits 1 if there is any.
#   0. The reference's own known answers: the minimal standard generator's 10 000th output from 1,
#      the hash of a few strings (worked out from its rule) and of the hash_zero case's device (0),
#      a few pinned values.
#   1. Seeds 1, 2 and 17 of spice/pasco_vco.sp and spice/pasco_pmux.sp: every device's printed
#      delvtrand (%.6e) is the reference's, string for string, at vt_sigma 10 mV (a few named
#      devices are printed); at 20 mV every one is twice as large; seeds 1 and 2 share no value.
#      The good case of tests/cases/mismatch (an instance in lower case) and its hash_zero case (an
#      instance whose "cell:instance" hashes to 0, so its stream starts at 1) are drawn too, and the
#      good case with its junction include given by an absolute path, which stays as it is.
#   2. Each output is its source with one delvtrand appended to every FinFET line and every other
#      line as it was, but the junction include, which names the source's junction file by an
#      absolute path; as many devices as the source.
#   3. benches/lib/pmux_front.sp drawn as pasco_pmux gives the devices that it shares with the
#      mux (Nr0n, Nr5p, Ndm3n) the mux's values for the same seed, and drawn under its own name
#      other values; drawn as PASCO_PMUX (the hash takes the whole string in lower case) it is the
#      file drawn as pasco_pmux, byte for byte.
#   4. Seeds 1 to 200 of spice/pasco_pmux.sp (200 x 338 draws) pooled: mean, sd and the tail
#      beyond 2 sigma of a normal of sd 10 mV; seeds 1 to 200 of spice/pasco_vco.sp: over the
#      seeds, the median |r| of its 5253 pairs of devices below 0.07 and the largest below 0.40,
#      and the earlier cut of the draw (a start of hash + 7919 k), drawn by the reference, outside
#      those bounds, so that the check would catch it (the bounds and their reasons:
#      mismatch_ref.py).
#   5. Faults, each of which must make the draw fail with its exit code (3 for the arguments, 1 for
#      the netlist), say why, and leave no output (the output does not exist before): a missing or
#      an empty source, a seed of 0, x, -3 or nothing, vt_sigma unset, empty, x, 10m or 0.01x, a
#      junction include that names a folder, and the sources of tests/cases/mismatch with no
#      FinFET, a delvtrand already (in lower or upper case), no junction include, two, or one that
#      names a file that is not there (by a relative or an absolute path).
set -u
fail=0
tmp=$(mktemp -d) || exit 1
trap 'rm -rf "$tmp"' EXIT
ref=tests/mismatch/mismatch_ref.py
cases=tests/cases/mismatch
VCO=spice/pasco_vco.sp PMUX=spice/pasco_pmux.sp FRONT=benches/lib/pmux_front.sp

command -v python3 > /dev/null || { echo "FAIL: python3 is not on the PATH"; exit 1; }
for f in benches/lib/spice.sh benches/lib/mismatch.sh $ref $VCO $PMUX $FRONT spice/pasco_junctions.inc \
         $cases/good.sp $cases/hash_zero.sp $cases/no_finfet.sp $cases/has_delvtrand.sp \
         $cases/has_delvtrand_upper.sp $cases/no_include.sp $cases/two_includes.sp \
         $cases/missing_include.sp $cases/absolute_missing_include.sp; do
  [ -s "$f" ] || { echo "FAIL: missing or empty: $f"; exit 1; }
done

# draw SEED CELL SRC OUT [AS]: the draw in a shell of its own (it exits on some faults), with
# vt_sigma from SIGNOFF_VT_SIGMA as the caller sets it
draw() { ( . benches/lib/spice.sh && . benches/lib/mismatch.sh && mismatch_cell "$@" ); }
# ok LABEL CMD...: CMD must succeed
ok() { local label=$1; shift; "$@" || { echo "FAIL: $label"; fail=1; }; }
# chk LABEL SUBCOMMAND ARGS...: a check of mismatch_ref.py, queued; all run at the end in one
# python3 (its start costs a tenth of a second), each named with its label
checks=()
chk() { local label=$1; shift; checks+=("$label"$'\t'"$*"); }

export SIGNOFF_VT_SIGMA=0.01
chk "the reference's own known answers" selftest
echo "== 1, 2: the draws of pasco_vco and pasco_pmux (checked below)"
for seed in 1 2 17; do
  ok "draw pasco_vco seed $seed" draw $seed pasco_vco $VCO "$tmp/vco_$seed.sp"
  ok "draw pasco_pmux seed $seed" draw $seed pasco_pmux $PMUX "$tmp/pmux_$seed.sp"
  chk "pasco_vco seed $seed" check $VCO "$tmp/vco_$seed.sp" pasco_vco $seed 0.01 Nmn0 Nmp7 Nfix Nc37 Nkp1
  chk "pasco_pmux seed $seed" check $PMUX "$tmp/pmux_$seed.sp" pasco_pmux $seed 0.01 Nr0n Ndm7p Ne0pc1 Nmg2bp
  SIGNOFF_VT_SIGMA=0.02 ok "draw pasco_vco seed $seed at 20 mV" draw $seed pasco_vco $VCO "$tmp/vco2_$seed.sp"
  SIGNOFF_VT_SIGMA=0.02 ok "draw pasco_pmux seed $seed at 20 mV" draw $seed pasco_pmux $PMUX "$tmp/pmux2_$seed.sp"
  chk "pasco_vco seed $seed at 20 mV" check $VCO "$tmp/vco2_$seed.sp" pasco_vco $seed 0.02
  chk "pasco_pmux seed $seed at 20 mV" check $PMUX "$tmp/pmux2_$seed.sp" pasco_pmux $seed 0.02
  chk "pasco_vco seed $seed: twice at 20 mV" twice "$tmp/vco_$seed.sp" "$tmp/vco2_$seed.sp"
  chk "pasco_pmux seed $seed: twice at 20 mV" twice "$tmp/pmux_$seed.sp" "$tmp/pmux2_$seed.sp"
done
chk "pasco_vco: seeds 1 and 2 differ" differ "$tmp/vco_1.sp" "$tmp/vco_2.sp"
chk "pasco_pmux: seeds 1 and 2 differ" differ "$tmp/pmux_1.sp" "$tmp/pmux_2.sp"
ok "draw the good case" draw 3 mm_inv $cases/good.sp "$tmp/good.sp"
chk "the good case" check $cases/good.sp "$tmp/good.sp" mm_inv 3 0.01 NinvN ninvp
ok "draw the hash_zero case" draw 1 mm_inv $cases/hash_zero.sp "$tmp/hash_zero.sp"
chk "the hash_zero case" check $cases/hash_zero.sp "$tmp/hash_zero.sp" mm_inv 1 0.01 Nzbmqhw0h
# the good case with its junction include by an absolute path, which must stay as it is
inc_abs=".include \"$PWD/spice/pasco_junctions.inc\""
sed "s|^\.include .*pasco_junctions\.inc\$|$inc_abs|" $cases/good.sp > "$tmp/good_abs_src.sp"
ok "the absolute include in the source" grep -q -x -F "$inc_abs" "$tmp/good_abs_src.sp"
ok "draw the good case with an absolute include" draw 3 mm_inv "$tmp/good_abs_src.sp" "$tmp/good_abs.sp"
ok "the absolute include as it was" grep -q -x -F "$inc_abs" "$tmp/good_abs.sp"
chk "the good case with an absolute include" check "$tmp/good_abs_src.sp" "$tmp/good_abs.sp" mm_inv 3 0.01
chk "the good case: an absolute include draws the same" same "$tmp/good_abs.sp" "$tmp/good.sp" NinvN ninvp

echo "== 3: pmux_front drawn as pasco_pmux (checked below)"
for seed in 1 17; do
  ok "draw pmux_front as pasco_pmux, seed $seed" draw $seed pmux_front $FRONT "$tmp/front_$seed.sp" pasco_pmux
  chk "pmux_front as pasco_pmux, seed $seed" check $FRONT "$tmp/front_$seed.sp" pasco_pmux $seed 0.01
  chk "pmux_front shares pasco_pmux's draws, seed $seed" same "$tmp/front_$seed.sp" "$tmp/pmux_$seed.sp" Nr0n Nr5p Ndm3n
done
ok "draw pmux_front under its own name" draw 1 pmux_front $FRONT "$tmp/front_own.sp"
chk "pmux_front under its own name" check $FRONT "$tmp/front_own.sp" pmux_front 1 0.01
chk "pmux_front's own draws are not pasco_pmux's" differ "$tmp/front_own.sp" "$tmp/front_1.sp"
ok "draw pmux_front as PASCO_PMUX" draw 1 pmux_front $FRONT "$tmp/front_upper.sp" PASCO_PMUX
ok "pmux_front as PASCO_PMUX is pmux_front as pasco_pmux" cmp "$tmp/front_upper.sp" "$tmp/front_1.sp"
chk "pmux_front as PASCO_PMUX" check $FRONT "$tmp/front_upper.sp" pasco_pmux 1 0.01 Nr0n

echo "== 4: seeds 1 to 200 of pasco_pmux and pasco_vco (checked below)"
# draw200 CELL SRC PREFIX: the 200 draws in one shell, which stops at the first that fails; the
# two cells' runs side by side
draw200() {
  ( . benches/lib/spice.sh && . benches/lib/mismatch.sh &&
    for seed in $(seq 1 200); do mismatch_cell $seed "$1" "$2" "$tmp/$3_$seed.sp" || exit 1; done )
}
draw200 pasco_pmux $PMUX s & pid_pmux=$!
draw200 pasco_vco $VCO v & pid_vco=$!
wait $pid_pmux || { echo "FAIL: the draws of pasco_pmux, seeds 1 to 200"; fail=1; }
wait $pid_vco || { echo "FAIL: the draws of pasco_vco, seeds 1 to 200"; fail=1; }
outs=() vouts=()
for seed in $(seq 1 200); do outs+=("$tmp/s_$seed.sp"); vouts+=("$tmp/v_$seed.sp"); done
chk "the pooled statistics of pasco_pmux" stats $((200 * 338)) 0.01 "${outs[@]}"
chk "the correlation of pasco_vco's devices across seeds" corr 107 "${vouts[@]}"
chk "the correlation check catches the earlier cut" corr_earlier $VCO pasco_vco 200 0.01

echo "== 5: faults"
# refuse LABEL RC MESSAGE SEED CELL SRC [AS]: the draw must exit RC, say MESSAGE on stderr and
# leave no output (nor its temporary file); there is none before
refuse() {
  local label=$1 want=$2 msg=$3 rc=0 out=$tmp/fault.sp; shift 3
  rm -f "$out" "$out.tmp"
  draw "$1" "$2" "$3" "$out" "${@:4}" 2> "$tmp/fault.err" || rc=$?
  if [ "$rc" = 0 ]; then echo "FAIL: $label: the draw exited 0"; fail=1; return 1
  elif [ "$rc" != "$want" ]; then
    echo "FAIL: $label: exit $rc, not $want:"; cat "$tmp/fault.err"; fail=1; return 1
  elif ! grep -q -F -- "$msg" "$tmp/fault.err"; then
    echo "FAIL: $label: exit $rc without \"$msg\":"; cat "$tmp/fault.err"; fail=1; return 1
  elif [ -e "$out" ] || [ -e "$out.tmp" ]; then
    echo "FAIL: $label: exit $rc, but it left $(ls "$out" "$out.tmp" 2> /dev/null)"; fail=1; return 1
  fi
  echo "  $label: exit $rc: $(head -n 1 "$tmp/fault.err")"
}
: > "$tmp/empty.sp"
refuse "a missing source" 3 "missing or empty" 1 pasco_vco "$tmp/none.sp"
refuse "an empty source" 3 "missing or empty" 1 pasco_vco "$tmp/empty.sp"
refuse "seed 0" 3 "not a positive integer" 0 pasco_vco $VCO
refuse "seed x" 3 "not a positive integer" x pasco_vco $VCO
refuse "seed -3" 3 "not a positive integer" -3 pasco_vco $VCO
refuse "no seed" 3 "not a positive integer" "" pasco_vco $VCO
(unset SIGNOFF_VT_SIGMA; refuse "vt_sigma unset" 3 "SIGNOFF_VT_SIGMA is '', not a number" 1 pasco_vco $VCO) || fail=1
for sigma in "" x 10m 0.01x; do
  SIGNOFF_VT_SIGMA=$sigma refuse "vt_sigma '$sigma'" 3 "SIGNOFF_VT_SIGMA is '$sigma', not a number" 1 pasco_vco $VCO
done
refuse "no FinFET" 1 "no FinFET" 1 mm_inv $cases/no_finfet.sp
refuse "a delvtrand already" 1 "ninvp already has a delvtrand" 1 mm_inv $cases/has_delvtrand.sp
refuse "a DELVTRAND already" 1 "ninvp already has a delvtrand" 1 mm_inv $cases/has_delvtrand_upper.sp
refuse "no junction include" 1 "does not include pasco_junctions.inc once" 1 mm_inv $cases/no_include.sp
refuse "two junction includes" 1 "does not include pasco_junctions.inc once" 1 mm_inv $cases/two_includes.sp
refuse "a junction include not there" 1 "its junction include $PWD/tests/cases/mismatch/../nowhere/pasco_junctions.inc cannot be read" \
  1 mm_inv $cases/missing_include.sp
refuse "an absolute junction include not there" 1 "its junction include /nonexistent/pasco_junctions.inc cannot be read" \
  1 mm_inv $cases/absolute_missing_include.sp
# a junction include that names a folder, which cannot be read as a file (a file made unreadable
# by its mode would not do: root reads it all the same)
mkdir -p "$tmp/folder/pasco_junctions.inc"
sed "s|^\.include .*pasco_junctions\.inc\$|.include \"$tmp/folder/pasco_junctions.inc\"|" $cases/good.sp > "$tmp/folder_inc.sp"
refuse "a junction include that is a folder" 1 "its junction include $tmp/folder/pasco_junctions.inc cannot be read" \
  1 mm_inv "$tmp/folder_inc.sp"

echo "== 1 to 4: the draws against the reference"
printf '%s\n' "${checks[@]}" | python3 $ref batch || fail=1

if [ "$fail" = 0 ]; then echo "test_mismatch_draw: all passed"; else echo "test_mismatch_draw: FAILED"; fi
exit $fail

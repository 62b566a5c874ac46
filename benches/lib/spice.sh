# Shared shell functions for Pasco's bench scripts. Source it: . benches/lib/spice.sh
# Every function that finds a fault prints what it found on stderr and exits non-zero,
# so a bench never prints a figure from a run that did not finish.

# The whole loop deck's largest step (benches/loop.sh; docs/notes/loop-timestep-cost.md), and the
# step of the decks whose ring is to match the loop's: the model's ring table (benches/model.sh)
# and the ring bench's range sweep (benches/ring.sh). One value here, so that they stay together.
LOOP_DECK_TSTEP=5e-12

# The project's root: every bench starts there and sources this file before it changes folder.
PASCO_ROOT=${PASCO_ROOT:-$(pwd)}

# fill TEMPLATE OUT KEY=VALUE...: the deck benches/TEMPLATE copied to OUT with every @KEY@ in it
# replaced by VALUE (a literal \n in a value becomes a line break, for fields of several lines);
# a field left unfilled stops the bench.
fill() {
  local tpl=$1 out=$2; shift 2
  need_file "$PASCO_ROOT/benches/$tpl" "the deck template $tpl"
  cp "$PASCO_ROOT/benches/$tpl" "$out"
  local kv
  for kv in "$@"; do K="@${kv%%=*}@" V="${kv#*=}" perl -0pi -e 's/\Q$ENV{K}\E/$ENV{V}/g' "$out"; done
  perl -0pi -e 's/\\n/\n/g' "$out"
  ! grep -q '@[A-Z0-9]*@' "$out" || { echo "bench: unfilled field in $out (template benches/$tpl)" >&2; exit 3; }
}

# need_file PATH WHAT: stop unless PATH is a non-empty file.
need_file() {
  [ -s "$1" ] || { echo "bench: $2 is missing or empty: $1" >&2; exit 3; }
}

# need_signoff_env: stop unless signoff has given this script its corner header and netlist.
need_signoff_env() {
  [ -n "${SIGNOFF_HEADER:-}" ] || { echo "bench: SIGNOFF_HEADER is not set (run through signoff)" >&2; exit 3; }
  [ -n "${SIGNOFF_NETLIST:-}" ] || { echo "bench: SIGNOFF_NETLIST is not set (run through signoff)" >&2; exit 3; }
  need_file "$SIGNOFF_HEADER" "the corner header"
  need_file "$SIGNOFF_NETLIST" "the cell netlist"
}

# spice_run DECK LOG [TSTOP]: run ngspice in batch mode on DECK, writing LOG, and stop on
#   - a non-zero exit, or a missing log;
#   - any ngspice error line, an aborted or interrupted analysis, a too-small time step;
#   - a d_cosim instance whose vectors do not match the logic's ports (ngspice only warns
#     "mismatched XSPICE/co-simulator input counts" and runs on with bits out of place);
#   - a failed measure ("... failed!");
#   - with TSTOP: a deck that did not echo "pasco_tend = T" with T >= TSTOP, which is how
#     an analysis that ngspice cut short (and still exited 0 from) is caught.
# A "singular matrix" warning alone is not a fault: ngspice's gmin and source stepping print it
# on the way to an operating point that they then find (seen in the ring's deck with the phase
# mux); an operating point that is not found ends in "op failed" or "timestep too small", and a
# transient that stops early fails the TSTOP check.
# SPICE_PAUSES=1 lets through ngspice's own lines for a transient that the deck's control block
# pauses on purpose ("stop when ..." and "resume": "doAnalyses: pause requested" and then "tran
# simulation interrupted" or "simulation interrupted" on lines of their own), and nothing else:
# the spacing bench tunes its ring that way (benches/spacing_seed.sp).
# SPICE_NICE, if set (an integer 1 to 19), runs ngspice at that niceness: the benches that run
# beside the loop bench, the sign-off's longest path, set it (benches/ring.sh, benches/model.sh),
# so that where CI's runs outnumber its cores the three loop runs keep a core each.
# Decks end their .control block with:
#     let pasco_tlast = time[length(time)-1]
#     echo "pasco_tend = $&pasco_tlast"
spice_run() {
  local deck=$1 log=$2 tstop=${3:-}
  need_file "$deck" "the ngspice deck"
  local rc=0 pre=()
  if [ -n "${SPICE_NICE:-}" ]; then
    [[ "$SPICE_NICE" =~ ^([1-9]|1[0-9])$ ]] || { echo "bench: SPICE_NICE is '$SPICE_NICE', not 1 to 19" >&2; exit 3; }
    pre=(nice -n "$SPICE_NICE")
  fi
  "${pre[@]}" ngspice -b "$deck" > "$log" 2>&1 || rc=$?
  [ "$rc" = 0 ] || { echo "bench: ngspice exited with $rc on $deck (log $log)" >&2; tail -n 20 "$log" >&2; exit 4; }
  need_file "$log" "the ngspice log"
  local bad
  bad=$(grep -n -i -E '^ *error|error:|aborted|interrupted|timestep too small|no simulations run|failed!|cannot|could not|not found|unknown (sub|model|parameter)|undefined|mismatched xspice/co-simulator' "$log" \
        | grep -v -i -E 'unrecognized parameter \((version|coremod|capmod|nseg)\)' \
        | { if [ "${SPICE_PAUSES:-}" = 1 ]; then grep -v -E '^[0-9]+:(tran )?simulation interrupted$'; else cat; fi; } | head -n 5 || true)
  [ -z "$bad" ] || { echo "bench: ngspice reported a fault in $deck (log $log):" >&2; echo "$bad" >&2; exit 5; }
  if [ -n "$tstop" ]; then
    local tend
    tend=$(sed -n 's/^pasco_tend = *\([-+0-9.eE]*\).*/\1/p' "$log" | tail -n 1)
    [ -n "$tend" ] || { echo "bench: $deck never reached the end of its analysis (no pasco_tend line in $log)" >&2; exit 6; }
    awk -v a="$tend" -v b="$tstop" 'BEGIN{exit !(a >= b*(1-1e-6))}' \
      || { echo "bench: $deck stopped at t = $tend s, short of $tstop s (log $log)" >&2; exit 6; }
  fi
}

# op_run_ok LOG WHO: stop unless an operating point's run (a deck whose .control block runs op,
# then echoes "vreg_op = V" and "pasco_op_done = 1") found its point: the deck's last echo, a
# number for vreg, no failed analysis, and a completed stepping after any that failed. WHO
# names the bench in the messages. The loop deck's and the ring sweep's operating points use it.
op_run_ok() {
  local log=$1 who=$2
  grep -q '^pasco_op_done = 1' "$log" || { echo "$who: no operating point ($log)" >&2; exit 6; }
  ! grep -q -i -E 'op failed|solution failed' "$log" || { echo "$who: the operating point failed ($log)" >&2; exit 6; }
  if grep -q -i 'stepping failed' "$log"; then
    tail -n "+$(grep -n -i 'stepping failed' "$log" | tail -n 1 | cut -d: -f1)" "$log" | grep -q -i 'stepping completed' \
      || { echo "$who: the operating point's stepping failed ($log)" >&2; exit 6; }
  fi
  log_value "$log" vreg_op > /dev/null
}

# log_value LOG NAME: the number that ngspice printed as "NAME = number" (the last one),
# and stop if there is none or it does not parse as a number.
log_value() {
  local v
  v=$(sed -n "s/^ *$2 *= *\([-+0-9.eE]*\).*/\1/p" "$1" | tail -n 1)
  [[ "$v" =~ ^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$ ]] \
    || { echo "bench: no number for $2 in $1" >&2; exit 7; }
  echo "$v"
}

# need_kit_cells: the run-time copy of the kit's cells (build/kit/asap7sc7p5t_28_L_schematic.sp,
# made by benches/lib/kit_cells.sh if missing); sets KIT to its absolute path, or stops.
need_kit_cells() {
  KIT="$(pwd)/build/kit/asap7sc7p5t_28_L_schematic.sp"
  [ -s "$KIT" ] || bash benches/lib/kit_cells.sh "$KIT" >&2
  need_file "$KIT" "the kit's cells in OSDI form"
}

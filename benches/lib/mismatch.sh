# Pasco's mismatch draw, shared by the benches that draw it (benches/spacing.sh,
# benches/mismatch_start.sh). Source it after benches/lib/spice.sh.
#
# The seeds: MISMATCH_SEEDS, the 20 fixed seeds 1 to 20 that the spacing bench (row
# phase_spacing) judges and that `make mismatch-start` and `make mismatch-range` power up;
# `make spacing-200` runs 1 to 200, of which these are the first 20.
#
# The draw, mismatch_cell SEED CELL SRC OUT [AS]: the block's file SRC written to OUT with a
# literal delvtrand on every FinFET's instance line, and its junction include pointed at the
# folder of SRC (SRC includes pasco_junctions.inc from its own folder; OUT lies elsewhere).
# delvtrand = vt_sigma * z (SIGNOFF_VT_SIGMA, the corner header's vt_sigma: 10 mV), z from
# the standard normal by Box and Muller's transform, z = sqrt(-2 ln u1) cos(2 pi u2). Each
# device has a stream of uniforms of its own: the minimal standard generator
# (x <- 16807 x mod (2^31 - 1), exact in awk's doubles) started from a hash of "cell:instance"
# in lower case (x <- 31 x + character code, mod 2^31 - 1; 0 taken as 1), and seed k takes the
# stream's outputs 2k + 1 and 2k + 2 as u1 and u2. So each device's draw depends on its cell's
# name, its own name and the seed alone: an edit elsewhere in a netlist leaves every other
# device's draw as it was. (A start linear in the seed would correlate two devices' draws across
# seeds, the generator being linear in its start; tests/mismatch/test_mismatch_draw.sh checks the
# streams' correlation; the earlier cut's figures: docs/notes/bench-header-history.md.) AS names
# the cell whose draws a stand-in takes:
# benches/lib/pmux_front.sp drawn AS pasco_pmux gives its input inverters r_k and dummies dm_k
# the mux's own draws (same names), and its lumped fan-out inverters l_k draws of their own.
# Nothing is drawn in a .param (ngspice evaluates a gauss() .param anew at every use), and the
# kit's cells at a bench's edge draw nothing: they are the bench's sources and loads, not the
# product's. OUT is written whole or not at all.
MISMATCH_SEEDS="1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20"

mismatch_cell() {
  local seed=$1 cell=$2 src=$3 out=$4 as=${5:-$2} dir sigma
  sigma=${SIGNOFF_VT_SIGMA:-}
  [[ "$sigma" =~ ^[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$ ]] \
    || { echo "mismatch: SIGNOFF_VT_SIGMA is '$sigma', not a number in volts (the corner header gives vt_sigma)" >&2; exit 3; }
  [[ "$seed" =~ ^[1-9][0-9]*$ ]] || { echo "mismatch: seed '$seed' is not a positive integer" >&2; exit 3; }
  need_file "$src" "the netlist of $cell"
  dir=$(cd "$(dirname "$src")" && pwd)
  awk -v seed="$seed" -v sigma="$sigma" -v cell="$as" -v dir="$dir" '
    BEGIN { for (i = 32; i < 127; i++) ord[sprintf("%c", i)] = i; M = 2147483647; twopi = 6.283185307179586 }
    function hash(str,   i, x) { x = 0; for (i = 1; i <= length(str); i++) x = (x * 31 + ord[substr(str, i, 1)]) % M; return x }
    function fail(msg) { print "mismatch: " FILENAME ": " msg > "/dev/stderr"; bad = 1; exit 1 }
    /^\.include +"?[^"]*pasco_junctions\.inc"?$/ {
      p = $0; sub(/^\.include +"?/, "", p); sub(/"?$/, "", p)
      if (p !~ /^\//) p = dir "/" p
      if ((getline junk < p) < 0) fail("its junction include " p " cannot be read")
      close(p); print ".include \"" p "\""; inc++; next }
    /^[Nn]/ {
      if (tolower($0) ~ /delvtrand/) fail($1 " already has a delvtrand")
      s = hash(tolower(cell ":" $1)); if (s == 0) s = 1
      for (i = 0; i < 2 * seed + 2; i++) { s = (16807 * s) % M; if (i == 2 * seed) u1 = s / M }
      u2 = s / M
      printf "%s delvtrand=%.6e\n", $0, sigma * sqrt(-2 * log(u1)) * cos(twopi * u2); n++; next }
    { print }
    END { if (bad) exit 1
          if (n == 0) { print "mismatch: no FinFET in " FILENAME > "/dev/stderr"; exit 1 }
          if (inc != 1) { print "mismatch: " FILENAME " does not include pasco_junctions.inc once" > "/dev/stderr"; exit 1 } }' "$src" > "$out.tmp" \
    || { rm -f "$out.tmp"; exit 1; }
  mv "$out.tmp" "$out"
}

# mismatch_sources WHO CELL...: the path of each CELL's file in signoff's cell netlist
# (SIGNOFF_NETLIST), into the associative array MISMATCH_SRC (declare -A it first); a cell that
# the netlist does not include stops the bench. WHO names the bench in the message.
mismatch_sources() {
  local who=$1 c f; shift
  for c in "$@"; do
    f=$(sed -n "s/^\.include \"\{0,1\}\([^\"]*\/$c\.sp\)\"\{0,1\}$/\1/p" "$SIGNOFF_NETLIST" | head -n 1)
    [ -n "$f" ] || { echo "$who: $c is not in the bench's cell netlist ($SIGNOFF_NETLIST)" >&2; exit 3; }
    need_file "$f" "the netlist of $c"
    MISMATCH_SRC[$c]=$f
  done
}

# mismatch_run_seeds WHO JOBS SEED...: the caller's function run_seed for each SEED, each in a
# subshell in the background with its output in $SIGNOFF_DIR/seed_K.out and .err, at most JOBS at
# once (one ngspice thread each); then the seeds that failed (a non-zero exit) into
# MISMATCH_FAILED, each named on stderr with the end of its .err, and every other seed's own
# notes (its lines that start with "WHO: seed") copied to stderr.
mismatch_run_seeds() {
  local who=$1 jobs=$2 k i; shift 2
  local pids=() names=()
  for k in "$@"; do
    while [ "$(jobs -rp | wc -l)" -ge "$jobs" ]; do wait -n || true; done
    ( run_seed "$k" ) > "$SIGNOFF_DIR/seed_$k.out" 2> "$SIGNOFF_DIR/seed_$k.err" &
    pids+=($!); names+=("$k")
  done
  MISMATCH_FAILED=""
  for i in "${!pids[@]}"; do wait "${pids[$i]}" || MISMATCH_FAILED+=" ${names[$i]}"; done
  for k in "$@"; do
    case " $MISMATCH_FAILED " in
      *" $k "*) echo "$who: seed $k failed:" >&2; tail -n 5 "$SIGNOFF_DIR/seed_$k.err" >&2 ;;
      *) grep -h "^$who: seed" "$SIGNOFF_DIR/seed_$k.err" >&2 || true ;;
    esac
  done
}

# mismatch_cpu_minutes: prints "cpu_minutes = X", the processor time (user and system) of the
# calling shell's finished children so far, in minutes (bash's `times`, its second line). Call it
# as a command of its own (in $(...) it would run in a fork with no children): a seed's subshell
# calls it last,
# so it holds that seed's ngspice runs and measurements. A seed's wall minutes count the wait
# for a core too where the runs outnumber the cores; this does not.
mismatch_cpu_minutes() {
  # `times` in this shell itself (in a pipeline or $(...) it would run in a fork of its own, with
  # no children of its own to count), written to a file and read back
  local f; f=$(mktemp)
  times > "$f"
  sed -n 2p "$f" | awk '{ t = 0
    for (i = 1; i <= 2; i++) { if (split($i, a, "m") != 2) { print "mismatch: times gave " $0 > "/dev/stderr"; exit 1 }
      sub(/s$/, "", a[2]); t += a[1] * 60 + a[2] }
    printf "cpu_minutes = %.2f\n", t / 60 }'
  rm -f "$f"
}

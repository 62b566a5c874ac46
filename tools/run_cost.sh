#!/bin/bash
# The cost of a sign-off run, bench by bench and corner by corner, read from its run folder.
#   bash tools/run_cost.sh [RUN]      RUN: signoff's folder of the run (default build/signoff/pasco)
# For each bench run (RUN/spec/<bench>/<corner>/) it prints the wall minutes, from the time its
# deck header was written (header.spice, the first file signoff writes there) to the last write
# of its log (command.log), and its core-minutes: the same, unless the bench prints a figure
# core_minutes (a bench that runs several ngspice jobs side by side, one thread each, sums their
# wall minutes into it). Then the sums. .ci/run calls it after the sign-off, so CI's log carries
# the table; README's "Cost of a run" is copied from there.
# A bench folder without both files, or a core_minutes figure that is not a number, is an error
# (exit 1): a cost that cannot be read is never a zero.
set -euo pipefail
RUN=${1:-build/signoff/pasco}
[ -d "$RUN/spec" ] || { echo "run_cost: no $RUN/spec (no sign-off run there)" >&2; exit 1; }
printf '%-10s %-18s %10s %12s\n' bench corner wall_min core_min
total_core=0; longest=0; n=0
for d in "$RUN"/spec/*/*/; do
  d=${d%/}
  bench=$(basename "$(dirname "$d")"); corner=$(basename "$d")
  [ -f "$d/command.log" ] && [ -f "$d/header.spice" ] \
    || { echo "run_cost: $d lacks header.spice or command.log" >&2; exit 1; }
  s=$(stat -c %Y "$d/header.spice"); e=$(stat -c %Y "$d/command.log")
  wall=$(awk -v a="$s" -v b="$e" 'BEGIN{printf "%.1f", (b - a)/60}')
  core=$wall
  if grep -q '^core_minutes = ' "$d/command.log"; then
    core=$(sed -n 's/^core_minutes = *//p' "$d/command.log" | tail -n 1)
    [[ "$core" =~ ^[0-9]+(\.[0-9]+)?$ ]] || { echo "run_cost: $d: core_minutes is not a number: $core" >&2; exit 1; }
  fi
  printf '%-10s %-18s %10s %12s\n' "$bench" "$corner" "$wall" "$core"
  total_core=$(awk -v a="$total_core" -v b="$core" 'BEGIN{print a + b}')
  longest=$(awk -v a="$longest" -v b="$wall" 'BEGIN{print (b > a) ? b : a}')
  n=$((n + 1))
done
[ "$n" -gt 0 ] || { echo "run_cost: no bench folder under $RUN/spec" >&2; exit 1; }
cores=$(bash "$(dirname "$0")/cores.sh")
awk -v t="$total_core" -v l="$longest" -v c="$cores" -v n="$n" 'BEGIN{
  printf "runs = %d\ncore_minutes_sum = %.1f\nlongest_run_wall_min = %.1f\npacked_minutes_on_%d_cores = %.1f\n", n, t, l, c, t / c }'

#!/bin/bash
# Development smoke run of pasco_logic under ngspice's d_cosim (not a signoff bench).
# Runs benches/dev/cosim_smoke.sp from the project root and checks, at the kit buffers'
# outputs, that (n, sel) after reset and after each of the 15 clock edges equal the typed
# sequence below, and prints the delay from each clock edge (clk at vdd/2) to each output
# transition (buffer output at vdd/2). Exits non-zero on any mismatch or fault.
#
# Needs build/cosim/pasco_logic.so (make cosim-build). Run folder: $PASCO_RUN_DIR, by
# default /tmp/pasco_runs/logic, which gets the .spiceinit that loads the kit's OSDI models.
set -euo pipefail
cd "$(dirname "$0")/../.."
. benches/lib/spice.sh

lib=build/cosim/pasco_logic.so
deck=benches/dev/cosim_smoke.sp
wave=build/cosim/cosim_smoke_wave.txt
need_file "$lib" "the d_cosim library (make cosim-build)"
need_file "$deck" "the smoke deck"
[ -s build/kit/asap7sc7p5t_28_L_schematic.sp ] || bash benches/lib/kit_cells.sh
need_file build/kit/asap7sc7p5t_28_L_schematic.sp "the kit cells in OSDI form"

run=${PASCO_RUN_DIR:-/tmp/pasco_runs/logic}
mkdir -p "$run"
printf 'osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi\nset num_threads=1\n' > "$run/.spiceinit"
export SPICE_USERINIT_DIR="$run"

rm -f "$wave"
spice_run "$deck" "$run/cosim_smoke.log" 66e-9
need_file "$wave" "the smoke deck's waveform"

# M = 11, F = 7*2^16 + 40000: the logic's fb domain leaves reset on the second edge, so edges
# 1 and 2 keep the reset pair (11, 0); from edge 3, K = 95 + y with the MASH's y for x = 40000
# (0, 2, 0, 0, 1, 1, 0, 1, 0, 2, -1, 2, -1, ...), y = 0 at edge 3, so n = K div 8 and
# sel = (sel + K) mod 8 run as below, one pair per edge. Before the first edge: n=11 sel=0.
expected="11:0 11:0 11:7 11:6 12:7 11:6 11:5 12:5 12:5 11:4 12:4 11:3 12:4 11:2 12:3"

awk -v expected="$expected" -v vh=0.35 '
  NR == 1 { next }                                   # column names
  {
    t = $1; c = $2
    for (b = 0; b < 7; b++) v[b] = $(3 + b)
    if (NR > 2) {
      if (pc < vh && c >= vh && t > 4e-9) {          # clock rising edge (after reset)
        te = pt + (vh - pc) * (t - pt) / (c - pc)
        ne++; edge[ne] = te
      }
      for (b = 0; b < 7; b++) {
        if ((pv[b] - vh) * (v[b] - vh) < 0 && ne > 0) {
          tx = pt + (vh - pv[b]) * (t - pt) / (v[b] - pv[b])
          d = tx - edge[ne]
          dir = (v[b] > pv[b]) ? "rise" : "fall"
          key = b SUBSEP dir
          cnt[key]++; sum[key] += d
          if (!(key in mn) || d < mn[key]) mn[key] = d
          if (!(key in mx) || d > mx[key]) mx[key] = d
          allmin = (nall == 0 || d < allmin) ? d : allmin
          allmax = (nall == 0 || d > allmax) ? d : allmax
          nall++
        }
      }
    }
    # sample the bus 2 ns after each edge (and at 4.5 ns for the value after reset)
    if (!got0 && t >= 4.5e-9) { s0 = bus(); got0 = 1 }
    if (ne > 0 && !(ne in samp) && t >= edge[ne] + 2e-9) samp[ne] = bus()
    pt = t; pc = c
    for (b = 0; b < 7; b++) pv[b] = v[b]
  }
  function bus(   n, s, b) {
    n = 0; s = 0
    for (b = 0; b < 4; b++) if (v[b] > vh) n += 2 ^ b
    for (b = 0; b < 3; b++) if (v[4 + b] > vh) s += 2 ^ b
    return n ":" s
  }
  END {
    names[0] = "n0"; names[1] = "n1"; names[2] = "n2"; names[3] = "n3"
    names[4] = "sel0"; names[5] = "sel1"; names[6] = "sel2"
    bad = 0
    printf "after reset (4.5 ns): n:sel = %s (expected 11:0)\n", s0
    if (s0 != "11:0") bad++
    k = split(expected, want, " ")
    if (ne < k) { printf "FAIL only %d clock edges found, %d expected\n", ne, k; bad++ }
    printf "edge  time_ns  n:sel  expected\n"
    for (i = 1; i <= k && i <= ne; i++) {
      ok = (samp[i] == want[i])
      if (!ok) bad++
      printf "%4d  %7.3f  %5s  %5s%s\n", i, edge[i] * 1e9, samp[i], want[i], ok ? "" : "  FAIL"
    }
    printf "delay from the clk edge (vdd/2) to the buffer outputs (vdd/2), ps:\n"
    for (b = 0; b < 7; b++) for (j = 0; j < 2; j++) {
      dir = j ? "fall" : "rise"; key = b SUBSEP dir
      if (key in cnt) printf "  %-4s %s: %2d transitions, min %.1f, mean %.1f, max %.1f\n", names[b], dir, cnt[key], mn[key] * 1e12, sum[key] / cnt[key] * 1e12, mx[key] * 1e12
    }
    if (nall == 0) { print "FAIL no output transition seen"; bad++ }
    else printf "cosim_delay_min_ps = %.1f\ncosim_delay_max_ps = %.1f\n", allmin * 1e12, allmax * 1e12
    printf "cosim_smoke_failures = %d\n", bad
    exit bad > 0
  }' "$wave"

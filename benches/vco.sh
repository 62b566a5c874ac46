#!/bin/bash
# Bench `vco`: the oscillator gain of every band, on transistors, at the corner's temperature.
#   signoff sim signoff/pasco.toml vco --corner tt
# The same deck and sweep as the bench `ring` (benches/ring_sweep.sp, benches/lib/ring_sweep.sh:
# pasco_bias, pasco_ldo and pasco_vco fed from {vdd}, every phase loaded by one input of
# pasco_pmux), at five control voltages, 0.15, 0.25, 0.325, 0.40 and 0.50 V, for every band.
# Figures, one `name = number` line each:
#   f_b<b>_<v>_ghz        band b at vctrl = v (v written 0p15, 0p25, 0p325, 0p4, 0p5)
#   kvco_b<b>_ghz_per_v   band b's gain at the middle of the window, from the 0.25 and 0.40 V
#                         points: (f(0.40) - f(0.25)) / 0.15 V
#   kvco_min_ghz_per_v, kvco_max_ghz_per_v   the smallest and largest of those gains
#   vreg_v                the mean of vreg over the run
# The loop's filter is designed from these gains (spice/pasco_lpf.sp).
set -euo pipefail
. benches/lib/spice.sh
. benches/lib/ring_sweep.sh
need_signoff_env
ring_sweep_run "0.15 0.25 0.325 0.40 0.50"
awk '
  { f[$1 "," $2 + 0] = $3 / 1e9 }
  END {
    n = split("0.15 0.25 0.325 0.4 0.5", V, " ")
    kmin = 1e9; kmax = -1e9
    for (b = 0; b < 16; b++) {
      for (k = 1; k <= n; k++) {
        key = b "," V[k]
        if (!(key in f)) { print "vco: band " b " at " V[k] " V is missing" > "/dev/stderr"; exit 9 }
        name = V[k]; sub(/\./, "p", name)
        printf "f_b%d_%s_ghz = %.5g\n", b, name, f[key]
      }
      kv = (f[b ",0.4"] - f[b ",0.25"]) / 0.15
      printf "kvco_b%d_ghz_per_v = %.4g\n", b, kv
      if (kv < kmin) kmin = kv; if (kv > kmax) kmax = kv
    }
    printf "kvco_min_ghz_per_v = %.4g\n", kmin
    printf "kvco_max_ghz_per_v = %.4g\n", kmax
  }' "$SIGNOFF_DIR/ring_freq.txt"
echo "vreg_v = $VREG_V"

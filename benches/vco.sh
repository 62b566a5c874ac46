#!/bin/bash
# Bench `vco`: the oscillator gain of every band, on transistors, at the corner's temperature.
#   signoff sim signoff/pasco.toml vco --corner tt
# The same deck and sweep as the bench `ring` (benches/ring_sweep.sp, benches/lib/ring_sweep.sh:
# pasco_bias, pasco_ldo and pasco_vco fed from {vdd}, from the circuit's operating point with
# the ring's pair q0/q4 set apart, every phase loaded by what it drives in pasco_pmux:
# benches/lib/pmux_front.sp, p0 also by pasco_outbuf into 50 fF), at five control voltages,
# 0.15, 0.25, 0.325, 0.40 and 0.50 V, for every band (RING_BANDS: fewer, as the presets' runs
# use three).
# Figures, one `name = number` line each:
#   f_b<b>_<v>_ghz        band b at vctrl = v (v written 0p15, 0p25, 0p325, 0p4, 0p5)
#   kvco_b<b>_ghz_per_v   band b's gain at the middle of the window, from the 0.25 and 0.40 V
#                         points: (f(0.40) - f(0.25)) / 0.15 V
#   kvco_min_ghz_per_v, kvco_max_ghz_per_v   the smallest and largest of those gains
#   vreg_v                the mean of vreg over the run
#   preset_band, preset_vctrl_v, preset_kvco_ghz_per_v
#                         the loop's preset at this corner (benches/loop_presets.txt): of the
#                         bands that reach N_F x 250 MHz = 3.2 GHz (N_F = 12 + 419430/2^19) inside
#                         0.15 to 0.50 V, the one whose crossing lies nearest the window's
#                         middle, 0.325 V; the crossing by straight lines between the five
#                         points, and the gain of the segment that holds it
# RING_BANDS (benches/lib/ring_sweep.sh), if set, sweeps only those bands (the presets' runs:
# the figures of the other bands are then absent, and kvco_min/max are over the bands swept).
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
      if (!((b "," V[1]) in f) && ENVIRON["RING_BANDS"] != "") continue
      sw[b] = 1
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
    t = (12 + 419430 / 524288) * 0.25
    best = -1
    for (b = 0; b < 16; b++)
      for (k = 1; k < n && (b in sw); k++) {
        fa = f[b "," V[k]]; fb = f[b "," V[k + 1]]
        if ((fa - t) * (fb - t) <= 0 && fa != fb) {
          x = V[k] + (V[k + 1] - V[k]) * (t - fa) / (fb - fa)
          d = x - 0.325; if (d < 0) d = -d
          if (best < 0 || d < bd) { best = b; bd = d; bx = x; bk = (fb - fa) / (V[k + 1] - V[k]) }
        }
      }
    if (best < 0) { print "vco: no band reaches 3.2 GHz inside the window" > "/dev/stderr"; exit 9 }
    printf "preset_band = %d\n", best
    printf "preset_vctrl_v = %.4f\n", bx
    printf "preset_kvco_ghz_per_v = %.4g\n", bk
  }' "$SIGNOFF_DIR/ring_freq.txt"
echo "vreg_v = $VREG_V"

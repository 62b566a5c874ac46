#!/bin/bash
# Bench `ring`: the ring behind the LDO, as transistors, over every band and the control window.
# Run through signoff (rows range_low, range_high, band_overlap, at temp = -40 and 125):
#   signoff sim signoff/pasco.toml ring --corner tt   [--at temp=-40]
# Deck: benches/ring_sweep.sp, one transient (pasco_bias, pasco_ldo and pasco_vco fed from
# {vdd}, every phase loaded by one input of pasco_pmux, whose ck drives a kit inverter as the
# counter's input would). The sweep (benches/lib/ring_sweep.sh) holds vctrl at 0.15 V and steps
# the band code 0..15, then holds it at 0.50 V and steps the code back 15..0: 32 segments.
# 0.15 to 0.50 V is the control window over which the charge pump holds its current
# (docs/architecture.md).
# Figures (GHz and %), one `name = number` line each:
#   f_low_ghz     band 15 at vctrl = 0.15 V: the lowest frequency (the specification's limit
#                 is at most 2.48 GHz)
#   f_high_ghz    band 0 at vctrl = 0.50 V: the highest frequency (at least 3.5 GHz)
#   overlap_pct   15 lines, one for each pair of adjacent bands b (faster) and b+1 (slower),
#                 b = 0..14 in order: the span that both bands reach, as a share of the
#                 frequency at its middle:
#                   overlap(b) = 100 * (f_hi(b+1) - f_lo(b)) / ((f_hi(b+1) + f_lo(b)) / 2)
#                 with f_lo(b) band b at 0.15 V and f_hi(b+1) band b+1 at 0.50 V; negative for
#                 a gap (at least 5 %)
#   f_b<b>_lo_ghz, f_b<b>_hi_ghz   every band at 0.15 V and at 0.50 V
#   vreg_v        the mean of vreg over the run
# The script stops with a non-zero exit when ngspice fails, a measure fails, the analysis ends
# short, or a window holds too few edges.
set -euo pipefail
. benches/lib/spice.sh
. benches/lib/ring_sweep.sh
need_signoff_env
ring_sweep_run "0.15 0.50"
awk '
  $2 == 0.15 { lo[$1] = $3 / 1e9 }
  $2 == 0.50 { hi[$1] = $3 / 1e9 }
  END {
    for (b = 0; b < 16; b++) if (!(b in lo) || !(b in hi)) { print "ring: band " b " incomplete" > "/dev/stderr"; exit 9 }
    printf "f_low_ghz = %.5g\n", lo[15]
    printf "f_high_ghz = %.5g\n", hi[0]
    for (b = 0; b < 15; b++)
      printf "overlap_pct = %.4g\n", 100 * (hi[b+1] - lo[b]) / ((hi[b+1] + lo[b]) / 2)
    for (b = 0; b < 16; b++) {
      printf "f_b%d_lo_ghz = %.5g\n", b, lo[b]
      printf "f_b%d_hi_ghz = %.5g\n", b, hi[b]
    }
  }' "$SIGNOFF_DIR/ring_freq.txt"
echo "vreg_v = $VREG_V"

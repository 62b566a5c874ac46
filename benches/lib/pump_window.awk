# pump_window.awk: the charge pump's control window from one trim's two DC sweeps of its output,
# the one test that benches/pump.sh and benches/lib/pump_window.sh (the ring's window) share.
#   awk -v vdd=VDD -f benches/lib/pump_window.awk UP.txt DN.txt
# UP.txt: the sweep with the pump switched up, DN.txt switched down; wrdata columns
#   vhold vout vhold i(vh) vhold v(upb) vhold v(dn)
# The window is the span of the output, around 0.325 V and in 1 mV steps, over which the up and
# down currents stay within 10 % of their values at 0.325 V and within 5 % of each other.
# Prints one "name value" line each: iup_V and idn_V (A) at V = 0.15, 0.325 and 0.50, then lo
# and hi (V). Exits 1, with a message, when a switch input was off its level, a sweep holds
# fewer than 100 points, there is no current at 0.325 V or at a printed point, or the window is
# under 50 mV.
function interp(n, X, Y, x,   i) {
  for (i = 1; i < n; i++)
    if ((X[i] - x) * (X[i + 1] - x) <= 0 && X[i] != X[i + 1])
      return Y[i] + (Y[i + 1] - Y[i]) * (x - X[i]) / (X[i + 1] - X[i]);
  return "nan"
}
function ok(v,   iu, id) {
  iu = interp(nu, UX, UY, v); id = interp(nd, DX, DY, v)
  if (iu == "nan" || id == "nan") return 0
  return (iu / iu0 - 1 <= 0.1 && 1 - iu / iu0 <= 0.1 && id / id0 - 1 <= 0.1 && 1 - id / id0 <= 0.1 \
          && (iu - id) / ((iu + id) / 2) <= 0.05 && (id - iu) / ((iu + id) / 2) <= 0.05)
}
function die(m) { print "pump window: " m > "/dev/stderr"; failed = 1; exit 1 }
FNR == 1 { f++ }
f == 1 { if ($6 > 0.1 * vdd || $8 > 0.1 * vdd) bad = 1; UX[++nu] = $2; UY[nu] = $4 }
f == 2 { if ($6 < 0.9 * vdd || $8 < 0.9 * vdd) bad = 1; DX[++nd] = $2; DY[nd] = -$4 }
END {
  if (failed) exit 1
  if (f != 2) die("expected two sweeps, up and down")
  if (bad) die("the switch inputs were not at their levels in a DC sweep")
  if (nu < 100 || nd < 100) die("too few DC points")
  iu0 = interp(nu, UX, UY, 0.325); id0 = interp(nd, DX, DY, 0.325)
  if (iu0 == "nan" || id0 == "nan" || iu0 <= 0 || id0 <= 0) die("no current at 0.325 V")
  hi = 0.325; for (v = 0.325; v <= vdd; v += 0.001) { if (!ok(v)) break; hi = v }
  lo = 0.325; for (v = 0.325; v >= 0; v -= 0.001) { if (!ok(v)) break; lo = v }
  if (hi - lo < 0.05) die("the current holds over less than 50 mV")
  n = split("0.15 0.325 0.50", VS, " ")
  for (k = 1; k <= n; k++) {
    iu = interp(nu, UX, UY, VS[k]); id = interp(nd, DX, DY, VS[k])
    if (iu == "nan" || id == "nan") die("no current at " VS[k] " V")
    printf "iup_%s %.6g\nidn_%s %.6g\n", VS[k], iu, VS[k], id
  }
  printf "lo %.4f\nhi %.4f\n", lo, hi
}

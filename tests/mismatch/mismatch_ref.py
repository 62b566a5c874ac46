#!/usr/bin/env python3
"""An independent implementation of Pasco's mismatch draw, and the checks of its output.

The draw, as its documentation gives it: every FinFET (a line that starts with N) gets
delvtrand = vt_sigma * z, with z = sqrt(-2 ln u1) cos(2 pi u2) (the cosine branch of Box and
Muller's transform). Each device has a stream of its own: the minimal standard generator
x <- 16807 x mod (2^31 - 1) started from hash("cell:instance"), the hash being
x <- 31 x + character code, mod 2^31 - 1, from 0, over the whole string in lower case, and a hash
of 0 (which would hold the generator at 0) taken as 1. Counting the first output after the start
as output 1, seed k takes outputs 2k + 1 and 2k + 2, each divided by 2^31 - 1, as u1 and u2.

The earlier cut, kept here as a control for the correlation check (corr_earlier): the generator
started from (hash + 7919 k) mod (2^31 - 1) (0 taken as 1), its first two outputs discarded and
the third and fourth taken as u1 and u2. Its starts lie on a line, so two devices' draws move
together across seeds.

Subcommands (each prints one line per failure, starting "FAIL:", and exits 1 if any):
  check SRC OUT CELL SEED SIGMA [NAME ...]
      OUT is SRC drawn for CELL and SEED with vt_sigma SIGMA: every FinFET line is its source line
      with one " delvtrand=V" appended, V the reference's value printed %.6e; the junction include
      names, by an absolute path, the file that SRC's include names; every other line is as in
      SRC; as many devices as SRC. The NAMEs are printed with their values.
  twice OUT1 OUT2      every device's value in OUT2 is twice its value in OUT1
  differ OUT1 OUT2     no device has the same value in OUT1 and OUT2
  same OUT1 OUT2 NAME...   the NAMEd devices have the same value in OUT1 and OUT2
  stats N SIGMA OUT... the values of all OUTs pooled: N of them, mean, sd and tail within bounds
  corr NDEV OUT...     the OUTs, one per seed (200 of them), each with the same NDEV devices: over
                       the seeds, the correlation of every pair of devices' draws within bounds
  corr_earlier SRC CELL NSEEDS SIGMA
                       the control: the earlier cut's draws of SRC's devices at seeds 1 to NSEEDS
                       (200) must fall outside the bounds of corr (so corr would catch that cut)
  selftest             the reference's own known answers (the generator, the hash, a few values)
  batch                the subcommands listed on stdin, "LABEL<tab>SUBCOMMAND ARGS..." a line
"""
import math
import operator
import os
import re
import shlex
import sys

M = 2147483647
FAILS = []


def fail(msg):
    FAILS.append(msg)
    print("FAIL: " + msg)


def string_hash(text):
    """31 x + character code, mod 2^31 - 1, from 0, over TEXT in lower case."""
    x = 0
    for ch in text.lower():
        x = (x * 31 + ord(ch)) % M
    return x


def lehmer(x, count):
    """The next COUNT outputs of the minimal standard generator after state X."""
    out = []
    for _ in range(count):
        x = (16807 * x) % M
        out.append(x)
    return out


def box_muller(u1, u2):
    return math.sqrt(-2.0 * math.log(u1)) * math.cos(2.0 * math.pi * u2)


def z_of(cell, inst, seed):
    """The draw: the device's own stream, outputs 2 SEED + 1 and 2 SEED + 2."""
    start = string_hash(cell + ":" + inst) or 1
    outs = lehmer(start, 2 * seed + 2)
    # outs[n - 1] is output n
    return box_muller(outs[2 * seed] / M, outs[2 * seed + 1] / M)


def z_earlier(cell, inst, seed):
    """The earlier cut: a start of hash + 7919 SEED, outputs 3 and 4."""
    start = (string_hash(cell + ":" + inst) + 7919 * seed) % M or 1
    outs = lehmer(start, 4)
    return box_muller(outs[2] / M, outs[3] / M)


def ref_text(cell, inst, seed, sigma):
    return "%.6e" % (sigma * z_of(cell, inst, seed))


def read_lines(path):
    try:
        with open(path, encoding="ascii") as f:
            return f.read().splitlines()
    except OSError as e:
        fail("cannot read %s: %s" % (path, e))
        return None


DEL = re.compile(r" delvtrand=([-+0-9.eE]+)$")
INC = re.compile(r'^\.include +"?([^"]*pasco_junctions\.inc)"?$')


def values(path):
    """{instance: printed value} of a drawn file; None if it can't be read."""
    lines = read_lines(path)
    if lines is None:
        return None
    vals = {}
    for ln in lines:
        if ln[:1] in "Nn":
            m = DEL.search(ln)
            if not m:
                fail("%s: a FinFET line without a delvtrand at its end: %s" % (path, ln))
                continue
            vals[ln.split()[0].lower()] = m.group(1)
    if not vals:
        fail("%s: no drawn FinFET" % path)
    return vals


def check(src, out, cell, seed, sigma, names):
    s_lines, o_lines = read_lines(src), read_lines(out)
    if s_lines is None or o_lines is None:
        return
    if len(s_lines) != len(o_lines):
        fail("%s: %d lines, its source %s has %d" % (out, len(o_lines), src, len(s_lines)))
        return
    n_src = n_out = n_inc = 0
    drawn = {}
    for i, (s, o) in enumerate(zip(s_lines, o_lines), 1):
        where = "%s line %d" % (out, i)
        if s[:1] in "Nn":
            n_src += 1
            if o.lower().count("delvtrand") != 1:
                fail("%s: %d delvtrand on a FinFET line, not one: %s" % (where, o.lower().count("delvtrand"), o))
                continue
            m = DEL.search(o)
            if not m or o[:m.start()] != s:
                fail("%s: not its source line with a delvtrand appended:\n  source: %s\n  output: %s" % (where, s, o))
                continue
            n_out += 1
            inst = s.split()[0]
            want = ref_text(cell, inst, seed, sigma)
            drawn[inst.lower()] = m.group(1)
            if m.group(1) != want:
                fail("%s: %s seed %d: delvtrand=%s, the reference gives %s" % (out, inst, seed, m.group(1), want))
        elif INC.match(s):
            n_inc += 1
            m = re.match(r'^\.include "(/[^"]*)"$', o)
            if not m:
                fail('%s: the junction include is not `.include "/absolute/path"`: %s' % (where, o))
                continue
            named = INC.match(s).group(1)
            target, orig = m.group(1), os.path.join(os.path.dirname(os.path.abspath(src)), named)
            if named.startswith("/") and target != named:
                fail("%s: the absolute junction include %s became %s" % (where, named, target))
            elif not os.path.isfile(target):
                fail("%s: the junction include names no file: %s" % (where, target))
            elif not os.path.isfile(orig) or not os.path.samefile(target, orig):
                fail("%s: the junction include names %s, not the source's %s" % (where, target, orig))
        elif o != s:
            fail("%s: changed:\n  source: %s\n  output: %s" % (where, s, o))
    if n_inc != 1:
        fail("%s: %d junction includes in the source, not 1" % (src, n_inc))
    if n_out != n_src or n_src == 0:
        fail("%s: %d devices drawn, the source has %d" % (out, n_out, n_src))
    for name in names:
        v = drawn.get(name.lower())
        if v is None:
            fail("%s: no device %s" % (out, name))
        else:
            print("  %s %s seed %d sigma %g: delvtrand=%s (reference %s)" % (cell, name, seed, sigma, v,
                                                                          ref_text(cell, name, seed, sigma)))


def twice(out1, out2):
    a, b = values(out1), values(out2)
    if not a or not b:
        return
    if a.keys() != b.keys():
        fail("%s and %s: not the same devices" % (out1, out2))
        return
    for k in a:
        x, y = float(a[k]), float(b[k])
        # each is printed to 7 significant digits (relative rounding at most 5e-7), so 2 x and y
        # agree to 2e-6 of y; a draw of exactly 0 would not test the factor
        if x == 0 or abs(y - 2 * x) > 2e-6 * abs(y):
            fail("%s: %s at twice the sigma: %s, not twice %s" % (out2, k, b[k], a[k]))


def differ(out1, out2):
    a, b = values(out1), values(out2)
    if not a or not b:
        return
    same = sorted(k for k in a if b.get(k) == a[k])
    if same:
        fail("%s and %s: the same value on %d devices: %s" % (out1, out2, len(same), " ".join(same[:10])))


def same(out1, out2, names):
    a, b = values(out1), values(out2)
    if not a or not b:
        return
    for name in names:
        k = name.lower()
        if k not in a or k not in b:
            fail("%s or %s: no device %s" % (out1, out2, name))
        elif a[k] != b[k]:
            fail("%s: %s is %s, %s gives it %s" % (out1, name, a[k], out2, b[k]))
        else:
            print("  %s: %s in both" % (name, a[k]))


def stats(n_want, sigma, outs):
    xs = []
    for out in outs:
        v = values(out)
        if v:
            xs += [float(t) for t in v.values()]
    n = len(xs)
    if n != n_want:
        fail("%d draws pooled, not %d" % (n, n_want))
    if n < 2:
        return
    mean = sum(xs) / n
    sd = math.sqrt(sum((x - mean) ** 2 for x in xs) / (n - 1))
    tail = sum(abs(x) > 2 * sigma for x in xs) / n
    print("  %d draws: mean %.4f mV, sd %.4f mV (%.2f %% off %g mV), beyond 2 sigma %.3f %% (normal: 4.550 %%)"
          % (n, mean * 1e3, sd * 1e3, 100 * (sd / sigma - 1), sigma * 1e3, 100 * tail))
    # the bounds, for about 67 600 independent normal draws of sd sigma = 10 mV: the mean's
    # standard error is sigma / sqrt(N) = 0.038 mV (bound 0.15 mV, about 4 of them); the sd's
    # relative standard error is 1 / sqrt(2 N) = 0.27 % (bound 2 %, about 7 of them); the tail
    # beyond 2 sigma is 4.55 % with a standard error of 0.08 % (bounds 3.5 % and 5.6 %). A factor
    # of 2 or sqrt(2) in sigma, a wrong sign in the mean, or a uniform draw (no tail beyond
    # 1.73 sigma) lies far outside them.
    if abs(mean) > 0.015 * sigma:
        fail("the mean is %.4f mV, not within 0.15 mV of 0" % (mean * 1e3))
    if abs(sd / sigma - 1) > 0.02:
        fail("the sd is %.4f mV, not within 2 %% of %g mV" % (sd * 1e3, sigma * 1e3))
    if not 0.035 <= tail <= 0.056:
        fail("%.3f %% of the draws lie beyond 2 sigma, not 3.5 %% to 5.6 %%" % (100 * tail))


# The bounds of the correlation check, for the draws of D devices at n = 200 seeds, every pair's
# Pearson r over the seeds. For two independent normal draws r is about normal with mean 0 and sd
# 1 / sqrt(n - 1) = 0.071, so |r| has a median of 0.674 / sqrt(199) = 0.048; the median of the
# 5671 pairs of 107 devices has a standard error near 0.001 (0.0008 were the pairs independent;
# they share devices), so 0.07 lies some 20 of them above it. The largest of 5671 such |r| is about
# 3.8 / sqrt(199) = 0.27 and rarely above 4.3 / sqrt(199) = 0.30; 0.40 is 5.6 standard errors
# (5.9 in Fisher's z, atanh(0.40) sqrt(197)), which one independent pair in about 4 x 10^8
# reaches, so all 5671 stay below it but for about one time in 10^5. The earlier cut gives 0.55 at
# the median and 1.00 at the largest (its starts lie on a line): far above both.
CORR_SEEDS = 200
CORR_MEDIAN_MAX = 0.07
CORR_LARGEST_MAX = 0.40


def corr_figures(columns):
    """(median |r|, largest |r|, its pair, number of pairs) over all pairs of COLUMNS, a
    {device: [draw at each seed]}; None where a column has no spread."""
    names = sorted(columns)
    unit = {}
    for k in names:
        xs = columns[k]
        mean = sum(xs) / len(xs)
        dev = [x - mean for x in xs]
        norm = math.sqrt(sum(d * d for d in dev))
        if norm == 0:
            fail("%s: the same draw at every seed" % k)
            return None
        unit[k] = [d / norm for d in dev]
    rs = []
    worst = (0.0, None)
    for i, a in enumerate(names):
        ua = unit[a]
        for b in names[i + 1:]:
            r = abs(sum(map(operator.mul, ua, unit[b])))
            rs.append(r)
            if r > worst[0]:
                worst = (r, (a, b))
    if not rs:
        fail("no pair of devices to correlate")
        return None
    rs.sort()
    h = len(rs) // 2
    median = rs[h] if len(rs) % 2 else (rs[h - 1] + rs[h]) / 2
    return median, worst[0], worst[1], len(rs)


def corr_faults(figures):
    """The bounds that FIGURES break, as messages."""
    median, largest, pair, _ = figures
    out = []
    if not median < CORR_MEDIAN_MAX:
        out.append("the median |r| is %.3f, not below %.2f" % (median, CORR_MEDIAN_MAX))
    if not largest < CORR_LARGEST_MAX:
        out.append("the largest |r| is %.3f (%s, %s), not below %.2f" % (largest, pair[0], pair[1],
                                                                          CORR_LARGEST_MAX))
    return out


def corr_print(what, figures, n_seeds):
    median, largest, pair, n_pairs = figures
    print("  %s: %d pairs over %d seeds: median |r| %.4f (bound %.2f), largest %.4f (%s, %s; bound %.2f)"
          % (what, n_pairs, n_seeds, median, CORR_MEDIAN_MAX, largest, pair[0], pair[1], CORR_LARGEST_MAX))


def corr(n_dev, outs):
    columns = {}
    for i, out in enumerate(outs):
        v = values(out)
        if not v:
            return
        if len(v) != n_dev:
            fail("%s: %d devices, not %d" % (out, len(v), n_dev))
            return
        if i and v.keys() != columns.keys():
            fail("%s: not the devices of %s" % (out, outs[0]))
            return
        for k, t in v.items():
            columns.setdefault(k, []).append(float(t))
    if len(outs) != CORR_SEEDS:
        fail("%d seeds, not the %d that the bounds are for" % (len(outs), CORR_SEEDS))
        return
    figures = corr_figures(columns)
    if figures is None:
        return
    corr_print("the draws", figures, len(outs))
    for msg in corr_faults(figures):
        fail(msg)


def corr_earlier(src, cell, n_seeds, sigma):
    lines = read_lines(src)
    if lines is None:
        return
    insts = [ln.split()[0] for ln in lines if ln[:1] in "Nn"]
    if len(insts) < 2 or n_seeds != CORR_SEEDS:
        fail("%s: %d devices and %d seeds, not 2 or more and the %d that the bounds are for"
             % (src, len(insts), n_seeds, CORR_SEEDS))
        return
    columns = {}
    for inst in insts:
        # as the draw would print them
        columns[inst.lower()] = [float("%.6e" % (sigma * z_earlier(cell, inst, k)))
                                 for k in range(1, n_seeds + 1)]
    figures = corr_figures(columns)
    if figures is None:
        return
    corr_print("the earlier cut", figures, n_seeds)
    if not corr_faults(figures):
        fail("the earlier cut's draws of %s pass the correlation bounds, which would not catch it" % src)


def selftest():
    # the minimal standard generator from 1: its 10 000th output is 1043618065 (Park and Miller,
    # Random number generators: good ones are hard to find, Communications of the ACM 31 (1988))
    if lehmer(1, 10000)[-1] != 1043618065:
        fail("the generator from 1: output 10 000 is %d, not 1043618065" % lehmer(1, 10000)[-1])
    # the hash worked out from its rule: "a" is 97, "ab" 97 * 31 + 98 = 3105, "Ab" the same (lower case), ":" 58
    for text, want in (("a", 97), ("ab", 3105), ("Ab", 3105), ("a:B", (97 * 31 + 58) * 31 + 98)):
        if string_hash(text) != want:
            fail("the hash of %r is %d, not %d" % (text, string_hash(text), want))
    # the hash_zero case's device, whose stream starts at 1: its string hashes to 0
    if string_hash("mm_inv:Nzbmqhw0h") != 0:
        fail("the hash of 'mm_inv:Nzbmqhw0h' is %d, not 0" % string_hash("mm_inv:Nzbmqhw0h"))
    # a few values pinned as printed at 10 mV (seeds 1, 2 and 17 take outputs 3 and 4, 5 and 6, 35
    # and 36 of their device's stream), so that a change of formula in both the draw and this
    # reference shows
    for cell, inst, seed, want in PINNED:
        got = ref_text(cell, inst, seed, 0.01)
        if got != want:
            fail("%s %s seed %d: the reference gives %s, pinned %s" % (cell, inst, seed, got, want))
        else:
            print("  %s %s seed %d: %s" % (cell, inst, seed, got))


PINNED = (("pasco_vco", "Nmn0", 1, "-2.775780e-03"), ("pasco_vco", "Nmn0", 2, "1.136375e-02"),
          ("pasco_vco", "Nmn0", 17, "-1.415106e-02"), ("pasco_pmux", "Nr0n", 1, "-3.183472e-03"),
          ("mm_inv", "NinvN", 3, "3.517830e-03"), ("mm_inv", "Nzbmqhw0h", 1, "-7.235216e-03"))


def run(words):
    """One subcommand; False if its arguments are bad."""
    cmd, args = words[0], words[1:]
    try:
        if cmd == "check" and len(args) >= 5:
            check(args[0], args[1], args[2], int(args[3]), float(args[4]), args[5:])
        elif cmd == "twice" and len(args) == 2:
            twice(*args)
        elif cmd == "differ" and len(args) == 2:
            differ(*args)
        elif cmd == "same" and len(args) >= 3:
            same(args[0], args[1], args[2:])
        elif cmd == "stats" and len(args) >= 3:
            stats(int(args[0]), float(args[1]), args[2:])
        elif cmd == "corr" and len(args) >= 2:
            corr(int(args[0]), args[1:])
        elif cmd == "corr_earlier" and len(args) == 4:
            corr_earlier(args[0], args[1], int(args[2]), float(args[3]))
        elif cmd == "selftest" and not args:
            selftest()
        else:
            return False
    except ValueError:
        return False
    return True


def main(argv):
    if len(argv) < 2:
        print("usage: mismatch_ref.py check|twice|differ|same|stats|corr|corr_earlier|selftest ... | batch < LIST", file=sys.stderr)
        return 2
    if argv[1] != "batch":
        if not run(argv[1:]):
            print("mismatch_ref.py: bad arguments: %s" % " ".join(argv[1:]), file=sys.stderr)
            return 2
        return 1 if FAILS else 0
    # batch: one subcommand a line, "LABEL<tab>SUBCOMMAND ARGS..." (the arguments split as the
    # shell would); each is run and named; a bad line is a failure; no line at all is one too
    lines = [ln for ln in sys.stdin.read().splitlines() if ln.strip()]
    if not lines:
        fail("batch: no checks given")
    for ln in lines:
        label, _, rest = ln.partition("\t")
        before = len(FAILS)
        try:
            words = shlex.split(rest)
        except ValueError:
            words = []
        if not words or not run(words):
            fail("%s: bad check: %s" % (label, rest))
        print("%s: %s" % ("FAILED" if len(FAILS) > before else "ok", label))
    return 1 if FAILS else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

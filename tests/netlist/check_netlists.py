#!/usr/bin/env python3
"""Reads every netlist in spice/ and the benches' stand-ins for a block, and fails on a FinFET
without its junctions or a local net without its wire load, naming each break.

What it reads. Every *.sp file in SPICE_DIR (a block file; pasco_pll.sp is the top), the junction
rule SPICE_DIR/pasco_junctions.inc, and each STANDIN file named on the command line: a bench-side
file whose subcircuit stands in for a block and is held to a block file's rules. With no
arguments: spice/ and the stand-in benches/lib/pmux_front.sp of this repository.
Lines are SPICE logical lines: '+' continuations joined, '*' comment lines and ';' or '$ '
tails dropped, names and keys compared in lower case (.include paths as written). A '+' line
with no line before it, or a file that cannot be read, is bad input (exit 2).

Rules held (spice/pasco_junctions.inc and the specification's wire load):
  - the junction rule: pasco_junctions.inc holds exactly two definitions and nothing else,
    '.func fj_area(ARG) {EXPR}' and '.func fj_perim(ARG) {EXPR}'; each EXPR (numbers with
    SPICE scale suffixes, ARG, + - * / and brackets) is evaluated in exact arithmetic and must
    equal the rule, area = NFIN x 27 nm x 34 nm and perimeter = 2 x (NFIN x 27 nm + 34 nm)
    (1 fin: 0.918e-15 m^2 and 0.122e-6 m), at NFIN = 1, 2, ..., k + 2 (k the count of ARG in
    EXPR; a ratio of polynomials in ARG that meets the rule at k + 2 fin counts meets it at all);
  - the top (pasco_pll.sp) exists and holds subcircuit instances only (wiring, no devices);
  - every block file and stand-in has a .subckt; each .subckt has a name, ports only (no
    parameters on the .subckt line), its own .ends (naming it, if .ends names one) and no
    .subckt inside it;
  - outside a subcircuit a block file or stand-in holds only .subckt lines and .include of the
    junction rule (the path, relative to the including file's folder or absolute, must resolve
    to SPICE_DIR/pasco_junctions.inc); the top holds only .subckt lines there; every other
    dot-line (.param, .func, .option, .model, .lib, other .include, ...) and every element
    outside a subcircuit is a finding;
  - inside a subcircuit the only dot-lines are .ends and, in the subcircuits listed in
    SUBCKT_PARAMS, '.param NAME=VALUE ...' with each NAME listed there and VALUE a plain number
    (today pasco_lpf's r1, c1 and c2, the filter's values, which the C++ loop model reads from
    that file, and pasco_pfd's cdly, its reset-delay capacitor); any other .param, and .func,
    .include, .model, .option, .lib or a nested .subckt there, is a finding;
  - every block file or stand-in with a FinFET includes the junction rule;
  - every FinFET line (N...) has four nodes and a model name, then key=value pairs only, each
    key once and each key one of FINFET_KEYS (nfin, asej, adej, psej, pdej, l: any other key,
    such as m, mult, nf or delvtrand, is a finding); nfin is a positive integer; l, if given,
    is a whole number of nanometres (e.g. l=40n); asej and adej are {fj_area(NFIN)} and psej
    and pdej are {fj_perim(NFIN)}, NFIN equal to the line's own nfin;
  - every R, C and L line has four fields (name, two nodes, value: no m= or other key);
  - every net of a block's or stand-in's subcircuit that is not a supply (vdd, vss, vreg, 0),
    ports included, has a capacitor named Cw... from it to vss whose value is {cwire};
  - subcircuit instances (X...) carry no key=value parameters (their nodes count as the
    subcircuit's nets);
  - no sources (V, I, E, ...) inside a block and no element kind other than N, R, C, L and X.

What it does not check: the model name on a FinFET line (any N line is taken as a FinFET);
the values of R, C and L other than the wire loads; the value of cwire, rscale and cscale (the
corner headers set them); the values of the listed .param lines beyond their being numbers;
that an instance names a subcircuit that exists, or with the right number of ports;
connectivity (floating nodes, shorts); that l is a length the kit draws; the top's nets (it is
wiring only; each block loads its own ports); files in SPICE_DIR
other than *.sp and pasco_junctions.inc; bench decks and bench-side files not named as
stand-ins; that ngspice accepts the file.

Usage: check_netlists.py [SPICE_DIR [STANDIN.sp ...]]   (default: this repository's spice/
and benches/lib/pmux_front.sp); exit 1 on any finding (a missing junction rule or top, or a
line the check cannot read, is a finding), 2 on bad input (a missing folder or stand-in file,
no netlists in the folder, a stand-in inside the folder, a file that cannot be read).
"""
import os
import re
import sys
from fractions import Fraction

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
DEFAULT_DIR = os.path.join(ROOT, "spice")
# bench-side subcircuits that stand in for a block in the benches' decks
DEFAULT_STANDINS = [os.path.join(ROOT, "benches", "lib", "pmux_front.sp")]
JUNCTIONS = "pasco_junctions.inc"
TOP = "pasco_pll.sp"
SUPPLIES = {"vdd", "vss", "vreg", "0"}
# the instance parameters a FinFET line may carry
FINFET_KEYS = ("nfin", "asej", "adej", "psej", "pdej", "l")
# the parameters a subcircuit may set with .param inside it (all others may set none): the
# ones spice/ sets today, none of them a name the rules use (cwire, fj_area, fj_perim)
SUBCKT_PARAMS = {"pasco_lpf": ("r1", "c1", "c2"), "pasco_pfd": ("cdly",)}
# the junction rule, exact: NFIN x 27 nm x 34 nm and 2 x (NFIN x 27 nm + 34 nm)
NM = Fraction(1, 10**9)
RULE = {"fj_area": (lambda n: n * 27 * NM * 34 * NM, "NFIN x 27 nm x 34 nm"),
        "fj_perim": (lambda n: 2 * (n * 27 * NM + 34 * NM), "2 x (NFIN x 27 nm + 34 nm)")}
SCALE = {"t": Fraction(10**12), "g": Fraction(10**9), "meg": Fraction(10**6), "k": Fraction(10**3),
         "mil": Fraction(254, 10**7), "m": Fraction(1, 10**3), "u": Fraction(1, 10**6),
         "n": Fraction(1, 10**9), "p": Fraction(1, 10**12), "f": Fraction(1, 10**15), "": Fraction(1)}
NUMBER = re.compile(r"(\d+(?:\.\d*)?|\.\d+)(?:e([+-]?\d+))?([a-z]*)")


def shown(path):
    """A path as findings print it: relative to the working folder if under it, else absolute."""
    rel = os.path.relpath(path)
    return os.path.abspath(path) if rel.startswith("..") else rel


def logical_lines(path):
    """(line number, text) of each logical line: '+' continuations joined, comments dropped."""
    out = []
    with open(path) as f:
        for no, raw in enumerate(f, 1):
            s = raw.strip()
            if not s or s.startswith("*"):
                continue
            s = s.split(";")[0].split("$ ")[0].strip()
            if not s:
                continue
            if s.startswith("+"):
                if not out:
                    raise ValueError(f"{path}:{no}: a continuation line with nothing before it")
                out[-1][1] += " " + s[1:].strip()
            else:
                out.append([no, s])
    return [(no, s) for no, s in out]


def assignments(tokens):
    """The key=value pairs of the tokens (values may be {...}) and any text left unread."""
    text = re.sub(r"\s*=\s*", "=", " ".join(tokens)).lower()
    pairs, unread, pos = [], [], 0
    pat = re.compile(r"\s*(\w+)=(\{[^{}]*\}|[^\s{}=]+)(?=\s|$)")
    while pos < len(text):
        m = pat.match(text, pos)
        if m:
            pairs.append((m.group(1), m.group(2)))
            pos = m.end()
            continue
        m = re.compile(r"\s*(\S+)").match(text, pos)
        if not m:
            break
        unread.append(m.group(1))
        pos = m.end()
    return pairs, " ".join(unread)


def number(text):
    """A plain SPICE number (e.g. 20k, 0.25p, 1e-3) as an exact fraction, or None."""
    m = NUMBER.fullmatch(text.lower())
    if not m or m.group(3) not in SCALE:
        return None
    v = Fraction(m.group(1))
    if m.group(2):
        v *= Fraction(10) ** int(m.group(2))
    return v * SCALE[m.group(3)]


def evaluate(expr, arg, n):
    """EXPR (numbers, ARG, + - * /, brackets) at ARG = n, exactly; ValueError if it cannot."""
    toks = re.findall(r"\s*(\d+(?:\.\d*)?(?:e[+-]?\d+)?[a-z]*|\.\d+(?:e[+-]?\d+)?[a-z]*|[a-z_]\w*|\S)",
                      expr.lower())
    if "".join(toks) != re.sub(r"\s+", "", expr.lower()):
        raise ValueError("an unreadable character")
    pos = [0]

    def peek():
        return toks[pos[0]] if pos[0] < len(toks) else None

    def take():
        pos[0] += 1
        return toks[pos[0] - 1]

    def factor():
        t = take() if peek() is not None else None
        if t is None:
            raise ValueError("it ends early")
        if t in "+-" and len(t) == 1:
            v = factor()
            return -v if t == "-" else v
        if t == "(":
            v = total()
            if peek() != ")":
                raise ValueError("a '(' without its ')'")
            take()
            return v
        if t == arg:
            return Fraction(n)
        v = number(t)
        if v is None:
            raise ValueError(f"'{t}' is not a number, {arg}, + - * / or a bracket")
        return v

    def product():
        v = factor()
        while peek() in ("*", "/"):
            op = take()
            if peek() == "*" or peek() == "/":
                raise ValueError(f"'{op}{peek()}'")
            w = factor()
            if op == "*":
                v *= w
            elif w == 0:
                raise ValueError(f"a division by zero at {arg} = {n}")
            else:
                v /= w
        return v

    def total():
        v = product()
        while peek() in ("+", "-"):
            v = v + product() if take() == "+" else v - product()
        return v

    v = total()
    if peek() is not None:
        raise ValueError(f"'{peek()}' where the expression should end")
    return v


def check_junctions(path):
    """The junction rule's file: its two definitions, evaluated against the rule, and nothing else."""
    name = os.path.basename(path)
    findings, defs = [], {}
    for no, text in logical_lines(path):
        m = re.fullmatch(r"\.func\s+(\w+)\s*\(\s*(\w+)\s*\)\s*\{([^{}]*)\}", text, re.I)
        fn = m.group(1).lower() if m else None
        if fn not in RULE:
            findings.append(f"{name}:{no}: '{text}': not one of the rule's two definitions "
                            f"(the file defines fj_area and fj_perim only)")
        elif fn in defs:
            findings.append(f"{name}:{no}: {fn} is defined a second time")
        else:
            defs[fn] = (no, m.group(2).lower(), m.group(3))
    for fn, (rule, words) in RULE.items():
        if fn not in defs:
            findings.append(f"{name}: no definition of {fn}")
            continue
        no, arg, expr = defs[fn]
        k = len(re.findall(rf"(?<![\w.]){re.escape(arg)}(?!\w)", expr.lower()))
        try:
            for n in range(1, k + 3):
                got = evaluate(expr, arg, n)
                if got != rule(n):
                    findings.append(f"{name}:{no}: {fn}({n}) is {float(got):.4g}, not "
                                    f"{float(rule(n)):.4g} ({words})")
                    break
        except ValueError as e:
            findings.append(f"{name}:{no}: {fn}: cannot evaluate {{{expr}}}: {e}")
    return findings


def include_target(text, path):
    """The file an .include line names, resolved against the including file's folder."""
    p = text.split(None, 1)[1].strip() if len(text.split(None, 1)) > 1 else ""
    if len(p) >= 2 and p[0] == p[-1] and p[0] in "\"'":
        p = p[1:-1]
    if not p or re.search(r"\s", p):
        return None
    return os.path.realpath(os.path.join(os.path.dirname(os.path.abspath(path)), p))


def check_file(path, name, top, junctions):
    """A block file, a stand-in or (top) the top, against the rules above."""
    findings = []
    lines = logical_lines(path)
    if not any(t.split()[0].lower() == ".subckt" for _, t in lines):
        return [f"{name}: no .subckt"]
    has_finfet = included = False
    sub = None
    nets, loaded = {}, set()
    for no, text in lines:
        tok = text.lower().split()
        head = tok[0]
        where = f"{name}:{no}: {sub}" if sub is not None else f"{name}:{no}"
        if head == ".subckt":
            if sub is not None:
                findings.append(f"{where}: a .subckt inside a subcircuit")
            if len(tok) < 2 or "=" in tok[1]:
                findings.append(f"{name}:{no}: a .subckt without a name")
                sub = "?"
                nets, loaded = {}, set()
                continue
            sub = tok[1]
            nets, loaded = {}, set()
            rest = " ".join(tok[2:])
            if "=" in rest or "params:" in rest:
                findings.append(f"{name}:{no}: {sub}: parameters on the .subckt line "
                                f"('{text}'): a subcircuit sets no parameters")
            for p in tok[2:]:
                if "=" in p or p == "params:":
                    break
                nets[p] = "port"
            continue
        if head == ".ends":
            if sub is None:
                findings.append(f"{where}: .ends without .subckt")
                continue
            if len(tok) > 1 and tok[1] != sub:
                findings.append(f"{where}: .ends {tok[1]} closes subcircuit {sub}")
            if not top:
                for n in sorted(nets):
                    if n not in SUPPLIES and n not in loaded:
                        findings.append(f"{name}: {sub}: net {n} has no wire load ({{cwire}} to vss)")
            sub = None
            continue
        if head.startswith("."):
            if sub is not None:
                allowed = SUBCKT_PARAMS.get(sub, ())
                if head == ".param" and allowed:
                    pairs, left = assignments(text.split()[1:])
                    bad = [f"{k}={v}" for k, v in pairs if k not in allowed or number(v) is None]
                    if left or not pairs or bad:
                        findings.append(f"{where}: '{text}': {sub} may set only {', '.join(allowed)}, "
                                        f"each to a plain number, with .param")
                    continue
                also = f", and .param of {', '.join(allowed)}" if allowed else ""
                findings.append(f"{where}: '{text}' inside a subcircuit (allowed there: .ends{also})")
                continue
            if head == ".include" and not top:
                target = include_target(text, path)
                if target == junctions:
                    included = True
                else:
                    findings.append(f"{where}: '{text}' does not include the junction rule ({shown(junctions)})")
                continue
            also = "" if top else " and the junction rule's .include"
            findings.append(f"{where}: '{text}' outside a subcircuit (allowed there: .subckt{also})")
            continue
        if sub is None:
            findings.append(f"{where}: {tok[0]}: an element outside a subcircuit")
            continue
        kind = head[0]
        if kind == "x":
            nodes = [t for t in tok[1:] if "=" not in t]
            if any("=" in t for t in tok[1:]):
                findings.append(f"{where}: {head}: parameters on a subcircuit instance")
            if len(nodes) < 2:
                findings.append(f"{where}: {head}: too few fields for a subcircuit instance")
                continue
            for n in nodes[:-1]:
                nets.setdefault(n, "dev")
            continue
        if top:
            findings.append(f"{where}: {head} is a device in the top (wiring only)")
            continue
        if kind == "n":
            has_finfet = True
            if len(tok) < 6 or any("=" in t or "{" in t for t in tok[1:6]):
                findings.append(f"{where}: {head}: not four nodes and a model name before its parameters")
                continue
            for n in tok[1:5]:
                nets.setdefault(n, "dev")
            pairs, left = assignments(tok[6:])
            if left:
                findings.append(f"{where}: {head}: unreadable text '{left}' (key=value pairs only)")
            p = {}
            for k, v in pairs:
                if k in p:
                    findings.append(f"{where}: {head}: {k} given twice")
                if k not in FINFET_KEYS:
                    findings.append(f"{where}: {head}: {k}={v} is not an allowed FinFET instance "
                                    f"parameter (allowed: {', '.join(FINFET_KEYS)})")
                p[k] = v
            if "l" in p and not re.fullmatch(r"[1-9]\d*n", p["l"]):
                findings.append(f"{where}: {head}: l={p['l']} is not a whole number of nanometres")
            nfin = p.get("nfin")
            if nfin is None or not re.fullmatch(r"[1-9]\d*", nfin):
                findings.append(f"{where}: {head}: no positive integer nfin")
                continue
            want = {"asej": f"{{fj_area({nfin})}}", "adej": f"{{fj_area({nfin})}}",
                    "psej": f"{{fj_perim({nfin})}}", "pdej": f"{{fj_perim({nfin})}}"}
            for k, v in want.items():
                if p.get(k, "").replace(" ", "") != v:
                    findings.append(f"{where}: {head}: {k} is {p.get(k, 'missing')}, not {v}")
        elif kind in "rcl":
            if len(tok) != 4:
                findings.append(f"{where}: {head}: {len(tok)} fields, not 4 (name, two nodes, value)")
                if len(tok) < 3:
                    continue
            a, b = tok[1], tok[2]
            nets.setdefault(a, "dev")
            nets.setdefault(b, "dev")
            if (len(tok) == 4 and kind == "c" and head.startswith("cw") and b == "vss"
                    and tok[3].replace(" ", "") == "{cwire}"):
                loaded.add(a)
        elif kind in "vie":
            findings.append(f"{where}: {head}: a source inside a block")
        else:
            findings.append(f"{where}: {head}: an element this check does not read")
    if sub is not None:
        findings.append(f"{name}: {sub} has no .ends")
    if not top and has_finfet and not included:
        findings.append(f"{name}: does not include pasco_junctions.inc ({shown(junctions)})")
    return findings


def main():
    args = sys.argv[1:]
    if args and args[0] in ("-h", "--help"):
        print(__doc__)
        return 0
    d = args[0] if args else DEFAULT_DIR
    standins = args[1:] if args else DEFAULT_STANDINS
    if not os.path.isdir(d):
        print(f"check_netlists: no folder {d}", file=sys.stderr)
        return 2
    files = sorted(f for f in os.listdir(d) if f.endswith(".sp"))
    if not files:
        print(f"check_netlists: no netlists in {d}", file=sys.stderr)
        return 2
    for s in standins:
        if not os.path.isfile(s):
            print(f"check_netlists: no stand-in file {s}", file=sys.stderr)
            return 2
        if os.path.realpath(os.path.dirname(os.path.abspath(s))) == os.path.realpath(d):
            print(f"check_netlists: {s} is in {d} already, not a stand-in", file=sys.stderr)
            return 2
    junctions = os.path.realpath(os.path.join(d, JUNCTIONS))
    findings = []
    if TOP not in files:
        findings.append(f"{TOP}: the top is missing from {shown(d)}")
    try:
        if os.path.isfile(junctions):
            findings += check_junctions(junctions)
        else:
            findings.append(f"{JUNCTIONS}: the junction rule is missing from {shown(d)}")
        for f in files:
            findings += check_file(os.path.join(d, f), f, f == TOP, junctions)
        for s in standins:
            findings += check_file(s, shown(s), False, junctions)
    except (OSError, ValueError) as e:
        print(f"check_netlists: {e}", file=sys.stderr)
        return 2
    for x in findings:
        print(x)
    listed = ", ".join(shown(s) for s in standins) or "none"
    print(f"check_netlists: {len(files)} netlists read in {shown(d)}, {len(standins)} "
          f"stand-ins ({listed}) and {JUNCTIONS}; {len(findings)} findings")
    return 1 if findings else 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Reads every netlist in spice/ and fails on a FinFET without its junctions or a local net
without its wire load, naming each.

Rules held (spice/pasco_junctions.inc and the specification's wire load):
  - every block file with a FinFET includes pasco_junctions.inc;
  - every FinFET line (N...) carries asej and adej = {fj_area(NFIN)} and psej and pdej =
    {fj_perim(NFIN)}, NFIN equal to the line's own nfin;
  - every net of a subcircuit that is not a supply (vdd, vss, vreg, 0) has a capacitor
    to vss whose value is {cwire} (a capacitor named Cw...);
  - the top, pasco_pll.sp, holds subcircuit instances only (wiring, no devices).
Usage: check_netlists.py [SPICE_DIR]   (default: spice); exit 1 on any finding, 2 on bad input.
"""
import os
import re
import sys

SUPPLIES = {"vdd", "vss", "vreg", "0"}


def logical_lines(path):
    """The file's lines with '+' continuations joined, comments dropped, lower case."""
    out = []
    with open(path) as f:
        for raw in f:
            line = raw.rstrip("\n")
            s = line.strip()
            if not s or s.startswith("*"):
                continue
            s = s.split(";")[0].split("$ ")[0].rstrip()
            if s.startswith("+"):
                if not out:
                    raise ValueError(f"{path}: a continuation line with nothing before it")
                out[-1] += " " + s[1:].strip()
            else:
                out.append(s)
    return [l.lower() for l in out]


def params(tokens):
    """name=value pairs of an instance line (values may be {...})."""
    text = " ".join(tokens)
    text = re.sub(r"\s*=\s*", "=", text)
    return dict(re.findall(r"(\w+)=(\{[^}]*\}|\S+)", text))


def check_file(path, top):
    findings = []
    lines = logical_lines(path)
    name = os.path.basename(path)
    if not any(l.startswith(".subckt") for l in lines):
        return [f"{name}: no .subckt"]
    has_finfet = any(l.split()[0].startswith("n") for l in lines if not l.startswith("."))
    if not top and has_finfet and not any(re.match(r"\.include\s+\"?pasco_junctions\.inc\"?$", l) for l in lines):
        findings.append(f"{name}: does not include pasco_junctions.inc")
    sub = None
    nets = {}
    loaded = set()
    for l in lines:
        tok = l.split()
        if tok[0] == ".subckt":
            sub = tok[1]
            nets, loaded = {}, set()
            for p in tok[2:]:
                if "=" in p:
                    break
                nets[p] = "port"
            continue
        if tok[0] == ".ends":
            if sub is None:
                findings.append(f"{name}: .ends without .subckt")
                continue
            for n in sorted(nets):
                if n not in SUPPLIES and n not in loaded and not top:
                    findings.append(f"{name}: {sub}: net {n} has no wire load ({{cwire}} to vss)")
            sub = None
            continue
        if sub is None or tok[0].startswith("."):
            continue
        kind = tok[0][0]
        if top:
            if kind != "x":
                findings.append(f"{name}: {sub}: {tok[0]} is a device in the top (wiring only)")
            continue
        if kind == "n":
            if len(tok) < 6:
                findings.append(f"{name}: {sub}: {tok[0]}: too few fields for a FinFET")
                continue
            for n in tok[1:5]:
                nets.setdefault(n, "dev")
            p = params(tok[6:])
            nfin = p.get("nfin")
            if nfin is None or not re.fullmatch(r"\d+", nfin):
                findings.append(f"{name}: {sub}: {tok[0]}: no integer nfin")
                continue
            want = {"asej": f"{{fj_area({nfin})}}", "adej": f"{{fj_area({nfin})}}",
                    "psej": f"{{fj_perim({nfin})}}", "pdej": f"{{fj_perim({nfin})}}"}
            for k, v in want.items():
                if p.get(k, "").replace(" ", "") != v:
                    findings.append(f"{name}: {sub}: {tok[0]}: {k} is {p.get(k, 'missing')}, not {v}")
        elif kind in "rcl":
            if len(tok) < 4:
                findings.append(f"{name}: {sub}: {tok[0]}: too few fields")
                continue
            a, b = tok[1], tok[2]
            nets.setdefault(a, "dev")
            nets.setdefault(b, "dev")
            if kind == "c" and tok[0].startswith("cw") and b == "vss" and tok[3].replace(" ", "") == "{cwire}":
                loaded.add(a)
        elif kind == "x":
            for n in tok[1:-1]:
                if "=" in n:
                    break
                nets.setdefault(n, "dev")
        elif kind in "vie":
            findings.append(f"{name}: {sub}: {tok[0]}: a source inside a block")
        else:
            findings.append(f"{name}: {sub}: {tok[0]}: an element this check does not read")
    if sub is not None:
        findings.append(f"{name}: {sub} has no .ends")
    return findings


def main():
    d = sys.argv[1] if len(sys.argv) > 1 else "spice"
    if not os.path.isdir(d):
        print(f"check_netlists: no folder {d}", file=sys.stderr)
        return 2
    files = sorted(f for f in os.listdir(d) if f.endswith(".sp"))
    if not files:
        print(f"check_netlists: no netlists in {d}", file=sys.stderr)
        return 2
    if not os.path.isfile(os.path.join(d, "pasco_junctions.inc")):
        print(f"check_netlists: {d}/pasco_junctions.inc is missing", file=sys.stderr)
        return 1
    findings = []
    for f in files:
        try:
            findings += check_file(os.path.join(d, f), f == "pasco_pll.sp")
        except (OSError, ValueError) as e:
            print(f"check_netlists: {e}", file=sys.stderr)
            return 2
    for x in findings:
        print(x)
    print(f"check_netlists: {len(files)} netlists read, {len(findings)} findings")
    return 1 if findings else 0


if __name__ == "__main__":
    sys.exit(main())

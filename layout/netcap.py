#!/usr/bin/env python3
"""netcap.py: wiring capacitance per net of the extracted core (capacitance-only extraction).

    python3 layout/netcap.py [build/extracted/core.spice] [-a]

(`make netcap` runs it after `signoff extract signoff/core.toml`.) Sums, for each net, the
extracted wiring capacitors (Magic's C elements; device junctions and gates are in the device
models, not here) to ground and to every other net, and prints the tank nets and the nets that
load them: TP, TN (with their TP-TN coupling), SECP, SECN, the bank units' inner nodes A0, B0
(in series with a unit and an off switch: they set the code-0 frequency), the injection gates
GN and GP, IBN. A MIM unit's top plate (metal 4) over its own bottom plate comes out as a
coupling of its two nets, in parallel with the unit: SECP-A and SECN-B 10.2 fF per unit (two
anti-parallel halves of 6.32 x 6.31 um; 8.3 fF for the single 9.2 um plate it replaced).
-a prints every net. A coupling capacitance counts in full on each of its two nets. Each side's
total (TP against TN, SECP against SECN) should agree within 5 % (R20 in doc/design_review.rst).
"""
import re
import sys
from collections import defaultdict

SHOWN = ["TP", "TN", "SECP", "SECN", "xbank_a0", "xbank_b0", "xinj_gn", "xinj_gp", "ibn"]
GROUND = {"VSS", "0", "GND"}


def read(path):
    """{net: {other net: fF}}, from the C elements of a flat SPICE netlist."""
    caps = defaultdict(lambda: defaultdict(float))
    scale = {"f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9, "u": 1e-6}
    with open(path) as f:
        text = f.read().replace("\n+", " ")
    for line in text.splitlines():
        tok = line.split()
        if not tok or tok[0][0] not in "cC":
            continue
        a, b, v = tok[1], tok[2], tok[3]
        m = re.fullmatch(r"([0-9.eE+-]+)([a-zA-Z]*)", v)
        if not m:
            continue
        val = float(m.group(1)) * scale.get(m.group(2)[:1].lower(), 1.0) * 1e15
        caps[a][b] += val
        caps[b][a] += val
    return caps


def main():
    args = [a for a in sys.argv[1:] if not a.startswith("-")]
    path = args[0] if args else "build/extracted/core.spice"
    caps = read(path)
    nets = sorted(caps, key=lambda n: -sum(caps[n].values())) if "-a" in sys.argv else SHOWN
    print(f"netcap: wiring capacitance of {path} (fF)")
    print(f"{'net':>10} {'total':>8} {'to VSS':>8} {'TP-TN':>8}  largest others")
    for n in nets:
        if n not in caps:
            print(f"{n:>10}      (no wiring capacitance)")
            continue
        c = caps[n]
        tot = sum(c.values())
        gnd = sum(v for k, v in c.items() if k in GROUND)
        tptn = c.get("TN" if n == "TP" else "TP", 0.0) if n in ("TP", "TN") else float("nan")
        others = sorted(((v, k) for k, v in c.items() if k not in GROUND), reverse=True)[:4]
        o = ", ".join(f"{k} {v:.1f}" for v, k in others)
        tp = f"{tptn:8.1f}" if tptn == tptn else f"{'':>8}"
        print(f"{n:>10} {tot:8.1f} {gnd:8.1f} {tp}  {o}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""secres.py: resistance of the secondary's wiring, from its port columns to each bank unit.

    python3 layout/secres.py [build/layout]

(`make secres` runs it after `make layout`.) Copies the drawn core's Magic cells (core.mag and
its device cells, which layout/core.tcl writes beside core.gds) to build/secres/, flattens the
core there and has Magic extract the resistance of its nets (`extresist`, the kit's typical
sheet and via resistances: metal 3 and metal 4 0.047 Ohm/sq, via3 3.41 Ohm a cut), then solves
the networks of SECP and SECN from the port label of each (the spine column at the left edge).
Each bank unit has two anti-parallel halves on each net (xschem/capbank.sch); they take equal
currents (capacitors of one size), and a unit's figure is the mean voltage of its two halves'
terminals for 1 A into the unit. Two figures per unit and net:
  plate   Magic's own network to the MIM's terminal, the plate's centre. Magic lumps a stub with
          the kit cell's metal behind it into one resistor: for a half whose plate on this net is
          the bottom one, the cell's 0.48 um metal-4 strip and via3 column (0.5 Ohm of its
          0.6-0.8 Ohm); the top plate's metal 4 adds about 0.04 Ohm.
  wiring  that one resistor replaced by the drawn stub alone (STUB_W um of metal 4 from its node
          to 0.5 um below the MIM row, 1.0 um for 0.95 um into the row, as core.tcl draws it):
          the wiring up to the MIM's own metal, as layout/core.tcl's header counts it.
The farthest unit has both nets in series; the line "farthest unit" compares the sum with a
tenth of the bank switch's on-resistance (25.4 Ohm at tt, core.tcl's header).
"""
import os
import shutil
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RSW = 25.4         # the bank switch's on-resistance at tt (core.tcl's header)
RSH = 0.047        # metal 4, Ohm/sq (the kit's Magic rules, typical)
STUB_W = 2.0       # core.tcl: STUB_W_SEC
MIM_HALF_H = 671 / 200.0   # the kit MIM cell's half height (its box), um
NETS = ("SECP", "SECN")
SCRIPT = """load core
flatten core_flat
load core_flat
select top cell
extract do resistance
extract all
extresist tolerance 0.01
extresist all
ext2spice lvs
ext2spice cthresh infinite
ext2spice extresist on
ext2spice -o core_rx.spice
quit -noprompt
"""


def extract(src, work):
    if os.path.isdir(work):
        shutil.rmtree(work)
    os.makedirs(work)
    for f in os.listdir(src):
        if f.endswith(".mag"):
            shutil.copy(os.path.join(src, f), work)
    with open(os.path.join(work, "secres.tcl"), "w") as fh:
        fh.write(SCRIPT)
    rc = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "magic",
                      "sky130A.magicrc")
    with open(os.path.join(work, "secres.log"), "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, "secres.tcl"], cwd=work,
                       stdout=log, stderr=subprocess.STDOUT, check=True)


def read(work):
    res, mims, xy = [], [], {}
    with open(os.path.join(work, "core_rx.spice")) as fh:
        for ln in fh:
            t = ln.split()
            if t and t[0].startswith("R") and len(t) >= 4:
                res.append((t[0], t[1], t[2], float(t[3])))
            elif t and t[0].startswith("X") and "cap_mim" in ln:
                mims.append(t)
    with open(os.path.join(work, "core_flat.res.ext")) as fh:
        for ln in fh:
            if ln.startswith("rnode"):
                t = ln.split()
                xy[t[1].strip('"')] = (int(t[4]) / 200.0, int(t[5]) / 200.0)
    return res, mims, xy


def solve(res, net, inj, repl):
    rs = [(r[1], r[2], repl.get(r[0], r[3])) for r in res
          if r[1].split(".")[0] == net and r[2].split(".")[0] == net]
    nodes = sorted({a for a, _, _ in rs} | {b for _, b, _ in rs})
    idx = {n: i for i, n in enumerate(nodes)}
    g = np.zeros((len(nodes), len(nodes)))
    for a, b, r in rs:
        c = 1.0 / max(r, 1e-6)
        i, j = idx[a], idx[b]
        g[i, i] += c; g[j, j] += c; g[i, j] -= c; g[j, i] -= c
    keep = [i for i in range(len(nodes)) if i != idx[net]]
    cur = np.zeros(len(nodes))
    for n, c in inj.items():
        cur[idx[n]] += c
    v = np.zeros(len(nodes))
    v[keep] = np.linalg.solve(g[np.ix_(keep, keep)], cur[keep])
    return float(np.mean([v[idx[n]] for n in inj]))


def main(argv):
    src = argv[1] if len(argv) > 1 else os.path.join(ROOT, "build", "layout")
    work = os.path.join(ROOT, "build", "secres")
    extract(src, work)
    res, mims, xy = read(work)
    far = {}
    print("secres: %s, Magic extresist of the flattened core (build/secres)" % src)
    for net in NETS:
        units = {}
        for t in mims:
            for k, node in enumerate(t[1:3]):
                if node.split(".")[0] == net:
                    units.setdefault(t[2 - k].split(".")[0], []).append(node)
        # the resistor from a stub's last node to a MIM terminal: the stub alone in its place
        repl = {}
        for name, a, b, r in res:
            for term, other in ((a, b), (b, a)):
                if (term.split(".")[0] == net and ".t" in term and other.split(".")[0] == net
                        and term in xy and other in xy):
                    yw = xy[term][1] - MIM_HALF_H - 0.5
                    if yw > xy[other][1]:
                        repl[name] = RSH * ((yw - xy[other][1]) / STUB_W + 0.95 / 1.0)
        rows = []
        for u, halves in units.items():
            inj = {n: 1.0 / len(halves) for n in halves}
            x = max(xy[n][0] for n in halves)
            rows.append((x, u, solve(res, net, inj, {}), solve(res, net, inj, repl)))
        rows.sort()
        for x, u, plate, wiring in rows:
            print("%s  unit of %-14s halves up to x = %6.1f um: wiring %.3f Ohm, plate %.3f Ohm"
                  % (net, u, x, wiring, plate))
        far[net] = rows[-1]
    wp, wn = far["SECP"][3], far["SECN"][3]
    pp, pn = far["SECP"][2], far["SECN"][2]
    print("farthest unit: wiring %.2f + %.2f = %.2f Ohm (%.1f %% of the switch's %.1f Ohm); "
          "to the plates' centres %.2f + %.2f = %.2f Ohm (%.1f %%)"
          % (wp, wn, wp + wn, 100 * (wp + wn) / RSW, RSW, pp, pn, pp + pn, 100 * (pp + pn) / RSW))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

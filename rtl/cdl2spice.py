#!/usr/bin/env python3
"""Routed control logic (OpenROAD's CDL of kit cells) -> one SPICE subcircuit for ngspice.

Reads the CDL that flow/report.tcl writes from the routed design (write_cdl with the kit's
cell CDL as masters; build/flow/lewlock_ctrl.cdl) and writes

    .subckt lewlock_ctrl EN CODE0 CODE1 ENA ENB BOOST SW0 SW1 SW2 SWB0 SWB1 SWB2 VDD VSS

with one X line per cell of the routed design (tap cells included; filler cells hold no
devices and are not in the CDL), followed by a copy of the kit cell subcircuits it uses, taken
at run time from the kit's sky130_fd_sc_hd.spice. The CDL's own port order (alphabetical) is
not the top's: the ports are matched by name. OpenROAD writes escaped names (dly\\[9\\],
g_dly\\[0\\].u_dly); they become plain SPICE names (dly_9, g_dly_0__u_dly).

A cell's nodes are in the order of its kit CDL master, so each used cell's pin list in the
kit CDL must equal its pin list in the kit SPICE file (checked). The cells' devices are
sky130_fd_pr__{n,p}fet_* subcircuits of the kit's model .lib; the combined .lib sets
`.option scale=1.0u` itself, so an including deck only needs the .lib call.

Anything else stops the run with exit status 1: a line that is not a comment, an X line, the
subcircuit or its end; a cell not in the kit; a node count that differs from the cell's pins;
ports other than the top's; a port that reaches no cell; two names that become one.

Usage: cdl2spice.py ROUTED.cdl OUT.spice [--kit-spice PATH] [--kit-cdl PATH]
"""

import argparse
import os
import re
import sys

TOP = "lewlock_ctrl"
# The subcircuit's pin order, fixed by the top (spice/lewlock_body.spice) and the design
# benches, so every includer reads the same pins.
PIN_ORDER = ["EN", "CODE0", "CODE1", "ENA", "ENB", "BOOST",
             "SW0", "SW1", "SW2", "SWB0", "SWB1", "SWB2", "VDD", "VSS"]
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_CDL = "sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl"
CELL_PREFIX = "sky130_fd_sc_hd__"
DEVICE_PREFIX = "sky130_fd_pr__"


class Fail(Exception):
    """Anything the converter refuses; printed and turned into exit status 1."""


def joined_lines(path):
    """Lines of a SPICE or CDL file with '+' continuations joined."""
    lines = []
    with open(path) as f:
        for raw in f:
            raw = raw.rstrip("\n")
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:].strip()
            else:
                lines.append(raw)
    return lines


def read_subckts(path, keep_body):
    """{name: (pins, body lines)} of every .subckt in a SPICE or CDL file."""
    cells = {}
    cur = None
    for ln in joined_lines(path):
        tok = ln.split()
        if not tok:
            continue
        key = tok[0].lower()
        if key == ".subckt":
            if cur is not None:
                raise Fail(f"{path}: .subckt {tok[1]} inside {cur[0]}")
            if any("=" in t for t in tok[2:]):
                raise Fail(f"{path}: .subckt {tok[1]} has parameters, not handled")
            cur = (tok[1], tok[2:], [])
        elif key == ".ends":
            if cur is None:
                raise Fail(f"{path}: .ends without .subckt")
            name, pins, body = cur
            if name in cells:
                raise Fail(f"{path}: cell {name} defined twice")
            cells[name] = (pins, body if keep_body else [])
            cur = None
        elif cur is not None:
            cur[2].append(ln)
    if cur is not None:
        raise Fail(f"{path}: .subckt {cur[0]} has no .ends")
    return cells


def cell_deps(name, cells, seen):
    """Kit cells used by cell `name`, itself included, children first."""
    if name in seen:
        return []
    seen.add(name)
    order = []
    for ln in cells[name][1]:
        tok = ln.split()
        if not tok or tok[0].startswith("*"):
            continue
        if tok[0][0].upper() != "X":
            raise Fail(f"kit cell {name}: element '{tok[0]}' is not a subcircuit call")
        sub = [t for t in tok[1:] if "=" not in t][-1]
        if sub.startswith(DEVICE_PREFIX):
            continue
        if sub not in cells:
            raise Fail(f"kit cell {name}: calls unknown subcircuit {sub}")
        order += cell_deps(sub, cells, seen)
    return order + [name]


def plain(name):
    """A CDL name as a SPICE name: escapes dropped, other characters than letters, digits
    and '_' turned into '_' (dly\\[9\\] -> dly_9_ -> dly_9)."""
    s = re.sub(r"[^A-Za-z0-9_]", "_", name.replace("\\", ""))
    s = re.sub(r"_+$", "", s)
    return s or "n"


def read_routed(path):
    """(ports, [(instance, nodes, cell)]) of the top subcircuit in OpenROAD's CDL."""
    ports, insts, state = None, [], "before"
    for ln in joined_lines(path):
        tok = ln.split()
        if not tok or tok[0].startswith("*"):
            continue
        key = tok[0].lower()
        if key == ".subckt":
            if state != "before" or tok[1] != TOP:
                raise Fail(f"cdl: unexpected .SUBCKT {tok[1]} (want one, {TOP})")
            ports, state = tok[2:], "in"
        elif key == ".ends":
            if state != "in":
                raise Fail("cdl: .ENDS outside the subcircuit")
            state = "after"
        elif state == "in" and tok[0][0].upper() == "X" and len(tok) >= 3:
            if any("=" in t for t in tok):
                raise Fail(f"cdl: parameters on {tok[0]} not handled")
            insts.append((tok[0][1:], tok[1:-1], tok[-1]))
        else:
            raise Fail(f"cdl: cannot read line '{ln.strip()[:60]}'")
    if state != "after":
        raise Fail(f"cdl: no complete .SUBCKT {TOP}")
    return ports, insts


def convert(ports, insts, spice_cells, cdl_cells, cdl_path, kit_spice):
    if sorted(ports) != sorted(PIN_ORDER):
        raise Fail(f"cdl: ports {ports} are not the top's {PIN_ORDER}")
    names = {}                                   # plain name -> original, for collisions

    def node(n):
        p = n if n in PIN_ORDER else plain(n)
        if p in PIN_ORDER and n != p:
            raise Fail(f"cdl: net {n} would become port {p}")
        if names.setdefault(p.upper(), n) != n:
            raise Fail(f"cdl: nets {names[p.upper()]} and {n} both become {p}")
        return p

    xlines, used, touched, inst_names = [], [], set(), set()
    for inst, nodes, cell in insts:
        if not cell.startswith(CELL_PREFIX) or cell not in spice_cells:
            raise Fail(f"cell {cell} ({inst}) is not in the kit file {kit_spice}")
        if cell not in cdl_cells or cdl_cells[cell][0] != spice_cells[cell][0]:
            raise Fail(f"cell {cell}: pins in the kit CDL ({cdl_cells.get(cell, [[]])[0]}) "
                       f"differ from the kit SPICE ({spice_cells[cell][0]})")
        if len(nodes) != len(spice_cells[cell][0]):
            raise Fail(f"{inst}: {len(nodes)} nodes for {cell}'s {len(spice_cells[cell][0])} pins")
        row = [node(n) for n in nodes]
        touched.update(row)
        iname = "X" + plain(inst)
        if iname.upper() in inst_names:
            raise Fail(f"cdl: two instances become {iname}")
        inst_names.add(iname.upper())
        xlines.append(f"{iname} {' '.join(row)} {cell}")
        if cell not in used:
            used.append(cell)
    for p in PIN_ORDER:
        if p not in touched:
            raise Fail(f"port {p} reaches no cell pin")

    seen, lib_order = set(), []
    for c in used:
        lib_order += cell_deps(c, spice_cells, seen)

    out = [f"* {TOP}: control logic of lewlock-divider as routed, kit cells at transistor level.",
           "* Generated by rtl/cdl2spice.py; do not edit. From:",
           f"*   routed netlist   {cdl_path} (OpenROAD write_cdl, flow/run.sh)",
           f"*   cell subcircuits {kit_spice}",
           "* Cell pins VPWR, VPB on VDD; VGND, VNB on VSS, as routed. Devices are the kit model",
           "* .lib's sky130_fd_pr__* subcircuits: the deck's .lib call (combined sky130.lib.spice)",
           "* sets .option scale=1.0u, nothing else is needed.",
           "",
           f".subckt {TOP} {' '.join(PIN_ORDER)}"]
    out += xlines
    out += [f".ends {TOP}", "", f"* ---- kit cells used ({len(lib_order)}), copied from the kit file ----"]
    for c in lib_order:
        pins, body = spice_cells[c]
        out += ["", f".subckt {c} {' '.join(pins)}"] + body + [".ends"]
    out.append("")
    return "\n".join(out), len(xlines), lib_order


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cdl")
    ap.add_argument("out")
    ap.add_argument("--kit-spice", default=None)
    ap.add_argument("--kit-cdl", default=None)
    a = ap.parse_args()
    try:
        root = os.environ.get("PDK_ROOT")
        if (a.kit_spice is None or a.kit_cdl is None) and not root:
            raise Fail("PDK_ROOT is not set and --kit-spice/--kit-cdl not given")
        ks = a.kit_spice or os.path.join(root, KIT_SPICE)
        kc = a.kit_cdl or os.path.join(root, KIT_CDL)
        for f in (ks, kc, a.cdl):
            if not os.path.isfile(f):
                raise Fail(f"file {f} not found")
        ports, insts = read_routed(a.cdl)
        text, n, lib = convert(ports, insts, read_subckts(ks, True), read_subckts(kc, False),
                               a.cdl, ks)
        with open(a.out + ".tmp", "w") as f:
            f.write(text)
        os.replace(a.out + ".tmp", a.out)
    except (Fail, OSError, ValueError, IndexError) as e:
        sys.stderr.write(f"cdl2spice: error: {e}\n")
        return 1
    print(f"cdl2spice: {a.out}: {n} instances, {len(lib)} kit cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())

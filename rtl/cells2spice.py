#!/usr/bin/env python3
"""Gate-level Verilog of kit cells -> one SPICE subcircuit at transistor level.

Reads the flat netlist Yosys writes (build/ctrl/lewlock_ctrl.v, kit cells only) and writes

    .subckt lewlock_ctrl EN CODE0 CODE1 ENA ENB BOOST SW0 SW1 SW2 SWB0 SWB1 SWB2 VDD VSS

with one X line per cell, followed by a copy of the kit cell subcircuits it uses (and any kit
cell those instantiate), taken at run time from the kit's sky130_fd_sc_hd.spice. Cell pin
order comes from each .subckt line there; the cell supplies VPWR and VPB go to VDD, VGND and
VNB to VSS.

The cells' transistors are sky130_fd_pr__{n,p}fet_* subcircuits from the kit's model .lib
with W/L written in um (w=420000u is 0.42); the combined .lib sets `.option scale=1.0u`
itself (continuous/models_global.spice), so an including deck only needs the .lib call.

Anything that cannot be turned into cells and wires stops the run with a non-zero exit:
an unknown cell or pin, a concatenation or part-select, an expression in an assign, an input
pin left open, an undriven port, a behavioural statement.

Usage: cells2spice.py NETLIST.v OUT.spice [--kit PATH]
"""

import argparse
import os
import re
import sys

TOP = "lewlock_ctrl"
# The subcircuit's pin order, fixed by the top (spice/lewlock_body.spice) so the parent can
# instantiate it without reading this file.
PIN_ORDER = ["EN", "CODE0", "CODE1", "ENA", "ENB", "BOOST",
             "SW0", "SW1", "SW2", "SWB0", "SWB1", "SWB2", "VDD", "VSS"]
SUPPLY_MAP = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
KIT_REL = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CELL_PREFIX = "sky130_fd_sc_hd__"
DEVICE_PREFIX = "sky130_fd_pr__"


class Fail(Exception):
    """Anything the converter refuses; printed and turned into exit status 1."""


# ---------------------------------------------------------------- kit cell library ---------

def read_kit(path):
    """Return {cell: (pins, body_lines)} from the kit's cell SPICE file."""
    cells = {}
    lines = []
    with open(path) as f:
        for raw in f:
            raw = raw.rstrip("\n")
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:].strip()   # join continuation lines
            else:
                lines.append(raw)
    cur = None
    for ln in lines:
        tok = ln.split()
        if not tok:
            continue
        key = tok[0].lower()
        if key == ".subckt":
            if cur is not None:
                raise Fail(f"kit: .subckt {tok[1]} inside {cur[0]}")
            if any("=" in t for t in tok[2:]):
                raise Fail(f"kit: .subckt {tok[1]} has parameters, not handled")
            cur = (tok[1], tok[2:], [])
        elif key == ".ends":
            if cur is None:
                raise Fail("kit: .ends without .subckt")
            name, pins, body = cur
            if name in cells:
                raise Fail(f"kit: cell {name} defined twice")
            cells[name] = (pins, body)
            cur = None
        elif cur is not None:
            cur[2].append(ln)
    if cur is not None:
        raise Fail(f"kit: .subckt {cur[0]} has no .ends")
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
        words = [t for t in tok[1:] if "=" not in t]
        sub = words[-1]
        if sub.startswith(DEVICE_PREFIX):
            continue                       # a device of the model .lib
        if sub not in cells:
            raise Fail(f"kit cell {name}: calls unknown subcircuit {sub}")
        order += cell_deps(sub, cells, seen)
    return order + [name]


# ---------------------------------------------------------------- Verilog reader -----------

TOKEN = re.compile(r"""
    (?P<esc>\\\S+)                        # escaped identifier, ends at white space
  | (?P<const>\d*'[sS]?[bBhHdDoO][0-9a-fA-FxXzZ_]+)
  | (?P<num>\d+)
  | (?P<id>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<sym>[()\[\]{};:,.=~&|^!?+\-*/<>#@])
""", re.X)


def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)     # block comments
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)   # attributes carry no connectivity
    text = re.sub(r"//[^\n]*", " ", text)
    toks = []
    pos = 0
    while pos < len(text):
        if text[pos].isspace():
            pos += 1
            continue
        m = TOKEN.match(text, pos)
        if not m:
            raise Fail(f"verilog: cannot read '{text[pos:pos + 30]}'")
        kind = m.lastgroup
        val = m.group(kind)
        if kind == "esc":
            val = val[1:]                                     # \dly[1] names the net dly[1]
            kind = "id"
        toks.append((kind, val))
        pos = m.end()
    return toks


def const_bit(val):
    """1'b0 / 1'b1 (any base, one bit) -> 0 or 1; anything else fails."""
    m = re.fullmatch(r"(\d*)'[sS]?([bBhHdDoO])([0-9a-fA-FxXzZ_]+)", val)
    width = m.group(1)
    digits = m.group(3).replace("_", "")
    if width not in ("", "1") and int(width) != 1:
        raise Fail(f"verilog: multi-bit constant {val}")
    if digits.lower() in ("x", "z"):
        raise Fail(f"verilog: undefined constant {val}")
    v = int(digits, {"b": 2, "h": 16, "d": 10, "o": 8}[m.group(2).lower()])
    if v not in (0, 1):
        raise Fail(f"verilog: constant {val} is not one bit")
    return v


class Netlist:
    def __init__(self):
        self.ports = []           # in module header order
        self.dirs = {}            # port -> input/output/inout
        self.vectors = {}         # name -> (msb, lsb) of declared vectors
        self.wires = set()        # declared scalar nets (bits of vectors as name[i])
        self.insts = []           # (cell, inst, [(pin, net or None)])
        self.assigns = []         # (lhs net, rhs net or 0/1)


def parse_verilog(text, top):
    toks = tokenize(text)
    i = 0

    def peek(k=0):
        return toks[i + k] if i + k < len(toks) else ("eof", "")

    def take(expect=None):
        nonlocal i
        t = peek()
        if t[0] == "eof":
            raise Fail("verilog: unexpected end of file")
        if expect is not None and t[1] != expect:
            raise Fail(f"verilog: expected '{expect}', found '{t[1]}'")
        i += 1
        return t

    def net_ref(nl):
        """One bit: name, name[i] or a constant; returns str net or int 0/1."""
        kind, val = take()
        if kind == "const":
            return const_bit(val)
        if kind != "id":
            raise Fail(f"verilog: '{val}' is not a net (expressions and concatenations "
                       f"are not handled)")
        name = val
        if peek()[1] == "[":
            take("[")
            k, idx = take()
            if k != "num":
                raise Fail(f"verilog: index of {name} is not a number")
            if peek()[1] == ":":
                raise Fail(f"verilog: part-select {name}[{idx}:...] not handled")
            take("]")
            if name not in nl.vectors:
                raise Fail(f"verilog: bit-select of undeclared vector {name}")
            msb, lsb = nl.vectors[name]
            if not min(msb, lsb) <= int(idx) <= max(msb, lsb):
                raise Fail(f"verilog: {name}[{idx}] outside [{msb}:{lsb}]")
            return f"{name}[{idx}]"
        if name in nl.vectors:
            msb, lsb = nl.vectors[name]
            if msb != lsb:
                raise Fail(f"verilog: whole vector {name} used as one net")
            return f"{name}[{msb}]"
        if name not in nl.wires:
            raise Fail(f"verilog: net {name} used but not declared")
        return name

    def decl(nl, kind):
        rng = None
        if peek()[1] == "[":
            take("[")
            msb = int(take()[1])
            take(":")
            lsb = int(take()[1])
            take("]")
            rng = (msb, lsb)
        names = []
        while True:
            k, name = take()
            if k != "id":
                raise Fail(f"verilog: bad name '{name}' in {kind} declaration")
            names.append(name)
            if peek()[1] == ",":
                take(",")
                continue
            take(";")
            break
        for name in names:
            if kind in ("input", "output", "inout"):
                if name not in nl.ports:
                    raise Fail(f"verilog: {kind} {name} is not in the port list")
                if rng is not None and rng[0] != rng[1]:
                    raise Fail(f"verilog: vector port {name}; the subcircuit needs scalar "
                               f"pins (run splitnets -ports)")
                nl.dirs[name] = kind
            if rng is not None:
                nl.vectors[name] = rng
                lo, hi = sorted(rng)
                for b in range(lo, hi + 1):
                    nl.wires.add(f"{name}[{b}]")
                if kind in ("input", "output", "inout"):
                    # one-bit vector port: keep the plain name as the port
                    nl.wires.add(name)
            else:
                nl.wires.add(name)

    nl = None
    found = False
    while peek()[0] != "eof":
        kind, val = take()
        if val != "module":
            raise Fail(f"verilog: '{val}' outside a module")
        k, name = take()
        cur = Netlist()
        take("(")
        while peek()[1] != ")":
            k2, p = take()
            if k2 != "id":
                raise Fail(f"verilog: bad port '{p}' in module {name} (ANSI headers are "
                           f"not handled)")
            cur.ports.append(p)
            if peek()[1] == ",":
                take(",")
        take(")")
        take(";")
        while True:
            k, v = take()
            if v == "endmodule":
                break
            if v in ("input", "output", "inout", "wire"):
                decl(cur, v)
            elif v == "assign":
                lhs = net_ref(cur)
                if not isinstance(lhs, str):
                    raise Fail("verilog: assign to a constant")
                take("=")
                rhs = net_ref(cur)
                if peek()[1] != ";":
                    raise Fail(f"verilog: assign {lhs} = ... is an expression, not a net or "
                               f"constant; map it to cells in synthesis")
                take(";")
                cur.assigns.append((lhs, rhs))
            elif k == "id":
                cell = v
                k3, inst = take()
                if k3 != "id":
                    raise Fail(f"verilog: instance of {cell} has no name")
                if peek()[1] == "#":
                    raise Fail(f"verilog: parameters on {cell} {inst} not handled")
                take("(")
                conns = []
                while peek()[1] != ")":
                    take(".")
                    k4, pin = take()
                    take("(")
                    if peek()[1] == ")":
                        net = None                      # open pin
                    else:
                        net = net_ref(cur)
                    take(")")
                    conns.append((pin, net))
                    if peek()[1] == ",":
                        take(",")
                    elif peek()[1] != ")":
                        raise Fail(f"verilog: {cell} {inst}: connection of pin {pin} is not "
                                   f"one net (concatenation or expression)")
                take(")")
                take(";")
                if not conns:
                    raise Fail(f"verilog: {cell} {inst} has no named connections")
                cur.insts.append((cell, inst, conns))
            else:
                raise Fail(f"verilog: statement '{v}' not handled in module {name}")
        if name == top:
            nl = cur
            found = True
        else:
            raise Fail(f"verilog: extra module {name}; the netlist must be flat")
    if not found:
        raise Fail(f"verilog: module {top} not found")
    return nl


# ---------------------------------------------------------------- nets ---------------------

class Nets:
    """Union-find of aliased nets; a class holds at most one port or one constant name."""

    def __init__(self):
        self.parent = {}

    def find(self, a):
        self.parent.setdefault(a, a)
        while self.parent[a] != a:
            self.parent[a] = self.parent[self.parent[a]]
            a = self.parent[a]
        return a

    def union(self, a, b):
        ra, rb = self.find(a), self.find(b)
        if ra != rb:
            self.parent[rb] = ra


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_") or "n"


def convert(nl, cells, kit_path, vpath):
    for p in nl.ports:
        if p not in nl.dirs:
            raise Fail(f"verilog: port {p} has no direction")
    want = [p for p in PIN_ORDER if p not in ("VDD", "VSS")]
    if sorted(nl.ports) != sorted(want):
        raise Fail(f"verilog: ports {nl.ports} are not the top's {want}")

    nets = Nets()
    const = {0: "'0", 1: "'1"}          # class members standing for VSS / VDD
    for lhs, rhs in nl.assigns:
        nets.union(lhs, const[rhs] if isinstance(rhs, int) else rhs)

    # Name each class: a port if it has one, else a supply for a constant, else the
    # first internal name. Ports shorted together or to a supply get a 0 V source.
    members = {}
    for n in list(nets.parent):
        members.setdefault(nets.find(n), []).append(n)
    name_of = {}
    shorts = []
    used = set(PIN_ORDER)
    for root, ms in members.items():
        ports = sorted((m for m in ms if m in nl.dirs), key=nl.ports.index)
        sup = ["VSS" if m == "'0" else "VDD" for m in ms if m in const.values()]
        if len(set(sup)) > 1:
            raise Fail(f"verilog: nets {ms} tie 1 to 0")
        anchors = ports + sup
        if anchors:
            for extra in anchors[1:]:
                shorts.append((anchors[0], extra))
            name_of[root] = anchors[0]
        else:
            name_of[root] = None

    def node(net):
        if isinstance(net, int):
            return "VDD" if net else "VSS"
        if net in nl.dirs:
            root = nets.find(net)
            return name_of.get(root) or net
        root = nets.find(net)
        if name_of.get(root):
            return name_of[root]
        return internal(root)

    internal_names = {}

    def internal(root):
        if root not in internal_names:
            base = spice_name(root)
            cand = base
            k = 1
            while cand.upper() in {u.upper() for u in used}:
                cand = f"{base}_{k}"
                k += 1
            used.add(cand)
            internal_names[root] = cand
        return internal_names[root]

    xlines = []
    used_cells = []
    touched = set()
    open_k = 0
    inst_names = set()
    for cell, inst, conns in nl.insts:
        if not cell.startswith(CELL_PREFIX) or cell not in cells:
            raise Fail(f"cell {cell} ({inst}) is not in the kit file {kit_path}")
        pins, _ = cells[cell]
        given = {}
        for pin, net in conns:
            if pin in given:
                raise Fail(f"{cell} {inst}: pin {pin} connected twice")
            if pin not in pins:
                raise Fail(f"{cell} {inst}: pin {pin} is not a pin of the kit subcircuit "
                           f"({' '.join(pins)})")
            if pin in SUPPLY_MAP:
                raise Fail(f"{cell} {inst}: supply pin {pin} connected in the netlist")
            given[pin] = net
        row = []
        for pin in pins:
            if pin in SUPPLY_MAP:
                row.append(SUPPLY_MAP[pin])
            elif pin not in given:
                raise Fail(f"{cell} {inst}: kit pin {pin} has no connection in the netlist")
            elif given[pin] is None:
                # An open pin is harmless only on an output; the kit file does not say which
                # pins are outputs, so accept it only where a cell drives (X, Y, Q, ...).
                if pin not in ("X", "Y", "Q", "Q_N", "HI", "LO", "COUT", "SUM", "Z"):
                    raise Fail(f"{cell} {inst}: input pin {pin} left open")
                open_k += 1
                row.append(f"open_{open_k}")
            else:
                n = node(given[pin])
                row.append(n)
                if not isinstance(given[pin], int):
                    touched.add(nets.find(given[pin]))
        iname = "X" + spice_name(inst)
        base = iname
        k = 1
        while iname.upper() in inst_names:
            iname = f"{base}_{k}"
            k += 1
        inst_names.add(iname.upper())
        xlines.append(f"{iname} {' '.join(row)} {cell}")
        if cell not in used_cells:
            used_cells.append(cell)

    for p in nl.ports:
        if nets.find(p) not in touched and not any(p in s for s in shorts):
            raise Fail(f"port {p} reaches no cell pin")

    seen = set()
    lib_order = []
    for c in used_cells:
        lib_order += cell_deps(c, cells, seen)

    out = []
    out.append(f"* {TOP}: control logic of lewlock-divider, kit cells at transistor level.")
    out.append("* Generated by rtl/cells2spice.py; do not edit. From:")
    out.append(f"*   gate-level netlist {vpath} (Yosys, rtl/synth.ys)")
    out.append(f"*   cell subcircuits   {kit_path}")
    out.append("* Cell pins VPWR, VPB -> VDD; VGND, VNB -> VSS. Devices are the kit model .lib's")
    out.append("* sky130_fd_pr__* subcircuits, W/L in um: the deck's .lib call (combined")
    out.append("* sky130.lib.spice) sets .option scale=1.0u, nothing else is needed.")
    out.append("")
    out.append(f".subckt {TOP} {' '.join(PIN_ORDER)}")
    for a, b in shorts:
        out.append(f"Vshort_{a}_{b} {a} {b} 0")
    out.extend(xlines)
    out.append(f".ends {TOP}")
    out.append("")
    out.append(f"* ---- kit cells used ({len(lib_order)}), copied from the kit file ----")
    for c in lib_order:
        pins, body = cells[c]
        out.append("")
        out.append(f".subckt {c} {' '.join(pins)}")
        out.extend(body)
        out.append(".ends")
    out.append("")
    return "\n".join(out), len(xlines), lib_order


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlist")
    ap.add_argument("out")
    ap.add_argument("--kit", default=None,
                    help="cell SPICE file (default $PDK_ROOT/" + KIT_REL + ")")
    a = ap.parse_args()
    try:
        kit = a.kit
        if kit is None:
            root = os.environ.get("PDK_ROOT")
            if not root:
                raise Fail("PDK_ROOT is not set and --kit not given")
            kit = os.path.join(root, KIT_REL)
        if not os.path.isfile(kit):
            raise Fail(f"kit cell file {kit} not found")
        cells = read_kit(kit)
        with open(a.netlist) as f:
            nl = parse_verilog(f.read(), TOP)
        text, ninst, lib = convert(nl, cells, kit, a.netlist)
        with open(a.out + ".tmp", "w") as f:
            f.write(text)
        os.replace(a.out + ".tmp", a.out)
    except (Fail, OSError, ValueError) as e:
        sys.stderr.write(f"cells2spice: error: {e}\n")
        return 1
    print(f"cells2spice: {a.out}: {ninst} instances, {len(lib)} kit cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())

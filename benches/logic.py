#!/usr/bin/env python3
"""logic: self-checking Icarus bench of the control logic in front of the divider's model.

A command bench with no corner (an RTL and gate-level simulation; the kit cells' timing comes
from their Liberty at the slow and fast corners, below). From the project's root:

  1. `make ctrl`: the routed gate-level netlist of the stock flow (flow/run.sh; its 6_final.v,
     copied to build/ctrl/lewlock_ctrl.v, the same cells as the whole circuit's SPICE subcircuit)
     is brought up to date with rtl/lewlock_ctrl.sv.
  2. A copy of that netlist with plain instance and net names (it holds escaped names such as
     \\g_dly[0].u_dly, which Icarus's SDF reader cannot find), read by OpenSTA and Icarus alike.
  3. OpenSTA (`sta`) writes an SDF of the netlist from the kit's Liberty at two corners, the
     ones nearest the specification's supply and temperature corners:
         slow  sky130_fd_sc_hd__ss_n40C_1v76  (specification 1.71 V, -40 C; the next kit
               Liberty, ss_n40C_1v60, is 0.11 V away against 0.05 V)
         fast  sky130_fd_sc_hd__ff_100C_1v95  (specification 1.89 V, 85 C; ff_n40C_1v95 is
               125 C away)
     with the loads of benches/design/ctrl_tran.sp and flow/constraint.sdc (BOOST 100 fF, the
     switch gates it drives in the tail and the injection bias; 10 fF on every other output)
     and 50 ps input edges, without the routed wires (a 50 um block; the flow's slack report
     reads their SPEF). The
     cell delays are then scaled by the flow's 5 % derate the way that narrows the BOOST window:
     x 1.05 at slow (a wider pulse, against 6 ns), x 0.95 at fast (a narrower one, against 2 ns).
     OpenSTA's zero INTERCONNECT entries (no wires before layout) are left out; a non-zero one
     stops the bench.
  4. The kit's cell Verilog (timing models with specify blocks, libs.ref/sky130_fd_sc_hd/verilog)
     preprocessed by Icarus, and only the modules the design uses kept (the whole file holds an
     unused cell, lpflow_bleeder_1, whose timing model Icarus rejects).
  5. benches/logic/tb_logic.sv, with model/lewlock_ilfd.sv (parameters model/lewlock_params.svh
     and model/lewlock_tables.svh),
     compiled by iverilog -g2012 -gspecify and run by vvp three times:
         rtl   rtl/lewlock_ctrl.sv itself, kit cells at zero delay (BOOST widths not judged)
         slow  the netlist with the slow SDF
         fast  the netlist with the fast SDF
     The reset test is the first section of each run (tb_logic.sv says what each checks).

Prints "name = number": failures (failed checks of the three runs), reset_unknowns (outputs of
the logic or the model that were unknown while EN was low with the code unknown or floating),
checks (checks made), boost_min_ns_slow, boost_max_ns_slow, boost_min_ns_fast,
boost_max_ns_fast (BOOST widths of the full wakes), kept_code and f0_cK_ghz (the model's code
for 4.88 GHz and its free-running frequencies, from the rtl run), model_errors ($error lines
of the model, reported, not counted: the checks judge the model's outputs).
Exits non-zero, with no figure printed, when a tool or file is missing, a compile or run fails
or times out, an SDF entry is not annotated, or a run's summary line is missing.

Standalone: `python3 benches/logic.py` (work files in build/logic); under signoff in
$SIGNOFF_DIR.
"""

import os
import re
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)

TB = os.path.join(HERE, "logic", "tb_logic.sv")
RTL = os.path.join(ROOT, "rtl", "lewlock_ctrl.sv")
NETLIST = os.path.join(ROOT, "build", "ctrl", "lewlock_ctrl.v")
MODEL = os.path.join(ROOT, "model", "lewlock_ilfd.sv")
MODEL_DIR = os.path.join(ROOT, "model")
KIT_VERILOG = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
KIT_LIB = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {
    # name: (Liberty, delay scale: the 5 % derate on the side that narrows the BOOST window)
    "slow": ("sky130_fd_sc_hd__ss_n40C_1v76.lib", 1.05),
    "fast": ("sky130_fd_sc_hd__ff_100C_1v95.lib", 0.95),
}
LOAD_BOOST_PF = 0.100
LOAD_OTHER_PF = 0.010
INPUT_SLEW_NS = 0.050
OUTPUTS = ["ENA", "ENB", "SW0", "SW1", "SW2", "SWB0", "SWB1", "SWB2"]
RUN_TIMEOUT_S = 600
MIN_CHECKS = 100          # a run that made fewer checks did not run its sections


class BenchError(Exception):
    """Anything that stops the bench; printed, exit status 1, no figure."""


# ------------------------------------------------------------------ netlist and kit text --

def plain_names(text):
    """Replace every escaped Verilog identifier (\\name followed by white space) with a plain one:
    characters other than letters, digits and '_' become '_' (\\g_dly[0].u_dly -> g_dly_0__u_dly).
    Fails if two names collide or a new name already exists in the text."""
    found = {}
    for m in re.finditer(r"\\(\S+)\s", text):
        esc = m.group(1)
        plain = re.sub(r"[^A-Za-z0-9_]", "_", esc)
        if not re.match(r"[A-Za-z_]", plain):
            plain = "n_" + plain
        found[esc] = plain
    plains = list(found.values())
    if len(set(plains)) != len(plains):
        raise BenchError("plain names collide: %s" % sorted(plains))
    for esc, plain in found.items():
        if re.search(r"(?<![\\\w])%s(?!\w)" % re.escape(plain), text):
            raise BenchError("plain name %s of \\%s already in the netlist" % (plain, esc))
    return re.sub(r"\\(\S+)(\s)", lambda m: found[m.group(1)] + m.group(2), text)


def verilog_modules(text):
    """{name: text} of every module and primitive in preprocessed Verilog text."""
    mods = {}
    for m in re.finditer(r"^[ \t]*(module|primitive)\s+([A-Za-z_][\w$]*)\b.*?^[ \t]*end\1\b",
                         text, re.S | re.M):
        name = m.group(2)
        if name in mods:
            raise BenchError("module %s defined twice in the kit text" % name)
        mods[name] = m.group(0)
    return mods


def kit_subset(mods, needed):
    """The modules in `needed` and every module or primitive they use, dependencies first, as
    one Verilog text with the kit's timescale and celldefine around each module."""
    order, seen = [], set()

    def add(name):
        if name in seen:
            return
        if name not in mods:
            raise BenchError("cell %s has no Verilog model in the kit" % name)
        seen.add(name)
        for word in set(re.findall(r"[A-Za-z_][\w$]*", mods[name])):
            if word != name and word in mods:
                add(word)
        order.append(name)

    for n in sorted(needed):
        add(n)
    out = ["// Kit cell models used by the design, copied from the kit's Verilog (preprocessed,",
           "// no defines: timing models with specify blocks) by benches/logic.py.",
           "`timescale 1ns / 1ps"]
    for n in order:
        out += ["`celldefine", mods[n], "`endcelldefine"]
    return "\n".join(out) + "\n", order


def cells_used(text):
    return sorted(set(re.findall(r"\b(sky130_fd_sc_hd__\w+)\s+\S+\s*\(", text)))


# ------------------------------------------------------------------ SDF ------------------

def _sdf_tokens(text):
    return re.findall(r'\(|\)|"[^"]*"|[^\s()]+', text)


def _sdf_tree(tokens):
    stack = [[]]
    for t in tokens:
        if t == "(":
            stack.append([])
        elif t == ")":
            if len(stack) < 2:
                raise BenchError("SDF: unbalanced ')'")
            node = stack.pop()
            stack[-1].append(node)
        else:
            stack[-1].append(t)
    if len(stack) != 1 or len(stack[0]) != 1:
        raise BenchError("SDF: unbalanced parentheses")
    return stack[0][0]


def _triple(value, scale):
    """'a:b:c' or 'a::c' (or a single number) scaled; an empty typ becomes the mean of min
    and max (OpenSTA leaves it empty; Icarus reads typ)."""
    parts = value.split(":")
    if len(parts) == 1:
        parts = [parts[0]] * 3
    if len(parts) != 3:
        raise BenchError("SDF: value '%s' is not a triple" % value)
    lo, ty, hi = parts
    if lo == "" or hi == "":
        raise BenchError("SDF: value '%s' lacks min or max" % value)
    lo, hi = float(lo), float(hi)
    ty = (lo + hi) / 2 if ty == "" else float(ty)
    return "%.5f:%.5f:%.5f" % (lo * scale, ty * scale, hi * scale)


def sdf_for_icarus(text, scale):
    """OpenSTA's SDF rewritten for Icarus: delay triples complete and multiplied by `scale`,
    zero INTERCONNECT entries dropped (a non-zero one is an error: Icarus does not annotate
    them), cells left without delays dropped. Returns (text, number of IOPATH entries)."""
    tree = _sdf_tree(_sdf_tokens(text))
    if not tree or tree[0] != "DELAYFILE":
        raise BenchError("SDF: not a DELAYFILE")
    count = [0]

    def walk(node, in_path):
        out = []
        for child in node:
            if isinstance(child, list):
                if child and child[0] == "INTERCONNECT":
                    for v in child[3:]:
                        if not isinstance(v, list) or any(
                                abs(float(x)) > 0 for x in ":".join(v).split(":") if x):
                            raise BenchError("SDF: non-zero interconnect delay %s" % child)
                    continue
                if child and child[0] == "IOPATH":
                    count[0] += 1
                    w = child[:3] + [[_triple(":".join(v), scale)] if isinstance(v, list) and v
                                     else v for v in child[3:]]
                    out.append(w)
                    continue
                w = walk(child, in_path)
                if w and w[0] in ("ABSOLUTE", "INCREMENT", "DELAY") and len(w) == 1:
                    continue
                if w and w[0] == "CELL" and not any(isinstance(x, list) and x and x[0] == "DELAY"
                                                    for x in w):
                    continue
                out.append(w)
            elif "::" in child and not child.startswith('"'):
                lo, hi = child.split("::")
                out.append("%s:%s:%s" % (lo, lo, hi))
            else:
                out.append(child)
        return out

    tree = walk(tree, False)

    def ser(node, ind):
        atoms = [x for x in node if not isinstance(x, list)]
        subs = [x for x in node if isinstance(x, list)]
        if not subs:
            return " " * ind + "(" + " ".join(atoms) + ")"
        if node[0] == "IOPATH":
            return " " * ind + "(" + " ".join(atoms) + " " + " ".join(
                "(" + " ".join(s) + ")" for s in subs) + ")"
        return (" " * ind + "(" + " ".join(atoms) + "\n" +
                "\n".join(ser(s, ind + 1) for s in subs) + "\n" + " " * ind + ")")

    return ser(tree, 0) + "\n", count[0]


def count_arcs(text, mods):
    """Number of input-output pin pairs with a specify path, summed over the netlist's cell
    instances: the IOPATH entries the SDF must hold."""
    n = 0
    for cell in re.findall(r"\b(sky130_fd_sc_hd__\w+)\s+\S+\s*\(", text):
        spec = re.search(r"specify(.*?)endspecify", mods[cell], re.S)
        if spec:
            # conditional paths (if (...) (A => Y)) of one pin pair are one SDF IOPATH
            n += len(set(re.findall(r"\(\s*(\w+)\s*[+-]?=>\s*(\w+)\s*\)", spec.group(1))))
    return n


# ------------------------------------------------------------------ output of a run ------

SUMMARY = re.compile(r"^tb_logic: (.*)$", re.M)


def parse_tb(text):
    """Figures of one vvp run of tb_logic. Raises BenchError when the run did not finish
    cleanly: no summary line (or more than one), an SDF error or warning of Icarus, a
    vvp error, or a summary field that does not read as a number."""
    for pat, what in ((r"SDF (ERROR|WARNING)", "SDF annotation"),
                      (r"^VVP error|^vvp: |Unable to open|segmentation", "vvp"),
                      (r"^internal error", "vvp")):
        m = re.search(pat, text, re.M | re.I)
        if m:
            line = text[text.rfind("\n", 0, m.start()) + 1:text.find("\n", m.start())]
            raise BenchError("%s failed: %s" % (what, line.strip()))
    sums = SUMMARY.findall(text)
    if len(sums) != 1:
        raise BenchError("%d summary lines (want one): the run did not finish" % len(sums))
    fig = {}
    for item in sums[0].split():
        if "=" not in item:
            raise BenchError("summary: cannot read '%s'" % item)
        k, v = item.split("=", 1)
        if k == "label":
            fig[k] = v
            continue
        try:
            fig[k] = float(v)
        except ValueError:
            raise BenchError("summary: %s = '%s' is not a number" % (k, v))
    for k in ("checks", "failures", "reset_unknowns", "boost_min_ns", "boost_max_ns",
              "kept_code", "f0_c0_ghz", "f0_c1_ghz", "f0_c2_ghz", "f0_c3_ghz"):
        if k not in fig:
            raise BenchError("summary: no %s" % k)
    fails = len(re.findall(r"^FAIL ", text, re.M))
    if fails > fig["failures"]:
        raise BenchError("summary says %d failures but %d FAIL lines" % (fig["failures"], fails))
    fig["model_errors"] = len(re.findall(r"^ERROR: ", text, re.M))
    return fig


# ------------------------------------------------------------------ running --------------

def tool(name):
    path = shutil.which(name)
    if not path:
        raise BenchError("missing tool: %s" % name)
    return path


def run(cmd, cwd, log, timeout=RUN_TIMEOUT_S):
    try:
        p = subprocess.run(cmd, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                           text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError("%s timed out after %d s" % (cmd[0], timeout))
    with open(log, "w") as f:
        f.write(p.stdout)
    if p.returncode != 0:
        tail = "\n".join(p.stdout.strip().splitlines()[-15:])
        raise BenchError("%s exited %d (log %s):\n%s" % (" ".join(cmd[:2]), p.returncode, log,
                                                         tail))
    return p.stdout


def sta_script(lib, netlist, sdf):
    return "\n".join([
        "# written by benches/logic.py: SDF of the control logic from one kit Liberty",
        "read_liberty %s" % lib,
        "read_verilog %s" % netlist,
        "link_design lewlock_ctrl",
        "set_load %.3f [get_ports BOOST]" % LOAD_BOOST_PF,
        "set_load %.3f [get_ports {%s}]" % (LOAD_OTHER_PF, " ".join(OUTPUTS)),
        "set_input_transition %.3f [all_inputs]" % INPUT_SLEW_NS,
        "write_sdf -include_typ -no_timestamp -digits 4 %s" % sdf,
        "exit", ""])


def main():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or not os.path.isdir(os.path.join(pdk, "sky130A")):
        raise BenchError("PDK_ROOT does not hold sky130A")
    iverilog, vvp, sta = tool("iverilog"), tool("vvp"), tool("sta")
    tool("make")
    work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    os.makedirs(work, exist_ok=True)

    run(["make", "--no-print-directory", "-s", "ctrl"], ROOT, os.path.join(work, "make.log"))
    for f in (TB, RTL, NETLIST, MODEL, os.path.join(MODEL_DIR, "lewlock_params.svh"),
              os.path.join(MODEL_DIR, "lewlock_tables.svh")):
        if not os.path.isfile(f):
            raise BenchError("missing file %s" % os.path.relpath(f, ROOT))

    net = plain_names(open(NETLIST).read())
    net_path = os.path.join(work, "lewlock_ctrl_plain.v")
    with open(net_path, "w") as f:
        f.write(net)

    kdir = os.path.join(pdk, KIT_VERILOG)
    pp = os.path.join(work, "kit_pp.v")
    run([iverilog, "-E", "-o", pp, os.path.join(kdir, "primitives.v"),
         os.path.join(kdir, "sky130_fd_sc_hd.v")], work, os.path.join(work, "kit_pp.log"))
    mods = verilog_modules(open(pp).read())
    needed = set(cells_used(net)) | set(cells_used(open(RTL).read()))
    kit_text, kit_order = kit_subset(mods, needed)
    kit_path = os.path.join(work, "kit_cells.v")
    with open(kit_path, "w") as f:
        f.write(kit_text)
    arcs = count_arcs(net, mods)

    sdfs = {}
    for name, (lib, scale) in CORNERS.items():
        libp = os.path.join(pdk, KIT_LIB, lib)
        if not os.path.isfile(libp):
            raise BenchError("missing Liberty %s" % libp)
        raw = os.path.join(work, "ctrl_%s_sta.sdf" % name)
        tcl = os.path.join(work, "sdf_%s.tcl" % name)
        with open(tcl, "w") as f:
            f.write(sta_script(libp, net_path, raw))
        out = run([sta, "-no_init", "-no_splash", "-exit", tcl], work,
                  os.path.join(work, "sta_%s.log" % name))
        if re.search(r"^(Error|Warning)", out, re.M):
            raise BenchError("OpenSTA (%s): %s" % (name, re.search(r"^(Error|Warning).*$", out,
                                                                    re.M).group(0)))
        text, n = sdf_for_icarus(open(raw).read(), scale)
        if n != arcs:
            raise BenchError("SDF (%s) holds %d cell arcs, the netlist's models %d" % (name, n, arcs))
        sdfs[name] = os.path.join(work, "ctrl_%s.sdf" % name)
        with open(sdfs[name], "w") as f:
            f.write(text)

    common = [iverilog, "-g2012", "-gspecify", "-Ttyp", "-I", MODEL_DIR, "-s", "tb_logic"]
    builds = {"rtl": [RTL], "gl": [net_path]}
    vvps = {}
    for b, dut in builds.items():
        vvps[b] = os.path.join(work, "tb_%s.vvp" % b)
        run(common + ["-o", vvps[b], TB] + dut + [kit_path, MODEL], work,
            os.path.join(work, "iverilog_%s.log" % b))

    figs = {}
    for label, b, extra in (("rtl", "rtl", []),
                            ("slow", "gl", ["+sdf=" + sdfs["slow"], "+timed"]),
                            ("fast", "gl", ["+sdf=" + sdfs["fast"], "+timed"])):
        out = run([vvp, "-n", vvps[b], "+label=" + label] + extra, work,
                  os.path.join(work, "vvp_%s.log" % label))
        fig = parse_tb(out)
        if fig["label"] != label:
            raise BenchError("run %s printed the summary of %s" % (label, fig["label"]))
        if fig["checks"] < MIN_CHECKS:
            raise BenchError("run %s made %d checks (fewer than %d)" % (label, fig["checks"],
                                                                     MIN_CHECKS))
        for line in out.splitlines():
            if line.startswith(("FAIL ", "UNKNOWN ")):
                print(line)
        figs[label] = fig

    print("kit cells: %s" % " ".join(c.replace("sky130_fd_sc_hd__", "") for c in kit_order))
    print("failures = %d" % sum(f["failures"] for f in figs.values()))
    print("reset_unknowns = %d" % sum(f["reset_unknowns"] for f in figs.values()))
    print("checks = %d" % sum(f["checks"] for f in figs.values()))
    for c in ("slow", "fast"):
        print("boost_min_ns_%s = %.4f" % (c, figs[c]["boost_min_ns"]))
        print("boost_max_ns_%s = %.4f" % (c, figs[c]["boost_max_ns"]))
    print("kept_code = %d" % figs["rtl"]["kept_code"])
    for k in range(4):
        print("f0_c%d_ghz = %.5f" % (k, figs["rtl"]["f0_c%d_ghz" % k]))
    print("model_errors = %d" % sum(f["model_errors"] for f in figs.values()))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as e:
        print("logic: error: %s" % e, file=sys.stderr)
        sys.exit(1)

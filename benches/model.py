#!/usr/bin/env python3
"""model: parameters of the timed model (model/lewlock_ilfd.sv) from block runs of the circuit,
and the model's locking range at -10 dBm against the transistors' (the model-agreement row and
the two edge rows; DR10, R21, R22 in the review table).

A command bench, like benches/lock.py, whose circuit, decks and IREF mirror it imports: under
signoff the decks include $SIGNOFF_HEADER and $SIGNOFF_NETLIST (the extracted core and the
buffer) and work in $SIGNOFF_DIR; standalone they use build/models_<corner>.spice
(LEWLOCK_CORNER, default tt) and build/extracted/core.spice (LEWLOCK_SCHEMATIC=1: the core's
schematic), in build/model_<corner>/. `make model-params` runs it standalone at tt and copies
the two parameter files it wrote to model/ (--out DIR).

Runs (at most MODEL_JOBS ngspice runs at once, default and ceiling 4), in this order:
  1. the code: lock.pick_f0, four 10 ns free-running runs of the transistors from full
     amplitude; the code whose 2 f0 lies nearest 4.88 GHz is the one the block runs
     characterise (at tt on the extracted core: code 1, as the lock bench keeps). The four f0
     are printed beside the model's own.
  2. the block runs (benches/modelblocks.py, whose docstring fixes their points): an AC run of
     the tank of each code (Y_T, C_s against frequency), the core alone driven by a sine
     across TP-TN at 8 amplitudes (Y_N), and with the injection at -13, -10 and -7 dBm in 4
     phases at 7 amplitudes (Dy0, y1): 4 + 92 runs. The free-running state of each code comes
     from the same tables (modelfit.free_running), and so does the linearised half-width
     H = g1 / (4 w C_s) at -10 dBm (printed as h_pct).
  3. the bias delay and the seed: one EN-rise run of the transistors (lock.wake_run: EN at
     1 ns, injection present at 2 f0 of the code, -10 dBm, seeded noise, 40 ns), whose tank
     envelope gives T_BIAS and the seed amplitude (modelfit.wake_fit; its growth constant is
     not used: the model's growth is its own equations'), and whose output swing gives AMP_VPP.
  4. the parameter files lewlock_params.svh and lewlock_tables.svh, written in the run folder
     before any edge is bisected; Icarus compiles the model and model/tb_width.sv with that
     folder first on the include path and finds the model's own locking range at -10 dBm by
     running it (bisection in the model).
  5. the transistors' locking edges at -10 dBm, bisected to 0.15 % of the frequency, both edges
     at once, several trial frequencies a round (modelfit.EdgeSearch), starting from the
     model's own edges. A trial (benches/edgetrial.py) is a 30 ns run from full amplitude,
     judged locked when lockfit locks on the output over its last 32 output cycles and the
     tank's envelope is steady there and at least half the centre's (one run at 2 f0 of the
     code gives the centre's amplitude). These edges are never parameters of the model.
Prints "name = number": f0_c0_ghz..f0_c3_ghz (transistors), code, model_f0_c0_ghz..
model_f0_c3_ghz, a_free_v, g1_ms (at -10 dBm, the free-running amplitude), c_s_ff, h_pct,
t_bias_ns, a_seed_mv, amp_vpp, block_drift_pct, block_resid_pct, model_f_low_ghz,
model_f_high_ghz, width_model_mhz, a_centre_v, f_low_ghz, f_high_ghz, width_tr_mhz,
width_error_pct = 100 |W_model - W_tr| / W_tr, edge_low_error_pct and edge_high_error_pct =
100 |f_model - f_tr| / (W_tr / 2) per edge, ngspice_runs, wall_min.
Exits non-zero when a simulation or Icarus fails or a figure cannot be made (no code that
oscillates, no free-running state in the tables, no centre lock, no bracket): no fallback value
is printed in its place.
"""

import argparse
import datetime
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import edgetrial    # noqa: E402
import lock         # noqa: E402
import lockfit      # noqa: E402
import modelblocks  # noqa: E402
import modelfit     # noqa: E402

A10_V = modelblocks.A10_V            # -10 dBm from 100 Ohm: peak open-circuit differential (V)
T_TRIAL = 30e-9                      # edge trial length
REL_TOL = 0.0015                     # edge bracket, fraction of the frequency
STEP0 = 0.01                         # first edge trials at the model's edges -+ 1 %
JOBS = max(1, min(4, int(os.environ.get("MODEL_JOBS", "4"))))
NA_GRID = 8                          # the model's amplitude grid: 0, 0.1, ... 0.7 V
DA_GRID = 0.1

_count = [0]
_count_lock = threading.Lock()
_lock_run = lock.run


def _counted_run(e, name, deck):
    """lock.run, counted: every ngspice run of this bench goes through it (lock's, edgetrial's
    and modelblocks' functions call lock.run, which is this one while the bench runs)."""
    with _count_lock:
        _count[0] += 1
    return _lock_run(e, name, deck)


lock.run = _counted_run


class BenchError(Exception):
    """A figure that cannot be made: the bench stops and prints no stand-in for it."""


def bisect_edges(e, ex, code, pred_lo, pred_hi, a_ref):
    """Both edges of the transistors' range at -10 dBm, JOBS trials a round."""
    searches = [modelfit.EdgeSearch("lo", pred_lo, STEP0, REL_TOL),
                modelfit.EdgeSearch("hi", pred_hi, STEP0, REL_TOL)]
    rnd = 0
    while True:
        active = [s for s in searches if not s.done()]
        if not active:
            break
        rnd += 1
        jobs = []
        for s, k in zip(active, modelfit.share(JOBS, active)):
            if k == 0:
                continue
            try:
                pts = s.points(k)
            except RuntimeError as err:         # no bracket after max_rounds: no edges
                raise BenchError(str(err))
            for j, f in enumerate(pts):
                jobs.append((s, f, ex.submit(edgetrial.trial, e, code, f,
                                             "r%d_%s%d" % (rnd, s.side, j), T_TRIAL, a_ref)))
        res = {}
        for s, f, fu in jobs:
            res.setdefault(s, {})[f] = fu.result()["locked"]
        for s, r in res.items():
            s.update(r)
            f_in, f_out = s.bracket()
            print("round %d, %s edge: locked at %s, not locked at %s" % (
                rnd, s.side, "%.4f GHz" % (f_in * 1e-9) if f_in else "-",
                "%.4f GHz" % (f_out * 1e-9) if f_out else "-"), flush=True)
    return searches[0], searches[1], rnd


def grid_tables(tab):
    """The block tables on the model's amplitude grid 0, DA_GRID, ...: the rest drive (20 mV)
    stands at a = 0, where Y_N = 0 by its definition; Dy0 and y1, measured from 0.1 V up, are
    held flat below it."""
    a = list(tab["a"])
    if len(a) != NA_GRID or any(abs(a[k] - DA_GRID * k) > 1e-9 for k in range(1, NA_GRID)):
        raise BenchError("block amplitudes %s are not the model's grid" % a)
    y_n = list(tab["y_n"])
    dy0 = [[row[1]] + list(row[1:]) for row in tab["dy0"]]
    y1 = [[row[1]] + list(row[1:]) for row in tab["y1"]]
    return [DA_GRID * k for k in range(NA_GRID)], y_n, dy0, y1


def tables_text(head, acs, y_n, dy0, y1):
    """lewlock_tables.svh: assignments to the model's tables (inside its initial block)."""
    out = list(head)

    def put(name, vals):
        for k, v in enumerate(vals):
            out.append("  %s[%d] = %.6e;" % (name, k, v))

    f = acs[0][0]
    for name, part in (("gt_tab", lambda y: y.real), ("bt_tab", lambda y: y.imag)):
        put(name, np.concatenate([part(acs[c][1]) for c in range(4)]))
    put("cs_tab", np.concatenate([acs[c][2] for c in range(4)]))
    put("gn_tab", [y.real for y in y_n])
    put("bn_tab", [y.imag for y in y_n])
    put("d0g_tab", [y.real for row in dy0 for y in row])
    put("d0b_tab", [y.imag for row in dy0 for y in row])
    put("y1g_tab", [y.real for row in y1 for y in row])
    put("y1b_tab", [y.imag for row in y1 for y in row])
    if not all(np.allclose(acs[c][0], f) for c in range(4)):
        raise BenchError("the codes' AC tables are not on one frequency grid")
    return "\n".join(out) + "\n"


def params_text(head, p):
    """lewlock_params.svh: the model's scalar parameters (localparams)."""
    rows = [
        ("NF_T", p["nf"], "tank table: frequencies per code", "int"),
        ("F_T0_HZ", p["f_t0"], "its first frequency (Hz, output)", "real"),
        ("DF_T_HZ", p["df_t"], "its step (Hz)", "real"),
        ("NA", NA_GRID, "amplitude grid: points", "int"),
        ("DA_V", DA_GRID, "its step (V peak differential, from 0)", "real"),
        ("NL", 3, "injection levels", "int"),
        ("A_INJ_0_V", p["a_inj"][0], "-13 dBm (V peak open-circuit differential)", "real"),
        ("A_INJ_1_V", p["a_inj"][1], "-10 dBm", "real"),
        ("A_INJ_2_V", p["a_inj"][2], "-7 dBm", "real"),
        ("CODE_BLK", p["code"], "the code of the core and injection block runs", "int"),
        ("F0_C0_HZ", p["f0"][0], "free-running output frequency of the tables, code 0 (Hz)",
         "real"),
        ("F0_C1_HZ", p["f0"][1], "code 1", "real"),
        ("F0_C2_HZ", p["f0"][2], "code 2", "real"),
        ("F0_C3_HZ", p["f0"][3], "code 3", "real"),
        ("A_FREE", p["a_free"], "free-running tank amplitude of CODE_BLK (V peak differential)",
         "real"),
        ("H_LIN_10", p["h10"], "linearised half-width g1 / (4 w C_s) at -10 dBm (fraction)",
         "real"),
        ("T_BIAS", p["t_bias"], "bias delay from ENA rising to the growth (s)", "real"),
        ("A_SEED", p["a_seed"], "tank amplitude at ENA rising, the seed (V peak differential)",
         "real"),
        ("AMP_VPP", p["amp_vpp"], "output swing at A_FREE and above (V peak-to-peak diff.)",
         "real"),
    ]
    out = list(head)
    for name, val, what, kind in rows:
        if kind == "int":
            out.append("localparam int  %-9s = %d;  // %s" % (name, val, what))
        else:
            out.append("localparam real %-9s = %.6e;  // %s" % (name, val, what))
    return "\n".join(out) + "\n"


def icarus_width(rundir, code):
    """Compile the model with the run folder's parameter files first on the include path, and
    find its own locking range at -10 dBm. Returns the tb's figures; raises on any failure."""
    vvp = os.path.join(rundir, "tb_width.vvp")
    cmd = ["iverilog", "-g2012", "-I", rundir, "-I", os.path.join(ROOT, "model"), "-o", vvp,
           os.path.join(ROOT, "model", "lewlock_ilfd.sv"), os.path.join(ROOT, "model", "tb_width.sv")]
    p = subprocess.run(cmd, cwd=rundir, capture_output=True, text=True)
    if p.returncode != 0 or p.stderr.strip():
        raise RuntimeError("iverilog failed (exit %d): %s" % (p.returncode, (p.stdout + p.stderr)[-2000:]))
    p = subprocess.run(["vvp", "-n", vvp, "+code=%d" % code, "+a_inj_v=%.6f" % A10_V],
                       cwd=rundir, capture_output=True, text=True, timeout=900)
    with open(os.path.join(rundir, "tb_width.log"), "w") as fh:
        fh.write(p.stdout + p.stderr)
    if p.returncode != 0 or "ERROR" in p.stdout + p.stderr:
        raise RuntimeError("vvp tb_width failed (exit %d): %s" % (p.returncode, (p.stdout + p.stderr)[-2000:]))
    figs = {}
    for ln in p.stdout.splitlines():
        m = re.match(r"^(\w+) = (\S+)$", ln.strip())
        if m:
            figs[m.group(1)] = float(m.group(2))
    for k in ("model_f_low_ghz", "model_f_high_ghz", "width_model_mhz"):
        if k not in figs:
            raise RuntimeError("tb_width printed no %s" % k)
    return figs


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--out", help="copy the two parameter files written in the run folder to "
                                  "the folder OUT")
    args = ap.parse_args(argv)
    t_start = time.time()
    e = lock.env()
    corner = os.environ.get("SIGNOFF_CORNER") or os.environ.get("LEWLOCK_CORNER", "tt")
    if not os.environ.get("SIGNOFF_DIR"):
        e["rundir"] = os.path.join(ROOT, "build", "model_%s" % corner)
        os.makedirs(e["rundir"], exist_ok=True)
    if e["netlist"]:
        what = "under signoff (corner %s, its netlist: the core as extracted)" % corner
    elif os.environ.get("LEWLOCK_SCHEMATIC"):
        what = "standalone (corner %s, core schematic)" % corner
    else:
        what = "standalone (corner %s, core as extracted, build/extracted/core.spice)" % corner
    print("model: %s, at most %d ngspice runs at once" % (what, JOBS), flush=True)

    def emit(line):
        print(line, flush=True)

    try:
        with ThreadPoolExecutor(max_workers=JOBS) as ex:
            # 1. the code, from the transistors' free-running f0; the tank AC of each code
            picks = [ex.submit(lock.pick_f0, e, c) for c in range(4)]
            acs_f = [ex.submit(modelblocks.tank_ac, e, c) for c in range(4)]
            f0_tr = {}
            for c in range(4):
                f = picks[c].result()
                if f is None:
                    raise BenchError("code %d did not oscillate in the code pick" % c)
                f0_tr[c] = f
                emit("f0_c%d_ghz = %.5f" % (c, f * 1e-9))
            code = min(f0_tr, key=lambda c: abs(2 * f0_tr[c] - lock.F_MID))
            emit("code = %d" % code)
            noise = lock.tank_noise(e, code, f0_tr[code])
            # 3. (submitted first: it runs beside the block runs) bias delay, seed, swing
            fu_wake = ex.submit(lock.wake_run, e, code, 2 * f0_tr[code], A10_V / 2, noise,
                                "wake_c%d" % code)
            # 2. the block runs
            tab = modelblocks.run_blocks(e, ex, code, log=print)
            acs = []
            for c in range(4):
                f, y_t = acs_f[c].result()
                acs.append((f, y_t, modelblocks.c_s(f, y_t)))
            a_grid, y_n, dy0, y1 = grid_tables(tab)
            f0_m, a_free = {}, None
            for c in range(4):
                st = modelfit.free_running(acs[c][0], acs[c][1], a_grid, y_n)
                if st is None:
                    raise BenchError("code %d: no free-running state in the tables" % c)
                f0_m[c] = st[0]
                if c == code:
                    a_free = st[1]
                emit("model_f0_c%d_ghz = %.5f" % (c, st[0] * 1e-9))
            i10 = modelblocks.INJ_DBM.index(-10.0)
            y1_10 = y1[i10]
            g1 = 2 * abs(modelfit.interp_c(a_free, a_grid, y1_10))
            cs0 = float(np.interp(f0_m[code], acs[code][0], acs[code][2]))
            h10 = modelfit.h_linear(acs[code][0], acs[code][1], acs[code][2], a_grid, y1_10,
                                    f0_m[code], a_free)
            emit("a_free_v = %.4f" % a_free)
            emit("g1_ms = %.4f" % (g1 * 1e3))
            emit("c_s_ff = %.2f" % (cs0 * 1e15))
            emit("h_pct = %.3f" % (100 * h10))
            emit("block_drift_pct = %.3f" % (100 * tab["drift"]))
            emit("block_resid_pct = %.3f" % (100 * max(max(r) for r in tab["resid"])))
            # 3. the bias delay and the seed from the EN-rise run
            r_w, fig_w, _ = fu_wake.result()
            tt, vt = lockfit.load_wrdata(os.path.join(e["rundir"], "run_wake_c%d_tank.txt"
                                                      % code))
            w = modelfit.wake_fit(tt, vt, lock.T_EN)
            if not w or not r_w["locked"]:
                raise BenchError("the EN-rise run at 2 f0 %s" % (
                    "did not lock (%s)" % r_w["reason"] if not r_w["locked"]
                    else "shows no exponential rise"))
            p = dict(nf=len(acs[0][0]), f_t0=float(acs[0][0][0]),
                     df_t=float(acs[0][0][1] - acs[0][0][0]), a_inj=tab["a_inj"], code=code,
                     f0=[f0_m[c] for c in range(4)], a_free=a_free, h10=h10,
                     t_bias=w["t_bias"], a_seed=w["a_seed"],
                     amp_vpp=fig_w["swing_mvpp"] * 1e-3)
            emit("t_bias_ns = %.4f" % (p["t_bias"] * 1e9))
            emit("a_seed_mv = %.4f" % (p["a_seed"] * 1e3))
            emit("amp_vpp = %.4f" % p["amp_vpp"])
            # 4. the parameter files, then the model's own width in Icarus
            stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
            gen = ("// Generated by benches/model.py %s, %s; do not edit (make model-params "
                   "rewrites it)." % (what, stamp))
            ppath = os.path.join(e["rundir"], "lewlock_params.svh")
            tpath = os.path.join(e["rundir"], "lewlock_tables.svh")
            with open(ppath, "w") as fh:
                fh.write(params_text([gen, "// Scalar parameters of model/lewlock_ilfd.sv: the "
                                      "grids of its tables, the free-running state of the "
                                      "tables,", "// the bias delay, seed and output swing of "
                                      "one EN-rise run of code %d at 2 f0." % code], p))
            with open(tpath, "w") as fh:
                fh.write(tables_text([gen, "// Tables of model/lewlock_ilfd.sv (S, F), from "
                                      "the block runs of benches/modelblocks.py: Y_T and C_s "
                                      "of codes 0-3,", "// Y_N, Dy0 and y1 of code %d (f_ref "
                                      "%.4f GHz), inside the model's initial block."
                                      % (code, tab["f_ref"] * 1e-9)], acs, y_n, dy0, y1))
            icarus = ThreadPoolExecutor(max_workers=1)     # not one of the ngspice slots
            fu_icarus = icarus.submit(icarus_width, e["rundir"], code)
            fu_centre = ex.submit(edgetrial.centre_amplitude, e, code, 2 * f0_tr[code],
                                  T_TRIAL, "centre")
            mw = fu_icarus.result()
            icarus.shutdown()
            emit("model_f_low_ghz = %.5f" % mw["model_f_low_ghz"])
            emit("model_f_high_ghz = %.5f" % mw["model_f_high_ghz"])
            emit("width_model_mhz = %.3f" % mw["width_model_mhz"])
            # 5. the transistors' edges at -10 dBm, after the parameters are written
            a_ref = fu_centre.result()
            if a_ref is None:
                raise BenchError("the centre 2 f0 did not lock: no reference amplitude")
            emit("a_centre_v = %.4f" % a_ref)
            lo, hi, rounds = bisect_edges(e, ex, code, mw["model_f_low_ghz"] * 1e9,
                                          mw["model_f_high_ghz"] * 1e9, a_ref)
    except lock.SimError as err:
        print("model: simulation failed: %s" % err, file=sys.stderr)
        return 1
    except (BenchError, RuntimeError, subprocess.TimeoutExpired, OSError, ValueError) as err:
        print("model: %s" % err, file=sys.stderr)
        return 1
    f_lo, f_hi = lo.edge(), hi.edge()
    for s in (lo, hi):
        f_in, f_out = s.bracket()
        print("%s edge: last locked %.4f GHz, first not locked %.4f GHz" % (
            s.side, f_in * 1e-9, f_out * 1e-9))
    w_tr = (f_hi - f_lo) * 1e-6
    emit("f_low_ghz = %.5f" % (f_lo * 1e-9))
    emit("f_high_ghz = %.5f" % (f_hi * 1e-9))
    emit("width_tr_mhz = %.3f" % w_tr)
    emit("edge_rounds = %d" % rounds)
    emit("width_error_pct = %.3f" % (100 * abs(mw["width_model_mhz"] - w_tr) / w_tr))
    emit("edge_low_error_pct = %.3f" % (100 * abs(mw["model_f_low_ghz"] * 1e3 - f_lo * 1e-6)
                                        / (w_tr / 2)))
    emit("edge_high_error_pct = %.3f" % (100 * abs(mw["model_f_high_ghz"] * 1e3 - f_hi * 1e-6)
                                         / (w_tr / 2)))
    emit("ngspice_runs = %d" % _count[0])
    emit("wall_min = %.2f" % ((time.time() - t_start) / 60))
    if args.out:
        for path in (ppath, tpath):
            shutil.copyfile(path, os.path.join(args.out, os.path.basename(path)))
            print("model: wrote %s" % os.path.join(args.out, os.path.basename(path)))
    return 0


if __name__ == "__main__":
    sys.exit(main())

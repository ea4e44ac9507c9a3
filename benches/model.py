#!/usr/bin/env python3
"""model: parameters of the timed model (model/lewlock_ilfd.sv) from the transistors, and the
model's locking width at -10 dBm against the transistors' (the model-agreement row; DR10 in the
review table).

A command bench, like benches/lock.py, whose circuit, decks and IREF mirror it imports: under
signoff the decks include $SIGNOFF_HEADER and $SIGNOFF_NETLIST (the extracted core and the
buffer) and work in $SIGNOFF_DIR; standalone they use build/models_<corner>.spice
(LEWLOCK_CORNER, default tt) and build/extracted/core.spice (LEWLOCK_SCHEMATIC=1: the core's
schematic), in build/model_<corner>/. `make model-params` runs it standalone at tt and copies
the parameter file it wrote to model/lewlock_params.svh (--out).

Runs (at most MODEL_JOBS ngspice runs at once, default and ceiling 4):
  1. f0 per code: lock.pick_f0, four 10 ns free-running runs from full amplitude.
  2. the code: the one whose 2 f0 lies nearest 4.88 GHz (the lock bench keeps, of the two
     codes that bracket 4.88 GHz, the one with the larger margin; at tt on the extracted core
     both rules give code 1). Its tank noise (lock.tank_noise) seeds the EN-rise runs.
  3. H from locked-phase pairs at -13 and -7 dBm: EN-rise runs (lock.wake_run: EN at 1 ns,
     injection present, seeded noise, 40 ns) at f = 2 f0 / (1 -+ D), the tank's locked phase
     psi (mod 180) of each, H = D / sin((theta+ - theta-) / 2), theta = 2 psi (modelfit.py).
     D is most of H (D_13 = 7.0 %, D_7 = 11.3 %: 0.93 and 0.92 of the H they read at tt), so
     that the pair reads the phase law near the nearer (upper) edge, where a sine law read near
     the centre under-reads (doc/failures.md: this circuit's phase law is not Adler's sine; the
     pairs at 5.5 / 8.5 % read the width 21.9 % narrow, at 6.5 / 10.3 % 19.1 %, at 7.0 / 11.3 %
     17.4 %). A pair that does not lock gives no H: h_pct = 0 is printed.
     H(a) = H0 + H1 a is the line through the two points (a: peak open-circuit differential).
  4. wake-up constants from the same four EN-rise runs: the tank's envelope (modelfit.wake_fit)
     gives the bias delay T_BIAS, the growth time constant TAU, the seed and the final tank
     amplitude; the output's swing over the last 5 ns gives AMP_VPP; each the mean of the runs.
  5. the parameter file lewlock_params.svh, written in the run folder; Icarus compiles the model
     and model/tb_width.sv with that folder first on the include path and finds the model's
     own locking range at -10 dBm by running it (bisection in the model).
  6. the transistors' locking edges at -10 dBm, bisected to 0.15 % of the frequency, both edges
     at once, several trial frequencies a round (modelfit.EdgeSearch), starting from the line's
     prediction 2 f0 / (1 +- H(-10 dBm)). A trial is a 30 ns run from full amplitude (the code
     pick's 7 mA kick in the primary), EN = 1 from the DC point, injection from t = 0, judged
     by lockfit over its last 32 output cycles (after 17 ns; benches/design/edges.py runs the
     same trial for 100 ns). The 16 trials of a sign-off run at tt (2026-12-22, 40 ns each,
     4.23-5.49 GHz, edges within 0.15 %) gave the same verdicts cut at 25, 30, 35 and 40 ns; near
     the upper edge a run may lock later (5.4777 GHz did, between 40 and 60 ns of a 100 ns run), so
     the bisected upper edge can read up to about 0.1 % low. This width is never a parameter of
     the model.
Prints "name = number": f0_c0_ghz..f0_c3_ghz, code, h13_pct, h7_pct, h_pct (the line at
-10 dBm), h0_pct, h1_pct_per_v, t_bias_ns, tau_ns, a_seed_mv, a_tank_v, amp_vpp,
model_f_low_ghz, model_f_high_ghz, width_model_mhz, f_low_ghz, f_high_ghz, width_tr_mhz,
width_error_pct = 100 |W_model - W_tr| / W_tr, ngspice_runs, wall_min.
Exits non-zero only when a simulation or Icarus fails; a circuit that does not lock prints
h_pct = 0 and carries on.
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

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import lock      # noqa: E402
import lockfit   # noqa: E402
import modelfit  # noqa: E402

A10_V = 0.2830                       # -10 dBm from 100 Ohm: peak open-circuit differential (V)
A13_V = A10_V * 10 ** (-3 / 20)      # -13 dBm
A7_V = A10_V * 10 ** (3 / 20)        # -7 dBm
D13, D7 = 0.070, 0.113               # pair offsets D at -13 and -7 dBm (about 0.93 of each H)
T_TRIAL = 30e-9                      # edge trial length
REL_TOL = 0.0015                     # edge bracket, fraction of the frequency
STEP0 = 0.01                         # first edge trials at the prediction -+ 1 %
JOBS = max(1, min(4, int(os.environ.get("MODEL_JOBS", "4"))))

_count = [0]
_count_lock = threading.Lock()
_lock_run = lock.run


def _counted_run(e, name, deck):
    """lock.run, counted: every ngspice run of this bench goes through it (lock's own functions
    call lock.run, which is this one while the bench runs)."""
    with _count_lock:
        _count[0] += 1
    return _lock_run(e, name, deck)


lock.run = _counted_run


def trial(e, code, fin, tag):
    """One edge trial: True when locked over the last 32 output cycles of a 30 ns run."""
    name = "trial_%s" % tag
    data = os.path.join(e["rundir"], name + ".txt")
    deck = ("model edge trial %s\n%s\nIkick tn tp pwl(0 7m 10p 0)\n.control\nset num_threads=1\n"
            "save outp outn\ntran %g %g\nwrdata %s v(outp) v(outn)\n.endc\n.end\n" % (
                tag, lock.circuit(e, code, fin, lock.A10, "dc {vdd}"), lock.TMAX, T_TRIAL,
                data))
    text = lock.run(e, name, deck)
    t, v = lockfit.load_wrdata(data)
    res = lockfit.fit(t, v, fin, T_TRIAL, t_en=0.0, log_text=text)
    print("  trial %-10s %.4f GHz: %s" % (tag, fin * 1e-9, "locked" if res["locked"] else
                                           "not locked (%s)" % res["reason"].split(";")[0]),
          flush=True)
    return res["locked"]


def bisect_edges(e, ex, code, pred_lo, pred_hi):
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
                print("model: %s" % err)
                return None, None, rnd
            for j, f in enumerate(pts):
                jobs.append((s, f, ex.submit(trial, e, code, f, "r%d_%s%d" % (rnd, s.side, j))))
        res = {}
        for s, f, fu in jobs:
            res.setdefault(s, {})[f] = fu.result()
        for s, r in res.items():
            s.update(r)
            f_in, f_out = s.bracket()
            print("round %d, %s edge: locked at %s, not locked at %s" % (
                rnd, s.side, "%.4f GHz" % (f_in * 1e-9) if f_in else "-",
                "%.4f GHz" % (f_out * 1e-9) if f_out else "-"), flush=True)
    return searches[0].edge(), searches[1].edge(), rnd


def params_text(head, p):
    """The parameter file: localparams of model/lewlock_ilfd.sv."""
    rows = [
        ("F0_C0_HZ", p["f0"][0], "free-running output frequency, code 0 (Hz)"),
        ("F0_C1_HZ", p["f0"][1], "code 1"),
        ("F0_C2_HZ", p["f0"][2], "code 2"),
        ("F0_C3_HZ", p["f0"][3], "code 3"),
        ("H0", p["h0"], "H(a) = H0 + H1_PER_V a: half-width, fraction of f_inj"),
        ("H1_PER_V", p["h1"], "per volt of peak open-circuit differential injection"),
        ("T_BIAS", p["t_bias"], "bias delay from ENA rising to the growth (s)"),
        ("TAU", p["tau"], "growth time constant of the tank amplitude (s)"),
        ("A_SEED", p["a_seed"], "tank amplitude at ENA rising, the seed (V peak differential)"),
        ("A_TANK", p["a_tank"], "final tank amplitude (V peak differential)"),
        ("AMP_VPP", p["amp_vpp"], "output swing at A_TANK (V peak-to-peak differential)"),
    ]
    out = list(head)
    for name, val, what in rows:
        out.append("localparam real %-8s = %.6e;  // %s" % (name, val, what))
    return "\n".join(out) + "\n"


def icarus_width(rundir, code):
    """Compile the model with the run folder's parameter file first on the include path, and
    find its own locking range at -10 dBm. Returns the tb's figures; raises on any failure."""
    vvp = os.path.join(rundir, "tb_width.vvp")
    cmd = ["iverilog", "-g2012", "-I", rundir, "-I", os.path.join(ROOT, "model"), "-o", vvp,
           os.path.join(ROOT, "model", "lewlock_ilfd.sv"), os.path.join(ROOT, "model", "tb_width.sv")]
    p = subprocess.run(cmd, cwd=rundir, capture_output=True, text=True)
    if p.returncode != 0 or p.stderr.strip():
        raise RuntimeError("iverilog failed (exit %d): %s" % (p.returncode, (p.stdout + p.stderr)[-2000:]))
    p = subprocess.run(["vvp", "-n", vvp, "+code=%d" % code, "+a_inj_v=%.6f" % A10_V],
                       cwd=rundir, capture_output=True, text=True, timeout=600)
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
    ap.add_argument("--out", help="copy the parameter file written in the run folder to OUT")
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
    out = []
    print("model: %s, at most %d ngspice runs at once" % (what, JOBS), flush=True)

    def emit(line):
        out.append(line)
        print(line, flush=True)

    try:
        with ThreadPoolExecutor(max_workers=JOBS) as ex:
            # 1. f0 per code
            f0 = {}
            for c, fu in [(c, ex.submit(lock.pick_f0, e, c)) for c in range(4)]:
                f = fu.result()
                if f is not None:
                    f0[c] = f
                    emit("f0_c%d_ghz = %.5f" % (c, f * 1e-9))
            if len(f0) < 4:
                print("model: codes %s did not oscillate in the code pick; no model"
                      % sorted(set(range(4)) - set(f0)))
                emit("h_pct = 0")
                return 0
            # 2. the code: 2 f0 nearest 4.88 GHz
            code = min(f0, key=lambda c: abs(2 * f0[c] - lock.F_MID))
            emit("code = %d" % code)
            noise = lock.tank_noise(e, code, f0[code])
            # 3. locked-phase pairs at -13 and -7 dBm (EN-rise runs)
            pairs = {}
            for tag, a_v, d in (("m13", A13_V, D13), ("m7", A7_V, D7)):
                f_lo, f_hi = modelfit.pair_freqs(f0[code], d)
                pairs[tag] = (a_v, d, f_lo, f_hi,
                              ex.submit(lock.wake_run, e, code, f_lo, a_v / 2, noise, tag + "_lo"),
                              ex.submit(lock.wake_run, e, code, f_hi, a_v / 2, noise, tag + "_hi"))
            hs, swings, wakes = {}, [], []
            for tag, (a_v, d, f_lo, f_hi, fu_lo, fu_hi) in pairs.items():
                r_lo, fig_lo, ps_lo = fu_lo.result()
                r_hi, fig_hi, ps_hi = fu_hi.result()
                for side, r, fig, ps, f in (("lo", r_lo, fig_lo, ps_lo, f_lo),
                                            ("hi", r_hi, fig_hi, ps_hi, f_hi)):
                    print("pair %s %s %.4f GHz: %s" % (
                        tag, side, f * 1e-9, "locked, tank phase %.2f deg, wake %.3f ns"
                        % (ps, r["wake_ns"]) if ps is not None else "not locked (%s)"
                        % (r["reason"] or "tank phase not locked")), flush=True)
                    swings.append(fig["swing_mvpp"] * 1e-3)
                    tt, vt = lockfit.load_wrdata(os.path.join(e["rundir"], "run_%s_%s_tank.txt"
                                                              % (tag, side)))
                    w = modelfit.wake_fit(tt, vt, lock.T_EN)
                    if w:
                        wakes.append(w)
                        print("  wake fit: T_BIAS %.3f ns, TAU %.1f ps, seed %.3f mV, final "
                              "%.4f V, fitted %.3f-%.3f ns" % (
                                  w["t_bias"] * 1e9, w["tau"] * 1e12, w["a_seed"] * 1e3,
                                  w["a_final"], w["t_lo"] * 1e9, w["t_hi"] * 1e9))
                    else:
                        print("  wake fit: no exponential rise found")
                h = None
                if ps_lo is not None and ps_hi is not None:
                    delta = modelfit.pair_delta_deg(ps_lo, ps_hi)
                    h = modelfit.h_from_pair(delta, d)
                    print("pair %s: theta+ - theta- = %.2f deg, D = %.2f %%, H = %s" % (
                        tag, delta, 100 * d, "%.3f %%" % (100 * h) if h else "none (off the "
                        "stable branch)"))
                hs[tag] = h
                emit("%s_pct = %.3f" % ("h13" if tag == "m13" else "h7", 100 * (h or 0.0)))
            if hs["m13"] and hs["m7"]:
                h0, h1 = modelfit.h_line(A13_V, hs["m13"], A7_V, hs["m7"])
                h10 = h0 + h1 * A10_V
            else:
                print("model: a pair did not lock: no H line")
                h0, h1, h10 = 0.0, 0.0, 0.0
            emit("h_pct = %.3f" % (100 * h10))
            emit("h0_pct = %.3f" % (100 * h0))
            emit("h1_pct_per_v = %.3f" % (100 * h1))
            # 4. wake-up constants
            if not wakes or not swings:
                print("model: no wake-up fit; no parameter file")
                return 0
            p = dict(f0=[f0[c] for c in range(4)], h0=h0, h1=h1,
                     t_bias=sum(w["t_bias"] for w in wakes) / len(wakes),
                     tau=sum(w["tau"] for w in wakes) / len(wakes),
                     a_seed=sum(w["a_seed"] for w in wakes) / len(wakes),
                     a_tank=sum(w["a_final"] for w in wakes) / len(wakes),
                     amp_vpp=sum(swings) / len(swings))
            emit("t_bias_ns = %.4f" % (p["t_bias"] * 1e9))
            emit("tau_ns = %.5f" % (p["tau"] * 1e9))
            emit("a_seed_mv = %.4f" % (p["a_seed"] * 1e3))
            emit("a_tank_v = %.4f" % p["a_tank"])
            emit("amp_vpp = %.4f" % p["amp_vpp"])
            # 5. the parameter file, and the model's own width in Icarus (beside the bisection)
            stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
            head = [
                "// Generated by benches/model.py %s, %s; do not edit (make model-params "
                "rewrites it)." % (what, stamp),
                "// Parameters of model/lewlock_ilfd.sv. f0: lock.pick_f0 per code. H line: "
                "locked-phase pairs of code %d," % code,
                "// -13 dBm (a = %.4f V, D = %.1f %%): H = %.3f %%; -7 dBm (a = %.4f V, "
                "D = %.1f %%): H = %.3f %%." % (A13_V, 100 * D13, 100 * (hs["m13"] or 0),
                                               A7_V, 100 * D7, 100 * (hs["m7"] or 0)),
                "// Wake-up: means of %d EN-rise runs' tank envelopes; AMP_VPP: mean output "
                "swing of the same runs." % len(wakes),
            ]
            ppath = os.path.join(e["rundir"], "lewlock_params.svh")
            with open(ppath, "w") as fh:
                fh.write(params_text(head, p))
            icarus = ThreadPoolExecutor(max_workers=1)     # not one of the ngspice slots
            fu_icarus = icarus.submit(icarus_width, e["rundir"], code)
            # 6. the transistors' edges at -10 dBm
            if h10 > 0.0:
                pred_lo, pred_hi = modelfit.model_edges(f0[code], h10)
                print("edges predicted by the line: %.4f and %.4f GHz" % (pred_lo * 1e-9,
                                                                         pred_hi * 1e-9))
                f_lo, f_hi, rounds = bisect_edges(e, ex, code, pred_lo, pred_hi)
                if f_lo is None or f_hi is None:
                    f_lo = f_hi = None
            else:
                f_lo = f_hi = None
                print("model: no H line, so no prediction to bracket the transistors' edges "
                      "from; no bisection")
            mw = fu_icarus.result()
            icarus.shutdown()
    except lock.SimError as err:
        print("model: simulation failed: %s" % err, file=sys.stderr)
        return 1
    except (RuntimeError, subprocess.TimeoutExpired, OSError) as err:
        print("model: %s" % err, file=sys.stderr)
        return 1
    emit("model_f_low_ghz = %.5f" % mw["model_f_low_ghz"])
    emit("model_f_high_ghz = %.5f" % mw["model_f_high_ghz"])
    emit("width_model_mhz = %.3f" % mw["width_model_mhz"])
    if f_lo is not None:
        w_tr = (f_hi - f_lo) * 1e-6
        emit("f_low_ghz = %.5f" % (f_lo * 1e-9))
        emit("f_high_ghz = %.5f" % (f_hi * 1e-9))
        emit("width_tr_mhz = %.3f" % w_tr)
        emit("edge_rounds = %d" % rounds)
        emit("width_error_pct = %.3f" % (100 * abs(mw["width_model_mhz"] - w_tr) / w_tr))
    emit("ngspice_runs = %d" % _count[0])
    emit("wall_min = %.2f" % ((time.time() - t_start) / 60))
    if args.out:
        shutil.copyfile(ppath, args.out)
        print("model: wrote %s" % args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())

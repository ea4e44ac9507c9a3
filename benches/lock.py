#!/usr/bin/env python3
"""lock: trim search and lock bench of lewlock-divider (architecture, "Benches"; DR7, DR9, DR12).

A command bench: it writes its own ngspice decks, each including $SIGNOFF_HEADER (models,
corner) and $SIGNOFF_NETLIST (the leaves), and the levels above them (coils, top, the control
logic's kit cells). Without signoff (make main) it uses build/models_tt.spice and the leaves in
build/xschem/ at tt, 1.8 V, 27 C.

Runs, all from the project's own circuit, with the logic at transistor level:
  1. code pick: per code a 10 ns free-running run, EN = 1 from the DC point, started at full
     amplitude by a 7 mA current in the primary coil at t = 0 (the coil current of a 1.1 V
     swing at 2.4 GHz); f0 from the output's zero crossings after 5 ns.
  2. noise: a .noise run at the DC point of each bracketing code gives the tank's input-referred
     current noise density at f0; the seed of every wake-up run is a trrandom current across
     TP-TN of that density (fixed seed), never a larger kick.
  3. the two codes whose 2 f0 bracket 4.88 GHz: EN-rise runs at 4.76 and 5.00 GHz, -10 dBm
     (283 mV peak open-circuit from 100 Ohm differential); each judged by benches/lockfit.py;
     the code with the larger worse-edge margin is kept (DR7).
  4. the kept code at 4.88 GHz: lock, output swing, supply power.
  5. -16 dBm at 4.82, 4.89, 4.96 GHz with the kept code, unless SIGNOFF_SEED is set (a
     mismatch sample).
Margins (per code, percent of the band edge, positive inside the lock range): from the
free-running centre fc = 2 f0 and the two locked phases, Adler's sin(theta_i + phi0) =
(f_i - fc) / (H fc) is solved for the half-width H and the unknown phase offset phi0 (stable
branch, |theta + phi0| < 90 deg); margin_low = (f_lo - fc (1 - H)) / f_lo, margin_high =
(fc (1 + H) - f_hi) / f_hi. An edge that does not lock has no margin printed.
Prints "name = number": band_locked, code, wake_ns_low, wake_ns_high, swing_mvpp, supply_mw,
band16_locked (not in mismatch samples), fosc_cK_ghz, margin_low_pct_cK, margin_high_pct_cK.
A circuit that does not lock prints band_locked = 0 and wake times of the whole run (40 ns);
the bench exits non-zero only when a simulation fails.
"""

import math
import os
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import lockfit  # noqa: E402

F_LO, F_MID, F_HI = 4.76e9, 4.88e9, 5.00e9
F16 = (4.82e9, 4.89e9, 4.96e9)
A10 = 0.2830 / 2          # -10 dBm: 283 mV peak open-circuit differential, 141.5 mV a side
A16 = A10 * 10 ** (-6 / 20)
T_EN = 1e-9               # EN rises at 1 ns (50 ps edge)
T_RUN = 40e-9             # each wake-up run lasts 40 ns after EN
T_PICK = 10e-9
TS_NOISE = 5e-12          # trrandom sample period
SEED_BASE = 4242


class SimError(Exception):
    pass


def env():
    e = dict(
        header=os.environ.get("SIGNOFF_HEADER"),
        netlist=os.environ.get("SIGNOFF_NETLIST"),
        rundir=os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "lock"),
        vdd=float(os.environ.get("SIGNOFF_VDD", "1.8")),
        temp=os.environ.get("SIGNOFF_TEMP", "27"),
        seed=os.environ.get("SIGNOFF_SEED"),
    )
    os.makedirs(e["rundir"], exist_ok=True)
    return e


def includes(e):
    lines = []
    if e["header"]:
        lines.append(".include %s" % e["header"])
    else:
        lines.append(".include %s/build/models_tt.spice" % ROOT)
        lines.append(".temp %s" % e["temp"])
    if e["netlist"]:
        lines.append(".include %s" % e["netlist"])
    else:
        for c in ("negres", "capbank", "inj", "tail", "buf"):
            lines.append(".include %s/build/xschem/%s.spice" % (ROOT, c))
    for f in ("spice/coils.spice", "spice/lewlock.spice", "build/ctrl/lewlock_ctrl.spice"):
        lines.append(".include %s/%s" % (ROOT, f))
    lines.append(".param vdd=%g" % e["vdd"])
    return "\n".join(lines)


def circuit(e, code, fin, amp, en_pwl):
    c0 = e["vdd"] if code in (1, 3) else 0.0
    c1 = e["vdd"] if code >= 2 else 0.0
    return """%s
Vdd vdd 0 {vdd}
Iref 0 iref 20u
Ven en 0 %s
Vc0 code0 0 %g
Vc1 code1 0 %g
Vsp sp 0 sin(0 %g %g)
Vsn sn 0 sin(0 %g %g)
Rsp sp injp 50
Rsn sn injn 50
Xdut vdd 0 injp injn iref en code0 code1 outp outn tp tn lewlock
Col1 outp 0 50f
Col2 outn 0 50f
""" % (includes(e), en_pwl, c0, c1, amp, fin, -amp, fin)


def run(e, name, deck):
    path = os.path.join(e["rundir"], name + ".sp")
    log = os.path.join(e["rundir"], name + ".log")
    with open(path, "w") as fh:
        fh.write(deck)
    p = subprocess.run(["ngspice", "-b", path], cwd=e["rundir"], capture_output=True, text=True)
    text = p.stdout + p.stderr
    with open(log, "w") as fh:
        fh.write(text)
    if p.returncode != 0 or any(ln.lower().startswith("error") for ln in text.splitlines()):
        raise SimError("%s: ngspice failed (exit %d), see %s" % (name, p.returncode, log))
    for w in lockfit.log_errors(text):
        raise SimError("%s: ngspice log says '%s' (%s)" % (name, w, log))
    return text


def pick_f0(e, code):
    """Free-running output frequency of one code, from a 10 ns run started at full amplitude."""
    name = "pick_c%d" % code
    data = os.path.join(e["rundir"], name + ".txt")
    deck = "lock code pick, code %d\n%s\nIkick tn tp pwl(0 7m 10p 0)\n.control\nset num_threads=1\n" \
           "save outp outn tp tn\ntran 2p %g\nwrdata %s v(tp) v(tn)\n.endc\n.end\n" % (
               code, circuit(e, code, 4.88e9, 0.0, "dc {vdd}"), T_PICK, data)
    run(e, name, deck)
    t, v = lockfit.load_wrdata(data)
    tk = lockfit.rising_crossings(t, v)
    tk = tk[tk > 5e-9]
    if tk.size < 4:
        return None
    return (tk.size - 1) / (tk[-1] - tk[0])


def noise_sigma(e, code, f0):
    """trrandom standard deviation (A) matching the tank's input-referred current noise at f0."""
    name = "noise_c%d" % code
    deck = "lock noise, code %d\n%s\nIac tn tp dc 0 ac 1\n.control\nset num_threads=1\n" \
           "noise v(tp,tn) iac lin 1 %g %g\nsetplot noise1\nlet sn = inoise_spectrum\n" \
           "echo \"inoise = $&sn\"\n.endc\n.end\n" % (
               code, circuit(e, code, 4.88e9, 0.0, "dc {vdd}"), f0, f0)
    text = run(e, name, deck)
    for ln in text.splitlines():
        if ln.startswith("inoise = "):
            s_i = float(ln.split("=")[1])       # A / sqrt(Hz)
            return math.sqrt(s_i ** 2 / (2 * TS_NOISE))
    raise SimError("%s: no input-referred noise in the log" % name)


def wake_run(e, code, fin, amp, sigma, tag, seed):
    """EN rises at T_EN with injection present; returns lockfit's result and the run's figures."""
    name = "run_%s" % tag
    data = os.path.join(e["rundir"], name + ".txt")
    tstop = T_EN + T_RUN
    en = "pwl(0 0 %g 0 %g {vdd})" % (T_EN, T_EN + 50e-12)
    deck = """lock run %s
%s
Inoise tp tn dc 0 trrandom(2 %g 0 %g 0)
.control
set num_threads=1
set rndseed=%d
save outp outn vdd#branch
tran 2p %g
wrdata %s v(outp) v(outn)
let vo = v(outp) - v(outn)
meas tran opp pp vo from=%g to=%g
meas tran ivdd avg vdd#branch from=%g to=%g
let pmw = -ivdd*%g*1e3
let swing = opp*1e3
echo "run_swing_mvpp = $&swing"
echo "run_supply_mw = $&pmw"
.endc
.end
""" % (tag, circuit(e, code, fin, amp, en), TS_NOISE, sigma, seed, tstop, data,
       tstop - 5e-9, tstop, tstop - 10e-9, tstop, e["vdd"])
    text = run(e, name, deck)
    t, v = lockfit.load_wrdata(data)
    res = lockfit.fit(t, v, fin, tstop, t_en=T_EN, log_text=text)
    figs = {}
    for ln in text.splitlines():
        if ln.startswith("run_") and " = " in ln:
            k, val = ln.split(" = ")
            figs[k[4:]] = float(val)
    return res, figs


def adler_margins(fc, runs):
    """Solve sin(theta_i + phi0) = (f_i - fc) / (H fc) from two locked phases.

    runs: {f_in: phase_deg (output against half the input, mod 180)}. Returns (H, margin_low,
    margin_high) in fractions, or None when no stable solution exists."""
    (fl, pl), (fh, ph) = sorted(runs.items())
    al, ah = (fl - fc) / fc, (fh - fc) / fc
    best = None
    for sign in (1.0, -1.0):
        tl, th = sign * 2.0 * pl, sign * 2.0 * ph          # theta = 2 x output phase, mod 360
        d = (th - tl + 180.0) % 360.0 - 180.0
        if d <= 0.0:                                        # theta rises with f_in (Adler)
            continue
        for phi0 in np.arange(-180.0, 180.0, 0.01):
            xl = math.radians(((tl + phi0 + 180.0) % 360.0) - 180.0)
            xh = xl + math.radians(d)
            if not (-math.pi / 2 < xl < math.pi / 2 and -math.pi / 2 < xh < math.pi / 2):
                continue
            if abs(math.sin(xl)) < 1e-6:
                continue
            h = al / math.sin(xl)
            if h <= 0:
                continue
            err = abs(h * math.sin(xh) - ah)
            if best is None or err < best[0]:
                best = (err, h)
    if best is None or best[0] > 0.002:
        return None
    h = best[1]
    return h, (fl - fc * (1 - h)) / fl, (fc * (1 + h) - fh) / fh


def main():
    e = env()
    out = []
    seed = SEED_BASE + (int(e["seed"]) if e["seed"] else 0)
    try:
        f0 = {}
        for code in range(4):
            f = pick_f0(e, code)
            if f is not None:
                f0[code] = f
                out.append("fosc_c%d_ghz = %.4f" % (code, f * 1e-9))
        # the two codes whose 2 f0 bracket 4.88 GHz (code 0 is the highest)
        cand = []
        for k in range(3):
            if k in f0 and k + 1 in f0 and 2 * f0[k] >= F_MID >= 2 * f0[k + 1]:
                cand = [k, k + 1]
        if not cand and f0:
            k = min(f0, key=lambda c: abs(2 * f0[c] - F_MID))
            cand = sorted({k, min(3, k + 1) if 2 * f0[k] > F_MID else max(0, k - 1)})
        best = None
        results = {}
        for code in cand:
            sigma = noise_sigma(e, code, f0[code])
            r = {}
            for f, tag in ((F_LO, "lo"), (F_HI, "hi")):
                r[f] = wake_run(e, code, f, A10, sigma, "c%d_%s" % (code, tag), seed)
            results[code] = (sigma, r)
            locked = {f: r[f][0]["locked"] for f in r}
            marg = None
            if all(locked.values()):
                marg = adler_margins(2 * f0[code],
                                     {f: r[f][0]["phase_deg"] for f in r})
            if marg:
                out.append("h_pct_c%d = %.3f" % (code, 100 * marg[0]))
                out.append("margin_low_pct_c%d = %.3f" % (code, 100 * marg[1]))
                out.append("margin_high_pct_c%d = %.3f" % (code, 100 * marg[2]))
            for f in r:
                print("c%d %.2f GHz: %s" % (code, f * 1e-9, "locked" if locked[f] else
                                             "not locked, " + r[f][0]["reason"].replace("=", " ")))
            score = (sum(locked.values()), min(marg[1], marg[2]) if marg else -1.0)
            if best is None or score > best[0]:
                best = (score, code)
        if best is None:
            out += ["band_locked = 0", "wake_ns_low = %g" % (T_RUN * 1e9),
                    "wake_ns_high = %g" % (T_RUN * 1e9)]
            print("no code oscillated in the code pick")
        else:
            code = best[1]
            sigma, r = results[code]
            mid, figs = wake_run(e, code, F_MID, A10, sigma, "c%d_mid" % code, seed)
            band = r[F_LO][0]["locked"] and r[F_HI][0]["locked"] and mid["locked"]
            out.append("code = %d" % code)
            out.append("band_locked = %d" % (1 if band else 0))
            for f, nm in ((F_LO, "wake_ns_low"), (F_HI, "wake_ns_high")):
                w = r[f][0]["wake_ns"]
                out.append("%s = %.3f" % (nm, w if w is not None else T_RUN * 1e9))
            out.append("swing_mvpp = %.1f" % figs["swing_mvpp"])
            out.append("supply_mw = %.3f" % figs["supply_mw"])
            if not e["seed"]:
                ok = True
                for i, f in enumerate(F16):
                    res, _ = wake_run(e, code, f, A16, sigma, "c%d_16_%d" % (code, i), seed)
                    ok = ok and res["locked"]
                    print("-16 dBm %.2f GHz: %s" % (f * 1e-9, "locked" if res["locked"]
                                                    else "not locked"))
                out.append("band16_locked = %d" % (1 if ok else 0))
    except SimError as err:
        print("\n".join(out))
        print("lock: simulation failed: %s" % err, file=sys.stderr)
        return 1
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main())

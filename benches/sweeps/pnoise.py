#!/usr/bin/env python3
"""pnoise: an estimate of the phase noise that the divider adds (make pnoise).

An estimate, not a phase-noise simulation (no periodic-steady-state noise analysis here). At tt,
on the core's extraction, the code sign-off keeps at tt (sweeplib.KEPT_CODE):

  1. f0: lock.pick_f0, a 10 ns free-running run of that code;
  2. i_n: the tank's input-referred current noise density across TP-TN at f0, from a .noise run
     at the DC point (lock.tank_noise, the density the lock bench's seed noise is made of);
  3. C: the tank's effective differential capacitance, from an AC run at the same DC point: the
     slope of Im Y(TP-TN) at its zero near f0, C = (dB/dw) / 2 (a parallel LC: B = wC - 1/(wL));
  4. A, fc, H: the lock bench's EN-rise runs at 4.76, 4.88 and 5.00 GHz (-10 dBm, draw 0): the
     peak differential tank amplitude over the last 5 ns at 4.88 GHz, and the three-phase
     Adler fit (lock.adler3).

Free-running, in Leeson's form without flicker noise (equal to Hajimiri's with an rms
impulse-sensitivity of 1/sqrt(2)):
    L_free(df) = i_n^2 |Z(df)|^2 / A^2,   |Z(df)| = 1 / (2 C 2 pi df)
Locked, the output phase obeys Adler's equation; linearised about the locked phase theta
(sin theta = (f_in - fc) / (H fc)), the divider's own phase noise is high-passed at
    f_p = H (fc / 2) cos(theta)        (the lock half-range at the output, times cos theta)
    L_added(df) = L_free(df) df^2 / (df^2 + f_p^2)     -> a flat floor for df << f_p,
while the injected phase noise is tracked: L_out = L_in - 6.02 dB inside f_p. Left out: the
noise's cyclostationary rise while the devices switch (the DC point's density is the small-signal
one), flicker noise (its 1/f^3 part becomes 1/f after the high-pass), and the buffer's noise.
Results: results/phase_noise.csv; runs in build/sweeps/pnoise/.
"""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sweeplib as sl   # noqa: E402
from sweeplib import lock, lockfit  # noqa: E402

CODE = sl.KEPT_CODE["tt"]
OFFSETS = (1e5, 1e6, 1e7, 1e8)
COLS = ["quantity", "f_in_ghz", "offset_hz", "value", "unit", "note"]


def c_eff(e, f0):
    name = "ac_c%d" % CODE
    data = os.path.join(e["rundir"], name + ".txt")
    deck = ("pnoise tank admittance, code %d\n%s\nIac tn tp dc 0 ac 1\n.control\n"
            "set num_threads=1\nac lin 81 %g %g\nlet zr = real(v(tp) - v(tn))\n"
            "let zi = imag(v(tp) - v(tn))\nwrdata %s zr zi\n.endc\n.end\n" % (
                CODE, lock.circuit(e, CODE, 4.88e9, 0.0, "dc {vdd}"), 0.95 * f0, 1.05 * f0,
                data))
    lock.run(e, name, deck)
    d = np.loadtxt(data)
    f, z = d[:, 0], d[:, 1] + 1j * d[:, 3]
    b = np.imag(1.0 / z)
    k = np.nonzero(np.sign(b[:-1]) != np.sign(b[1:]))[0]
    if k.size == 0:
        raise lock.SimError("%s: Im Y has no zero within 5 %% of f0" % name)
    k = k[np.argmin(abs(f[k] - f0))]
    fr = f[k] - b[k] * (f[k + 1] - f[k]) / (b[k + 1] - b[k])
    lo, hi = max(k - 3, 0), min(k + 5, f.size)
    slope = np.polyfit(2 * math.pi * f[lo:hi], b[lo:hi], 1)[0]
    return slope / 2.0, fr, float(np.real(1.0 / z[k]))


def main():
    sl.check_netlist()
    out = sl.Csv("results/phase_noise.csv", "pnoise", "benches/sweeps/pnoise.py", COLS,
                 "tt (1.8 V, 27 C)", "core extracted (capacitance only), buffer and logic "
                 "schematic",
                 ["an ESTIMATE (Leeson's form and the injection-locked high-pass; see the "
                  "script's docstring), not a periodic-steady-state noise simulation",
                  "code %d; i_n from .noise at the DC point; C from the AC admittance; A, fc, H "
                  "from the lock bench's three EN-rise runs (-10 dBm, draw 0)" % CODE,
                  "L_free: free-running; L_added: the divider's own noise when locked (input "
                  "phase noise not included; it passes as L_in - 6.02 dB inside f_p)"])
    e = sl.corner_env("tt", os.path.join(sl.ROOT, "build", "sweeps", "pnoise"))
    f0 = lock.pick_f0(e, CODE)
    noise = lock.tank_noise(e, CODE, f0)
    i_n = noise.density
    c, fr, g = c_eff(e, f0)
    phases, amp = {}, None
    for f, tag in ((lock.F_LO, "476"), (lock.F_MID, "488"), (lock.F_HI, "500")):
        res, _, ph = lock.wake_run(e, CODE, f, lock.A10, noise, "c%d_%s" % (CODE, tag))
        if not res["locked"]:
            raise SystemExit("pnoise: %s GHz not locked (%s)" % (tag, res["reason"]))
        phases[f] = ph
        if f == lock.F_MID:
            t, v = lockfit.load_wrdata(os.path.join(e["rundir"], "run_c%d_%s_tank.txt"
                                                    % (CODE, tag)))
            w = t >= t[-1] - 5e-9
            amp = 0.5 * (v[w].max() - v[w].min())
    a3 = lock.adler3(phases)
    if a3 is None:
        raise SystemExit("pnoise: no three-phase Adler solution")
    fc, h = a3["fc"], a3["h"]
    add = out.rows.append
    add(dict(quantity="f0_c1", value=f0 * 1e-9, unit="GHz", note="free-running, code pick run"))
    add(dict(quantity="i_n", value=i_n * 1e12, unit="pA/rtHz",
             note="input-referred across TP-TN at f0, DC point"))
    add(dict(quantity="f_res", value=fr * 1e-9, unit="GHz", note="zero of Im Y(TP-TN), AC"))
    add(dict(quantity="c_eff", value=c * 1e12, unit="pF", note="(dB/dw)/2 at f_res"))
    add(dict(quantity="g_dc_point", value=g * 1e3, unit="mS",
             note="Re Y(TP-TN) at f_res (negative: the core's net conductance)"))
    add(dict(quantity="amp", value=amp, unit="V", note="peak differential TP-TN, locked, 4.88 GHz"))
    add(dict(quantity="fc", value=fc * 1e-9, unit="GHz", note="three-phase Adler fit"))
    add(dict(quantity="h", value=100 * h, unit="%", note="three-phase Adler fit"))
    for df in OFFSETS:
        z = 1.0 / (2 * c * 2 * math.pi * df)
        lf = (i_n * z / amp) ** 2
        add(dict(quantity="L_free", offset_hz=df, value=10 * math.log10(lf), unit="dBc/Hz",
                 note="free-running"))
    for f in (lock.F_LO, lock.F_MID, lock.F_HI):
        s = (f - fc) / (h * fc)
        fp = h * fc / 2 * math.sqrt(max(0.0, 1 - s * s))
        add(dict(quantity="f_p", f_in_ghz=f * 1e-9, value=fp * 1e-6, unit="MHz",
                 note="H (fc/2) cos(theta), sin(theta) = %.3f" % s))
        for df in OFFSETS:
            z = 1.0 / (2 * c * 2 * math.pi * df)
            lf = (i_n * z / amp) ** 2
            la = lf * df * df / (df * df + fp * fp)
            add(dict(quantity="L_added", f_in_ghz=f * 1e-9, offset_hz=df,
                     value=10 * math.log10(la), unit="dBc/Hz", note="locked"))
    out.write("complete")
    print(open(out.path).read())
    return 0


if __name__ == "__main__":
    sys.exit(main())

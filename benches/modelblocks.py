#!/usr/bin/env python3
"""Block runs of the model bench (benches/model.py): the admittances of the amplitude-and-phase
model (model/lewlock_ilfd.sv) from the circuit itself, at points fixed here, before any edge is
bisected.

Every run is the whole divider as the lock bench simulates it (the core as extracted under
sign-off, the buffer, the routed logic, the coils; EN = 1 from the DC point, 20 uA into IREF,
50 Ohm per injection side, 50 fF per output), written from lock.includes(). The top's body
(spice/lewlock_body.spice) is included at the deck's own level, so that the wires RwTP and RwTN
between the coil ports TP, TN and the core's pins TPC, TNC can be probed: their current is the
current into the core.

  1. tank: an AC run, a 1 A current across TP-TN with every device at its DC point, per code,
     AC_POINTS points from AC_F_LO to AC_F_HI (output frequency):
         Y_T(f) = 1 / (v(TP) - v(TN)) = G_T + j B_T,   C_s(f) = (1/2) dB_T/dw.
     The DC point holds the core's small-signal admittance in Y_T: the tank as the core sees it
     at rest, the cross pairs' negative conductance included.
  2. core: a floating sine source across TP-TN of amplitude a (peak differential) at the
     code's f_ref (the zero of B_T from run 1, the small-signal resonance), no injection, for
     a in DRIVE_A_V; the fundamental of the current into the core (RwTP, RwTN) over the last
     N_CYC cycles, against the fundamental of v(TPC) - v(TNC), gives the core's admittance
     Y_c(a). The core's large-signal admittance in the model is its departure from rest,
         Y_N(a) = G_N + j B_N = Y_c(a) - Y_c(A_REST),
     A_REST the smallest drive (so that Y_T + Y_N is the whole at every amplitude, and Y_N = 0
     at rest, where run 1 already counts the core).
  3. injection: the same drive with the injection on at f_inj = 2 f_ref, at -13, -10 and -7
     dBm (INJ_DBM), in N_PHASE phases alpha of the injection against the tank sine. The
     injection pairs' conductance is modulated at f_inj: g(t) = g0 + g1 cos(w_inj t + ...), so
     at the tank's frequency the pairs add
         I = Dy0 V + y1 e^{j psi_inj} V*,  i.e.  Y = Y_c(a) + Dy0(a, A) + y1(a, A) e^{j theta},
         theta = psi_inj - 2 phi  (psi_inj, phi: the phases of the injection and the tank)
     with Dy0 the change of the pairs' mean admittance (g0's change; g0 at rest is in Y_T) and
     |y1| = g1 / 2. The phases give Dy0 and y1 by a least-squares fit of Y(theta) to
     Dy0 + y1 e^{j theta} (N_PHASE = 4: a discrete Fourier series in theta; the residual, the
     part of Y that is not first order in e^{j theta}, is printed). theta is taken from the
     runs' own phasors (the source's at f_inj, v(TPC) - v(TNC) at f_ref).
Each drive run lasts T_SETTLE plus N_CYC cycles of f_ref (from the DC point; the coupling
capacitors and the tail settle within T_SETTLE, which the printed drift between the last two
groups of cycles shows). Time step at most TMAX_DRIVE.

The points (codes, frequencies, amplitudes, levels, phases) are fixed in this file; none is
chosen by the model's agreement with the transistors' edges, which the model bench bisects only
after it has written the parameters.
"""

import cmath
import math
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import lock      # noqa: E402
import lockfit   # noqa: E402

AC_F_LO, AC_F_HI, AC_POINTS = 1.80e9, 3.20e9, 281      # 5 MHz steps (output frequency)
DRIVE_A_V = (0.02, 0.10, 0.20, 0.30, 0.40, 0.50, 0.60, 0.70)   # tank drive, V peak diff.
A_REST = DRIVE_A_V[0]                                  # "at rest": 20 mV, small signal
INJ_DBM = (-13.0, -10.0, -7.0)
A10_V = 0.2830                                         # -10 dBm: 283 mV peak open-circuit diff.
N_PHASE = 4
T_SETTLE = 3.0e-9
N_CYC = 8
TMAX_DRIVE = 5e-12


def inj_volts(dbm):
    """Peak open-circuit differential amplitude (V) of an injection level (dBm, 100 Ohm)."""
    return A10_V * 10 ** ((dbm + 10.0) / 20.0)


def _code_levels(e, code):
    return (e["vdd"] if code in (1, 3) else 0.0), (e["vdd"] if code >= 2 else 0.0)


def _deck_top(e, code):
    """The divider at the deck's level (body included there), EN = 1, ideal 20 uA into IREF."""
    c0, c1 = _code_levels(e, code)
    return """%s
.include %s/spice/lewlock_body.spice
Vgnd vss 0 0
Vdd vdd 0 {vdd}
Iref 0 iref 20u
Ven en 0 {vdd}
Vc0 code0 0 %g
Vc1 code1 0 %g
Col1 outp 0 50f
Col2 outn 0 50f
""" % (lock.includes(e), ROOT, c0, c1)


def tank_ac(e, code):
    """Run 1: Y_T(f) across TP-TN at the DC point. Returns (f, Y) arrays (Hz, S)."""
    name = "blk_ac_c%d" % code
    data = os.path.join(e["rundir"], name + ".txt")
    deck = """model block: tank admittance, code %d
%s
Rsp injp 0 50
Rsn injn 0 50
Iac tn tp dc 0 ac 1
.control
set num_threads=1
ac lin %d %g %g
let y = 1/(v(tp) - v(tn))
let yr = real(y)
let yi = imag(y)
wrdata %s yr yi
.endc
.end
""" % (code, _deck_top(e, code), AC_POINTS, AC_F_LO, AC_F_HI, data)
    lock.run(e, name, deck)
    a = np.loadtxt(data)
    f = a[:, 0]
    # wrdata of two real vectors: f yr f yi
    return f, a[:, 1] + 1j * a[:, 3]


def resonance(f, y):
    """The zero of B_T (rising through zero) nearest the middle of the table: the small-signal
    resonance; None when none."""
    b = y.imag
    k = np.nonzero((b[:-1] < 0.0) & (b[1:] >= 0.0))[0]
    if k.size == 0:
        return None
    k = k[np.argmin(np.abs(f[k] - 0.5 * (f[0] + f[-1])))]
    return float(f[k] - b[k] * (f[k + 1] - f[k]) / (b[k + 1] - b[k]))


def c_s(f, y):
    """C_s(f) = (1/2) dB_T/dw (F), by central differences on the table."""
    return 0.5 * np.gradient(y.imag, 2 * math.pi * f)


def phasor(t, x, f, t0):
    """Fundamental phasor (2/T) int x e^{-j w t} dt of x over [t0, t_end] (a whole number of
    periods of f), trapezoidal on the samples."""
    m = t >= t0
    tt, xx = t[m], x[m]
    w = 2 * math.pi * f
    z = xx * np.exp(-1j * w * tt)
    return 2.0 * np.trapezoid(z, tt) / (tt[-1] - tt[0])


def _core_deck(e, code):
    """The core alone (its extraction under sign-off) with ideal control levels as the logic
    sets them with EN = 1 (ENA = 1, ENB = 0, BOOST = 0, SW[k] = CODE > k, SWB[k] = !SW[k]),
    20 uA into IREF, the coil model on its ports (the secondary's DC path and load), and zero-volt
    sources in series with TP and TN that read the current into the core."""
    sw = [e["vdd"] if code > k else 0.0 for k in range(3)]
    swb = [e["vdd"] - s for s in sw]
    return """%s
Vdd vdd 0 {vdd}
Iref 0 iref 20u
Vena ena 0 {vdd}
Venb enb 0 0
Vbst boost 0 0
Vsw0 sw0 0 %g
Vsw1 sw1 0 %g
Vsw2 sw2 0 %g
Vswb0 swb0 0 %g
Vswb1 swb1 0 %g
Vswb2 swb2 0 %g
Xcore tpc tnc secp secn injp injn iref ena enb boost sw0 sw1 sw2 swb0 swb1 swb2 vdd 0 core
Xcoil tp tn secp secn 0 coils
Vitp tp tpc 0
Vitn tn tnc 0
""" % ((lock.includes(e),) + tuple(sw) + tuple(swb))


def drive(e, code, f_ref, a, dbm=None, alpha_deg=0.0, tag=""):
    """Runs 2 and 3: the core's TP-TN forced to a sin(w t) at f_ref, the injection at 2 f_ref
    (dbm None: off) with phase alpha_deg, from a 100 Ohm differential source (50 Ohm a side,
    plus the top's 5 Ohm pin wire). Returns dict(y, theta_deg, v_amp, drift): y the core's
    admittance (S, complex) over the last N_CYC cycles, theta the injection's phase against the
    tank's doubled phase (deg; None without injection), v_amp |V(TP) - V(TN)|, and drift the
    relative change of y between the two halves of the window (settling)."""
    name = "blk_%s" % tag
    data = os.path.join(e["rundir"], name + ".txt")
    per = 1.0 / f_ref
    tstop = math.ceil((T_SETTLE + N_CYC * per) / per) * per
    if dbm is None:
        src = "Rsp injp 0 55\nRsn injn 0 55\nVsp sp 0 0\nVsn sn 0 0\n"
    else:
        # the phase as a delay of less than one period, so that each source starts at 0 V:
        # a phase offset in the source would set the DC point at +-ai and step the coupling
        # capacitors at t = 0 (a drift of 0.2 mS through the window at 90 and 270 deg)
        ai = inj_volts(dbm) / 2
        td = ((360.0 - alpha_deg) % 360.0) / 360.0 / (2 * f_ref)
        src = ("Vsp sp 0 sin(0 %g %g %g)\nVsn sn 0 sin(0 %g %g %g)\n"
               "Rsp sp injp 55\nRsn sn injn 55\n" % (ai, 2 * f_ref, td, -ai, 2 * f_ref, td))
    deck = """model block: drive %s
%s
%s
Vdrv tp tn sin(0 %g %g)
.control
set num_threads=1
save tp tn sp sn vitp#branch vitn#branch
tran %g %g
let vd = v(tp) - v(tn)
let vi = v(sp) - v(sn)
let id = (vitp#branch - vitn#branch)/2
wrdata %s vd vi id
.endc
.end
""" % (tag, _core_deck(e, code), src, a, f_ref, TMAX_DRIVE, tstop, data)
    lock.run(e, name, deck)
    raw = np.loadtxt(data)
    t, vd, vi, i_d = raw[:, 0], raw[:, 1], raw[:, 3], raw[:, 5]
    t0 = tstop - N_CYC * per
    th = tstop - 0.5 * N_CYC * per
    V = phasor(t, vd, f_ref, t0)
    y = phasor(t, i_d, f_ref, t0) / V
    first = t <= th
    y1 = phasor(t[first], i_d[first], f_ref, t0) / phasor(t[first], vd[first], f_ref, t0)
    y2 = phasor(t, i_d, f_ref, th) / phasor(t, vd, f_ref, th)
    theta = None
    if dbm is not None:
        vi_ph = phasor(t, vi, 2 * f_ref, t0)
        theta = math.degrees(cmath.phase(vi_ph) - 2 * cmath.phase(V))
        theta = (theta + 180.0) % 360.0 - 180.0
    return dict(y=y, theta_deg=theta, v_amp=abs(V), drift=abs(y2 - y1) / abs(y))


def fit_injection(points):
    """Least squares of Y(theta) - Y_c = Dy0 + y1 e^{j theta} over the phases.

    points: [(theta_deg, dY)] with dY = Y(theta) - Y_c(a) (complex). Returns (dy0, y1, resid)
    with resid the rms of what the first-order form leaves, relative to |y1|."""
    th = np.radians([p[0] for p in points])
    dy = np.array([p[1] for p in points])
    m = np.column_stack([np.ones_like(th), np.exp(1j * th)]).astype(complex)
    sol, *_ = np.linalg.lstsq(m, dy, rcond=None)
    res = dy - m @ sol
    r = float(np.sqrt(np.mean(np.abs(res) ** 2)) / max(abs(sol[1]), 1e-30))
    return complex(sol[0]), complex(sol[1]), r


def run_blocks(e, ex, code, log=print):
    """All block runs of one code, JOBS at once through the pool ex. Returns the tables:
    dict(code, f_ref, f (Hz), y_t (S), c_s (F), a (V), y_n (S, Y_N(a)), a_inj (V, per level),
    dy0 [level][a], y1 [level][a], resid [level][a], drift (worst of the drive runs))."""
    f, y_t = tank_ac(e, code)
    f_ref = resonance(f, y_t)
    if f_ref is None:
        raise lock.SimError("code %d: B_T has no zero between %.2f and %.2f GHz"
                            % (code, AC_F_LO * 1e-9, AC_F_HI * 1e-9))
    log("blocks: code %d, small-signal resonance f_ref %.4f GHz" % (code, f_ref * 1e-9))
    alphas = [360.0 * k / N_PHASE for k in range(N_PHASE)]
    rest = {a: ex.submit(drive, e, code, f_ref, a, None, 0.0, "c%d_a%03d" % (code, round(a * 1e3)))
            for a in DRIVE_A_V}
    inj = {(lv, a, al): ex.submit(drive, e, code, f_ref, a, lv, al, "c%d_a%03d_m%02d_p%03d" % (
        code, round(a * 1e3), round(-lv), round(al)))
        for lv in INJ_DBM for a in DRIVE_A_V[1:] for al in alphas}
    yc = {a: fu.result() for a, fu in rest.items()}
    drift = max(r["drift"] for r in yc.values())
    y_n = [yc[a]["y"] - yc[A_REST]["y"] for a in DRIVE_A_V]
    dy0, y1, resid = [], [], []
    for lv in INJ_DBM:
        row0, row1, rowr = [complex(0.0)], [complex(0.0)], [0.0]   # at rest: no pumping counted
        for a in DRIVE_A_V[1:]:
            pts = []
            for al in alphas:
                r = inj[(lv, a, al)].result()
                drift = max(drift, r["drift"])
                pts.append((r["theta_deg"], r["y"] - yc[a]["y"]))
            d0, d1, rr = fit_injection(pts)
            row0.append(d0)
            row1.append(d1)
            rowr.append(rr)
        dy0.append(row0)
        y1.append(row1)
        resid.append(rowr)
    return dict(code=code, f_ref=f_ref, f=f, y_t=y_t, c_s=c_s(f, y_t), a=list(DRIVE_A_V),
                y_n=y_n, a_inj=[inj_volts(lv) for lv in INJ_DBM], dy0=dy0, y1=y1,
                resid=resid, drift=drift)

#!/usr/bin/env python3
"""sweeplib: what the recorded sweeps (benches/sweeps/, make sweep-*) share.

- a pool of ngspice slots shared between processes: at most SWEEP_SLOTS runs at once (default
  5) across every sweep started from this work tree. A slot is an exclusive flock on one of the
  files build/sweeps/slots/slotK.lock; benches/lock.py holds one around each ngspice run
  (lock.SLOT). The number of slots is read again at each wait from build/sweeps/slots/count
  when that file exists, otherwise from SWEEP_SLOTS. A waiting run polls for a free slot every
  SWEEP_POLL seconds (default 1): a sweep on the critical path (the chained edge bisections)
  polls faster and so takes a freed slot first;
- worker threads, each with a run folder of its own under build/sweeps/<sweep>/wK/;
- the run environment of benches/lock.py for a corner (the Makefile's model header) or a
  mismatch sample (that header with the kit's mismatch switched on and `.option seed=K`, as
  sign-off's sample headers set it), on the core's extraction (default) or its schematic;
- the results CSV: comment lines first (make target, script, commit, date, corner, netlist,
  notes, state), then one row per point, failed points included with their reason. The file is
  rewritten after each point, so an interrupted sweep leaves the points done so far, marked
  "state: running"; on SIGTERM or SIGINT each open CSV is rewritten once more with
  "state: stopped by signal N" before the process exits.
"""

import contextlib
import csv
import datetime
import fcntl
import io
import os
import signal
import statistics
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "benches", "design"))
import lock      # noqa: E402
import lockfit   # noqa: E402

SLOT_DIR = os.path.join(ROOT, "build", "sweeps", "slots")
KEPT_CODE = {"tt": 0, "ss_cold": 1, "ff_hot": 0}     # the code the lock bench keeps
# (the lock bench at each corner on the extracted core with the 7 um secondary tracks,
# 2026-12-23, as with the 4 um tracks in .ci/run on a clean clone of 0cb17c7; tt 1, ss_cold 2,
# ff_hot 1 before the core's fourth drawing)
CORNERS = ("tt", "ss_cold", "ff_hot")                # the sign-off corners, for the corner sweeps
CORNERS_TEXT = ("tt (1.8 V, 27 C), ss_cold (ss, res/cap high, 1.71 V, -40 C), ff_hot (ff, "
                "res/cap low, 1.89 V, 85 C)")
KEPT_CODE_TEXT = ("code per corner: the one sign-off's lock bench keeps (tt 0, ss_cold 1, "
                  "ff_hot 0); the code pick is left out")
# what every sweep simulates (the netlist line of each CSV)
NETLIST_TEXT = "core extracted (capacitance only), buffer schematic, logic as routed kit cells"


def sweep_corners():
    """The corners of a corner sweep: SWEEP_CORNERS (comma-separated), else CORNERS."""
    return os.environ.get("SWEEP_CORNERS", ",".join(CORNERS)).split(",")


def slot_count():
    path = os.path.join(SLOT_DIR, "count")
    if os.path.isfile(path):
        with open(path) as fh:
            return max(1, int(fh.read().split()[0]))
    return max(1, int(os.environ.get("SWEEP_SLOTS", "5")))


@contextlib.contextmanager
def slot():
    """Hold one ngspice slot of the pool (waits for a free one)."""
    os.makedirs(SLOT_DIR, exist_ok=True)
    while True:
        for k in range(slot_count()):
            fh = open(os.path.join(SLOT_DIR, "slot%d.lock" % k), "a")
            try:
                fcntl.flock(fh, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except OSError:
                fh.close()
                continue
            try:
                yield k
            finally:
                fcntl.flock(fh, fcntl.LOCK_UN)
                fh.close()
            return
        time.sleep(float(os.environ.get("SWEEP_POLL", "1.0")))


lock.SLOT = slot


def git_commit():
    def git(*a):
        return subprocess.run(["git"] + list(a), cwd=ROOT, capture_output=True,
                              text=True).stdout.strip()
    c = git("rev-parse", "--short", "HEAD") or "unknown"
    dirty = git("status", "--porcelain", "--untracked-files=no")
    return c + (" (with uncommitted changes)" if dirty else "")


def check_netlist(schematic=False):
    need = ["build/xschem/buf.spice", "build/ctrl/lewlock_ctrl.spice",
            "build/layout/core_lvs.spice" if schematic else "build/extracted/core.spice"]
    for f in need:
        if not os.path.isfile(os.path.join(ROOT, f)):
            raise SystemExit("sweep: no %s (make all build/extracted/core.spice)" % f)
    if schematic:
        os.environ["LEWLOCK_SCHEMATIC"] = "1"
    else:
        os.environ.pop("LEWLOCK_SCHEMATIC", None)


def corner_env(corner, rundir):
    """lock.py's environment at a corner: build/models_<corner>.spice, no mismatch."""
    models, vdd = lock.corner_models(corner)
    os.makedirs(rundir, exist_ok=True)
    return dict(header=None, netlist=None, rundir=rundir, seed=None, models=models, vdd=vdd)


def sample_header(k, out_dir, corner="tt"):
    """The corner's model header with the kit's mismatch on and `.option seed=k`: the lines of
    sign-off's header for sample k (MC_MM_SWITCH=1, the other MC parameters as at the corner,
    the seed before .temp)."""
    models, vdd = lock.corner_models(corner)
    os.makedirs(out_dir, exist_ok=True)
    lines = []
    with open(models) as fh:
        for ln in fh.read().splitlines():
            if ln.startswith("* "):
                lines.append("* %s sample %d (generated by benches/sweeps/sweeplib.py from %s)"
                             % (corner, k, os.path.relpath(models, ROOT)))
                continue
            if ln.lower().startswith(".param mc_mm_switch"):
                ln = ln.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1")
                if "MC_MM_SWITCH=1" not in ln:
                    raise SystemExit("sweep: %s: unexpected MC line '%s'" % (models, ln))
            if ln.lower().startswith(".temp"):
                lines.append(".option seed=%d" % k)
            lines.append(ln)
    path = os.path.join(out_dir, "%s_sample_%d.spice" % (corner, k))
    with open(path, "w") as fh:
        fh.write("\n".join(lines) + "\n")
    return path, vdd


def sample_env(k, rundir, corner="tt"):
    hdr, vdd = sample_header(k, os.path.join(rundir, "headers"), corner)
    os.makedirs(rundir, exist_ok=True)
    return dict(header=hdr, netlist=None, rundir=rundir, seed=str(k), models=None, vdd=vdd)


class Workers:
    """A thread pool whose threads each own a run folder base/wK (K from 0)."""

    def __init__(self, base, n):
        self.base, self.n = base, n
        self._local = threading.local()
        self._next = 0
        self._mx = threading.Lock()
        self.ex = ThreadPoolExecutor(max_workers=n)

    def folder(self):
        if not hasattr(self._local, "dir"):
            with self._mx:
                k = self._next
                self._next += 1
            self._local.dir = os.path.join(self.base, "w%d" % k)
            os.makedirs(self._local.dir, exist_ok=True)
        return self._local.dir

    def submit(self, fn, *a):
        return self.ex.submit(lambda: fn(self.folder(), *a))


OPEN_CSVS = []


def _stopped(signum, frame):
    for c in OPEN_CSVS:
        try:
            c.write("stopped by signal %d" % signum)
        except OSError:
            pass
    os._exit(128 + signum)


if threading.current_thread() is threading.main_thread():
    signal.signal(signal.SIGTERM, _stopped)
    signal.signal(signal.SIGINT, _stopped)


class Csv:
    """A results CSV with its comment header, rewritten after each row."""

    def __init__(self, path, target, script, columns, corner, netlist, notes):
        self.path = os.path.join(ROOT, path)
        self.columns = columns
        self.meta = [
            "generated by `make %s` (%s); do not edit by hand" % (target, script),
            "commit %s" % git_commit(),
            "date %s" % datetime.datetime.now().strftime("%Y-%m-%d %H:%M"),
            "corner %s" % corner,
            "netlist %s" % netlist,
        ] + notes
        self.rows = []
        self.t0 = time.time()
        self._mx = threading.Lock()
        os.makedirs(os.path.dirname(self.path), exist_ok=True)
        OPEN_CSVS.append(self)

    def add(self, row, state="running"):
        with self._mx:
            self.rows.append(row)
            self.write(state)

    def write(self, state):
        buf = io.StringIO()
        for m in self.meta:
            buf.write("# %s\n" % m)
        buf.write("# state: %s, %d rows, %.0f min of wall time\n"
                  % (state, len(self.rows), (time.time() - self.t0) / 60))
        w = csv.DictWriter(buf, fieldnames=self.columns, extrasaction="raise",
                           lineterminator="\n")
        w.writeheader()
        for r in self.rows:
            w.writerow({k: fmt(r.get(k)) for k in self.columns})
        tmp = self.path + ".tmp"
        with open(tmp, "w") as fh:
            fh.write(buf.getvalue())
        os.replace(tmp, self.path)
        if state != "running" and self in OPEN_CSVS and not state.startswith("stopped"):
            OPEN_CSVS.remove(self)


def fmt(v):
    if v is None:
        return ""
    if isinstance(v, bool):
        return "1" if v else "0"
    if isinstance(v, float):
        return "%.4g" % v if abs(v) < 1e-3 and v != 0 else "%.4f" % v
    return str(v)


def stats(vals):
    vals = [v for v in vals if v is not None]
    if not vals:
        return None, None, None
    return min(vals), statistics.median(vals), max(vals)


def phase_trace(path, f_in, t_en=lock.T_EN):
    """Output phase against time from a wake run's run_<tag>.txt: rising zero crossings of
    v(OUTP) - v(OUTN) after EN, phase against half the input (deg, mod 180) relative to the
    final phase (lockfit's line at the last crossing), wrapped to (-90, 90]."""
    t, v = lockfit.load_wrdata(path)
    tk = lockfit.rising_crossings(t, v)
    tk = tk[tk > t_en]
    ph = lockfit.phase_mod180_deg(tk, f_in)
    final = ph[-1]
    d = (ph - final + 90.0) % 180.0 - 90.0
    return (tk - t_en) * 1e9, d

#!/usr/bin/env python3
"""budget: the centre-frequency error budget, one factor at a time (make budget).

The start-up bench (benches/startup.sp: free-running, no injection, each code 40 ns, f0 from
ten periods of TP-TN in the last 10 ns) at one-factor cases around tt (tt transistors and
passives, 1.8 V, 27 C), on the core's extraction unless the case says schematic. Each case's
model header is written by the Makefile (build/models_<case>.spice, the crossing-models pattern);
the deck is rewritten for it by benches/design/at_corner.py (its models, .temp and vdd dropped,
the header included, the extraction in place of the schematic core), as `make` runs the
crossings. Shifts are each code's f0 against the same code at tt, extracted.
Cases: process as the kit's corners pair transistors and passives (ss with res/cap high, ff with
low) at 1.8 V, 27 C, and split into transistors alone (res/cap nominal) and passives alone (tt
transistors); supply 1.71 and 1.89 V at tt; temperature -40 and 85 C at tt; extraction (the
schematic at tt); and the sign-off corners ss_cold and ff_hot, where the factors act together.
Results: results/centre_budget.csv; runs in build/sweeps/budget/wN/.
"""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sweeplib as sl   # noqa: E402
from sweeplib import lock  # noqa: E402
import at_corner          # noqa: E402

DECK = os.path.join(sl.ROOT, "benches", "startup.sp")
# case, factor, model header (build/models_<h>.spice), extracted, fet, res/cap, temp, vdd
CASES = [
    ("tt", "reference", "tt", True, "tt", "nom", 27, 1.8),
    ("schematic_tt", "extraction", "tt", False, "tt", "nom", 27, 1.8),
    ("ss_27", "process", "bud_ss27", True, "ss", "high", 27, 1.8),
    ("ff_27", "process", "bud_ff27", True, "ff", "low", 27, 1.8),
    ("ss_fet", "process, transistors", "bud_ssfet", True, "ss", "nom", 27, 1.8),
    ("ff_fet", "process, transistors", "bud_fffet", True, "ff", "nom", 27, 1.8),
    ("rc_high", "process, passives", "bud_rchigh", True, "tt", "high", 27, 1.8),
    ("rc_low", "process, passives", "bud_rclow", True, "tt", "low", 27, 1.8),
    ("v171", "supply", "bud_v171", True, "tt", "nom", 27, 1.71),
    ("v189", "supply", "bud_v189", True, "tt", "nom", 27, 1.89),
    ("t_m40", "temperature", "bud_tm40", True, "tt", "nom", -40, 1.8),
    ("t_85", "temperature", "bud_t85", True, "tt", "nom", 85, 1.8),
    ("ss_cold", "corner (all factors)", "ss_cold", True, "ss", "high", -40, 1.71),
    ("ff_hot", "corner (all factors)", "ff_hot", True, "ff", "low", 85, 1.89),
]
COLS = ["case", "factor", "fet", "rescap", "temp_c", "vdd_v", "netlist"] + \
       ["f0_c%d_ghz" % k for k in range(4)] + ["shift_c%d_pct" % k for k in range(4)] + \
       ["shift_max_pct", "step_01_pct", "step_12_pct", "step_23_pct", "status", "reason"]


def one(folder, case):
    name, factor, hdr, ext, fet, rc, temp, vdd = case
    row = dict(case=name, factor=factor, fet=fet, rescap=rc, temp_c=temp, vdd_v=vdd,
               netlist="extracted" if ext else "schematic", status="ok", reason="")
    header = os.path.join(sl.ROOT, "build", "models_%s.spice" % hdr)
    if not os.path.isfile(header):
        row.update(status="failed", reason="no %s (make budget writes it)" % header)
        return row
    deck = at_corner.rewrite(DECK, header, ext)
    try:
        text = lock.run(dict(rundir=folder), "startup_%s" % name, deck)
    except lock.SimError as err:
        row.update(status="sim_failed", reason=str(err))
        return row
    for ln in text.splitlines():
        m = re.match(r"(fosc_c\d_ghz|step_\d\d_pct) = (\S+)", ln.strip())
        if m:
            key = m.group(1).replace("fosc", "f0")
            row[key] = float(m.group(2))
    missing = [k for k in range(4) if ("f0_c%d_ghz" % k) not in row]
    if missing:
        row.update(status="no_oscillation", reason="no oscillation, code(s) %s" % missing)
    return row


def main():
    sl.check_netlist()
    sl.check_netlist(schematic=True)      # the schematic core for the extraction case
    os.environ.pop("LEWLOCK_SCHEMATIC", None)
    base = os.path.join(sl.ROOT, "build", "sweeps", "budget")
    out = sl.Csv("results/centre_budget.csv", "budget", "benches/sweeps/budget.py", COLS,
                 "one factor at a time about tt (tt, res/cap nominal, 1.8 V, 27 C); the cases' "
                 "columns fet, rescap, temp_c, vdd_v",
                 "core extracted (capacitance only) unless netlist says schematic; buffer "
                 "schematic, logic as routed kit cells",
                 ["bench: benches/startup.sp (free-running, no injection, 40 ns a code, f0 from "
                  "ten periods of TP-TN in the last 10 ns), rewritten per case by "
                  "benches/design/at_corner.py; model headers from the Makefile",
                  "shift_cK_pct: f0 of code K against code K at tt extracted; shift_max_pct: "
                  "the largest magnitude over the four codes, with its sign",
                  "compare with the code step (3.7-5.1 % over the corners) and the kept code's "
                  "locking half-width H (7.4-9.3 % over the corners)"])
    pool = sl.Workers(base, 5)
    futs = [pool.submit(one, c) for c in CASES]
    rows = [fu.result() for fu in futs]
    ref = rows[0]
    for r in rows:
        sh = []
        for k in range(4):
            a, b = r.get("f0_c%d_ghz" % k), ref.get("f0_c%d_ghz" % k)
            if a is not None and b is not None:
                r["shift_c%d_pct" % k] = 100 * (a / b - 1)
                sh.append(r["shift_c%d_pct" % k])
        if sh:
            r["shift_max_pct"] = max(sh, key=abs)
        out.rows.append(r)
    out.write("complete")
    print(open(out.path).read())
    return 0 if all(r["status"] == "ok" for r in rows) else 1


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""at_corner: run one plain ngspice deck of the project at a named corner or crossing.

    python3 benches/design/at_corner.py [--extracted] CORNER DECK [DECK ...]

CORNER names a model header that the Makefile writes, build/models_CORNER.spice (tt, ss_cold,
ff_hot and the crossings of doc/crossings.md); each header sets the kit's models for that
corner, `.temp` and `.param vdd`. The deck is copied to build/at/CORNER/ with:
  - its own model lines (`.lib ...sky130.lib.spice ...` or `.include ...build/models_*.spice`)
    and its own `.temp` line and `vdd=` parameter dropped,
  - the corner's header included right after the title line,
  - every relative `.include` made absolute (relative to the deck's own folder),
and run there by ngspice in batch mode with the project's start-up file (SPICE_USERINIT_DIR,
exported by the Makefile; set here when it is missing). With --extracted, the core's schematic
(build/layout/core_lvs.spice) is replaced by its capacitance-only extraction,
build/extracted/core.spice (`signoff extract signoff/core.toml` writes it), whose inner nets are
flat (xbank_a0 for xbank.a0), so probes xcore.xNAME.net become xcore.xNAME_net; the run folder
is then build/at/CORNER_ext/. With LEWLOCK_COILS naming a copy of the coil model (a crossing of the
coil, benches/design/coil_variant.py), the deck's include of spice/coils.spice reads it instead
and the run folder takes its name as a suffix. Prints the run's output; exits with
ngspice's exit code, or 1 when the log holds an error line.
"""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))


def rewrite(deck_path, header, extracted=False):
    here = os.path.dirname(os.path.abspath(deck_path))
    with open(deck_path) as fh:
        lines = fh.read().splitlines()
    out = [lines[0], ".include %s" % header]
    for ln in lines[1:]:
        low = ln.strip().lower()
        if low.startswith(".lib") and "sky130.lib.spice" in low:
            continue
        if low.startswith(".include") and re.search(r"build/models_[a-z_]+\.spice", low):
            continue
        if low.startswith(".temp"):
            continue
        if low.startswith(".param") and re.search(r"\bvdd\s*=", low):
            # drop the deck's own supply, keep its other parameters
            ln = re.sub(r"\bvdd\s*=\s*\S+", "", ln, flags=re.I)
            if not re.sub(r"(?i)\.param", "", ln).strip():
                continue
        if extracted:
            if re.match(r"\s*\.include\s+\S*build/layout/core_lvs\.spice", ln, re.I):
                ln = ".include %s" % os.path.join(ROOT, "build", "extracted", "core.spice")
            ln = re.sub(r"(xcore\.x[a-z0-9]+)\.", r"\1_", ln, flags=re.I)
        coils = os.environ.get("LEWLOCK_COILS")
        if coils and re.match(r"\s*\.include\s+\S*spice/coils\.spice\s*$", ln, re.I):
            ln = ".include %s" % os.path.abspath(coils)
        m = re.match(r"(\s*\.include\s+)(\S+)(.*)$", ln, re.I)
        if m and not os.path.isabs(m.group(2)):
            ln = m.group(1) + os.path.normpath(os.path.join(here, m.group(2))) + m.group(3)
        out.append(ln)
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) < 3:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    extracted = argv[1] == "--extracted"
    if extracted:
        argv = argv[:1] + argv[2:]
        if not os.path.isfile(os.path.join(ROOT, "build", "extracted", "core.spice")):
            print("at_corner: no build/extracted/core.spice (signoff extract signoff/core.toml)",
                  file=sys.stderr)
            return 2
    corner, decks = argv[1], argv[2:]
    header = os.path.join(ROOT, "build", "models_%s.spice" % corner)
    if not os.path.isfile(header):
        print("at_corner: no model header %s (make models crossing-models)" % header,
              file=sys.stderr)
        return 2
    env = dict(os.environ)
    env.setdefault("SPICE_USERINIT_DIR", os.path.join(ROOT, "build", "spiceinit"))
    rc = 0
    for deck in decks:
        rundir = os.path.join(ROOT, "build", "at", corner + ("_ext" if extracted else "")
                              + ("_" + os.path.splitext(os.path.basename(
                                  os.environ["LEWLOCK_COILS"]))[0]
                                 if os.environ.get("LEWLOCK_COILS") else ""))
        os.makedirs(rundir, exist_ok=True)
        name = os.path.splitext(os.path.basename(deck))[0]
        path = os.path.join(rundir, name + ".sp")
        with open(path, "w") as fh:
            fh.write(rewrite(deck, header, extracted))
        p = subprocess.run(["ngspice", "-b", path], cwd=rundir, capture_output=True, text=True,
                           env=env)
        text = p.stdout + p.stderr
        with open(os.path.join(rundir, name + ".log"), "w") as fh:
            fh.write(text)
        print("=== %s at %s" % (name, corner))
        print(text)
        if p.returncode != 0 or any(l.lower().startswith("error") for l in text.splitlines()):
            rc = 1
    return rc


if __name__ == "__main__":
    sys.exit(main(sys.argv))

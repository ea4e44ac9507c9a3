#!/usr/bin/env python3
"""coil_variant: write a copy of the coil model (spice/coils.spice) for a crossing of the coil.

    python3 benches/design/coil_variant.py NAME LS TEMP_C

writes build/coils_NAME.spice with the inductances scaled by LS and every loss scaled as a
copper-like metal at TEMP_C: rt = 1 + 0.0039 / K x (TEMP_C - 27), series R times rt, shunt R
over rt, so Q = 8 / rt at 2.44 GHz (about 10.8 at -40 C, 6.5 at 85 C). The lock bench reads the
copy when LEWLOCK_COILS names it, at_corner.py likewise (design runs outside CI; every row of
the specification uses spice/coils.spice itself, Q = 8).
"""

import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
TCR = 0.0039      # per K, copper-like, about 27 C


def main(argv):
    if len(argv) != 4:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    name, ls, temp = argv[1], float(argv[2]), float(argv[3])
    rt = 1 + TCR * (temp - 27)
    with open(os.path.join(ROOT, "spice", "coils.spice")) as fh:
        text = fh.read()
    text, n1 = re.subn(r"(?m)^\.param ls = 1$", ".param ls = %g" % ls, text)
    text, n2 = re.subn(r"(?m)^\.param rt = 1$", ".param rt = %.4f" % rt, text)
    if n1 != 1 or n2 != 1:
        print("coil_variant: spice/coils.spice has no '.param ls = 1' / '.param rt = 1' line",
              file=sys.stderr)
        return 1
    head = ("* Written by benches/design/coil_variant.py from spice/coils.spice: ls = %g, "
            "%g C (rt = %.4f, Q = %.2f at 2.44 GHz)\n" % (ls, temp, rt, 8 / rt))
    os.makedirs(os.path.join(ROOT, "build"), exist_ok=True)
    out = os.path.join(ROOT, "build", "coils_%s.spice" % name)
    with open(out, "w") as fh:
        fh.write(head + text)
    print("wrote %s (Q = %.2f)" % (out, 8 / rt))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

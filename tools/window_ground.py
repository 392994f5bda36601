#!/usr/bin/env python3
# ==============================================================================
# window_ground.py          window bench with chosen couplings grounded
# ==============================================================================

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ormatch import extraction, ngspice  # noqa: E402

QUIET = {"vss", "vdd", "vbn", "vbp", "0", "gnd"}


class GroundError(ValueError):
    pass


# Each coupling whose net pair matches, in either order, becomes one
# capacitor of the same value from each of its nets to vss, so every net
# keeps its total and loses only the Miller term.
def ground_couplings(text, pattern):
    match = re.compile(pattern)
    lines, count, farads = [], 0, 0.0
    for line in text.splitlines():
        fields = line.split()
        if (len(fields) >= 4 and fields[0][0] in "cC" and not {fields[1], fields[2]} & QUIET
                and (match.search(fields[1] + " " + fields[2]) or match.search(fields[2] + " " + fields[1]))):
            lines.append("%sa %s vss %s" % (fields[0], fields[1], fields[3]))
            lines.append("%sb %s vss %s" % (fields[0], fields[2], fields[3]))
            count += 1
            farads += extraction.value(fields[3])
            continue
        lines.append(line)
    if count == 0:
        raise GroundError("no coupling matches %r" % pattern)
    return "\n".join(lines) + "\n", count, farads


def main(argv):
    if len(argv) != 4:
        raise SystemExit("usage: window_ground.py RUN_FOLDER NAME PATTERN")
    source, name, pattern = pathlib.Path(argv[1]), argv[2], argv[3]
    corner = source.name
    if corner not in ngspice.CORNERS:
        raise SystemExit("window_ground.py: %s is no corner folder of a window bench run" % source)

    folder = (ROOT / "build" / "grounded" / name / corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    text, count, farads = ground_couplings((source / "cells.spice").read_text(), pattern)
    (folder / "cells.spice").write_text(text)
    for item in ("header.spice", ".spiceinit"):
        (folder / item).write_text((source / item).read_text())
    print("grounded_count = %d" % count)
    print("grounded_fF = %.3f" % (farads * 1e15), flush=True)

    vdd, temp = ngspice.CORNERS[corner][3:]
    environ = dict(os.environ, SIGNOFF_HEADER=str(folder / "header.spice"),
                   SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_DIR=str(folder),
                   SIGNOFF_CORNER=corner, SIGNOFF_VDD=str(vdd), SIGNOFF_TEMP=str(temp))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "window.py")], cwd=ROOT, env=environ)
    sys.exit(result.returncode)


if __name__ == "__main__":
    main(sys.argv)

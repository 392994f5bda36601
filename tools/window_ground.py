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


# Each net whose whole name matches gets one more capacitor of the given
# value to vss, placed before the closing .ends of the last subcircuit, so a
# load difference can be tried without a new layout.
def load_nets(text, pattern, farads):
    if not farads > 0:
        raise GroundError("added load %r is not a positive capacitance" % farads)
    match = re.compile(pattern)
    lines = text.splitlines()
    nets = set()
    for line in lines:
        fields = line.split()
        if len(fields) >= 4 and fields[0][0] in "cC":
            extraction.value(fields[3])
            nets.update(net for net in fields[1:3] if net not in QUIET and match.fullmatch(net))
    if not nets:
        raise GroundError("no net matches %r" % pattern)
    ends = [index for index, line in enumerate(lines) if line.strip().lower().startswith(".ends")]
    if not ends:
        raise GroundError("netlist has no .ends")
    added = ["Cload%d %s vss %.6gf" % (index, net, farads * 1e15) for index, net in enumerate(sorted(nets))]
    lines[ends[-1]:ends[-1]] = added
    return "\n".join(lines) + "\n", sorted(nets)


def main(argv):
    if len(argv) == 6 and argv[3] == "--load":
        source, name = pathlib.Path(argv[1]), argv[2]
        pattern, farads = argv[4], extraction.value(argv[5])
    elif len(argv) == 4:
        source, name, pattern, farads = pathlib.Path(argv[1]), argv[2], argv[3], None
    else:
        raise SystemExit("usage: window_ground.py RUN_FOLDER NAME PATTERN\n"
                         "       window_ground.py RUN_FOLDER NAME --load NET_PATTERN CAPACITANCE")
    corner = source.name
    if corner not in ngspice.CORNERS:
        raise SystemExit("window_ground.py: %s is no corner folder of a window bench run" % source)

    folder = (ROOT / "build" / "grounded" / name / corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlist = (source / "cells.spice").read_text()
    if farads is None:
        text, count, farads = ground_couplings(netlist, pattern)
        print("grounded_count = %d" % count)
        print("grounded_fF = %.3f" % (farads * 1e15), flush=True)
    else:
        text, nets = load_nets(netlist, pattern, farads)
        print("loaded_nets = %s" % " ".join(nets))
        print("loaded_fF = %.3f" % (farads * 1e15), flush=True)
    (folder / "cells.spice").write_text(text)
    for item in ("header.spice", ".spiceinit"):
        (folder / item).write_text((source / item).read_text())

    vdd, temp = ngspice.CORNERS[corner][3:]
    environ = dict(os.environ, SIGNOFF_HEADER=str(folder / "header.spice"),
                   SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_DIR=str(folder),
                   SIGNOFF_CORNER=corner, SIGNOFF_VDD=str(vdd), SIGNOFF_TEMP=str(temp))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "window.py")], cwd=ROOT, env=environ)
    sys.exit(result.returncode)


if __name__ == "__main__":
    main(sys.argv)

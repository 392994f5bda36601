# ==============================================================================
# ngspice.py                 ngspice runs for the command benches
# ==============================================================================
"""Deck assembly and batch runs of ngspice inside a signoff bench folder."""

import os
import pathlib
import resource
import subprocess

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
LEVELS = ROOT / "spice"


class SimulationError(RuntimeError):
    pass


# Gmin stepping fails on most sampler decks and costs about 110 CPU s before
# source stepping takes over, so the runs outside signoff try source stepping
# alone. Seed 1 at ss gives the same start point both ways (1.72607 T).
SOURCE_STEPPING = ".option gminsteps=0"

# KLU in place of Sparse 1.3. On the sampler deck, after its operating point,
# Sparse kept an order with 69,102 fill-in entries against KLU's 7,452, and its
# factor took 114 of 224 s; with KLU the run took 110 s, factor 4 s, and its
# c0 and c16 edges agreed within 0.01 ps. No deck here runs .noise or holds an
# HBT, which KLU does not serve.
SOLVER = ".options klu"


# ------------------------------------------------------------------------------
# Bench environment
# ------------------------------------------------------------------------------

class Bench:
    """The corner, header and cell netlist that signoff hands a command bench."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                   "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
                   if not environ.get(key)]
        if missing:
            raise SimulationError("not run by signoff: %s unset" % ", ".join(missing))
        self.header = pathlib.Path(environ["SIGNOFF_HEADER"])
        self.netlist = pathlib.Path(environ["SIGNOFF_NETLIST"])
        self.folder = pathlib.Path(environ["SIGNOFF_DIR"])
        self.corner = environ["SIGNOFF_CORNER"]
        self.process = environ.get("SIGNOFF_PROCESS", self.corner)
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.temp = float(environ["SIGNOFF_TEMP"])
        self.seed = environ.get("SIGNOFF_SEED") or None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError("%s is missing" % path)
        self.cells = self.netlist.read_text()

    def deck(self, name, title, body, levels=()):
        """Write a deck that includes the corner, the cells and the named levels.

        A level that the cell netlist already defines, such as an extracted
        window, is left out.
        """
        lines = [title.strip(), ".include %s" % self.header, ".include %s" % self.netlist, SOLVER]
        for level in own_levels(self.cells, levels):
            path = LEVELS / ("%s.spice" % level)
            if not path.is_file():
                raise SimulationError("level %s is missing" % path)
            lines.append(".include %s" % path)
        lines.append(body.strip())
        lines.append(".end")
        path = self.folder / name
        path.write_text("\n".join(lines) + "\n")
        return path


def defined_subckts(text):
    """Names (lower case) of the subcircuits that a netlist defines."""
    names = set()
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            names.add(words[1].lower())
    return names


def own_levels(cells, levels):
    """The hand-written levels that the cell netlist text does not define itself.

    signoff puts a listed drawn block, flat and extracted, into the cell
    netlist, and a second definition from spice/ would replace it.
    """
    defined = defined_subckts(cells)
    return [level for level in levels if level.lower() not in defined]


def subckt_text(cells, name):
    """Lines of one subcircuit of a netlist, header to .ends, or None where it is not defined."""
    lines, inside = [], False
    for line in cells.splitlines():
        words = line.lower().split()
        if words[:2] == [".subckt", name.lower()]:
            inside = True
        if inside:
            lines.append(line)
            if words[:1] and words[0].startswith(".ends"):
                return "\n".join(lines)
    if inside:
        raise SimulationError("subcircuit %s has no .ends" % name)
    return None


def extracted_window(cells):
    """True where the cell netlist defines the window flat, as its extraction does.

    A schematic window (signoff's --schematic view) instantiates tap_cell and
    the other leaves of the same netlist, so it is not flat.
    """
    body = subckt_text(cells, "window")
    if body is None:
        return False
    defined = defined_subckts(cells)
    for line in body.splitlines()[1:]:
        words = [word for word in line.split() if "=" not in word]
        if len(words) > 1 and words[0][0] in "xX" and words[-1].lower() in defined:
            return False
    return True


def window_node(window, net, flat=None):
    """Deck name of a net of a window instance (window is its path, e.g. xs.xwin1).

    net is the path below the window: a window net (td0p, m1) keeps its name
    in both views, and a net inside a leaf (xc1.midn) needs flat, because the
    extraction flattens x1/n to x1_n.
    """
    parts = str(net).split(".")
    if not window or any(not part or part != part.strip() for part in parts):
        raise SimulationError("no window net %r under %r" % (net, window))
    if len(parts) > 1:
        if flat is None:
            raise SimulationError("%s lies inside a leaf of the window, so its view must be given" % net)
        if flat:
            return "%s.%s" % (window, "_".join(parts))
    return "%s.%s" % (window, net)


# ------------------------------------------------------------------------------
# Corner header outside signoff
# ------------------------------------------------------------------------------

CORNERS = {
    "tt": ("tt", "typ", "tt", 1.20, 27),
    "ss": ("ss", "wcs", "ss", 1.14, 125),
    "ff": ("ff", "bcs", "ff", 1.26, -40),
}


def local_header(corner, vdd=None, seed=None):
    """Model lines of a corner for development decks that signoff does not run.

    vdd replaces the corner's supply. A seed selects the mismatch libraries of
    the MOS devices and resistors, and adds the bondpad model.
    """
    if corner not in CORNERS:
        raise SimulationError("no corner %s" % corner)
    mos, rc, diode, nominal, temp = CORNERS[corner]
    vdd = nominal if vdd is None else vdd
    models = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    varied = "" if seed is None else "_mismatch"
    lines = [
        "* %s, development header" % corner if seed is None else "* %s with mismatch, seed %d" % (corner, seed),
        ".lib %s/cornerMOSlv.lib mos_%s%s" % (models, mos, varied),
        ".lib %s/cornerMOShv.lib mos_%s%s" % (models, mos, varied),
        ".lib %s/cornerRES.lib res_%s%s" % (models, rc, varied),
        ".lib %s/cornerCAP.lib cap_%s" % (models, rc),
        ".lib %s/cornerHBT.lib hbt_%s" % (models, rc),
        ".lib %s/cornerDIO.lib dio_%s" % (models, diode),
    ]
    if seed is not None:
        lines += [".include %s/sg13g2_bondpad.lib" % models, ".option seed=%d" % seed]
    lines += [".temp %g" % temp, ".param vdd=%g" % vdd]
    return "\n".join(lines) + "\n"


# drawn blocks: their capacitance extraction, as signoff puts it into a bench
DRAWN = {"window": ("build/extracted/window.spice", "make extracted")}


def cell_netlist(cell):
    """Netlist file of a cell outside signoff: a drawn block's extraction, or a leaf's xschem netlist."""
    path, target = DRAWN.get(cell, ("build/xschem/%s.spice" % cell, "make netlists"))
    path = ROOT / path
    if not path.is_file():
        raise SimulationError("%s is missing; run %s" % (path, target))
    return path


def local_bench(corner, folder, cells, header=None):
    """A bench folder outside signoff: a corner header and the named cell netlists.

    A drawn block among cells (the window) comes as its extraction, flat, and
    Bench.deck then leaves out its level from spice/.
    """
    if corner not in CORNERS:
        raise SimulationError("no corner %s" % corner)
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    texts = [cell_netlist(cell).read_text() for cell in cells]
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(texts))
    header_path = folder / "header.spice"
    header_path.write_text(header if header is not None else local_header(corner))
    vdd, temp = CORNERS[corner][3:]
    return Bench(dict(SIGNOFF_HEADER=str(header_path), SIGNOFF_NETLIST=str(netlist),
                      SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=corner,
                      SIGNOFF_VDD=str(vdd), SIGNOFF_TEMP=str(temp)))


# ------------------------------------------------------------------------------
# Running ngspice
# ------------------------------------------------------------------------------

def spiceinit(folder):
    """One thread a run, and the kit's compiled models."""
    osdi = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for model in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"):
        path = osdi / ("%s.osdi" % model)
        if not path.is_file():
            raise SimulationError("%s is missing" % path)
        lines.append("osdi %s" % path)
    (pathlib.Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(deck, timeout=3600):
    """Run a deck in batch mode in its own folder and return its log."""
    deck = pathlib.Path(deck)
    spiceinit(deck.parent)
    log = deck.with_suffix(".log")
    try:
        result = subprocess.run(["ngspice", "-b", "-o", log.name, deck.name], cwd=deck.parent,
                                stdin=subprocess.DEVNULL, capture_output=True, text=True,
                                timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError("%s: ngspice timed out after %d s" % (deck.name, timeout))
    text = log.read_text() if log.is_file() else ""
    failed = result.returncode != 0
    for marker in ("Error", "error:", "aborted", "doAnalyses", "Timestep too small",
                   "simulation(s) aborted", "could not find", "unknown subckt"):
        if marker in text:
            failed = True
    if failed:
        tail = "\n".join(text.splitlines()[-30:])
        raise SimulationError("%s failed (exit %d):\n%s" % (deck.name, result.returncode, tail))
    return text


def operating_point_seconds(log):
    """Analysis time (s) outside the transient, from the last `rusage all` of a log."""
    total, transient = None, None
    for line in log.splitlines():
        words = line.split("=")
        if len(words) != 2:
            continue
        key = words[0].strip()
        try:
            value = float(words[1])
        except ValueError:
            continue
        if key == "Total analysis time (seconds)":
            total = value
        elif key == "Transient analysis time":
            transient = value
    if total is None or transient is None:
        raise SimulationError("the log holds no analysis times (rusage all)")
    return total - transient


def measures(log, names):
    """Values of .meas results by name; a failed or missing measure raises."""
    values = {}
    for line in log.splitlines():
        parts = line.replace("=", " = ").split()
        if len(parts) >= 3 and parts[1] == "=":
            key = parts[0].lower()
            try:
                values[key] = float(parts[2])
            except ValueError:
                continue
    found = {}
    for name in names:
        key = name.lower()
        if key not in values:
            raise SimulationError("measure %s failed or is missing" % name)
        found[name] = values[key]
    return found


def read_wrdata(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError("%s is missing" % path)
    with open(path) as handle:
        header = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if data.size == 0:
        raise SimulationError("%s holds no data" % path)
    columns = {name.lower(): index for index, name in enumerate(header)}
    result = {"time" if header[0].lower() in ("time", "frequency") else header[0]: data[:, 0]}
    for name in names:
        key = name.lower()
        if key not in columns:
            raise SimulationError("%s has no column %s" % (path, name))
        result[name] = data[:, columns[key]]
    return result

# ==============================================================================
# deck_parts.py             deck blocks shared by the benches
# ==============================================================================

import pathlib

from ormatch import ngspice

NETLISTS = ngspice.ROOT / "build" / "xschem"


# ------------------------------------------------------------------------------
# Stimulus and chain bias
# ------------------------------------------------------------------------------

# p twice the n width, so the edges into a cell rise and fall alike
STIM_INV = """.subckt stim_inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xn y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends stim_inv"""

# idac and icp into diodes of the bias_gen mirror unit; xbgn is ten tail units
# of the front end on bg_vbn
CHAIN_BIAS = """vdd   vdd  0 {vdd}
vbias vddb 0 {vdd}
vss   vss  0 0
iref  vddb iref 20u
rref  iref 0 1meg
xbg   iref bg_vbn idac ibias icp vddb 0 bias_gen
xdac  idac idac 0 0 sg13_lv_nmos w=8u l=4u ng=1 m=1
xicp  icp  icp  0 0 sg13_lv_nmos w=8u l=4u ng=1 m=1
xbgn  0 bg_vbn 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=10
vctl  vctl 0 %s
xbias vctl ibias vbn vbp vddb 0 0 dll_bias"""


def stim_inv():
    """Kit inverter subcircuit that gives the PWL and pulse sources real edges."""
    return STIM_INV


def chain_bias(vctl):
    """Supplies, bias_gen and dll_bias with vctl held by a source (vctl is deck text)."""
    vctl = str(vctl).strip()
    if not vctl:
        raise ngspice.SimulationError("no vctl value")
    return CHAIN_BIAS % vctl


def transient(step, stop, name, probes):
    """Transient from the operating point, writing the probes to NAME.dat (step, stop as deck text).

    The 1e12 ohm shunt gives the floating dynamic nodes of TSPC flops a DC path.
    """
    if not probes:
        raise ngspice.SimulationError("no probes to write")
    return "\n".join([".option rshunt=1e12", ".tran %s %s" % (step, stop), ".control", "run",
                      "set wr_singlescale", "set wr_vecnames", "wrdata %s.dat %s" % (name, " ".join(probes)),
                      ".endc"])


# ------------------------------------------------------------------------------
# Front end
# ------------------------------------------------------------------------------

# the current outputs end in diodes of the bias_gen mirror unit
BIAS_GEN_LOADS = [
    ("rshunt", "iref 0 1meg"),
    ("xbias",  "iref vbn idac idll icp vdd 0 bias_gen"),
    ("xdac",   "idac idac 0 0 sg13_lv_nmos w=8u l=4u ng=1 m=1"),
    ("xdll",   "idll idll 0 0 sg13_lv_nmos w=8u l=4u ng=1 m=1"),
    ("xcp",    "icp  icp  0 0 sg13_lv_nmos w=8u l=4u ng=1 m=1"),
]


def bias_gen_loads(column=8):
    """iref shunt, bias_gen and a diode on each output, names padded to a column."""
    return "\n".join("%-*s%s" % (column, name, rest) for name, rest in BIAS_GEN_LOADS)


def ctle_code(vdd, code):
    """Sources of the three CTLE code bits, each through 1 kohm as from the logic."""
    if not 0 <= int(code) < 8:
        raise ngspice.SimulationError("CTLE code %r is not 0 to 7" % (code,))
    lines = []
    for bit in range(3):
        lines.append("vcode%d code%d 0 %g" % (bit, bit, vdd * ((int(code) >> bit) & 1)))
        lines.append("rcode%d code%d c%d 1k" % (bit, bit, bit))
    return "\n".join(lines)


def front_end(out_p, out_n):
    """Pads, termination, CTLE and limiter from padp and padn to datap and datan."""
    return "\n".join([
        "xpadp  padp inp vdd 0 rx_pad",
        "xpadn  padn inn vdd 0 rx_pad",
        "xterm  inp inn vcm vdd 0 rx_term",
        "xctle  inp inn %s %s c0 c1 c2 vbn vdd 0 ctle" % (out_p, out_n),
        "xlim   %s %s datap datan vbn vdd 0 limiter" % (out_p, out_n),
    ])


# ------------------------------------------------------------------------------
# Decks outside signoff
# ------------------------------------------------------------------------------

def includes(cells, levels=(), files=(), netlists=NETLISTS):
    """.include lines of leaf netlists, hand-written levels and other files; a missing one fails."""
    paths = [pathlib.Path(netlists) / ("%s.spice" % cell) for cell in cells]
    for path in paths:
        if not path.is_file():
            raise ngspice.SimulationError("%s is missing; run make netlists" % path)
    for name in levels:
        path = ngspice.LEVELS / ("%s.spice" % name)
        if not path.is_file():
            raise ngspice.SimulationError("level %s is missing" % path)
        paths.append(path)
    for path in map(pathlib.Path, files):
        if not path.is_file():
            raise ngspice.SimulationError("%s is missing" % path)
        paths.append(path)
    return [".include %s" % path for path in paths]


def write_deck(path, title, header, lines, body):
    """Title, corner header, include lines and body, closed by .end."""
    path = pathlib.Path(path)
    text = "\n".join([title.strip(), header.strip("\n")] + list(lines) + [body, ".end"])
    path.write_text(text + "\n")
    return path

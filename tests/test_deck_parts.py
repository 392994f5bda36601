# ==============================================================================
# test_deck_parts.py        shared deck blocks and local deck set-up
# ==============================================================================
import re

import pytest

from ormatch import deck_parts, flop, lock, ngspice

ROOT = ngspice.ROOT


def elements(text):
    return [line.split() for line in text.splitlines() if line.strip() and not line.startswith("*")]


def write(folder, name, text="* empty\n"):
    path = folder / name
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# Stimulus and chain bias
# ------------------------------------------------------------------------------

def test_stim_inv_is_one_kit_inverter_with_the_p_twice_the_n():
    rows = elements(deck_parts.stim_inv())
    assert rows[0] == [".subckt", "stim_inv", "a", "y", "vdd", "vss"]
    assert rows[-1] == [".ends", "stim_inv"]
    pmos, nmos = rows[1], rows[2]
    assert pmos[:5] == ["xp", "y", "a", "vdd", "vdd"] and pmos[5] == "sg13_lv_pmos" and "w=2u" in pmos
    assert nmos[:5] == ["xn", "y", "a", "vss", "vss"] and nmos[5] == "sg13_lv_nmos" and "w=1u" in nmos


def test_chain_bias_holds_vctl_at_the_given_text():
    rows = {row[0]: row for row in elements(deck_parts.chain_bias("0.6123"))}
    assert rows["vctl"] == ["vctl", "vctl", "0", "0.6123"]
    assert rows["iref"][3] == "20u" and rows["rref"][3] == "1meg"
    assert rows["xbias"][-1] == "dll_bias" and rows["xbg"][-1] == "bias_gen"
    with pytest.raises(ngspice.SimulationError, match="vctl"):
        deck_parts.chain_bias("  ")


def test_lock_and_flop_decks_carry_one_stim_inv_and_one_bias_block(tmp_path):
    bench = ngspice.Bench(dict(SIGNOFF_HEADER=str(write(tmp_path, "h.spice")),
                               SIGNOFF_NETLIST=str(write(tmp_path, "c.spice")), SIGNOFF_DIR=str(tmp_path),
                               SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.2", SIGNOFF_TEMP="27"))
    decks = [flop.aperture_deck(bench, "aperture", -100e-12, True, 0.61234),
             lock.lock_deck(bench, "lock", *lock.edges(3))]
    for deck, vctl in zip(decks, ("0.6123", "0")):
        text = deck.read_text()
        assert text.count(".subckt stim_inv") == 1 and text.count("bias_gen") == 1
        assert "vctl  vctl 0 %s\n" % vctl in text
        assert text.splitlines()[-1] == ".end"


# ------------------------------------------------------------------------------
# Front end
# ------------------------------------------------------------------------------

def test_ctle_code_sets_each_bit_from_the_low_end():
    rows = {row[0]: row for row in elements(deck_parts.ctle_code(1.2, 6))}
    assert [float(rows["vcode%d" % bit][3]) for bit in range(3)] == [0.0, 1.2, 1.2]
    assert rows["rcode2"] == ["rcode2", "code2", "c2", "1k"]
    for code in (-1, 8):
        with pytest.raises(ngspice.SimulationError, match="CTLE code"):
            deck_parts.ctle_code(1.2, code)


def test_bias_gen_loads_pad_names_to_the_column():
    lines = deck_parts.bias_gen_loads(7).splitlines()
    assert lines[0] == "rshunt iref 0 1meg"
    assert lines[1].startswith("xbias  iref vbn idac idll icp vdd 0 bias_gen")
    assert deck_parts.bias_gen_loads().splitlines()[0] == "rshunt  iref 0 1meg"


def test_front_end_runs_the_ctle_into_the_limiter_on_the_named_nets():
    rows = {row[0]: row for row in elements(deck_parts.front_end("outp", "outn"))}
    assert rows["xctle"][3:5] == ["outp", "outn"]
    assert rows["xlim"][1:5] == ["outp", "outn", "datap", "datan"]


# ------------------------------------------------------------------------------
# Decks outside signoff
# ------------------------------------------------------------------------------

def test_includes_list_cells_then_levels_then_files(tmp_path):
    write(tmp_path, "rx_pad.spice")
    extra = write(tmp_path, "channel.spice")
    lines = deck_parts.includes(["rx_pad"], ["ctle"], [extra], netlists=tmp_path)
    assert lines == [".include %s" % (tmp_path / "rx_pad.spice"),
                     ".include %s" % (ngspice.LEVELS / "ctle.spice"), ".include %s" % extra]


def test_includes_refuse_a_missing_cell_level_or_file(tmp_path):
    write(tmp_path, "rx_pad.spice")
    with pytest.raises(ngspice.SimulationError, match="make netlists"):
        deck_parts.includes(["rx_pad", "no_cell"], netlists=tmp_path)
    with pytest.raises(ngspice.SimulationError, match="level"):
        deck_parts.includes(["rx_pad"], ["no_level"], netlists=tmp_path)
    with pytest.raises(ngspice.SimulationError, match="missing"):
        deck_parts.includes(["rx_pad"], files=[tmp_path / "none.spice"], netlists=tmp_path)


def test_write_deck_puts_the_title_first_and_end_last(tmp_path):
    path = deck_parts.write_deck(tmp_path / "deck.sp", "title line", "* header\n.temp 27\n",
                                 [".include a.spice"], "\nr1 a 0 1k")
    assert path.read_text() == "title line\n* header\n.temp 27\n.include a.spice\n\nr1 a 0 1k\n.end\n"


def test_local_header_moves_vdd_and_selects_the_mismatch_libraries():
    plain = ngspice.local_header("ss")
    assert ".param vdd=1.14\n" in plain and "_mismatch" not in plain and "seed" not in plain
    moved = ngspice.local_header("ss", vdd=1.13)
    assert ".param vdd=1.13\n" in moved and ".temp 125\n" in moved
    varied = ngspice.local_header("ff", seed=7)
    assert "mos_ff_mismatch" in varied and "res_bcs_mismatch" in varied and "cap_bcs\n" in varied
    assert ".option seed=7\n" in varied and "sg13g2_bondpad.lib" in varied
    with pytest.raises(ngspice.SimulationError, match="corner"):
        ngspice.local_header("sf")


def test_every_dll_bias_instance_has_the_ports_of_the_schematic():
    schematic = (ROOT / "cells" / "dll_bias.sch").read_text()
    ports = len(re.findall(r"^C \{(?:ipin|opin|iopin)\.sym\}", schematic, re.M))
    assert ports == 7
    sources = [deck_parts.chain_bias("0.6"), (ROOT / "spice" / "sampler.spice").read_text(),
               (ROOT / "ormatch" / "phase_decks.py").read_text(), (ROOT / "benches" / "dll.py").read_text()]
    instances = [line.strip().strip('",') for text in sources for line in text.splitlines()
                 if re.match(r'\s*"?x\w*\s.*\sdll_bias"?,?\s*$', line)]
    assert len(instances) == 4
    assert all(len(line.split()) == ports + 2 for line in instances), instances

import os
import re
import shutil
import sys
import types

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import bench  # noqa: E402
from model.network import ModelError  # noqa: E402

VDD = 1.2
WIDTH = 290e-12
RESISTANCES = (2.5, 4.0)
SWITCH_ON = 3.0
SWITCH = re.compile(r"^XMsw(\d)([pn]) (\S+) (\S+) 0 0 sg13_lv_nmos \$SWITCH$", re.MULTILINE)

# The driver is an ideal buffer, so the gate follows the slot pulse through its line alone.
STAND_IN_CELLS = """* stand-in cells for the switch_g deck
.subckt swdrv IN G VDD VSS
Ebuffer G VSS IN VSS 1
.ends swdrv
"""

PLANTED = ("        conductance = -(positive - negative) / span\n",
           "        conductance = -2 * (positive - negative) / span\n")


def known_parts(match):
    """Rows 1 and 2 get a fixed resistor in the switch's place, row 3 a switch of SWITCH_ON."""
    row, side, drain, gate = match.groups()
    if row == "3":
        return f"Ssw{row}{side} {drain} 0 {gate} 0 gate_switch"
    return f"Rsw{row}{side} {drain} 0 {RESISTANCES[int(row) - 1]}"


@pytest.fixture(scope="module")
def run_folder(tmp_path_factory):
    """The bench's own switch_g deck with known parts for the switches, run by the bench."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on the path")
    folder = tmp_path_factory.mktemp("switch_g")
    decks = folder / "decks"
    decks.mkdir()
    deck, count = SWITCH.subn(known_parts, open(os.path.join(bench.DECKS, "switch_g.sp")).read())
    assert count == 6, "the switch_g deck no longer has its six switch lines"
    deck = deck.replace(".control", f".model gate_switch sw vt={VDD / 2} vh=0.01 ron={SWITCH_ON} roff=1e9\n\n"
                                     ".control", 1)
    (decks / "switch_g.sp").write_text(deck)
    (folder / "header.spice").write_text(f".param vdd={VDD}\n")
    (folder / "cells.spice").write_text(STAND_IN_CELLS)
    values = {"SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
              "EDGE_RISE": "40p", "EDGE_FALL": "25p", "WIDTH": f"{WIDTH:g}"}
    for row in (1, 2, 3):
        values[f"RLINE{row}"] = "2"
        values[f"CLINE{row}"] = "30f"
    bench.switch_responses(str(folder), values, VDD, decks=str(decks))
    return folder


def check_known_answer(responses):
    """A fixed resistor reads 1/R all through the record, and the switch 1/SWITCH_ON while its gate
    is above VDD/2, from the input's rise to its fall."""
    for response, resistance in zip(responses, RESISTANCES):
        assert response.conductance == pytest.approx(1 / resistance, rel=1e-3)
        assert response.closed(WIDTH) == pytest.approx(1 / resistance, rel=1e-3)
    switch = responses[2]
    assert switch.closed(WIDTH) == pytest.approx(1 / SWITCH_ON, rel=1e-3)
    assert switch.turn_on == pytest.approx(0.0, abs=5e-12)
    assert switch.turn_off == pytest.approx(0.0, abs=5e-12)
    outside = (switch.time < switch.rise - 20e-12) | (switch.time > switch.fall + 20e-12)
    assert np.all(switch.conductance[outside] < 1e-6)


def planted_bench():
    """A copy of the bench with a deliberate test bug: every switch conductance is read twice over."""
    source = open(bench.__file__).read()
    assert source.count(PLANTED[0]) == 1, "the bench's conductance line has changed"
    module = types.ModuleType("planted_bench")
    module.__file__ = bench.__file__
    exec(compile(source.replace(*PLANTED), bench.__file__, "exec"), module.__dict__)
    return module


def test_known_parts_read_back_through_the_bench(run_folder):
    check_known_answer(bench.read_switch_responses(str(run_folder), VDD))


def test_doubled_conductance_fails_the_known_answer(run_folder):
    responses = planted_bench().read_switch_responses(str(run_folder), VDD)
    with pytest.raises(AssertionError):
        check_known_answer(responses)


def test_missing_or_reversed_probe_pair_fails(run_folder, tmp_path):
    shutil.copy(run_folder / "switch_g.txt", tmp_path / "switch_g.txt")
    with pytest.raises(ModelError, match="no such file"):
        bench.read_switch_responses(str(tmp_path), VDD)
    deck = (run_folder / "model_switch_g.sp").read_text()
    (tmp_path / "model_switch_g.sp").write_text(deck.replace("Vneg2 neg2 0 -5m", "Vneg2 neg2 0 5m"))
    with pytest.raises(ModelError, match="row 2"):
        bench.read_switch_responses(str(tmp_path), VDD)


def test_garbled_switch_record_fails(run_folder, tmp_path):
    shutil.copy(run_folder / "model_switch_g.sp", tmp_path / "model_switch_g.sp")
    lines = (run_folder / "switch_g.txt").read_text().splitlines()
    (tmp_path / "switch_g.txt").write_text("\n".join(lines[:40] + ["1e-10 0.1 x"] + lines[41:]) + "\n")
    with pytest.raises(ModelError, match="unreadable"):
        bench.read_switch_responses(str(tmp_path), VDD)

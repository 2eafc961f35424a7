"""Delta VBE bench against the hand value"""

import math

import pytest

from cases.bjt_wiring_cases import miswired
from conftest import ROOT
from pdbgr import spice

BENCH = ROOT / "benches/bjt_array.sp"
SCHEMATIC = ROOT / "cells/sky130/bjt_array.spice"

# kT/q at 27 C times ln 8
HAND_MV = 25.85 * math.log(8)
TOLERANCE = 0.03


def dvbe_mv(schematic, folder, bench=BENCH):
    deck = spice.deck_with("sky130", bench.read_text(), [schematic], temp=27)
    found = spice.run(deck, folder)
    if "dvbe_mv" not in found:
        raise spice.SimulationError("the bench printed no dvbe_mv")
    return found["dvbe_mv"]


def near_hand(value):
    return abs(value - HAND_MV) <= TOLERANCE * HAND_MV


def test_hand_value():
    assert HAND_MV == pytest.approx(53.75, abs=0.01)


def test_schematic_matches_hand_value(tmp_path):
    value = dvbe_mv(SCHEMATIC, tmp_path)
    print(f"delta VBE at 27 C: {value:.3f} mV, hand value {HAND_MV:.2f} mV")
    assert near_hand(value)


@pytest.mark.parametrize("units", [1, 4])
def test_miswired_array_fails(tmp_path, units):
    netlist = tmp_path / "miswired.spice"
    netlist.write_text(miswired(units))
    value = dvbe_mv(netlist, tmp_path / "run")
    print(f"1:{units} wiring: {value:.3f} mV")
    assert not near_hand(value)


def test_full_wiring_case_passes(tmp_path):
    netlist = tmp_path / "full.spice"
    netlist.write_text(miswired(8))
    assert near_hand(dvbe_mv(netlist, tmp_path / "run"))


def test_garbled_figure_fails():
    with pytest.raises(spice.SimulationError, match="no number"):
        spice.figures("dvbe_mv = fifty\n")


def test_missing_figure_fails(tmp_path):
    bench = tmp_path / "quiet.sp"
    bench.write_text("* bench that prints nothing\nxdut e1 e2 0 bjt_array\nie1 0 e1 100n\nie2 0 e2 100n\n"
                     ".control\nop\n.endc\n.end\n")
    with pytest.raises(spice.SimulationError, match="no dvbe_mv"):
        dvbe_mv(SCHEMATIC, tmp_path / "run", bench)


def test_failed_simulation_raises(tmp_path):
    deck = spice.deck_with("sky130", "* broken\nxq a b c no_such_cell\n.control\nop\n.endc\n.end\n", [])
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path)


def test_unknown_kit_has_no_models():
    with pytest.raises(spice.SimulationError, match="nokit"):
        spice.model_lines("nokit")

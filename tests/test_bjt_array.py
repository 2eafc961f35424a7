"""BJT array layout tests"""

import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT
from pdbgr.kits import KitError, kit
from pdbgr.layout.bjt_array import bjt_array

KIT = kit("sky130")


@pytest.fixture(scope="module")
def drawn():
    return bjt_array("sky130")


def flat(drawn, name):
    index = KIT.layer(drawn.layout, name)
    return db.Region(drawn.cell.begin_shapes_rec(index)).merged()


def test_unknown_kit_stops():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        bjt_array("nokit")


def test_build_stops_on_unknown_kit(tmp_path):
    result = subprocess.run([sys.executable, "-m", "pdbgr.build", "nokit", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "nokit" in result.stderr


def test_nine_units_each_marked(drawn):
    markers = flat(drawn, "pnpid")
    wells = flat(drawn, "nwell")
    assert markers.count() == 9
    assert (wells - markers).is_empty()


def test_emitter_area_in_extraction_window(drawn):
    emitters = (flat(drawn, "diff") & flat(drawn, "psdm") & flat(drawn, "nwell")).merged()
    areas = sorted(polygon.area() * drawn.layout.dbu ** 2 for polygon in emitters.each())
    print(f"emitter areas: {areas[0]:.4f} to {areas[-1]:.4f} um2")
    assert len(areas) == 9
    assert all(11.55 < area < 11.57 for area in areas)


def test_q1_in_centre(drawn):
    markers = sorted(flat(drawn, "pnpid").each(), key=lambda polygon: polygon.bbox().center().abs())
    assert markers[0].bbox().center() == db.Point(0, 0)
    q1 = [line for line in drawn.spice.splitlines() if line.endswith(KIT.pnp_model) and " E1 " in line]
    assert [line.split()[0] for line in q1] == ["XQ1_11"]


def test_ports_labelled_on_metal_in_top_cell(drawn):
    layout, cell = drawn.layout, drawn.cell
    for port in drawn.ports:
        texts = [shape.text for shape in cell.shapes(KIT.layer(layout, port.layer + ".label")).each()
                 if shape.text.string == port.name]
        assert len(texts) == 1, port.name
        metal = flat(drawn, port.layer)
        point = texts[0].trans.disp
        assert metal.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count() == 1, port.name
    assert sorted(port.name for port in drawn.ports) == ["E1", "E2", "VSS"]


def test_drawn_subcircuit_matches_layout(drawn):
    lines = drawn.spice.splitlines()
    assert lines[0].split()[2:] == ["E1", "E2", "VSS"]
    devices = [line.split() for line in lines if line.startswith("X")]
    assert len(devices) == flat(drawn, "pnpid").count()
    assert sorted(device[3] for device in devices) == ["E1"] + ["E2"] * 8
    assert all(device[1:3] == ["VSS", "VSS"] for device in devices)


def test_lvs_schematic_has_the_drawn_devices(drawn):
    schematic = [line.split() for line in (ROOT / "cells/sky130/bjt_array.spice").read_text().splitlines()
                 if line.startswith("X")]
    drawn_devices = [line.split() for line in drawn.spice.splitlines() if line.startswith("X")]
    assert sorted(device[1:] for device in schematic) == sorted(device[1:] for device in drawn_devices)


def test_unit_pitch_keeps_well_spacing(drawn):
    wells = flat(drawn, "nwell")
    assert wells.space_check(round(KIT.rules["nwell.space"] * 1000)).count() == 0

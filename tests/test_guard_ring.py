"""Guard-ring check tests"""

import pytest

from cases import guard_ring_cases as cases
from pdbgr.checks import guard_ring
from pdbgr.checks.guard_ring import GuardRingError


def check(layout, tmp_path):
    path = cases.write(layout, tmp_path / "case.gds")
    return guard_ring.check(path, "bjt_array")


def test_built_cell_passes(tmp_path):
    layout, _ = cases.built()
    result = check(layout, tmp_path)
    print(f"built ring: {result}")
    assert result["largest_gap_um"] < result["limit_um"]


def test_gap_of_one_grid_step_fails(tmp_path):
    layout, cell = cases.built()
    cases.slot(layout, cell, 0.005)
    with pytest.raises(GuardRingError, match="no closed ring"):
        check(layout, tmp_path)


def test_row_short_by_one_pitch_fails(tmp_path):
    layout, cell = cases.built()
    cases.short_row(layout, cell)
    with pytest.raises(GuardRingError, match="gap of"):
        check(layout, tmp_path)


def test_gap_at_limit_fails(tmp_path):
    layout, cell = cases.built()
    cases.widen(layout, cell, 20, 0.51)
    with pytest.raises(GuardRingError, match="gap of 0.510"):
        check(layout, tmp_path)


def test_gap_just_inside_limit_passes(tmp_path):
    layout, cell = cases.built()
    cases.widen(layout, cell, 20, 0.505)
    assert check(layout, tmp_path)["largest_gap_um"] == pytest.approx(0.505)


@pytest.mark.parametrize("first, second", [(0.85, 0.51), (0.51, 0.85)])
def test_largest_of_two_failing_gaps_is_reported(tmp_path, first, second):
    layout, cell = cases.built()
    cases.widen(layout, cell, 10, first)
    cases.widen(layout, cell, 40, second)
    with pytest.raises(GuardRingError, match="gap of 0.850") as error:
        check(layout, tmp_path)
    x = float(str(error.value).split("near (")[1].split(",")[0])
    assert (x < 0) == (first > second)


@pytest.mark.parametrize("first, second", [(0.50, 0.46), (0.46, 0.50)])
def test_largest_of_two_passing_gaps_is_reported(tmp_path, first, second):
    layout, cell = cases.built()
    cases.widen(layout, cell, 10, first)
    cases.widen(layout, cell, 40, second)
    assert check(layout, tmp_path)["largest_gap_um"] == pytest.approx(0.50)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(GuardRingError, match="no such GDS"):
        guard_ring.check(tmp_path / "absent.gds", "bjt_array")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 20)
    with pytest.raises(GuardRingError, match="not a readable GDS"):
        guard_ring.check(path, "bjt_array")


def test_missing_cell_fails(tmp_path):
    layout, _ = cases.built()
    path = cases.write(layout, tmp_path / "case.gds")
    with pytest.raises(GuardRingError, match="no cell named"):
        guard_ring.check(path, "other_cell")


def test_command_line_fails_on_missing_file(tmp_path, capsys):
    assert guard_ring.main([str(tmp_path / "absent.gds"), "bjt_array"]) == 1
    assert "FAIL" in capsys.readouterr().err

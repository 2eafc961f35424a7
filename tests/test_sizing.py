"""Sizing code and the committed design tables"""

import copy
import json
import math

import pytest

from conftest import ROOT
from pdbgr import sizing
from pdbgr.characterise import BOLTZMANN_OVER_Q, KELVIN
from pdbgr.spice import SimulationError

KITS = ["sky130", "ihp"]


def devices(kit):
    return json.loads((ROOT / f"design/devices_{kit}.json").read_text())


def table(kit):
    return json.loads((ROOT / f"design/sizing_{kit}.json").read_text())


# codes and their targets

@pytest.mark.parametrize("code, millivolts", [(0, 25.0), (3, 100.0), (7, 200.0)])
def test_code_targets(code, millivolts):
    assert sizing.target_mv(code) == millivolts


@pytest.mark.parametrize("code", [-1, 8, 3.0, True, None])
def test_code_outside_range_fails(code):
    with pytest.raises(sizing.SizingError, match="outside 0 to 7"):
        sizing.target_mv(code)


def test_bits_are_msb_first():
    assert sizing.bits([0], 8) == "00000001"
    assert sizing.bits([7, 1], 8) == "10000010"


# bad input stops with a clear error and writes no table

def write_devices(tmp_path, data):
    path = tmp_path / "devices.json"
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("section, key", [("bjt", "vbgr_v"), ("pmos", "eta"), ("resistor", "sheet_ohm_per_square"),
                                          ("mismatch", "bjt_vbe_sigma_mv")])
def test_missing_key_fails_without_table(tmp_path, section, key):
    data = devices("sky130")
    del data[section][key]
    out = tmp_path / "sizing.json"
    assert sizing.main(["sky130", str(write_devices(tmp_path, data)), str(out)]) == 1
    assert not out.exists()
    with pytest.raises(sizing.SizingError, match=f"missing key {section}.{key}"):
        sizing.check_devices(data)


@pytest.mark.parametrize("value", [0.0, -2177.0])
def test_resistance_not_positive_fails_without_table(tmp_path, value):
    data = devices("sky130")
    data["resistor"]["sheet_ohm_per_square"] = value
    out = tmp_path / "sizing.json"
    assert sizing.main(["sky130", str(write_devices(tmp_path, data)), str(out)]) == 1
    assert not out.exists()
    with pytest.raises(sizing.SizingError, match="must be positive"):
        sizing.check_devices(data)


def test_text_for_number_fails():
    data = devices("ihp")
    data["pmos"]["eta"] = "1.5"
    with pytest.raises(sizing.SizingError, match="not a number"):
        sizing.check_devices(data)


def test_garbled_file_fails_without_table(tmp_path):
    path = tmp_path / "devices.json"
    path.write_text('{"bjt": {"vbgr_v": 1.2,')
    out = tmp_path / "sizing.json"
    assert sizing.main(["sky130", str(path), str(out)]) == 1
    assert not out.exists()


def test_missing_file_fails(tmp_path):
    out = tmp_path / "sizing.json"
    assert sizing.main(["sky130", str(tmp_path / "none.json"), str(out)]) == 1
    assert not out.exists()


def test_unknown_kit_fails_without_table(tmp_path):
    out = tmp_path / "sizing.json"
    assert sizing.main(["nokit", str(ROOT / "design/devices_sky130.json"), str(out)]) == 1
    assert not out.exists()
    with pytest.raises(SimulationError, match="nokit"):
        sizing.size("nokit", devices("sky130"))


# picks of the solver

def test_choose_pair_takes_the_nearer_ratio_in_either_order():
    sums = {value: [value] for value in range(1, 200)}
    assert sizing.choose_pair(1.52, {64: [0]}, sums) == (64, 97)
    assert sizing.choose_pair(1.52, {64: [0], 33: [1]}, sums) == sizing.choose_pair(1.52, {33: [1], 64: [0]}, sums)
    assert sizing.choose_pair(1.5, {33: [1], 64: [0]}, sums) == (64, 96)


def test_choose_pair_without_reach_fails():
    with pytest.raises(sizing.SizingError, match="no K1 and K2"):
        sizing.choose_pair(50.0, {64: [0]}, {1: [0], 2: [1]})


def test_subset_sums_take_fewest_elements():
    found = sizing.subset_sums([1, 2, 3])
    assert found[3] == [2]
    assert sorted(found) == [1, 2, 3, 4, 5, 6]


# the committed tables

@pytest.mark.parametrize("kit", KITS)
def test_table_has_eight_codes_with_their_fields(kit):
    codes = table(kit)["codes"]
    assert [entry["code"] for entry in codes] == list(range(8))
    for entry in codes:
        for key in ("code", "vrefd_mv", "k1", "k2", "r3_ohm", "rounding_error_pct", "s1", "s2", "s3"):
            assert key in entry
        assert entry["vrefd_mv"] == 25 * (entry["code"] + 1)


@pytest.mark.parametrize("kit", KITS)
def test_switch_map_adds_up(kit):
    data = table(kit)
    fixed = data["fixed"]
    for entry in data["codes"]:
        s1, s2, s3 = entry["s1"], entry["s2"], entry["s3"]
        assert len(s1) == 2 and len(s2) == 8 and len(s3) == 8
        assert sum(size for index, size in enumerate(fixed["m1_elements"]) if s1[::-1][index] == "1") == entry["k1"]
        assert sum(size for index, size in enumerate(fixed["m2_elements"]) if s2[::-1][index] == "1") == entry["k2"]
        assert s3.count("1") == 1 and s3[::-1].index("1") == entry["code"]

        # effective R3: tap to M1 source minus tap to M2 source
        from_m2 = fixed["r3_taps_from_m2_source"][entry["code"]]
        effective = (fixed["r3_string_units"] - from_m2) - from_m2
        assert effective * fixed["unit_ohm"] == pytest.approx(entry["r3_ohm"], rel=1e-5)


@pytest.mark.parametrize("kit", KITS)
def test_rounding_error_is_small_and_steps_rise(kit):
    codes = table(kit)["codes"]
    assert max(abs(entry["rounding_error_pct"]) for entry in codes) < 0.5
    values = [entry["vrefd_eq10_mv"] for entry in codes]
    assert all(high > low for low, high in zip(values, values[1:]))


@pytest.mark.parametrize("kit", KITS)
def test_fixed_part_is_in_the_plan_range(kit):
    fixed = table(kit)["fixed"]
    assert 0.40 <= fixed["r1b_share"] <= 0.45
    assert 90e-9 <= fixed["iref_a"] <= 110e-9
    assert fixed["m"] == 8
    assert sum(fixed["m1_elements"]) + sum(fixed["m2_elements"]) <= 256


# hand calculations

@pytest.mark.parametrize("kit", KITS)
def test_r3_of_the_100mv_code_by_hand(kit):
    data = table(kit)
    fixed = data["fixed"]
    entry = sizing.row(data, 3)

    # Eq. 12: VREFD = R3 VBGR / (2 R1), so R3 = 2 R1 x 0.1 V / VBGR
    hand = 2 * fixed["r1_ohm"] * 0.100 / fixed["vbgr_v"]
    assert entry["r3_ohm"] == pytest.approx(hand, abs=2 * fixed["unit_ohm"])
    assert entry["r3_ohm"] == pytest.approx(hand, rel=0.03)


@pytest.mark.parametrize("kit", KITS)
def test_delta_vbe_against_kt_over_q_ln8(kit):
    bjt = devices(kit)["bjt"]
    hand = BOLTZMANN_OVER_Q * (27 + KELVIN) * math.log(8) * 1e3
    assert hand == pytest.approx(53.78, abs=0.01)
    assert bjt["dvbe_27c_mv"] == pytest.approx(hand, rel=0.05)


@pytest.mark.parametrize("kit", KITS)
def test_ideal_ratio_cancels_the_drift(kit):
    data = table(kit)
    fixed = data["fixed"]
    entry = sizing.row(data, 3)
    ratio = sizing.ideal_ratio(fixed, entry["r3_ohm"])
    slope = sizing.eq10(fixed, entry["r3_ohm"], 1.0, ratio, 28.0) - sizing.eq10(fixed, entry["r3_ohm"], 1.0, ratio, 26.0)
    assert abs(slope) < 1e-9
    assert 1.0 < ratio < 4.0


# mismatch budget

@pytest.mark.parametrize("kit", KITS)
def test_budget_meets_its_target_or_says_so(kit):
    budget = table(kit)["mismatch_budget"]
    total = math.sqrt(sum(source["contribution_mv"] ** 2 for source in budget["sources"]))
    assert total == pytest.approx(budget["estimate_mv"], rel=1e-4)
    assert budget["met"] == (budget["estimate_pct"] <= budget["target_pct"] + 1e-6)


def test_budget_adds_units_to_the_heaviest_source():
    data = copy.deepcopy(devices("sky130"))
    parameters = sizing.check_devices(data)
    fixed = sizing.fixed_part("sky130", parameters)
    m1, m2, rows = sizing.elements("sky130", fixed)
    fixed["m1_elements"], fixed["m2_elements"] = m1, m2
    plain = sizing.budget("sky130", parameters, fixed, rows[3])
    sizes = {}
    for factor in (1.15, 0.85):
        changed = copy.deepcopy(data)
        changed["mismatch"]["nmos_vgs_sigma_mv"] *= factor
        sizes[factor] = sizing.budget("sky130", sizing.check_devices(changed), fixed, rows[3])["sizes"]
    assert sizes[1.15]["dvg_mirror"] > plain["sizes"]["dvg_mirror"] > sizes[0.85]["dvg_mirror"]
    assert plain["met"]


@pytest.mark.parametrize("kit", KITS)
def test_budget_reaches_the_target(kit):
    from conftest import judge_listed

    budget = table(kit)["mismatch_budget"]
    failures = [] if budget["met"] else [f"{budget['estimate_pct']:.2f}% against {budget['target_pct']:g}%"]
    judge_listed(f"project:miss:mismatch_budget_{kit}", failures)


def test_characterise_unknown_kit_fails_without_file(tmp_path):
    from pdbgr import characterise

    out = tmp_path / "devices.json"
    assert characterise.main(["nokit", str(out)]) == 1
    assert not out.exists()

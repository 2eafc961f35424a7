"""Sizing code and the committed design tables"""

import copy
import json
import math

import pytest

from conftest import ROOT
from pdbgr import sizing
from pdbgr.characterise import BOLTZMANN_OVER_Q, KELVIN
from pdbgr.spice import SimulationError
from pdbgr.targets import targets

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
def test_every_code_keeps_every_m1_element_on(kit):
    """A code change must never join an M1 element to VOUT1, so K1 is the whole of M1 at every code."""
    data = table(kit)
    elements = data["fixed"]["m1_elements"]
    assert len(elements) == 2 and abs(elements[0] - elements[1]) <= 1
    for entry in data["codes"]:
        assert entry["s1"] == "1" * len(elements)
        assert entry["k1"] == sum(elements) == targets(kit)["m1_units"]


@pytest.mark.parametrize("kit", KITS)
def test_m1_units_are_the_nearest_to_64_under_the_rounding_bound(kit):
    """The target is the count nearest 64 within the pair's units whose worst rounding stays under 0.4%."""
    data = table(kit)
    fixed, goal = data["fixed"], targets(kit)
    room = goal["pair_units_max"] - sum(fixed["m2_elements"])
    worst = {}
    for units in sorted(range(48, room + 1), key=lambda count: (abs(count - 64), count)):
        rows = sizing.code_rows(fixed, [units // 2, units - units // 2], fixed["m2_elements"])
        worst[units] = max(abs(entry["rounding_error_pct"]) for entry in rows)
        if worst[units] < 0.4:
            break
    print(f"sizing: {kit} worst rounding by M1 units: " + ", ".join(f"{key} {value:.2f}%" for key, value in worst.items()))
    assert units == goal["m1_units"]


def test_code_rows_never_turn_an_m1_element_off():
    fixed = table("sky130")["fixed"]
    for elements in ([20, 44], [44, 20], [32, 33]):
        rows = sizing.code_rows(fixed, elements, fixed["m2_elements"])
        assert {entry["s1"] for entry in rows} == {"11"}
        assert {entry["k1"] for entry in rows} == {sum(elements)}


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


# CG amplifier offset: the input pair at the fewest units under the target

def sized_parts(kit, change=None):
    data = copy.deepcopy(devices(kit))
    if change:
        change(data)
    parameters = sizing.check_devices(data)
    fixed = sizing.fixed_part(kit, parameters)
    return parameters, fixed


@pytest.mark.parametrize("kit", KITS)
def test_amplifier_offset_by_hand(kit):
    parameters, fixed = sized_parts(kit)
    amp = sizing.amplifier_offset(kit, parameters, fixed)
    mm = parameters["mismatch"]
    ut = BOLTZMANN_OVER_Q * (fixed["temperature_c"] + KELVIN)
    gm = amp["input_current_a"] / (parameters["pmos"]["eta"] * ut)
    sink = mm["sink_pair_sigma_pct"] / 100 * mm["sink_pair_current_a"] / gm
    pair = math.sqrt(2) * mm["pmos_vgs_sigma_mv"] / math.sqrt(amp["pair_units"])
    print(f"amplifier offset: {kit} pair {pair:.3f} mV at {amp['pair_units']} units, sinks {sink * 1e3:.3f} mV, "
          f"total {amp['total_mv']:.3f} mV against {amp['target_mv']:g} mV")
    assert amp["sink_mv"] == pytest.approx(sink * 1e3, rel=1e-6)
    assert amp["pair_mv"] == pytest.approx(pair, rel=1e-6)
    assert amp["input_current_a"] == pytest.approx(0.8 * sizing.targets(kit)["iref_a"] / 2, rel=1e-6)
    assert amp["total_mv"] <= amp["target_mv"]


@pytest.mark.parametrize("kit", KITS)
def test_one_pair_unit_fewer_misses_the_offset_target(kit):
    parameters, fixed = sized_parts(kit)
    amp = sizing.amplifier_offset(kit, parameters, fixed)
    fewer = math.sqrt(2) * parameters["mismatch"]["pmos_vgs_sigma_mv"] / math.sqrt(amp["pair_units"] - 1)
    assert math.hypot(fewer, amp["sink_mv"], amp["top_mv"]) > amp["target_mv"]


def test_larger_sink_spread_takes_more_pair_units():
    parameters, fixed = sized_parts("sky130")
    plain = sizing.amplifier_offset("sky130", parameters, fixed)["pair_units"]
    units = {}
    for factor in (1.3, 0.7):
        wider = sized_parts("sky130", lambda data: data["mismatch"].update(
            sink_pair_sigma_pct=data["mismatch"]["sink_pair_sigma_pct"] * factor))
        units[factor] = sizing.amplifier_offset("sky130", *wider)["pair_units"]
    assert units[1.3] > plain > units[0.7]


def test_sinks_alone_past_the_target_fail():
    def spread(data):
        current, eta = data["mismatch"]["sink_pair_current_a"], data["pmos"]["eta"]
        # sink spread that alone gives 0.46 mV at the input
        data["mismatch"]["sink_pair_sigma_pct"] = 0.46e-3 / (current / 40e-9 * eta * 0.02569) * 100
        data["mismatch"]["top_pair_sigma_pct"] = 0.0

    parameters, fixed = sized_parts("sky130", spread)
    with pytest.raises(sizing.SizingError, match="leave no room"):
        sizing.amplifier_offset("sky130", parameters, fixed)


@pytest.mark.parametrize("key", ["sink_pair_sigma_pct", "top_pair_current_a"])
def test_missing_amplifier_pair_figure_fails_without_table(tmp_path, key):
    data = devices("sky130")
    del data["mismatch"][key]
    out = tmp_path / "sizing.json"
    assert sizing.main(["sky130", str(write_devices(tmp_path, data)), str(out)]) == 1
    assert not out.exists()


@pytest.mark.parametrize("kit", KITS)
def test_budget_holds_the_amplifier_sources(kit):
    budget = table(kit)["mismatch_budget"]
    names = [source["name"] for source in budget["sources"]]
    assert {"cg_pair", "cg_sink", "cg_top", "pg_mirror", "dvg_mirror"} <= set(names)
    assert "cg_load" not in budget["sizes"]
    assert budget["sizes"]["cg_pair"] == budget["amplifier"]["pair_units"]


# amplifier pairs of the characterisation

def test_pair_figures_read_both_pairs():
    from pdbgr import characterise

    currents = characterise.amplifier_currents("sky130")
    printed = {"sink_sigma": 0.0025, "sink_mean": currents["sink"], "top_sigma": 0.007, "top_mean": currents["top"]}
    figures = characterise.pair_figures(printed, "sky130")
    assert figures["sink_pair_sigma_pct"] == pytest.approx(0.25)
    assert figures["top_pair_sigma_pct"] == pytest.approx(0.7)


@pytest.mark.parametrize("factor", [1.11, 0.89])
def test_pair_current_off_its_copy_fails(factor):
    from pdbgr import characterise

    currents = characterise.amplifier_currents("sky130")
    printed = {"sink_sigma": 0.0025, "sink_mean": currents["sink"] * factor, "top_sigma": 0.007,
               "top_mean": currents["top"]}
    with pytest.raises(characterise.CharacterisationError, match="sink pair carries"):
        characterise.pair_figures(printed, "sky130")


def test_sink_not_above_the_input_current_fails(monkeypatch):
    from pdbgr import characterise

    plain = characterise.targets("sky130")
    amp = {**plain["cg_amplifier"], "sink_bias_share": 0.1}
    monkeypatch.setattr(characterise, "targets", lambda kit: {**plain, "cg_amplifier": amp})
    with pytest.raises(characterise.CharacterisationError, match="carries nothing"):
        characterise.amplifier_currents("sky130")

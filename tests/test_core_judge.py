"""Judging the core deck's results"""

import json

import pytest

from conftest import ROOT
from pdbgr import coredeck, spice


def table():
    return json.loads((ROOT / "design/sizing_sky130.json").read_text())


def results(scale=1.0, sweep=None, override=None):
    """Runs that hit Eq. 12 of every code exactly, scaled, with a flat sweep unless one is given."""
    found = {}
    for entry in table()["codes"]:
        value = entry["vrefd_eq12_mv"] * 1e-3 * scale
        found[entry["code"]] = {"vrefd": value, "drift": sweep(value) if sweep else [value] * 12}
    found.update(override or {})
    return found


def passed(verdicts):
    return [verdict["passed"] for verdict in verdicts]


def test_exact_runs_pass():
    assert all(passed(coredeck.judge(table(), results())))


@pytest.mark.parametrize("scale, expected", [(1 + coredeck.MODEL_ERROR_PCT / 100 * 0.99, True),
                                             (1 + coredeck.MODEL_ERROR_PCT / 100 * 1.01, False),
                                             (1 - coredeck.MODEL_ERROR_PCT / 100 * 1.01, False)])
def test_model_error_bound_on_both_sides(scale, expected):
    assert all(passed(coredeck.judge(table(), results(scale)))) == expected


@pytest.mark.parametrize("fraction, expected", [(0.99, True), (1.01, False)])
def test_drift_limit_on_both_ends_of_the_sweep(fraction, expected):
    limit = coredeck.DRIFT_LIMIT_PCT / 100 * fraction
    cold = coredeck.judge(table(), results(sweep=lambda value: [value * (1 - limit)] + [value] * 11))
    hot = coredeck.judge(table(), results(sweep=lambda value: [value] * 11 + [value * (1 + limit)]))
    assert all(passed(cold)) == expected
    assert all(passed(hot)) == expected


def test_worst_drift_is_the_largest_either_way():
    high_first = coredeck.judge(table(), results(sweep=lambda value: [value * 1.004, value * 0.997] + [value] * 10))
    low_first = coredeck.judge(table(), results(sweep=lambda value: [value * 0.997, value * 1.004] + [value] * 10))
    assert high_first[3]["drift_pct"] == pytest.approx(0.4, rel=1e-6)
    assert low_first[3]["drift_pct"] == pytest.approx(0.4, rel=1e-6)


def test_step_that_does_not_rise_fails():
    data = table()
    three = data["codes"][3]["vrefd_eq12_mv"] * 1e-3
    swapped = {4: {"vrefd": three, "drift": [three] * 12}}
    verdicts = coredeck.judge(data, results(override=swapped))
    assert not verdicts[4]["passed"]
    assert verdicts[4]["step_mv"] == pytest.approx(0.0, abs=1e-9)


def test_missing_code_fails():
    found = results()
    del found[5]
    with pytest.raises(coredeck.CoreError, match="code 5"):
        coredeck.judge(table(), found)


def test_missing_sweep_fails():
    found = results()
    del found[2]["drift"]
    with pytest.raises(coredeck.CoreError, match="code 2"):
        coredeck.judge(table(), found)


def test_table_without_codes_fails(tmp_path):
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps({"kit": "sky130", "fixed": {}}))
    with pytest.raises(coredeck.CoreError, match="no codes"):
        coredeck.load(path)
    path.write_text("{")
    with pytest.raises(coredeck.CoreError, match="not a readable"):
        coredeck.load(path)
    with pytest.raises(coredeck.CoreError, match="no such"):
        coredeck.load(tmp_path / "none.json")


def test_two_taps_fail():
    entry = dict(table()["codes"][0], s3="00000011")
    with pytest.raises(coredeck.CoreError, match="2 taps"):
        coredeck.selected_tap(entry)


# run output

def test_wrdata_table_is_read(tmp_path):
    path = tmp_path / "drift.txt"
    path.write_text(" temp-sweep vrefd_t\n -40 0.0995\n 125 0.1003\n")
    assert spice.table(path)["vrefd_t"] == [0.0995, 0.1003]


@pytest.mark.parametrize("text, message", [("", "no rows"), (" temp-sweep vrefd_t\n -40 nan\n", "not finite"),
                                           (" temp-sweep vrefd_t\n -40 0.1 7\n", "wrong number"),
                                           (" temp-sweep vrefd_t\n -40 abc\n", "not numeric")])
def test_garbled_table_fails(tmp_path, text, message):
    path = tmp_path / "drift.txt"
    path.write_text(text)
    with pytest.raises(spice.SimulationError, match=message):
        spice.table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="wrote no table"):
        spice.table(tmp_path / "drift.txt")


def test_printed_figure_without_number_fails():
    with pytest.raises(spice.SimulationError, match="vrefd"):
        spice.figures("vrefd = \nother = 1\n".replace("= \n", "= abc\n"))


def test_unknown_kit_fails():
    with pytest.raises(spice.SimulationError, match="nokit"):
        coredeck.deck(dict(table(), kit="nokit"), 3)


# balance crossing

def test_crossing_in_both_senses():
    forced = [0.094, 0.096, 0.098, 0.100]
    assert coredeck.crossing(forced, [-3e-9, -1e-9, 1e-9, 3e-9]) == pytest.approx(0.097)
    assert coredeck.crossing(forced, [3e-9, 1e-9, -1e-9, -3e-9]) == pytest.approx(0.097)


def test_crossing_outside_the_sweep_is_none():
    assert coredeck.crossing([0.094, 0.096], [1e-9, 2e-9]) is None
    assert coredeck.crossing([0.094, 0.096], [-2e-9, -1e-9]) is None


def test_crossing_of_unequal_lengths_fails():
    with pytest.raises(coredeck.CoreError, match="2 forced values and 3 currents"):
        coredeck.crossing([0.094, 0.096], [1e-9, 2e-9, 3e-9])


def test_short_balance_sweep_fails(tmp_path):
    (tmp_path / "balance.txt").write_text(" v-sweep imbalance iref itail\n 0.1 1e-9 1e-7 1e-7\n")
    with pytest.raises(coredeck.CoreError, match="holds 1 points"):
        coredeck.read_run(tmp_path)


@pytest.mark.parametrize("low_point", [0, 3, 6])
def test_a_sweep_point_in_the_low_current_state_is_read(tmp_path, low_point):
    rows = [f" {0.085 + 0.005 * index:g} {(index - 3) * 1e-9:g} {8e-9 if index == low_point else 1e-7:g} 1e-7"
            for index in range(coredeck.POINTS)]
    (tmp_path / "balance.txt").write_text(" v-sweep imbalance iref itail\n" + "\n".join(rows) + "\n")
    found = coredeck.read_run(tmp_path)
    assert found["iref_least"] == pytest.approx(8e-9)
    assert found["iref"] == pytest.approx(8e-9 if low_point == coredeck.POINTS // 2 else 1e-7)


def test_low_current_seeds_just_either_side_of_the_bound():
    bound = coredeck.LOW_CURRENT * 1e-7
    runs = {1: {"iref_least": bound * 0.99}, 2: {"iref_least": bound * 1.01}, 3: {"iref_least": 1e-12}}
    assert coredeck.low_current_seeds(runs, 1e-7) == [1, 3]
    assert coredeck.low_current_seeds(dict(reversed(list(runs.items()))), 1e-7) == [3, 1]


def test_no_balance_fails_and_cannot_be_listed():
    found = results(override={2: {"vrefd": None, "drift": [None] * 7}})
    verdicts = coredeck.judge(table(), found)
    assert not verdicts[2]["passed"]
    failed = coredeck.failures(table(), verdicts, {"sky130_model_error", "sky130_drift"})
    assert "no balance" in failed[2][0] and "outside the model error" in failed[2][0]


def test_listed_misses_leave_out_only_their_kind():
    verdicts = coredeck.judge(table(), results(scale=1.03))
    assert set(coredeck.failures(table(), verdicts)) == set(range(8))
    assert coredeck.failures(table(), verdicts, {"sky130_model_error"}) == {}
    assert set(coredeck.failures(table(), verdicts, {"sky130_drift", "ihp_model_error"})) == set(range(8))


def test_pending_list_is_read(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# open\nproject:miss:core_sky130_drift   reason\nproject:code:other  reason\n")
    assert coredeck.listed_misses(path) == {"sky130_drift"}
    with pytest.raises(coredeck.CoreError, match="no pending list"):
        coredeck.listed_misses(tmp_path / "none")


@pytest.mark.parametrize("text, trouble", [("Error: 3.90759e+169, 2 out of range for ^\n", False),
                                           ("Error: no such vector vrefd\n", True),
                                           ("doAnalyses: TRAN:  Timestep too small\n", True),
                                           ("dc simulation(s) aborted\n", True)])
def test_run_output_trouble(text, trouble):
    assert bool(spice.TROUBLE.search(text)) == trouble

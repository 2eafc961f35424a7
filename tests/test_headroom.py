"""Headroom and VOUT1 leakage report"""

import copy
import math
import os
import stat
from functools import lru_cache

import pytest

from conftest import ROOT
from pdbgr import headroom, netlist, spice
from pdbgr.sizing import row

# the end of a run.out whose operating point failed, as ngspice 45 writes it
FAILED_RUN = """DC solution failed -
Warning: Dynamic gmin stepping failed
Warning: True gmin stepping failed
Warning: source stepping failed
Note: Transient op started
Error: Transient op failed, timestep too small
Error: The operating point could not be simulated successfully.
doAnalyses: OP:  Timestep too small; trouble with xdut.xq1_0:npn13g2_nx_vbic-instance q.xdut.xq1_0.qnpn13g2
op simulation(s) aborted
"""
COLD = headroom.Condition("ss", -40.0, 1.8, 3)


@lru_cache(maxsize=None)
def design(kit):
    table = netlist.load(kit, ROOT / f"design/sizing_{kit}.json")
    return table, netlist.render(table)


def built(kit, tmp_path):
    table, text = design(kit)
    path = tmp_path / f"pdbgr_core_{kit}.spice"
    path.write_text(text)
    return headroom.plan(kit, table, text, path)


def running_figures(plan, condition):
    """Every figure of a run, with the node voltages of the netlist's operating guess."""
    guess = netlist.operating_guess(plan.table, condition.code, condition.temp, condition.vdd)
    guess = {net.lower(): volts for net, volts in guess.items()}
    figures = {}
    for name in headroom.expected(plan, condition):
        figures[name] = guess[name[2:]] if name.startswith("n_") else 1e-7
    figures["idd"] = 5.8e-7
    return figures


def fake_ngspice(tmp_path, monkeypatch, text, code=0):
    """An ngspice on PATH that prints text and exits with code."""
    folder = tmp_path / "bin"
    folder.mkdir(exist_ok=True)
    (tmp_path / "output.txt").write_text(text)
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat {tmp_path / 'output.txt'}\nexit {code}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")


def printed(figures):
    return "".join(f"{name} = {value:g}\n" for name, value in figures.items())


# flags and picks

@pytest.mark.parametrize("value, expected", [(0.149, True), (0.151, False)])
def test_flag_just_past_the_limit(value, expected):
    assert headroom.flagged(value) is expected
    assert ("FLAG" in headroom.cell(value)) is expected
    print(f"headroom: {value} V gives '{headroom.cell(value)}'")


@pytest.mark.parametrize("vds, expected", [(0.149, True), (0.151, False)])
def test_flag_reaches_the_table(vds, expected, tmp_path):
    plan = built("sky130", tmp_path)
    condition = headroom.Condition("tt", 27.0, 3.3, 3)
    figures = running_figures(plan, condition)
    cascode = plan.mos("pca")
    figures[f"n_{cascode.source}"] = figures[f"n_{cascode.drain}"] + vds
    text = "\n".join(headroom.headroom_section(plan, [headroom.Result(condition, figures)]))
    print(text)
    row = text.splitlines()[-1].split(" | ")
    column = headroom.SOURCES.index("pca") + 2
    assert ("FLAG" in row[column]) is expected


@pytest.mark.parametrize("pull, expected", [(9e-12, False), (11e-12, True), (-11e-12, True)])
def test_pull_on_reaches_the_table(pull, expected, tmp_path):
    plan = built("sky130", tmp_path)
    condition = headroom.Condition("ss", -40.0, 3.6, 3)
    figures = running_figures(plan, condition)
    figures["i_spull"] = pull
    text = "\n".join(headroom.current_section([headroom.Result(condition, figures)]))
    print(text)
    cell = text.splitlines()[-1].split(" | ")[-1]
    assert cell.startswith(f"{abs(pull) * 1e12:g}")
    assert ("ON" in cell) is expected


@pytest.mark.parametrize("values", [{"Xpca": 0.30, "Xpcb": 0.20}, {"Xpcb": 0.20, "Xpca": 0.30}])
def test_least_and_highest_in_both_orders(values):
    assert headroom.least(values) == ("Xpcb", 0.20)
    assert headroom.highest(values) == ("Xpca", 0.30)
    print(f"headroom: least {headroom.least(values)}, highest {headroom.highest(values)} of {values}")


@pytest.mark.parametrize("first, second", [(0.44, 0.12), (0.12, 0.44)])
def test_least_headroom_of_a_corner_in_both_orders(first, second, tmp_path):
    plan = built("ihp", tmp_path)
    results = []
    for code, vds in ((0, first), (7, second)):
        condition = headroom.Condition("ff", 125.0, 1.8, code)
        figures = running_figures(plan, condition)
        cascode = plan.mos("pcb")
        figures[f"n_{cascode.source}"] = figures[f"n_{cascode.drain}"] + vds
        figures["idd"] = 5e-7 + vds * 1e-6
        results.append(headroom.Result(condition, figures))
    row = headroom.least_section(plan, results)[-1]
    print(row)
    code = 0 if first < second else 7
    assert f"| 0.12 FLAG | Xpcb, code {code} |" in row
    assert f"| 940, code {7 - code} |" in row


def test_nothing_to_pick_fails():
    with pytest.raises(headroom.HeadroomError, match="nothing"):
        headroom.least({})


# leakage

def test_leakage_to_vrefd_by_hand():
    table = {"fixed": {"r1a_ohm": 4.8e6, "r1b_ohm": 4.8e6},
             "mismatch_budget": {"sensitivities": {"offset": 1.65}}}
    offset, shift = headroom.vrefd_shift(table, 10e-12)
    print(f"headroom: 10 pA gives {offset * 1e6:.2f} uV offset and {shift * 1e6:.2f} uV of VREFD")
    assert offset == pytest.approx(24e-6)
    assert shift == pytest.approx(39.6e-6)
    assert headroom.drift_budget_v(design("sky130")[0], 3) == pytest.approx(2e-3)


def test_leakage_direction_from_the_ends(tmp_path):
    """Code 0 with M1 element 0 parked, which no committed code does, so that a switch outside VOUT1 is read."""
    table, text = design("sky130")
    table = copy.deepcopy(table)
    row(table, 0).update(m1_on=[1], s1="10")
    path = tmp_path / "pdbgr_core_sky130.spice"
    path.write_text(text)
    plan = headroom.plan("sky130", table, text, path)
    condition = headroom.Condition("ff", 125.0, 3.6, 0)
    figures = running_figures(plan, condition)
    figures.update({"n_sm1": 0.68, "n_m1g0": 0.68, "n_m1g1": 0.25, "i_m1pass0": 3e-15, "i_m1park1": 2e-15,
                    "i_pdVOUT1": 1.5e-12})
    found = headroom.vout1_leakage(plan, headroom.Result(condition, figures))
    print(f"headroom: code 0 leakage {found}")
    assert found == {"m1pass0": 3e-15, "m1pass1": None, "m1park1": 2e-15, "pdVOUT1": -1.5e-12}


def test_rounding_is_steady():
    assert headroom.significant(0.0) == "0"
    assert headroom.significant(-0.0004) == "0.000"
    assert headroom.significant(39.61234) == "39.6"
    assert headroom.volts(-0.001) == "0.00"
    assert headroom.nano(-2e-10) == "0"


# runs that fail

def test_failed_operating_point_gives_its_line(tmp_path, monkeypatch):
    plan = built("sky130", tmp_path)
    fake_ngspice(tmp_path, monkeypatch, FAILED_RUN, code=1)
    result = headroom.measure(plan, COLD, tmp_path / "run")
    print(f"headroom: {result.condition.name}: {result.reason}")
    assert not result.running
    assert result.reason == "no operating point: ngspice finds none (trouble with xdut.xq1_0)"
    text = headroom.report(plan, [result], "python -m pdbgr.headroom test")
    assert "- ss -40 C 1.8 V code 3: no operating point" in text
    assert "| ss -40 C 1.8 V | 3 | no operating point: ngspice finds none" in text
    assert "Every condition has a running operating point" not in text


def test_state_outside_the_running_block_gives_its_line(tmp_path, monkeypatch):
    plan = built("sky130", tmp_path)
    figures = running_figures(plan, COLD)
    figures.update({"n_vout1": 0.004, "n_vout2": 0.045})
    assert "n_ma = " in printed(figures)
    fake_ngspice(tmp_path, monkeypatch, printed(figures) + "Note: Transient op finished successfully\n")
    result = headroom.measure(plan, COLD, tmp_path / "run")
    print(f"headroom: {result.condition.name}: {result.reason}")
    assert not result.running
    assert result.reason.startswith("no operating point: ngspice settles outside the running state, VREFD 41 mV")
    assert "transient op" in result.reason


@pytest.mark.parametrize("how", ["garbled", "missing", "missing pull"])
def test_bad_figure_fails_clearly(how, tmp_path, monkeypatch):
    plan = built("sky130", tmp_path)
    figures = running_figures(plan, COLD)
    text = printed(figures)
    if how == "garbled":
        text = "".join("n_ma = 1.2.3\n" if line.startswith("n_ma = ") else line + "\n"
                       for line in text.splitlines())
        pattern = r"ss -40 C 1.8 V code 3: figure n_ma has no number"
    elif how == "missing":
        text = text.replace("i_pgt = 1e-07\n", "")
        pattern = r"ss -40 C 1.8 V code 3: the run printed no i_pgt"
    else:
        text = text.replace("i_spull = 1e-07\n", "")
        pattern = r"ss -40 C 1.8 V code 3: the run printed no i_spull"
    fake_ngspice(tmp_path, monkeypatch, text)
    with pytest.raises(headroom.HeadroomError, match=pattern) as error:
        headroom.measure(plan, COLD, tmp_path / "run")
    print(f"headroom: {how}: {error.value}")


def test_command_line_reports_failed_runs_and_stops_on_bad_figures(tmp_path, monkeypatch, capsys):
    table_path = ROOT / "design/sizing_sky130.json"
    path = tmp_path / "pdbgr_core_sky130.spice"
    path.write_text(design("sky130")[1])
    out = tmp_path / "headroom_sky130.md"
    monkeypatch.setenv("PDBGR_JOBS", "4")

    # every run fails: the report is written and names each condition
    fake_ngspice(tmp_path, monkeypatch, FAILED_RUN, code=1)
    arguments = ["sky130", str(table_path), str(path), str(out), "--work", str(tmp_path / "runs")]
    assert headroom.main(arguments) == 0
    text = out.read_text()
    assert text.splitlines()[0] == f"Generated by `python -m pdbgr.headroom sky130 {table_path} {path} {out}`; " \
                                   "rebuild, do not edit."
    conditions = headroom.conditions(design("sky130")[0])
    assert sum(line.startswith("- ") and "no operating point" in line for line in text.splitlines()) == len(conditions)
    print(f"headroom: {len(conditions)} failed runs listed")

    # a garbled figure stops the report and leaves the old one
    fake_ngspice(tmp_path, monkeypatch, "n_ma = nonsense\n")
    assert headroom.main(arguments) == 1
    assert "figure n_ma has no number" in capsys.readouterr().err
    assert out.read_text() == text


# ngspice

@pytest.mark.quick
@pytest.mark.parametrize("kit, condition", [("sky130", headroom.Condition("tt", 27.0, 3.3, 3)),
                                            ("ihp", headroom.Condition("ff", 125.0, 3.6, 3))])
def test_one_operating_point_in_ngspice(kit, condition, tmp_path):
    plan = built(kit, tmp_path)
    result = headroom.measure(plan, condition, tmp_path / "run")
    print(f"headroom: {kit} {condition.name}: {headroom.summary(plan, result)}")
    assert result.running, result.reason
    values = headroom.headroom(plan, result)
    assert all(0 < value < condition.vdd for value in values.values())
    assert 0 < headroom.tap_drop(plan, result) < 0.1
    assert 300e-9 < result.figures["idd"] < 1.2e-6
    leakage = headroom.vout1_leakage(plan, result)
    assert all(value is None or math.isfinite(value) for value in leakage.values())
    text = headroom.report(plan, [result], "python -m pdbgr.headroom test")
    assert "Every condition has a running operating point." in text


# the pull's current against a second reading

@pytest.mark.quick
@pytest.mark.parametrize("kit", ["sky130", "ihp"])
def test_pull_current_reads_as_its_drain_source(kit, tmp_path):
    """The channel current that the pull column reads, against the current of a source in series
    with the drain, for the pull's own device at a gate bias of a few nA to a few hundred nA."""
    from pdbgr.devices import Adapter, channel_current

    device = Adapter(kit).mos("nmos", headroom.PULL, "d", "g", "0", "0", width=1, length=netlist.PULL_LENGTH_UM)
    lines = [f"* pull current on {kit}", device, "vd dd 0 1.8", "vsense dd d 0", "vg g 0 0.9", "",
             ".control", "op", f"let channel = {channel_current(kit, 'nmos', 'x' + headroom.PULL)}",
             "let series = i(vsense)", 'echo "channel = $&channel"', 'echo "series = $&series"', ".endc", ".end"]
    found = spice.run(spice.deck_with(kit, "\n".join(lines), [], "tt", 27), tmp_path / "run", kit)
    print(f"headroom: {kit} pull at 0.9 V gate: channel {found['channel'] * 1e9:.4g} nA, "
          f"source in series {found['series'] * 1e9:.4g} nA")
    assert found["series"] > 1e-10
    assert abs(found["channel"]) == pytest.approx(found["series"], rel=0.01)

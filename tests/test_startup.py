"""Start-up bench: its final value and settling time, and the study runner"""

import math

import pytest

from conftest import ROOT
from pdbgr import benches, netlist, spice, startup

TAU_US = 20.0
FINAL_MV = 100.0


def rc_run(tmp_path, final_mv=FINAL_MV, drift_mv=0.0, expected=FINAL_MV):
    """VREFD as an RC step to final_mv that rises by drift_mv over the run's last tenth, through
    the bench's own control lines; returns normal_ok and the settling time."""
    run = benches.STARTUP_RUN_US
    turn = run * (1 - benches.FLAT_SHARE)
    lines = ["* rc step", f"vstep s 0 pwl(0 0 1n {final_mv / 1000:g})", f"r1 s VOUT2 {TAU_US * 1e3:g}",
             "c1 VOUT2 0 1n", f"vdrift VOUT1 0 pwl(0 0 {turn:g}u 0 {run:g}u {-drift_mv / 1000:g})",
             *benches.STARTUP_SOLVER, ".control", f"tran {benches.STARTUP_STEP_US:g}u {run:g}u",
             "let iref = v(VOUT2)", *benches.final_lines(expected), *benches.run_figures("ramp"),
             'echo "normal_ok = $&normal_ok"', 'echo "settle_us = $&ramp_us"', ".endc", ".end"]
    return spice.run("\n".join(lines) + "\n", tmp_path / "run", "sky130")


def test_settling_time_of_an_rc_step_against_the_hand_calculation(tmp_path):
    figures = rc_run(tmp_path)
    hand = TAU_US * math.log(1 / benches.SETTLE_BAND)
    print(f"startup: RC step of {TAU_US:g} us: settles in {figures['settle_us']:.2f} us; tau ln(1/band) gives {hand:.2f} us")
    assert figures["normal_ok"] == 1
    assert figures["settle_us"] == pytest.approx(hand, abs=1.5 * benches.STARTUP_STEP_US)


@pytest.mark.parametrize("off_pct, accepted", [(4.9, 1), (5.1, 0), (-4.9, 1), (-5.1, 0)])
def test_final_value_must_lie_near_eq12(off_pct, accepted, tmp_path):
    figures = rc_run(tmp_path, expected=FINAL_MV / (1 + off_pct / 100))
    assert figures["normal_ok"] == accepted


@pytest.mark.parametrize("drift_mv, accepted", [(0.09, 1), (0.11, 0)])
def test_final_value_must_have_stopped_moving(drift_mv, accepted, tmp_path):
    """The flat band is 0.1% of the final value, 0.1 mV at 100 mV."""
    figures = rc_run(tmp_path, drift_mv=drift_mv, expected=FINAL_MV + drift_mv)
    assert figures["normal_ok"] == accepted


def test_every_corner_and_ramp_then_the_samples():
    planned = startup.jobs(3)
    assert len(planned) == len(startup.CORNERS) * len(startup.RAMPS) + 3
    assert [job[3] for job in planned[-3:]] == [1, 2, 3]
    assert all(job[1] == startup.SAMPLE_CORNER for job in planned[-3:])


def test_deck_carries_the_corner_and_ramp(tmp_path):
    table = netlist.load("sky130", ROOT / "design/sizing_sky130.json")
    text = startup.deck(table, tmp_path / "cell.spice", "ss_cold_1v8", "100u", seed=4)
    assert ".param vdd=1.8" in text and ".param ramp=100u" in text
    assert "ss_mm" in text and ".option seed=4" in text and ".temp -40" in text
    assert text.count("\ntran ") == 3


def test_run_without_every_figure_fails():
    with pytest.raises(startup.StartupError, match="iref_ratio"):
        startup.outcome({name: 1.0 for name in startup.FIGURES if name != "iref_ratio"})


def test_failed_run_stands_in_the_table():
    figures = {name: 1.0 for name in startup.FIGURES}
    lines = startup.rows({"tt_1u": figures, "ss_cold_1v8_1u": "ngspice failed"})
    assert lines[2].startswith("| tt_1u | 1 |")
    assert "failed: ngspice failed" in lines[3]


def test_unknown_kit_stops(tmp_path):
    with pytest.raises(spice.SimulationError, match="nokit"):
        startup.study("nokit", ROOT / "design/sizing_sky130.json", tmp_path, samples=0)

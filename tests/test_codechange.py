"""Code-change bench: its settling time and the longest of its cases"""

import math

import pytest

from conftest import ROOT
from pdbgr import benches, netlist, spice

TAU_US = 20.0
OLD_MV, NEW_MV = 200.0, 100.0


def step_lines(old_mv=OLD_MV, new_mv=NEW_MV, end_off_pct=0.0):
    """VREFD as an RC step from old_mv to new_mv at the change, whose end sits end_off_pct off the
    target; the time constant is the parameter tau in us."""
    at = benches.CHANGE_AT_US
    final = new_mv * (1 + end_off_pct / 100)
    return [f".param tau={TAU_US:g}",
            f"vstep s 0 pwl(0 {old_mv / 1000:g} {at:g}u {old_mv / 1000:g} {at + 0.001:g}u {final / 1000:g})",
            "r1 s VOUT2 {tau*1k}", "c1 VOUT2 0 1n", "vout1 VOUT1 0 0"]


def run(tmp_path, circuit, cases):
    """The bench's own control lines for each case (old, new, target, tau), then the longest of them."""
    lines = ["* rc steps", *circuit, *benches.STARTUP_SOLVER, ".control"]
    for old, new, target_mv, tau_us in cases:
        lines += [f"alterparam tau={tau_us:g}", "reset", f"set target{old}{new} = {target_mv:g}",
                  *benches.change_run(old, new)]
    lines += [*benches.longest([f"change{old}{new}_us" for old, new, _, _ in cases]), ".endc", ".end"]
    return spice.run("\n".join(lines) + "\n", tmp_path / "run", "sky130")


def test_settling_time_of_an_rc_step_against_the_hand_calculation(tmp_path):
    figures = run(tmp_path, step_lines(), [(7, 3, NEW_MV, TAU_US)])
    hand = TAU_US * math.log((OLD_MV - NEW_MV) / (benches.SETTLE_BAND * NEW_MV))
    print(f"codechange: RC step of {TAU_US:g} us from {OLD_MV:g} to {NEW_MV:g} mV: settles in "
          f"{figures['settle_7to3_us']:.2f} us; tau ln(step/band) gives {hand:.2f} us")
    assert figures["settle_7to3_us"] == pytest.approx(hand, abs=1.5 * benches.CHANGE_STEP_US)
    assert figures["settle_us"] == figures["settle_7to3_us"]
    assert figures["target_7to3_mv"] == NEW_MV


@pytest.mark.parametrize("off_pct, settled", [(0.9, True), (1.1, False), (-0.9, True), (-1.1, False)])
def test_an_end_outside_the_band_has_not_settled(off_pct, settled, tmp_path):
    figures = run(tmp_path, step_lines(25.0, 50.0, end_off_pct=off_pct), [(0, 1, 50.0, TAU_US)])
    unsettled = benches.CHANGE_RUN_US - benches.CHANGE_AT_US
    assert (figures["settle_0to1_us"] < unsettled) == settled
    if not settled:
        assert figures["settle_0to1_us"] == unsettled


@pytest.mark.parametrize("taus", [(30.0, 10.0), (10.0, 30.0)])
def test_the_longest_case_is_printed_in_either_order(taus, tmp_path):
    figures = run(tmp_path, step_lines(), [(7, 3, NEW_MV, taus[0]), (0, 1, NEW_MV, taus[1])])
    first, second = figures["settle_7to3_us"], figures["settle_0to1_us"]
    assert (first > second) == (taus[0] > taus[1])
    assert figures["settle_us"] == max(first, second)


def test_a_case_without_its_target_fails(tmp_path):
    lines = ["* no target", *step_lines(), *benches.STARTUP_SOLVER, ".control", *benches.change_run(7, 3),
             ".endc", ".end"]
    with pytest.raises(spice.SimulationError):
        spice.run("\n".join(lines) + "\n", tmp_path / "run", "sky130")
    assert "target73" in (tmp_path / "run" / "run.out").read_text()


@pytest.mark.parametrize("kit", ["sky130", "ihp"])
def test_deck_switches_each_case_from_the_old_code_to_the_new(kit):
    table = netlist.load(kit, ROOT / f"design/sizing_{kit}.json")
    text = benches.code_change(table)
    assert text.count("\ntran ") == len(benches.CODE_CHANGES)
    for old, new in benches.CODE_CHANGES:
        block = text.split(f"* code {old} to code {new}")[1].split("\ntran ")[0]
        last = block.rsplit("\nreset", 2)[-2]
        for port, level in netlist.select_levels(table, old).items():
            assert f"alterparam was_{port}={level}" in last
            assert f"alterparam now_{port}={netlist.select_levels(table, new)[port]}" in last


def test_a_held_node_is_carried_only_under_its_condition():
    pairs = [("xdut.na", 0.6), ("xdut.sm", 2.4), ("xdut.vr", 0.55)]
    assert benches.carry(pairs, held=("corner <= 77", ("xdut.sm",))) == [
        "alterparam ns0=$&v(xdut.na)", "alterparam ns2=$&v(xdut.vr)", "if corner <= 77",
        "alterparam ns1=$&v(xdut.sm)", "end", "reset"]
    assert benches.carry(pairs) == [f"alterparam ns{index}=$&v({node})" for index, (node, _) in enumerate(pairs)] + [
        "reset"]


@pytest.mark.parametrize("kit", ["sky130", "ihp"])
def test_deck_holds_the_start_up_nodes_only_at_a_hot_start(kit):
    text = benches.code_change(netlist.load(kit, ROOT / f"design/sizing_{kit}.json"))
    for node in ("xdut.sm", "xdut.vr"):
        assert f"v({node})={{ns" in text
        carries = [line for line in text.splitlines() if line.endswith(f"=$&v({node})")]
        assert carries
        lines = text.splitlines()
        guarded = [index for index, line in enumerate(lines) if line.endswith(f"=$&v({node})")
                   and any(lines[back].startswith("if corner <= ") for back in range(index - 2, index))]
        print(f"codechange: {kit} {node}: {len(carries)} carries, {len(guarded)} only below the start temperature")
        assert len(guarded) == (len(carries) if node in benches.HELD[kit] else 0)

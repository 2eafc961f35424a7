"""Design tables against ngspice on the core deck"""

import json
import math

import pytest

from conftest import ROOT, judge_listed
from pdbgr import coredeck, devices, spice
from pdbgr.characterise import thermal_voltage

KITS = ["sky130", "ihp"]
MC_SAMPLES = 40


def table(kit):
    return coredeck.load(ROOT / f"design/sizing_{kit}.json")


@pytest.fixture(scope="module", params=KITS)
def core(request, tmp_path_factory):
    kit = request.param
    data = table(kit)
    print(f"core deck: {kit}, {coredeck.CODES} codes at {1 + len(coredeck.TEMPERATURES)} temperatures", flush=True)
    verdicts = coredeck.judge(data, coredeck.simulate(data, tmp_path_factory.mktemp(f"core_{kit}")))
    for verdict in verdicts:
        print(f"core deck: {kit} {coredeck.line(verdict)}", flush=True)
    return kit, data, verdicts


def test_every_code_balances_and_rises(core):
    kit, data, verdicts = core
    assert not [verdict["misses"] for verdict in verdicts if {"balance", "step"} & set(verdict["misses"])]


def test_model_error_of_eq12(core):
    kit, data, verdicts = core
    failures = [f"code {verdict['code']} {verdict['misses']['model_error']}" for verdict in verdicts
                if "model_error" in verdict["misses"]]
    judge_listed(f"project:miss:core_{kit}_model_error", failures)


def test_drift_over_temperature(core):
    kit, data, verdicts = core
    failures = [f"code {verdict['code']} {verdict['misses']['drift']}" for verdict in verdicts
                if "drift" in verdict["misses"]]
    judge_listed(f"project:miss:core_{kit}_drift", failures)


# second simulations of figures that sign-off does not simulate

@pytest.mark.parametrize("kit", KITS)
def test_offset_sensitivity_against_the_budget(kit, tmp_path):
    data = table(kit)
    code = data["mismatch_budget"]["code"]
    step = 1e-3
    decks = {name: coredeck.deck(data, code, offset=offset) for name, offset in (("low", -step), ("high", step))}
    spice.run_all(decks, tmp_path, kit)
    low, high = (coredeck.read_run(tmp_path / name)["vrefd"] for name in ("low", "high"))
    simulated = (high - low) / (2 * step)
    estimated = data["mismatch_budget"]["sensitivities"]["offset"]
    print(f"offset sensitivity: {kit} {simulated:+.3f} V/V simulated, {estimated:+.3f} V/V in the budget")
    assert simulated == pytest.approx(estimated, rel=0.15)


@pytest.mark.parametrize("kit", KITS)
def test_eta_from_a_two_point_slope(kit, tmp_path):
    parameters = json.loads((ROOT / f"design/devices_{kit}.json").read_text())["pmos"]
    high, low = parameters["current_a"], parameters["current_low_a"]
    body = ["vdd vdd 0 3.3",
            devices.mos(kit, "pmos", "high", "high", "high", "vdd", "vdd"), f"ihigh high 0 {high:g}",
            devices.mos(kit, "pmos", "low", "low", "low", "vdd", "vdd"), f"ilow low 0 {low:g}",
            ".control", "op", "let vsg_high = v(vdd) - v(high)", "let vsg_low = v(vdd) - v(low)",
            'echo "vsg_high = $&vsg_high"', 'echo "vsg_low = $&vsg_low"', ".endc", ".end"]
    printed = spice.run(spice.deck_with(kit, "\n".join([f"* eta of the {kit} unit pMOS", *body]), []), tmp_path, kit)

    # weak inversion: VSG rises by eta UT ln(I1 / I2)
    eta = (printed["vsg_high"] - printed["vsg_low"]) / (thermal_voltage(27) * math.log(high / low))
    print(f"eta: {kit} {eta:.4f} from the two-point slope, {parameters['eta']:.4f} in the parameters")
    assert 1.0 < eta < 2.5
    assert eta == pytest.approx(parameters["eta"], rel=0.01)


# the mismatch estimate against a Monte Carlo of the core deck

@pytest.fixture(scope="module", params=KITS)
def monte(request, tmp_path_factory):
    kit = request.param
    data = table(kit)
    print(f"monte carlo: {kit}, {MC_SAMPLES} samples, seeds 1 to {MC_SAMPLES}", flush=True)
    return kit, data, coredeck.monte_carlo(data, tmp_path_factory.mktemp(f"mc_{kit}"), MC_SAMPLES)


def test_mismatch_estimate_against_monte_carlo(monte):
    kit, data, found = monte
    estimate = data["mismatch_budget"]["estimate_pct"]
    gap = abs(found["sigma_pct"] - estimate) / estimate
    print(f"monte carlo: {kit} mean {found['mean_mv']:.3f} mV, sigma {found['sigma_pct']:.2f}% against "
          f"{estimate:.2f}% estimated, gap {gap * 100:.0f}%")
    assert found["sigma_pct"] > 0
    failures = [f"sigma {found['sigma_pct']:.2f}% against {estimate:.2f}% estimated"] if gap > 1 / 3 else []
    judge_listed(f"project:miss:mc_gap_{kit}", failures)


def test_no_monte_carlo_sample_in_the_low_current_state(monte):
    kit, data, found = monte
    low = found["low_current_seeds"]
    print(f"monte carlo: {kit} {len(low)} of {MC_SAMPLES} samples under {coredeck.LOW_CURRENT:.0%} of IREF: {low}")
    failures = [f"seeds {low} under {coredeck.LOW_CURRENT:.0%} of IREF"] if low else []
    judge_listed(f"project:miss:core_{kit}_low_current", failures)

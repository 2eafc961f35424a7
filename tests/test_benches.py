"""pdbgr_core bench decks on the schematic"""

import json
from functools import lru_cache

import pytest

from conftest import ROOT
from pdbgr import benches, netlist, spice
from pdbgr.coredeck import MODEL_ERROR_PCT
from pdbgr.sizing import CODES, row

KITS = ["sky130", "ihp"]
CORNER = {"process": "tt", "temp": 27, "vdd": 3.3}


@lru_cache(maxsize=None)
def table(kit):
    return netlist.load(kit, ROOT / f"design/sizing_{kit}.json")


def run_deck(kit, name, folder, change=None):
    """A committed bench deck at tt on the rendered netlist, as signoff feeds it."""
    path = folder / "pdbgr_core.spice"
    path.write_text(netlist.render(table(kit)))
    text = (ROOT / f"benches/{name}_{kit}.sp").read_text()
    if change:
        text = change(text)
    title, body = text.split("\n", 1)
    bench = f"{title}\n.param vdd={CORNER['vdd']:g}\n{body}"
    deck = spice.deck_with(kit, bench, [path], process=CORNER["process"], temp=CORNER["temp"])
    return spice.run(deck, folder / "run", kit)


@pytest.fixture(scope="module")
def trim_runs(tmp_path_factory):
    found = {}
    for kit in KITS:
        print(f"benches: running the trim deck of {kit} at tt")
        found[kit] = run_deck(kit, "trim", tmp_path_factory.mktemp(f"trim_{kit}"))
    return found


@pytest.mark.parametrize("kit", KITS)
def test_committed_decks_equal_a_fresh_build(kit, tmp_path):
    for path in benches.write(kit, ROOT / f"design/sizing_{kit}.json", tmp_path):
        assert path.read_text() == (ROOT / "benches" / path.name).read_text(), path.name


@pytest.mark.parametrize("kit", KITS)
def test_trim_codes_follow_eq12(kit, trim_runs):
    figures = trim_runs[kit]
    below = None
    for code in range(CODES):
        value = figures[f"vrefd_code{code}_mv"]
        expected = row(table(kit), code)["vrefd_eq12_mv"]
        error = (value - expected) / expected * 100
        print(f"benches: {kit} code {code}: {value:.3f} mV against Eq. 12 {expected:.3f} mV ({error:+.2f}%)")
        assert abs(error) <= MODEL_ERROR_PCT
        if below is not None:
            assert value > below
        below = value


@pytest.mark.parametrize("kit", KITS)
def test_trim_figures_agree_with_their_codes(kit, trim_runs):
    figures = trim_runs[kit]
    values = [figures[f"vrefd_code{code}_mv"] for code in range(CODES)]
    worst = max(abs(value - 25 * (code + 1)) / (25 * (code + 1)) * 100 for code, value in enumerate(values))
    least = min(high - low for low, high in zip(values, values[1:]))
    assert figures["error_pct"] == pytest.approx(worst, abs=0.01)
    assert figures["min_step_mv"] == pytest.approx(least, abs=0.01)


def test_trim_code3_agrees_with_a_second_simulation(tmp_path, trim_runs):
    """The 100 mV code by a plain .op with the code's own full-node guess."""
    kit = "sky130"
    code = table(kit)["mismatch_budget"]["code"]
    levels = netlist.select_levels(table(kit), code)
    lines = [f"* second run of code {code}", "vdd VDD 0 3.3", "vss VSS 0 0", "vpd pd 0 0"]
    lines += [f"r{port} {port} {'VDD' if level else 'VSS'} 1" for port, level in levels.items()]
    lines += ["xdut " + " ".join(netlist.ports(table(kit))) + " pdbgr_core", "c1 VOUT1 0 1p", "c2 VOUT2 0 1p"]
    lines += netlist.nodeset_lines(table(kit), code)
    lines += [".option rshunt=1e12", ".control", "op", "let vrefd_mv = (v(VOUT2) - v(VOUT1)) * 1000",
              'echo "vrefd_mv = $&vrefd_mv"', ".endc", ".end"]
    path = tmp_path / "pdbgr_core.spice"
    path.write_text(netlist.render(table(kit)))
    figures = spice.run(spice.deck_with(kit, "\n".join(lines), [path]), tmp_path / "run", kit)
    print(f"benches: code {code}: {figures['vrefd_mv']:.4f} mV by .op, "
          f"{trim_runs[kit][f'vrefd_code{code}_mv']:.4f} mV in the trim deck")
    assert figures["vrefd_mv"] == pytest.approx(trim_runs[kit][f"vrefd_code{code}_mv"], abs=0.01)


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("name", ["trim", "drift"])
def test_deck_stops_off_the_running_branch(kit, name, tmp_path):
    """With PD asserted the block sits at zero current, and the deck must stop rather than print figures."""
    def powered_down(text):
        assert "vpd pd 0 0" in text
        return text.replace("vpd pd 0 0", "vpd pd 0 {vdd}")

    with pytest.raises(spice.SimulationError):
        run_deck(kit, name, tmp_path, powered_down)
    output = (tmp_path / "run" / "run.out").read_text()
    print(f"benches: {kit} {name} deck with PD asserted: "
          f"{'stopped off the running branch' if 'running branch' in output else 'failed otherwise'}")
    assert "off the running branch" in output or "left the running branch" in output


def test_unknown_kit_stops(tmp_path):
    with pytest.raises(spice.SimulationError, match="nokit"):
        benches.write("nokit", ROOT / "design/sizing_sky130.json", tmp_path)
    assert not list(tmp_path.iterdir())


def test_table_of_the_other_kit_stops(tmp_path):
    with pytest.raises(netlist.NetlistError, match="ihp"):
        benches.write("sky130", ROOT / "design/sizing_ihp.json", tmp_path)


@pytest.mark.parametrize("damage", ["missing", "garbled", "no codes"])
def test_broken_table_stops(damage, tmp_path):
    path = tmp_path / "sizing_sky130.json"
    if damage == "garbled":
        path.write_text("{ not json")
    elif damage == "no codes":
        data = json.loads((ROOT / "design/sizing_sky130.json").read_text())
        data["codes"] = data["codes"][:5]
        path.write_text(json.dumps(data))
    out = tmp_path / "out"
    assert benches.main(["sky130", str(path), str(out)]) == 1
    assert not out.exists() or not list(out.iterdir())

"""Device parameters of a kit from single-device runs"""

import argparse
import json
import math
import sys
import tempfile
from pathlib import Path

import numpy as np

from pdbgr import devices, spice
from pdbgr.targets import targets

BOLTZMANN_OVER_Q = 8.617333262e-5
KELVIN = 273.15
T0_C = 27.0
SWEEP = "dc temp -40 125 1"
SHORT_UM = 10.0
LONG_UM = 40.0
TEST_CURRENT = 100e-9
MISMATCH_CURRENT = 50e-9
MISMATCH_SAMPLES = 200
SEED = 1
# CG amplifier pairs: supply, folding-sink drains, top-mirror drains below the supply
PAIR_SUPPLY_V = 3.3
SINK_DRAIN_V = 0.2
TOP_DROP_V = 0.25
PAIR_CURRENT_TOLERANCE = 0.1


class CharacterisationError(RuntimeError):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + KELVIN)


def rounded(value, digits=6):
    if isinstance(value, dict):
        return {key: rounded(item, digits) for key, item in value.items()}
    if isinstance(value, list):
        return [rounded(item, digits) for item in value]
    if isinstance(value, float):
        return float(f"{value:.{digits}g}")
    return value


def deck(kit_name, title, body, control, mismatch=False):
    bench = "\n".join([f"* {title}", *body, ".control", "set wr_singlescale", "set wr_vecnames", *control,
                       ".endc", ".end"])
    return spice.deck_with(kit_name, bench, [], temp=T0_C, mismatch=mismatch, seed=SEED if mismatch else None)


def at(column, temps, temp_c):
    index = int(np.argmin(np.abs(np.asarray(temps) - temp_c)))
    if abs(temps[index] - temp_c) > 1e-6:
        raise CharacterisationError(f"the sweep has no point at {temp_c} C")
    return column[index]


# decks

def resistor_deck(kit_name):
    body = [devices.resistor(kit_name, "short", "a", "0", SHORT_UM),
            devices.resistor(kit_name, "long", "b", "0", LONG_UM),
            f"ia 0 a {TEST_CURRENT:g}", f"ib 0 b {TEST_CURRENT:g}"]
    control = [SWEEP, f"let r_short = v(a) / {TEST_CURRENT:g}", f"let r_long = v(b) / {TEST_CURRENT:g}",
               "wrdata resistor.txt r_short r_long"]
    return deck(kit_name, f"unit resistor of {kit_name} at {SHORT_UM:g} and {LONG_UM:g} um", body, control)


def bjt_deck(kit_name, current, tc1, tc2):
    per_unit = targets(kit_name)["bjt_devices_per_unit"]
    ratio = targets(kit_name)["bjt_ratio"]
    body = [devices.bjt(kit_name, f"q1_{index}", "e1") for index in range(per_unit)]
    body += [devices.bjt(kit_name, f"q2_{index}", "e2") for index in range(per_unit * ratio)]

    # PTAT over the unit resistor: the Q1 current of the core at every temperature
    source = (f"{current:g} * (temper + {KELVIN}) / {T0_C + KELVIN} "
              f"/ (1 + {tc1:.6g} * (temper - {T0_C:g}) + {tc2:.6g} * (temper - {T0_C:g})^2)")
    body += [f"b1 0 e1 i = {source}", f"b2 0 e2 i = {source}"]
    control = [SWEEP, "let vbe1 = v(e1)", "let vbe2 = v(e2)", "wrdata bjt.txt vbe1 vbe2"]
    return deck(kit_name, f"Q1 unit and {ratio} Q2 units of {kit_name} at the design current", body, control)


def mos_currents(kit_name):
    goal = targets(kit_name)
    finger = goal["iref_a"] / 2 / goal["m1_units"]
    mirror = goal["iref_a"] / 2 / 16
    return {"pa": finger, "pb": finger / 2, "na": mirror, "nb": mirror / 2}


def mos_deck(kit_name):
    currents = mos_currents(kit_name)
    body = ["vdd vdd 0 3.3"]
    for name in ("pa", "pb"):
        body.append(devices.mos(kit_name, "pmos", name, name, name, "vdd", "vdd"))
        body.append(f"i{name} {name} 0 {currents[name]:g}")
    for name in ("na", "nb"):
        body.append(devices.mos(kit_name, "nmos", name, name, name, "0", "0"))
        body.append(f"i{name} vdd {name} {currents[name]:g}")
    vector = devices.operating_point
    control = ["op",
               f"let vth_p = abs({vector(kit_name, 'pmos', 'pa')}[vth])",
               f"let gm_n = {vector(kit_name, 'nmos', 'na')}[gm]",
               'echo "vth_p = $&vth_p"', 'echo "gm_n = $&gm_n"',
               SWEEP, "let vsg_a = v(vdd) - v(pa)", "let vsg_b = v(vdd) - v(pb)",
               "let vgs_na = v(na)", "let vgs_nb = v(nb)",
               "wrdata mos.txt vsg_a vsg_b vgs_na vgs_nb"]
    return deck(kit_name, f"unit MOS of {kit_name} in weak inversion, bulk at source", body, control)


def amplifier_currents(kit_name):
    """Currents of the CG amplifier: each input device, each folding sink and each top device."""
    goal = targets(kit_name)
    amp, iref = goal["cg_amplifier"], goal["iref_a"]
    source = amp["tail_share"] * iref / 2
    sink = amp["sink_columns"] * amp["sink_bias_share"] * iref
    top = sink - source
    if top <= 0:
        raise CharacterisationError(f"{kit_name}: the folding sink's {sink:g} A does not exceed the input device's "
                                    f"{source:g} A, so the cascode branch carries nothing")
    return {"input": source, "sink": sink, "sink_column": sink / amp["sink_columns"], "top": top,
            "top_column": top / amp["top_columns"]}


def mirror_pair(adapter, kind, letter, index, drain, current, segment, columns, drop):
    """One sample of a pair of mirror outputs of columns each, on a one-column diode fed with current;
    each output's drain is held drop away from its rail by a source that reads its current."""
    rail = "0" if kind == "nmos" else "vdd"
    gate = f"g{index}{letter}"
    feed = f"vdd {gate}" if kind == "nmos" else f"{gate} 0"
    lines = [f"i{index}{letter} {feed} {current:g}",
             adapter.stack(kind, f"{letter}{index}d", gate, gate, rail, rail, segment)]
    for side in "ab":
        node = f"{drain}{index}{side}"
        held = f"{node} 0" if kind == "nmos" else f"vdd {node}"
        lines += [adapter.stack(kind, f"{letter}{index}{side}", node, gate, rail, rail, segment, columns),
                  f"v{letter}{index}{side} {held} {drop:g}"]
    return lines


def pair_deck(kit_name):
    amp = targets(kit_name)["cg_amplifier"]
    currents = amplifier_currents(kit_name)
    adapter = devices.Adapter(kit_name, vss="0")
    count = MISMATCH_SAMPLES
    body = [f"vdd vdd 0 {PAIR_SUPPLY_V:g}"]
    for index in range(count):
        body += mirror_pair(adapter, "nmos", "s", index, "k", currents["sink_column"], amp["sink"],
                            amp["sink_columns"], SINK_DRAIN_V)
        body += mirror_pair(adapter, "pmos", "t", index, "h", currents["top_column"], amp["top"],
                            amp["top_columns"], TOP_DROP_V)

    # only the drain sources' currents are saved: reading them from a plot of every node takes minutes
    sources = [f"v{pair}{index}{side}#branch" for index in range(count) for pair in "st" for side in "ab"]
    control = [f"save {' '.join(sources[start:start + 40])}" for start in range(0, len(sources), 40)]
    control.append("op")
    for pair in ("sink", "top"):
        control += [f"let {pair}_a = vector({count})", f"let {pair}_b = vector({count})"]
    for index in range(count):
        for pair, letter in (("sink", "s"), ("top", "t")):
            control += [f"let {pair}_a[{index}] = i(v{letter}{index}a)", f"let {pair}_b[{index}] = i(v{letter}{index}b)"]
    for pair in ("sink", "top"):
        control += [f"let {pair}_spread = 2 * ({pair}_a - {pair}_b) / ({pair}_a + {pair}_b)",
                    f"let {pair}_sigma = stddev({pair}_spread)", f"let {pair}_mean = abs(mean({pair}_a + {pair}_b)) / 2",
                    f'echo "{pair}_sigma = $&{pair}_sigma"', f'echo "{pair}_mean = $&{pair}_mean"']
    return deck(kit_name, f"{count} mismatch samples of the CG amplifier's folding-sink and top-mirror pairs of "
                          f"{kit_name}", body, control, mismatch=True)


def mismatch_deck(kit_name, current):
    per_unit = targets(kit_name)["bjt_devices_per_unit"]
    count = MISMATCH_SAMPLES
    body = ["vdd vdd 0 3.3"]
    for index in range(count):
        body.append(devices.mos(kit_name, "pmos", f"p{index}", f"p{index}", f"p{index}", "vdd", "vdd"))
        body.append(f"ip{index} p{index} 0 {MISMATCH_CURRENT:g}")
        body.append(devices.mos(kit_name, "nmos", f"n{index}", f"n{index}", f"n{index}", "0", "0"))
        body.append(f"in{index} vdd n{index} {MISMATCH_CURRENT:g}")
        body.append(devices.resistor(kit_name, f"r{index}", f"r{index}", "0", LONG_UM))
        body.append(f"ir{index} 0 r{index} {TEST_CURRENT:g}")
        body += [devices.bjt(kit_name, f"q{index}_{part}", f"q{index}") for part in range(per_unit)]
        body.append(f"iq{index} 0 q{index} {current:g}")
    control = ["op"]
    for name in ("vp", "vn", "rr", "vq"):
        control.append(f"let {name} = vector({count})")
    for index in range(count):
        control += [f"let vp[{index}] = v(vdd) - v(p{index})", f"let vn[{index}] = v(n{index})",
                    f"let rr[{index}] = v(r{index}) / {TEST_CURRENT:g}", f"let vq[{index}] = v(q{index})"]
    for name in ("vp", "vn", "rr", "vq"):
        control += [f"let {name}_mean = mean({name})", f"let {name}_sigma = stddev({name})",
                    f'echo "{name}_mean = $&{name}_mean"', f'echo "{name}_sigma = $&{name}_sigma"']
    return deck(kit_name, f"{count} mismatch samples of each unit device of {kit_name}", body, control, mismatch=True)


# fits

def resistor_figures(columns, kit_name):
    temps = columns["temp-sweep"]
    width = devices.device(kit_name, "resistor_width_um")
    short, long = at(columns["r_short"], temps, T0_C), at(columns["r_long"], temps, T0_C)
    sheet = (long - short) * width / (LONG_UM - SHORT_UM)
    end = (short - sheet * SHORT_UM / width) / 2
    if sheet <= 0:
        raise CharacterisationError(f"sheet resistance {sheet:g} ohm is not positive")
    delta = np.asarray(temps) - T0_C
    tc2, tc1, _ = np.polyfit(delta, np.asarray(columns["r_long"]) / long, 2)
    return {"width_um": width, "sheet_ohm_per_square": sheet, "end_ohm": end,
            "tc1_per_k": float(tc1), "tc2_per_k2": float(tc2), "reference_length_um": LONG_UM,
            "reference_ohm": long}


def bjt_figures(columns, current, ratio):
    temps = np.asarray(columns["temp-sweep"])
    kelvin = temps + KELVIN
    vbe = np.asarray(columns["vbe1"])
    slope, intercept = np.polyfit(kelvin, vbe, 1)
    residual = vbe - (intercept + slope * kelvin)
    vbe0 = at(columns["vbe1"], temps, T0_C)
    dvbe0 = vbe0 - at(columns["vbe2"], temps, T0_C)
    return {"current_a": current, "vbgr_v": float(intercept), "gamma_v_per_k": float(-slope),
            "vbe_27c_v": vbe0, "curvature_mv": float(np.max(np.abs(residual)) * 1e3),
            "curvature_27c_mv": float(residual[np.argmin(np.abs(temps - T0_C))] * 1e3),
            "dvbe_27c_mv": dvbe0 * 1e3, "dvbe_hand_27c_mv": thermal_voltage(T0_C) * math.log(ratio) * 1e3}


def slope_factor(high, low, ratio, temp_c):
    return (high - low) / (thermal_voltage(temp_c) * math.log(ratio))


def mos_figures(columns, printed, kit_name):
    currents = mos_currents(kit_name)
    temps = np.asarray(columns["temp-sweep"])
    eta = [slope_factor(a, b, currents["pa"] / currents["pb"], t)
           for a, b, t in zip(columns["vsg_a"], columns["vsg_b"], temps)]
    eta_n = [slope_factor(a, b, currents["na"] / currents["nb"], t)
             for a, b, t in zip(columns["vgs_na"], columns["vgs_nb"], temps)]
    eta0 = at(eta, temps, T0_C)
    vsg = at(columns["vsg_a"], temps, T0_C)
    vth = printed["vth_p"]
    i0 = currents["pa"] / math.exp((vsg - vth) / (eta0 * thermal_voltage(T0_C)))
    return {
        "pmos": {"current_a": currents["pa"], "current_low_a": currents["pb"], "vsg_v": vsg, "vth_v": vth,
                 "eta": eta0, "eta_cold": eta[0], "eta_hot": eta[-1], "i0_a": i0},
        "nmos": {"current_a": currents["na"], "current_low_a": currents["nb"],
                 "vgs_v": at(columns["vgs_na"], temps, T0_C), "eta": at(eta_n, temps, T0_C),
                 "gm_over_id": printed["gm_n"] / currents["na"]},
    }


def mismatch_figures(printed):
    return {"seed": SEED, "samples": MISMATCH_SAMPLES, "current_a": MISMATCH_CURRENT,
            "pmos_vgs_sigma_mv": printed["vp_sigma"] * 1e3, "nmos_vgs_sigma_mv": printed["vn_sigma"] * 1e3,
            "resistor_sigma_pct": printed["rr_sigma"] / printed["rr_mean"] * 100,
            "resistor_length_um": LONG_UM, "bjt_vbe_sigma_mv": printed["vq_sigma"] * 1e3}


def pair_figures(printed, kit_name):
    """Sigma of (I_a - I_b) / mean of each amplifier pair, with the current of one copy."""
    currents = amplifier_currents(kit_name)
    figures = {}
    for pair in ("sink", "top"):
        mean = printed[f"{pair}_mean"]
        if abs(mean / currents[pair] - 1) > PAIR_CURRENT_TOLERANCE:
            raise CharacterisationError(f"{kit_name}: the {pair} pair carries {mean:g} A per copy, not near its "
                                        f"{currents[pair]:g} A")
        figures[f"{pair}_pair_sigma_pct"] = printed[f"{pair}_sigma"] * 100
        figures[f"{pair}_pair_current_a"] = currents[pair]
    return figures


# the whole table

def characterise(kit_name, folder):
    goal = targets(kit_name)
    folder = Path(folder)
    print(f"characterise: {kit_name}: resistor, MOS, mismatch and amplifier-pair decks", flush=True)
    decks = {"resistor": resistor_deck(kit_name), "mos": mos_deck(kit_name),
             "mismatch": mismatch_deck(kit_name, goal["iq1_a"]), "pairs": pair_deck(kit_name)}
    printed = spice.run_all(decks, folder, kit_name)
    resistor = resistor_figures(spice.table(folder / "resistor/resistor.txt"), kit_name)
    mos = mos_figures(spice.table(folder / "mos/mos.txt"), printed["mos"], kit_name)
    missing = {"vp_sigma", "vn_sigma", "rr_sigma", "rr_mean", "vq_sigma"} - set(printed["mismatch"])
    if missing:
        raise CharacterisationError(f"the mismatch deck printed no {', '.join(sorted(missing))}")
    missing = {"sink_sigma", "sink_mean", "top_sigma", "top_mean"} - set(printed["pairs"])
    if missing:
        raise CharacterisationError(f"the amplifier-pair deck printed no {', '.join(sorted(missing))}")

    print(f"characterise: {kit_name}: VBE against temperature", flush=True)
    spice.run(bjt_deck(kit_name, goal["iq1_a"], resistor["tc1_per_k"], resistor["tc2_per_k2"]),
              folder / "bjt", kit_name)
    bjt = bjt_figures(spice.table(folder / "bjt/bjt.txt"), goal["iq1_a"], goal["bjt_ratio"])
    bjt["devices_per_unit"] = goal["bjt_devices_per_unit"]
    bjt["model"] = devices.device(kit_name, "bjt")
    return {"kit": kit_name, "process": "tt", "temperature_c": T0_C, "bjt": bjt, **mos,
            "resistor": {"model": devices.device(kit_name, "resistor"), **resistor},
            "mismatch": {**mismatch_figures(printed["mismatch"]), **pair_figures(printed["pairs"], kit_name)}}


def write(kit_name, path, work=None):
    with tempfile.TemporaryDirectory(prefix="characterise-") as scratch:
        table = characterise(kit_name, Path(work) if work else Path(scratch))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    header = {"generated_by": f"python -m pdbgr.characterise {kit_name} design/devices_{kit_name}.json",
              "note": "generated from ngspice runs of single devices; rebuild, do not edit"}
    path.write_text(json.dumps({**header, **rounded(table)}, indent=2) + "\n")
    print(f"characterise: wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise a kit's unit devices with ngspice.")
    parser.add_argument("kit")
    parser.add_argument("out")
    parser.add_argument("--work", help="folder for the runs (default: a temporary folder)")
    args = parser.parse_args(argv)
    try:
        write(args.kit, args.out, args.work)
    except (spice.SimulationError, CharacterisationError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

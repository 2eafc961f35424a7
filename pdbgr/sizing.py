"""pdbgr sizing: Eq. 5, 7, 10, 11 and 12 per kit"""

import argparse
import json
import math
import os
import sys
from pathlib import Path

from scipy.optimize import brentq

from pdbgr.characterise import BOLTZMANN_OVER_Q, KELVIN, amplifier_currents, rounded
from pdbgr.devices import device
from pdbgr.spice import SimulationError
from pdbgr.targets import targets

CODES = 8
STEP_MV = 25.0
REQUIRED = {
    "bjt": ["current_a", "vbgr_v", "gamma_v_per_k", "dvbe_27c_mv", "devices_per_unit"],
    "pmos": ["eta", "vsg_v", "current_a"],
    "nmos": ["eta", "vgs_v", "current_a"],
    "resistor": ["width_um", "sheet_ohm_per_square", "end_ohm", "reference_length_um"],
    "mismatch": ["pmos_vgs_sigma_mv", "nmos_vgs_sigma_mv", "resistor_sigma_pct", "resistor_length_um",
                 "bjt_vbe_sigma_mv", "sink_pair_sigma_pct", "sink_pair_current_a", "top_pair_sigma_pct",
                 "top_pair_current_a"],
}
POSITIVE = [("bjt", "current_a"), ("bjt", "vbgr_v"), ("bjt", "gamma_v_per_k"), ("bjt", "dvbe_27c_mv"),
            ("pmos", "eta"), ("nmos", "eta"), ("pmos", "vsg_v"), ("pmos", "current_a"), ("nmos", "vgs_v"),
            ("nmos", "current_a"), ("resistor", "width_um"), ("resistor", "sheet_ohm_per_square"),
            ("resistor", "reference_length_um"), ("mismatch", "resistor_length_um"),
            ("mismatch", "sink_pair_current_a"), ("mismatch", "top_pair_current_a")]
SIZE_CAP = 128


class SizingError(ValueError):
    pass


def target_mv(code):
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
        raise SizingError(f"code {code!r} is outside 0 to {CODES - 1}")
    return STEP_MV * (code + 1)


def row(table, code):
    target_mv(code)
    rows = [entry for entry in table["codes"] if entry["code"] == code]
    if len(rows) != 1:
        raise SizingError(f"the table holds {len(rows)} rows for code {code}")
    return rows[0]


def bits(on, width):
    """A bit string, most significant bit first, as written in Verilog."""
    return "".join("1" if index in on else "0" for index in reversed(range(width)))


# input

def read_json(path, what):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: no such {what}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SizingError(f"{path}: not a readable {what} ({error})") from None


def replace_text(out, text):
    """Write a generated file whole, through a scratch file, so that a failed run leaves no half file."""
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    scratch = out.with_name(out.name + ".part")
    scratch.write_text(text)
    os.replace(scratch, out)


def load_devices(path):
    return check_devices(read_json(path, "parameter file"), path)


def check_devices(data, where="parameters"):
    for section, keys in REQUIRED.items():
        for key in keys:
            value = data.get(section, {}).get(key) if isinstance(data.get(section), dict) else None
            if value is None:
                raise SizingError(f"{where}: missing key {section}.{key}")
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SizingError(f"{where}: {section}.{key} is not a number: {value!r}")
    for section, key in POSITIVE:
        if data[section][key] <= 0:
            raise SizingError(f"{where}: {section}.{key} must be positive, not {data[section][key]}")
    return data


# fixed part: R1, R1A, R1B, R2, M and the unit resistor

def thermal(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + KELVIN)


def fixed_part(kit_name, parameters):
    goal = targets(kit_name)
    bjt, res = parameters["bjt"], parameters["resistor"]
    t0 = parameters.get("temperature_c", 27.0)
    ut0 = thermal(t0)
    vbgr, gamma_char, current_char = bjt["vbgr_v"], bjt["gamma_v_per_k"], bjt["current_a"]
    ratio = goal["bjt_ratio"]
    ideality = bjt["dvbe_27c_mv"] * 1e-3 / (ut0 * math.log(ratio))
    iref, iq1 = goal["iref_a"], goal["iq1_a"]
    if not 0 < iq1 < iref:
        raise SizingError(f"{kit_name}: Q1 current {iq1:g} A must lie between zero and IREF {iref:g} A")

    # ideal R1 and R2 at the design currents (Eq. 5 and 7)
    vbe1 = vbgr - gamma_char * (t0 + KELVIN) + ideality * ut0 * math.log(iq1 / current_char)
    r2_ideal = ideality * ut0 * math.log(ratio) / iq1
    r1_ideal = vbe1 / (iref - iq1)

    # unit resistor: the 25 mV code's R3 is an even number of units, and R1 a whole number
    best = None
    for spacing in range(1, 200):
        exact = spacing * vbgr / (STEP_MV * 1e-3)
        r1_units = round(exact)
        unit = r1_ideal / r1_units
        if goal["unit_ohm_min"] <= unit <= goal["unit_ohm_max"]:
            error = abs(r1_units - exact) / r1_units
            if best is None or error < best[0] - 1e-12:
                best = (error, spacing, r1_units)
    if best is None:
        raise SizingError(f"{kit_name}: no unit resistor between {goal['unit_ohm_min']:g} and "
                          f"{goal['unit_ohm_max']:g} ohm fits R1 = {r1_ideal:g} ohm")
    _, spacing, r1_units = best
    grid = device(kit_name, "grid_um")
    width, sheet, end = res["width_um"], res["sheet_ohm_per_square"], res["end_ohm"]
    length = round((r1_ideal / r1_units - 2 * end) * width / sheet / grid) * grid
    unit = sheet * length / width + 2 * end
    if length <= 0 or unit <= 0:
        raise SizingError(f"{kit_name}: unit resistor of {length:g} um gives {unit:g} ohm; it must be positive")

    r1b_units = round(goal["r1b_share"] * r1_units)
    r2_units = round(r2_ideal / unit)
    if r2_units < 1:
        raise SizingError(f"{kit_name}: R2 of {r2_ideal:g} ohm is under one unit resistor")
    r1, r2 = r1_units * unit, r2_units * unit

    # operating point with whole units (Eq. 3, 5 and 7)
    iq1 = ideality * ut0 * math.log(ratio) / r2
    shift = math.log(iq1 / current_char)
    gamma = gamma_char - ideality * BOLTZMANN_OVER_Q * shift
    vbe1 = vbgr - gamma * (t0 + KELVIN)
    iref = vbe1 / r1 + iq1
    slope = -gamma / r1 + ideality * BOLTZMANN_OVER_Q * math.log(ratio) / r2
    return {
        "m": ratio, "temperature_c": t0, "vbgr_v": vbgr, "gamma_v_per_k": gamma, "bjt_ideality": ideality,
        "eta": parameters["pmos"]["eta"], "iref_a": iref, "iq1_a": iq1, "vbe1_v": vbe1,
        "iref_slope_a_per_k": slope, "vout1_v": vbe1 * r1b_units / r1_units,
        "unit_ohm": unit, "unit_length_um": length, "unit_width_um": width, "unit_model": res.get("model", ""),
        "r1_units": r1_units, "r1a_units": r1_units - r1b_units, "r1b_units": r1b_units, "r2_units": r2_units,
        "r1_ohm": r1, "r1a_ohm": (r1_units - r1b_units) * unit, "r1b_ohm": r1b_units * unit, "r2_ohm": r2,
        "r1b_share": r1b_units / r1_units, "tap_spacing_units": spacing,
        "r3_string_units": 2 * spacing * CODES, "r3_string_ohm": 2 * spacing * CODES * unit,
        "r3_taps_from_m2_source": [spacing * (CODES - 1 - tap) for tap in range(CODES)],
        "bjt_devices_per_unit": parameters["bjt"]["devices_per_unit"],
        "pmos_vsg_v": parameters["pmos"]["vsg_v"], "pmos_vsg_current_a": parameters["pmos"]["current_a"],
        "nmos_vgs_v": parameters["nmos"]["vgs_v"], "nmos_vgs_current_a": parameters["nmos"]["current_a"],
        "eta_n": parameters["nmos"]["eta"],
    }


# per code: Eq. 11, 12 and 10

def ideal_ratio(fixed, r3):
    k_over_q = BOLTZMANN_OVER_Q
    drift = (fixed["gamma_v_per_k"] * r3 / (2 * fixed["r1_ohm"])
             - r3 / (2 * fixed["r2_ohm"]) * fixed["bjt_ideality"] * math.log(fixed["m"]) * k_over_q)
    return math.exp(drift / (fixed["eta"] * k_over_q))


def eq10(fixed, r3, k1, k2, temp_c):
    kelvin = temp_c + KELVIN
    core = r3 / (2 * fixed["r1_ohm"]) * (fixed["vbgr_v"] - fixed["gamma_v_per_k"] * kelvin)
    ptat = (fixed["eta"] * math.log(k2 / k1)
            + r3 / (2 * fixed["r2_ohm"]) * fixed["bjt_ideality"] * math.log(fixed["m"])) * BOLTZMANN_OVER_Q * kelvin
    return core + ptat


def subset_sums(elements):
    """The on-elements that give each reachable sum, fewest elements first."""
    found = {}
    for mask in range(1, 1 << len(elements)):
        on = [index for index in range(len(elements)) if mask >> index & 1]
        total = sum(elements[index] for index in on)
        if total not in found or len(on) < len(found[total]):
            found[total] = on
    return found


def choose_pair(ratio, m1_sums, m2_sums):
    """Whole K1 and K2 nearest the ideal ratio in the log; a larger K1 wins a tie."""
    best = None
    for k1 in sorted(m1_sums, reverse=True):
        for k2 in (math.floor(ratio * k1), math.ceil(ratio * k1)):
            if k2 not in m2_sums:
                continue
            miss = abs(math.log(k2 / k1) - math.log(ratio))
            if best is None or miss < best[0] - 1e-12:
                best = (miss, k1, k2)
    if best is None:
        raise SizingError(f"no K1 and K2 of the elements reach the ratio {ratio:.4f}")
    return best[1], best[2]


def code_rows(fixed, m1_elements, m2_elements):
    """Every code's K2, R3 and switch map, with every M1 element on."""
    m1_sums = {sum(m1_elements): list(range(len(m1_elements)))}
    m2_sums = subset_sums(m2_elements)
    rows = []
    for code in range(CODES):
        goal_mv = target_mv(code)
        r3_units = 2 * fixed["tap_spacing_units"] * (code + 1)
        r3 = r3_units * fixed["unit_ohm"]
        ratio = ideal_ratio(fixed, r3)
        k1, k2 = choose_pair(ratio, m1_sums, m2_sums)
        value = eq10(fixed, r3, k1, k2, fixed["temperature_c"]) * 1e3
        slope = (eq10(fixed, r3, k1, k2, fixed["temperature_c"] + 0.5)
                 - eq10(fixed, r3, k1, k2, fixed["temperature_c"] - 0.5)) * 1e6
        tap = code
        rows.append({
            "code": code, "vrefd_mv": goal_mv, "k1": k1, "k2": k2, "k2_over_k1_ideal": ratio,
            "r3_units": r3_units, "r3_ohm": r3, "tap": tap,
            "vrefd_eq12_mv": r3 * fixed["vbgr_v"] / (2 * fixed["r1_ohm"]) * 1e3,
            "vrefd_eq10_mv": value, "rounding_error_mv": value - goal_mv,
            "rounding_error_pct": (value - goal_mv) / goal_mv * 100, "drift_uv_per_k": slope,
            "m1_on": m1_sums[k1], "m2_on": m2_sums[k2],
            "s1": bits(m1_sums[k1], len(m1_elements)), "s2": bits(m2_sums[k2], len(m2_elements)),
            "s3": bits([tap], CODES),
        })
    return rows


def elements(kit_name, fixed):
    """M1 in two elements as equal as its units allow, both on at every code: an M1 element that a
    code change joins to VOUT1 brings its gate charge from its own source onto the CG amplifier's
    input, and at -40 C the CG loop does not recover from that step."""
    goal = targets(kit_name)
    total, m2 = goal["m1_units"], goal["m2_elements"]
    if total + sum(m2) > goal["pair_units_max"]:
        raise SizingError(f"{kit_name}: the pair holds {total + sum(m2)} units, over {goal['pair_units_max']}")
    m1 = [total // 2, total - total // 2]
    return m1, m2, code_rows(fixed, m1, m2)


# mismatch budget at the 100 mV code

def vrefd_model(fixed, entry, shift=None):
    """VREFD at 27 C from the core's equations, with small shifts of its devices."""
    shift = shift or {}
    s = lambda name: shift.get(name, 0.0)
    ut = thermal(fixed["temperature_c"])
    n_ut = fixed["bjt_ideality"] * ut
    unit = fixed["unit_ohm"]
    r1a_a = fixed["r1a_ohm"] * (1 + s("r1a_a"))
    r1b_a = fixed["r1b_ohm"] * (1 + s("r1b_a"))
    r1a_b = fixed["r1a_ohm"] * (1 + s("r1a_b"))
    r1b_b = fixed["r1b_ohm"] * (1 + s("r1b_b"))
    r2 = fixed["r2_ohm"] * (1 + s("r2"))
    iq_nom, vbe_nom = fixed["iq1_a"], fixed["vbe1_v"]
    vbe2_nom = vbe_nom - n_ut * math.log(fixed["m"])

    def q1(volts):
        return iq_nom * math.exp((volts - vbe_nom - s("vbe1")) / n_ut)

    def q2(node):
        return brentq(lambda current: vbe2_nom + s("vbe2") + n_ut * math.log(current / iq_nom) + current * r2 - node,
                      iq_nom * 1e-6, node / r2)

    def unbalance(node_a):
        current = (node_a / (r1a_a + r1b_a) + q1(node_a)) / (1 + s("source_a"))
        tap = node_a * r1b_a / (r1a_a + r1b_a) + s("offset")
        node_b = tap * (r1a_b + r1b_b) / r1b_b
        return node_b / (r1a_b + r1b_b) + q2(node_b) - current * (1 + s("source_b")), current

    node_a = brentq(lambda volts: unbalance(volts)[0], vbe_nom - 0.15, vbe_nom + 0.15, xtol=1e-12)
    current = unbalance(node_a)[1]
    tail = current * (1 + s("source_tail"))
    error = s("mirror")
    i1, i2 = tail * (1 + error) / (2 + error), tail / (2 + error)
    from_m2 = fixed["r3_taps_from_m2_source"][entry["tap"]]
    r_a = (fixed["r3_string_units"] - from_m2) * unit * (1 + s("r3_m1_side"))
    r_b = from_m2 * unit * (1 + s("r3_m2_side"))
    pair = fixed["eta"] * ut * math.log(i1 / entry["k1"] / (i2 / entry["k2"])) + s("pair")
    return pair + r_a * i1 - r_b * i2


def sensitivity(fixed, entry, name, step):
    high = vrefd_model(fixed, entry, {name: step})
    low = vrefd_model(fixed, entry, {name: -step})
    return (high - low) / (2 * step)


def amplifier_offset(kit_name, parameters, fixed):
    """Input-referred random offset of the CG amplifier, and the fewest pair units that hold it to target.

    A relative error e between the two folding sinks (or the two top devices) that carry I each puts
    e I into PG's node, which the input pair cancels with an offset e I / gm, gm = I_in / (eta UT)."""
    goal = targets(kit_name)
    mm = parameters["mismatch"]
    ut = thermal(fixed["temperature_c"])
    eta_p = parameters["pmos"]["eta"]
    # the same design currents as the characterised pairs', so that only their ratio counts
    input_current = amplifier_currents(kit_name)["input"]
    sink = mm["sink_pair_sigma_pct"] / 100 * mm["sink_pair_current_a"] / input_current * eta_p * ut
    top = mm["top_pair_sigma_pct"] / 100 * mm["top_pair_current_a"] / input_current * eta_p * ut
    unit = math.sqrt(2) * mm["pmos_vgs_sigma_mv"] * 1e-3
    limit = goal["amplifier_offset_mv"] * 1e-3
    room = limit ** 2 - sink ** 2 - top ** 2
    if room <= (unit / math.sqrt(SIZE_CAP)) ** 2:
        raise SizingError(f"{kit_name}: the folding sinks ({sink * 1e3:.3f} mV) and the top mirror "
                          f"({top * 1e3:.3f} mV) leave no room for an input pair of at most {SIZE_CAP} units "
                          f"under {goal['amplifier_offset_mv']:g} mV")
    units = math.ceil(unit ** 2 / room - 1e-9)
    pair = unit / math.sqrt(units)
    return {"pair_units": units, "pair_mv": pair * 1e3, "sink_mv": sink * 1e3, "top_mv": top * 1e3,
            "total_mv": math.sqrt(pair ** 2 + sink ** 2 + top ** 2) * 1e3,
            "target_mv": goal["amplifier_offset_mv"], "input_current_a": input_current}


def budget(kit_name, parameters, fixed, entry):
    goal = targets(kit_name)
    mm = parameters["mismatch"]
    ut = thermal(fixed["temperature_c"])
    eta_p, eta_n = parameters["pmos"]["eta"], parameters["nmos"]["eta"]
    sigma_p, sigma_n = mm["pmos_vgs_sigma_mv"] * 1e-3, mm["nmos_vgs_sigma_mv"] * 1e-3
    unit_sigma = mm["resistor_sigma_pct"] / 100 * math.sqrt(mm["resistor_length_um"] / fixed["unit_length_um"])
    amplifier = amplifier_offset(kit_name, parameters, fixed)

    # sensitivities in volts per volt, or volts per unit of relative error
    sense = {name: sensitivity(fixed, entry, name, step) for name, step in [
        ("offset", 1e-4), ("vbe1", 1e-4), ("vbe2", 1e-4), ("source_a", 1e-3), ("source_b", 1e-3),
        ("source_tail", 1e-3), ("mirror", 1e-3), ("pair", 1e-4), ("r1a_a", 1e-3), ("r1b_a", 1e-3),
        ("r1a_b", 1e-3), ("r1b_b", 1e-3), ("r2", 1e-3), ("r3_m1_side", 1e-3), ("r3_m2_side", 1e-3)]}
    mirror_sense = math.sqrt(sense["source_a"] ** 2 + sense["source_b"] ** 2 + sense["source_tail"] ** 2)

    # the amplifier at its own target; the two mirrors sized here
    unit_sigma_of = {
        "pg_mirror": sigma_p / (eta_p * ut),
        "dvg_mirror": math.sqrt(2) * sigma_n / (eta_n * ut),
    }
    fixed_sources = [
        ("cg_pair", "CG input pair", abs(sense["offset"]), amplifier["pair_mv"] * 1e-3, "V"),
        ("cg_sink", "CG folding sinks", abs(sense["offset"]), amplifier["sink_mv"] * 1e-3, "V"),
        ("cg_top", "CG top mirror", abs(sense["offset"]), amplifier["top_mv"] * 1e-3, "V"),
        ("pair", "M1 and M2 pair", abs(sense["pair"]), sigma_p * math.sqrt(1 / entry["k1"] + 1 / entry["k2"]), "V"),
        ("bjt", "Q1 and Q2 VBE", abs(sense["vbe2"]),
         mm["bjt_vbe_sigma_mv"] * 1e-3 * math.sqrt(1 + 1 / fixed["m"]), "V"),
    ]
    for name, units in [("r1a_a", "r1a_units"), ("r1b_a", "r1b_units"), ("r1a_b", "r1a_units"),
                        ("r1b_b", "r1b_units"), ("r2", "r2_units")]:
        fixed_sources.append((name, name.upper().replace("_", " "), abs(sense[name]),
                              unit_sigma / math.sqrt(fixed[units]), "1"))
    from_m2 = fixed["r3_taps_from_m2_source"][entry["tap"]]
    for name, units in [("r3_m1_side", fixed["r3_string_units"] - from_m2), ("r3_m2_side", from_m2)]:
        fixed_sources.append((name, f"R3, tap to {name[3:5].upper()} source", abs(sense[name]),
                              unit_sigma / math.sqrt(max(1, units)), "1"))
    fixed_variance = sum((s * d) ** 2 for _, _, s, d, _ in fixed_sources)

    weights = {
        "pg_mirror": mirror_sense * unit_sigma_of["pg_mirror"],
        "dvg_mirror": abs(sense["mirror"]) * unit_sigma_of["dvg_mirror"],
    }
    sensitivity_of = {"pg_mirror": mirror_sense, "dvg_mirror": abs(sense["mirror"])}
    area = {"pg_mirror": 3, "dvg_mirror": 2}
    sizes = {name: 1 for name in weights}
    limit = goal["mismatch_target_pct"] / 100 * entry["vrefd_mv"] * 1e-3

    def total(sizes):
        return math.sqrt(fixed_variance + sum(weights[name] ** 2 / sizes[name] for name in weights))

    # add a unit where it takes off the most variance for its area
    while total(sizes) > limit and min(sizes.values()) < SIZE_CAP:
        gain = {name: weights[name] ** 2 * (1 / sizes[name] - 1 / (sizes[name] + 1)) / area[name]
                for name in weights if sizes[name] < SIZE_CAP}
        sizes[max(sorted(gain), key=gain.get)] += 1

    sources = [{"name": name, "about": about, "sensitivity": s, "sensitivity_unit": f"V/{unit}",
                "sigma": d, "contribution_mv": s * d * 1e3} for name, about, s, d, unit in fixed_sources]
    sources[0]["units"] = amplifier["pair_units"]
    for name in weights:
        sources.append({"name": name, "units": sizes[name], "sensitivity_unit": "V/1",
                        "sensitivity": sensitivity_of[name], "sigma": unit_sigma_of[name] / math.sqrt(sizes[name]),
                        "contribution_mv": weights[name] / math.sqrt(sizes[name]) * 1e3})
    estimate = total(sizes)
    return {
        "code": entry["code"], "target_pct": goal["mismatch_target_pct"],
        "estimate_mv": estimate * 1e3, "estimate_pct": estimate / (entry["vrefd_mv"] * 1e-3) * 100,
        "met": estimate <= limit * (1 + 1e-9), "sizes": {"cg_pair": amplifier["pair_units"], **sizes},
        "amplifier": amplifier, "sensitivities": sense, "sources": sources,
    }


# the whole table

def size(kit_name, parameters):
    goal = targets(kit_name)
    parameters = check_devices(parameters)
    fixed = fixed_part(kit_name, parameters)
    m1, m2, rows = elements(kit_name, fixed)
    fixed["m1_elements"], fixed["m2_elements"] = m1, m2
    fixed["pair_units"] = sum(m1) + sum(m2)
    entry = row({"codes": rows}, goal["mismatch_code"])
    return {"kit": kit_name, "fixed": fixed, "codes": rows, "mismatch_budget": budget(kit_name, parameters, fixed, entry)}


def write(kit_name, devices_path, out):
    table = size(kit_name, load_devices(devices_path))
    header = {"generated_by": f"python -m pdbgr.sizing {kit_name} design/devices_{kit_name}.json "
                              f"design/sizing_{kit_name}.json",
              "note": "generated by the sizing code from the device parameters; rebuild, do not edit"}
    replace_text(out, json.dumps({**header, **rounded(table)}, indent=2) + "\n")
    return table


def report(table):
    fixed = table["fixed"]
    lines = [f"{table['kit']}: R1 {fixed['r1_ohm'] / 1e6:.3f} MOhm ({fixed['r1a_units']} + {fixed['r1b_units']} units), "
             f"R2 {fixed['r2_ohm'] / 1e6:.3f} MOhm ({fixed['r2_units']} units), unit {fixed['unit_ohm'] / 1e3:.2f} kOhm "
             f"({fixed['unit_length_um']:g} um), IREF {fixed['iref_a'] * 1e9:.1f} nA, M {fixed['m']}"]
    for entry in table["codes"]:
        lines.append(f"  code {entry['code']}: {entry['vrefd_mv']:5.0f} mV  K1 {entry['k1']:3d}  K2 {entry['k2']:3d}  "
                     f"R3 {entry['r3_ohm'] / 1e6:.3f} MOhm  rounding {entry['rounding_error_mv']:+.3f} mV "
                     f"({entry['rounding_error_pct']:+.2f}%)")
    mm = table["mismatch_budget"]
    amp = mm["amplifier"]
    lines.append(f"  CG amplifier offset {amp['total_mv']:.3f} mV against {amp['target_mv']:g} mV (pair "
                 f"{amp['pair_mv']:.3f}, folding sinks {amp['sink_mv']:.3f}, top mirror {amp['top_mv']:.3f})")
    lines.append(f"  mismatch at code {mm['code']}: {mm['estimate_pct']:.2f}% estimated, sizes {mm['sizes']}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size pdbgr for one kit from its device parameters.")
    parser.add_argument("kit")
    parser.add_argument("devices")
    parser.add_argument("out")
    args = parser.parse_args(argv)
    try:
        table = write(args.kit, args.devices, args.out)
    except (SizingError, SimulationError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    print(report(table))
    print(f"sizing: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

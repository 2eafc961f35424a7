"""Core deck: the sized CG and DVG around ideal amplifiers"""

import argparse
import math
import sys
import tempfile
from pathlib import Path

from pdbgr import devices, spice
from pdbgr.sizing import CODES, SizingError, read_json, row
from pdbgr.targets import targets

GAIN = 300
LOAD_V = 0.25
LOAD_OHM = 1e9
TEMPERATURES = (-40.0, -12.5, 15.0, 42.5, 70.0, 97.5, 125.0)
REFERENCE_C = 27.0
PMOS_VSG_TC = -2e-3
SPAN_PCT = 6.0
MC_SPAN_PCT = 15.0
LOW_CURRENT = 0.8
POINTS = 7
DRIFT_LIMIT_PCT = 1.0
MODEL_ERROR_PCT = 2.0
LISTABLE = ("model_error", "drift")


class CoreError(RuntimeError):
    pass


def load(path):
    try:
        table = read_json(path, "sizing table")
    except SizingError as error:
        raise CoreError(str(error)) from None
    for key in ("kit", "fixed", "codes", "mismatch_budget"):
        if key not in table:
            raise CoreError(f"{path}: the sizing table has no {key}")
    return table


def selected_tap(entry):
    on = [index for index, bit in enumerate(reversed(entry["s3"])) if bit == "1"]
    if len(on) != 1:
        raise CoreError(f"code {entry['code']}: s3 = {entry['s3']} selects {len(on)} taps, not one")
    return on[0]


def amplifier(name, out, plus, minus, vdd):
    """An ideal output stage of gain GAIN that saturates softly at the rails.

    A higher gain leaves ngspice's Newton iteration in states far from the running one, where the
    kit's models give negative resistance or gate current, so GAIN is kept to a few hundred and
    its error is part of the model error."""
    half = vdd / 2
    drive = f"({GAIN:g} * (v({plus}) - v({minus})) / {half:g})"
    return f"b{name} {out} 0 v = {half:g} + {half:g} * {drive} / sqrt(1 + {drive} * {drive})"


def operating_guess(table, entry, temp=REFERENCE_C):
    """Node voltages of the running core from the unit devices' weak-inversion law."""
    fixed, sizes = table["fixed"], table["mismatch_budget"]["sizes"]
    goal = targets(table["kit"])
    ut = 8.617333262e-5 * (temp + 273.15)
    shift = PMOS_VSG_TC * (temp - fixed["temperature_c"])

    def vsg(current):
        return fixed["pmos_vsg_v"] + shift + fixed["eta"] * ut * math.log(current / fixed["pmos_vsg_current_a"])

    def vgs(current):
        return fixed["nmos_vgs_v"] + shift + fixed["eta_n"] * ut * math.log(current / fixed["nmos_vgs_current_a"])

    vbe1 = fixed["vbgr_v"] - fixed["gamma_v_per_k"] * (temp + 273.15)
    iref = vbe1 / fixed["r1_ohm"] + fixed["bjt_ideality"] * ut * math.log(fixed["m"]) / fixed["r2_ohm"]
    vout1 = vbe1 * fixed["r1b_share"]
    vout2 = vout1 + entry["vrefd_mv"] * 1e-3
    s1 = vout1 + vsg(iref / 2 / entry["k1"])
    s2 = vout2 + vsg(iref / 2 / entry["k2"])
    from_m2 = fixed["r3_taps_from_m2_source"][selected_tap(entry)]
    step = fixed["unit_ohm"] * iref / 2
    tap = s2 + from_m2 * step
    vbe2 = vbe1 - fixed["bjt_ideality"] * ut * math.log(fixed["m"])
    guess = {"pg": goal["vdd"] - vsg(iref / sizes["pg_mirror"]), "na": vbe1, "nb": vbe1, "qb": vbe2,
             "vout1": vout1, "tb": vout1, "cs": vout1 + vsg(goal["amp_tail_a"] / 2 / sizes["cg_pair"]),
             "da": LOAD_V, "ob": LOAD_V,
             "s1": s1, "s2": s2, "tail_i": tap, "d1": vgs(iref / 2 / sizes["dvg_mirror"]),
             "d2": vgs(iref / 2 / sizes["dvg_mirror"]), "vout2": vout2}

    # inner nodes of the strings, linear along each
    def along(prefix, first, last, units):
        for index in range(1, units):
            guess[f"{prefix}_{index}"] = first + (last - first) * index / units

    for side in ("a", "b"):
        top, middle = ("na", "vout1") if side == "a" else ("nb", "tb")
        along(f"r1a{side}", guess[top], guess[middle], fixed["r1a_units"])
        along(f"r1b{side}", guess[middle], 0.0, fixed["r1b_units"])
    along("r2", vbe1, vbe2, fixed["r2_units"])
    for index in range(1, fixed["r3_string_units"]):
        guess[f"r3_{index}"] = tap - abs(index - from_m2) * step
    return guess


def netlist(table, code, offset=0.0, temp=REFERENCE_C):
    """The core at one code: kit devices, an ideal CG output stage and amplifier tail, the DVG loop open."""
    kit_name = table["kit"]
    fixed = table["fixed"]
    sizes = table["mismatch_budget"]["sizes"]
    entry = row(table, code)
    goal = targets(kit_name)
    length = fixed["unit_length_um"]
    fingers, string = devices.fingers, devices.string
    lines = [f"vdd vdd 0 {goal['vdd']:g}"]

    # PG mirror: CG branch A, CG branch B and the DVG tail
    for branch, node in (("a", "na_i"), ("b", "nb_i"), ("t", "tail_i")):
        lines += fingers(kit_name, "pmos", f"pg{branch}", node, "pg", "vdd", "vdd", sizes["pg_mirror"])
    tap = fixed["r3_taps_from_m2_source"][selected_tap(entry)]
    tap_node = "s2" if tap == 0 else f"r3_{tap}"
    lines += ["vsense_a na_i na 0", "vsense_b nb_i nb 0", f"vsense_t tail_i {tap_node} 0"]

    # CG: Q1 with R1A and R1B, Q2 behind R2 with its own R1A and R1B
    per_unit = fixed["bjt_devices_per_unit"]
    lines += [devices.bjt(kit_name, f"q1_{index}", "na") for index in range(per_unit)]
    lines += [devices.bjt(kit_name, f"q2_{index}", "qb") for index in range(per_unit * fixed["m"])]
    lines += string(kit_name, "r1aa", "na", "vout1", fixed["r1a_units"], length)
    lines += string(kit_name, "r1ba", "vout1", "0", fixed["r1b_units"], length)
    lines += string(kit_name, "r1ab", "nb", "tb", fixed["r1a_units"], length)
    lines += string(kit_name, "r1bb", "tb", "0", fixed["r1b_units"], length)
    lines += string(kit_name, "r2", "nb", "qb", fixed["r2_units"], length)

    # CG amplifier: kit input pair, ideal tail, loads and output stage; the folding sinks and the top
    # mirror of the netlist enter the budget as fixed offsets
    lines.append(f"iamp vdd cs {goal['amp_tail_a']:g}")
    lines.append(f"voffset vout1_g vout1 {offset:g}")
    lines += fingers(kit_name, "pmos", "apa", "da", "vout1_g", "cs", "cs", sizes["cg_pair"])
    lines += fingers(kit_name, "pmos", "apb", "ob", "tb", "cs", "cs", sizes["cg_pair"])
    # each load sinks half the tail, and a high resistance to LOAD_V sets the drains' common level
    lines += [f"vload load 0 {LOAD_V:g}", f"ila da 0 {goal['amp_tail_a'] / 2:g}", f"ilb ob 0 {goal['amp_tail_a'] / 2:g}",
              f"rla da load {LOAD_OHM:g}", f"rlb ob load {LOAD_OHM:g}"]
    lines.append(amplifier("pg", "pg", "da", "ob", goal["vdd"]))

    # DVG: R3 string from the M2 source to the M1 source, tail at the selected tap
    lines += string(kit_name, "r3", "s2", "s1", fixed["r3_string_units"], length,
                    inner=lambda index: f"r3_{index}")
    for device, side, gate, elements, on in (("m1", "1", "vout1", fixed["m1_elements"], entry["m1_on"]),
                                             ("m2", "2", "vout2", fixed["m2_elements"], entry["m2_on"])):
        for element, count in enumerate(elements):
            # an off element's gates sit at its own device's source
            tie = gate if element in on else f"s{side}"
            lines += fingers(kit_name, "pmos", f"{device}e{element}", f"d{side}", tie, f"s{side}", f"s{side}", count)
    lines += fingers(kit_name, "nmos", "mnd", "d2", "d2", "0", "0", sizes["dvg_mirror"])
    lines += fingers(kit_name, "nmos", "mno", "d1", "d2", "0", "0", sizes["dvg_mirror"])

    # DVG loop held open: VREFD is forced and the mirror output held at the diode's voltage, so the
    # current into ebalance is the pair's imbalance, and VREFD is where it crosses zero
    lines += [f"vforce vout2 vout1 {entry['vrefd_eq12_mv'] * 1e-3:.6f}", "ebalance d1 0 d2 0 1"]

    # start near the running state, away from the zero-current one
    guess = operating_guess(table, entry, temp)
    names = [name for name in guess if name != "vout2"]
    for start in range(0, len(names), 8):
        lines.append(".nodeset " + " ".join(f"v({node})={guess[node]:.4f}" for node in names[start:start + 8]))
    lines.append(".option itl1=500 itl2=200")
    return lines


def sweep(entry, span=SPAN_PCT):
    """The forced VREFD values around Eq. 12."""
    centre = entry["vrefd_eq12_mv"] * 1e-3
    low, step = centre * (1 - span / 100), centre * 2 * span / 100 / (POINTS - 1)
    return f"vforce {low:.7f} {low + step * (POINTS - 0.5):.7f} {step:.7f}"


def deck(table, code, temp=REFERENCE_C, mismatch=False, seed=None, offset=0.0):
    kit_name = table["kit"]
    entry = row(table, code)
    title = f"* pdbgr core of {kit_name} at code {code}, {temp:g} C" + (f", mismatch sample {seed}" if mismatch else "")
    span = MC_SPAN_PCT if mismatch else SPAN_PCT
    control = [".control", "set wr_singlescale", "set wr_vecnames", f"dc {sweep(entry, span)}",
               "let imbalance = i(ebalance)", "let iref = i(vsense_a)", "let itail = i(vsense_t)",
               "wrdata balance.txt imbalance iref itail"]
    body = netlist(table, code, offset, temp)
    bench = "\n".join([title, *body, *control, ".endc", ".end"])
    return spice.deck_with(kit_name, bench, [], temp=temp, mismatch=mismatch, seed=seed if mismatch else None)


def crossing(forced, imbalance):
    """VREFD where the imbalance crosses zero, by linear interpolation; None outside the sweep."""
    if len(forced) != len(imbalance) or len(forced) < 2:
        raise CoreError(f"a balance sweep holds {len(forced)} forced values and {len(imbalance)} currents")
    for index in range(len(forced) - 1):
        low, high = imbalance[index], imbalance[index + 1]
        if low == 0:
            return forced[index]
        if (low < 0) != (high < 0):
            return forced[index] + (forced[index + 1] - forced[index]) * low / (low - high)
    if imbalance[-1] == 0:
        return forced[-1]
    return None


def read_run(folder):
    """VREFD where the pair balances, and the currents at the middle of the sweep."""
    balance = spice.table(Path(folder) / "balance.txt")
    for name in ("v-sweep", "imbalance", "iref", "itail"):
        if name not in balance:
            raise CoreError(f"{folder}: the balance sweep has no {name}")
    if len(balance["v-sweep"]) != POINTS:
        raise CoreError(f"{folder}: the balance sweep holds {len(balance['v-sweep'])} points, not {POINTS}")
    middle = POINTS // 2
    return {"vrefd": crossing(balance["v-sweep"], balance["imbalance"]),
            "iref": balance["iref"][middle], "itail": balance["itail"][middle], "iref_least": min(balance["iref"])}


def judge(table, results):
    """Per code: VREFD at 27 C against Eq. 12, the sweep against its 27 C value, and the step from the code below."""
    verdicts = []
    below = None
    for code in range(CODES):
        entry = row(table, code)
        found = results.get(code)
        if found is None or "vrefd" not in found or "drift" not in found:
            raise CoreError(f"code {code}: the run gave no VREFD")
        expected = entry["vrefd_eq12_mv"]
        value = None if found["vrefd"] is None else found["vrefd"] * 1e3
        sweep_mv = [None if volts is None else volts * 1e3 for volts in found["drift"]]
        if not sweep_mv:
            raise CoreError(f"code {code}: the sweep over temperature is empty")
        error = drift = step = None
        misses = {}
        if value is None:
            misses["balance"] = f"outside the model error (no balance within {SPAN_PCT:g}% of Eq. 12)"
        else:
            error = (value - expected) / expected * 100
            if None not in sweep_mv:
                drift = max(abs(point - value) for point in sweep_mv) / value * 100
            if below is not None:
                step = value - below
            if abs(error) > MODEL_ERROR_PCT:
                misses["model_error"] = f"outside the model error ({error:+.2f}%)"
            if drift is None or drift > DRIFT_LIMIT_PCT:
                misses["drift"] = ("over the drift limit (" + (f"beyond {SPAN_PCT:g}% of Eq. 12" if drift is None
                                                              else f"{drift:.2f}%") + ")")
            if code > 0 and (step is None or step <= 0):
                misses["step"] = "not rising"
        verdicts.append({"code": code, "vrefd_mv": value, "eq12_mv": expected, "error_pct": error,
                         "drift_pct": drift, "step_mv": step, "sweep_mv": sweep_mv,
                         "iref_na": found.get("iref", 0) * 1e9, "itail_na": found.get("itail", 0) * 1e9,
                         "misses": misses, "passed": not misses})
        below = value
    return verdicts


def simulate(table, folder, codes=range(CODES)):
    """Every code at 27 C and at each temperature of the sweep, one deck each."""
    kit_name = table["kit"]
    folder = Path(folder)
    points = [REFERENCE_C, *TEMPERATURES]
    decks = {f"code{code}_{temp:g}c": deck(table, code, temp) for code in codes for temp in points}
    spice.run_all(decks, folder, kit_name)
    results = {}
    for code in codes:
        found = read_run(folder / f"code{code}_{REFERENCE_C:g}c")
        found["drift"] = [read_run(folder / f"code{code}_{temp:g}c")["vrefd"] for temp in TEMPERATURES]
        results[code] = found
    return results


def low_current_seeds(runs, iref_a):
    """Seeds with a point of their balance sweep under LOW_CURRENT of IREF."""
    return [seed for seed, run in runs.items() if run["iref_least"] < LOW_CURRENT * iref_a]


def monte_carlo(table, folder, samples, code=None):
    """VREFD of mismatch samples 1 to samples at 27 C, seed n for sample n.

    A sample with a point of its balance sweep at less than LOW_CURRENT of IREF sits in the core's
    low-current state there, which the start-up circuit must leave, and a crossing between that
    point and a running one is no VREFD. Such samples are counted apart and kept out of the spread."""
    code = table["mismatch_budget"]["code"] if code is None else code
    folder = Path(folder)
    decks = {f"sample{seed}": deck(table, code, mismatch=True, seed=seed) for seed in range(1, samples + 1)}
    spice.run_all(decks, folder, table["kit"])
    runs = {seed: read_run(folder / f"sample{seed}") for seed in range(1, samples + 1)}
    low = low_current_seeds(runs, table["fixed"]["iref_a"])
    values = [run["vrefd"] for seed, run in runs.items() if seed not in low]
    missing = [seed for seed, run in runs.items() if seed not in low and run["vrefd"] is None]
    if missing:
        raise CoreError(f"mismatch samples {missing} found no balance within {MC_SPAN_PCT:g}% of Eq. 12")
    if len(values) < 2:
        raise CoreError(f"only {len(values)} of {samples} mismatch samples run at their design current")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return {"code": code, "samples": samples, "low_current_seeds": low, "mean_mv": mean * 1e3,
            "sigma_mv": sigma * 1e3, "sigma_pct": sigma / mean * 100, "values_mv": [value * 1e3 for value in values]}


def line(verdict):
    if verdict["vrefd_mv"] is None:
        return f"code {verdict['code']}: no balance within {SPAN_PCT:g}% of Eq. 12 {verdict['eq12_mv']:.3f} mV -- FAIL"
    step = "" if verdict["step_mv"] is None else f", step {verdict['step_mv']:+.2f} mV"
    drift = (f"beyond {SPAN_PCT:g}% of Eq. 12 somewhere" if verdict["drift_pct"] is None
             else f"within {verdict['drift_pct']:.2f}%")
    return (f"code {verdict['code']}: {verdict['vrefd_mv']:.3f} mV against Eq. 12 {verdict['eq12_mv']:.3f} mV "
            f"({verdict['error_pct']:+.2f}%), -40 to 125 C {drift}{step}"
            f" -- {'pass' if verdict['passed'] else 'FAIL'}")


def listed_misses(pending, prefix="project:miss:core_"):
    """Keys of the pending list that begin with prefix, without it."""
    path = Path(pending)
    if not path.is_file():
        raise CoreError(f"{path}: no pending list")
    keys = set()
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith(prefix):
            keys.add(words[0][len(prefix):])
    return keys


def failures(table, verdicts, listed=frozenset()):
    """Each failing code with its reasons; a model error or drift listed as a miss of the kit is left out."""
    found = {}
    for verdict in verdicts:
        reasons = [text for kind, text in verdict["misses"].items()
                   if not (kind in LISTABLE and f"{table['kit']}_{kind}" in listed)]
        if reasons:
            found[verdict["code"]] = reasons
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check a sizing table against ngspice on the core deck.")
    parser.add_argument("table")
    parser.add_argument("--work", help="folder for the runs (default: a temporary folder)")
    parser.add_argument("--pending", default="signoff/pending", help="the list of open items and listed misses")
    args = parser.parse_args(argv)
    try:
        table = load(args.table)
        listed = listed_misses(args.pending)
        print(f"core: {table['kit']}: running {CODES} codes", flush=True)
        with tempfile.TemporaryDirectory(prefix="core-") as scratch:
            verdicts = judge(table, simulate(table, Path(args.work) if args.work else Path(scratch)))
    except (CoreError, SizingError, spice.SimulationError) as error:
        print(f"core: {error}", file=sys.stderr)
        return 1
    for verdict in verdicts:
        print(f"core: {table['kit']} {line(verdict)}")
    for kind in LISTABLE:
        if f"{table['kit']}_{kind}" in listed:
            print(f"core: {table['kit']}: {kind.replace('_', ' ')} is a listed miss (project:miss:core_{table['kit']}_{kind})")
    failed = failures(table, verdicts, listed)
    if failed:
        for code, reasons in failed.items():
            print(f"core: {table['kit']}: code {code} {', '.join(reasons)}")
        print(f"core: {table['kit']}: codes {', '.join(map(str, failed))} fail")
        return 1
    print(f"core: {table['kit']}: every code balances, every step rises, and what misses {MODEL_ERROR_PCT:g}% of "
          f"Eq. 12 or {DRIFT_LIMIT_PCT:g}% over temperature is listed")
    return 0


if __name__ == "__main__":
    sys.exit(main())

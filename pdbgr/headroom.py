"""Headroom and VOUT1 leakage of pdbgr_core"""

import argparse
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from pdbgr import netcheck, netlist, spice
from pdbgr.ampoffset import PULL_LIMIT_A
from pdbgr.devices import channel_current
from pdbgr.sizing import CODES, SizingError, replace_text, row

LIMIT_V = 0.15
SUPPLIES_V = (1.8, 3.6)
# the start-up pull is nearest to on at -40 C with VDD high, so every process runs cold
EXTREMES = (("ss", -40.0), ("tt", -40.0), ("ff", -40.0), ("ff", 125.0))
CORNERS = (("tt", 27.0, 3.3, "typical"), ("ss", -40.0, 1.8, "worst"), ("ff", 125.0, 1.8, "worst"))
LEAKAGE_CORNER = ("ff", 125.0)
DRIFT_BUDGET_PCT = 2.0

# A run that ngspice solves can still sit in a state other than the running block, because its
# transient op lands anywhere once gmin and source stepping fail, so VREFD is checked against the code.
RUNNING_TOLERANCE = 0.2
FAILED_OP = re.compile(r"operating point could not be simulated|op simulation\(s\) aborted|"
                       r"no convergence|singular matrix|Timestep too small", re.I)
TRANSIENT_OP = "Transient op finished successfully"
TROUBLE_WITH = re.compile(r"trouble with (\S+?)[:\s]")

SOURCES = ("pga", "pgb", "pgt", "atail", "dload", "srep", "pca", "pcb", "asa", "asb", "anca", "apta")
OUTPUTS = (("pg", "PG"), ("fa", "fa"), ("vout2", "VOUT2"), ("d1", "d1"))
BRANCHES = (("CG branches", ("pga", "pgb"), 200),
            ("CG amplifier", ("atail", "apta0", "aptb0", "abs", "abc", "abw", "acf0"), 150),
            ("DVG tail", ("pgt",), 100), ("DVG second stage", ("dload",), 100))
REPLICA = "srep"
PULL = "spull"
STARTUP_BUDGET_NA = 20
TOTAL_BUDGET_NA = {"typical": 700, "worst": 1200}
VOUT1 = "vout1"


class HeadroomError(RuntimeError):
    pass


@dataclass(frozen=True)
class Condition:
    process: str
    temp: float
    vdd: float
    code: int

    @property
    def corner(self):
        return f"{self.process} {self.temp:g} C {self.vdd:g} V"

    @property
    def name(self):
        return f"{self.corner} code {self.code}"

    @property
    def folder(self):
        return f"{self.process}_{self.temp:g}C_{self.vdd:g}V_code{self.code}".replace("-", "m")


@dataclass
class Result:
    condition: Condition
    figures: dict = None
    reason: str = ""
    note: str = ""

    @property
    def running(self):
        return self.figures is not None and not self.reason


@dataclass
class Plan:
    """A netlist's devices, with the switches that have a channel terminal on VOUT1 or an M1 element gate."""
    kit: str
    table: dict
    parsed: netcheck.Netlist
    switches: list
    path: Path = None

    def mos(self, name):
        for found in self.parsed.mos():
            if found.name.lower() == "x" + name.lower():
                return found
        raise HeadroomError(f"the netlist has no device X{name}")

    def ends(self, name):
        """Drain and source of a device, or of a stack from its first segment's drain to its last one's source."""
        names = {found.name.lower(): found for found in self.parsed.mos()}
        if "x" + name.lower() in names:
            found = names["x" + name.lower()]
            return found.drain, found.source
        count = 0
        while f"x{name.lower()}{count}" in names:
            count += 1
        if not count:
            raise HeadroomError(f"the netlist has no device or stack X{name}")
        return names[f"x{name.lower()}0"].drain, names[f"x{name.lower()}{count - 1}"].source


# conditions

def conditions(table):
    """Both supplies at both extremes, then the specification corners, each at three codes."""
    codes = sorted({0, table["mismatch_budget"]["code"], CODES - 1})
    found = [Condition(process, temp, vdd, code)
             for process, temp in EXTREMES for vdd in SUPPLIES_V for code in codes]
    for process, temp, vdd, _ in CORNERS:
        found += [Condition(process, temp, vdd, code) for code in codes
                  if Condition(process, temp, vdd, code) not in found]
    return found


def corner_kind(condition):
    for process, temp, vdd, kind in CORNERS:
        if (condition.process, condition.temp, condition.vdd) == (process, temp, vdd):
            return kind
    return "worst"


# netlist

def element_gates(table):
    return [netcheck.SIDES[0].gate(index) for index in range(len(table["fixed"]["m1_elements"]))]


def joined(table, code):
    """VOUT1 and the gates of the M1 elements that are on, which their pass switches join to it."""
    levels = netlist.select_levels(table, code)
    return {VOUT1} | {gate for index, gate in enumerate(element_gates(table)) if levels[f"s1_{index}"]}


def plan(kit, table, text, path=None):
    try:
        parsed = netcheck.parse(kit, text)
    except netcheck.NetcheckError as error:
        raise HeadroomError(f"the netlist is unreadable ({error})") from None
    watched = {VOUT1, *element_gates(table)}
    switches = [found.name[1:] for found in parsed.mos() if set(found.channel) & watched]
    return Plan(kit, table, parsed, switches, path)


# deck

def node(plan, net):
    ports = {port.lower() for port in netlist.ports(plan.table)}
    return f"v({net})" if net in ports else f"v(xdut.{net})"


def current_vector(plan, name):
    return channel_current(plan.kit, plan.mos(name).kind, f"xdut.x{name}")


def tap(condition):
    return f"tap{condition.code}"


def measured_nets(plan, condition):
    nets = {"vdd", VOUT1, *(net for net, _ in OUTPUTS)}
    for name in list(SOURCES) + [tap(condition)] + plan.switches:
        nets.update(plan.ends(name))
    return sorted(nets)


def currents_read(plan):
    return sorted({name for _, names, _ in BRANCHES for name in names} | {REPLICA, PULL}) + plan.switches


def expected(plan, condition):
    """Every figure a run must print."""
    names = [f"n_{net}" for net in measured_nets(plan, condition)]
    names += [f"i_{name}" for name in currents_read(plan)]
    return names + ["idd"]


def deck(plan, condition, netlist_path):
    table = plan.table
    lines = [f"* pdbgr_core headroom on {plan.kit} at {condition.name}",
             f"vdd VDD 0 {condition.vdd:g}", "vss VSS 0 0", "vpd pd 0 0", "",
             "xdut " + " ".join(netlist.ports(table)) + " pdbgr_core"]
    for port, level in netlist.select_levels(table, condition.code).items():
        lines.append(f"r{port} {port} {'VDD' if level else 'VSS'} 1")
    lines += ["", *netlist.nodeset_lines(table, condition.code, "xdut", condition.temp, condition.vdd),
              ".option rshunt=1e12", "", ".control", "op"]
    readings = [(f"n_{net}", node(plan, net)) for net in measured_nets(plan, condition)]
    readings += [(f"i_{name}", current_vector(plan, name)) for name in currents_read(plan)]
    readings.append(("idd", "-i(vdd)"))
    for name, vector in readings:
        lines += [f"let {name} = {vector}", f'echo "{name} = $&{name}"']
    lines += [".endc", ".end"]
    return spice.deck_with(plan.kit, "\n".join(lines), [netlist_path], condition.process, condition.temp)


# runs

def vrefd_mv(figures):
    return (figures["n_vout2"] - figures["n_vout1"]) * 1e3


def outcome(plan, condition, folder, figures=None, error=None):
    """A run's result: running, no operating point, or a HeadroomError for anything else."""
    log = Path(folder) / "run.out"
    output = log.read_text() if log.is_file() else ""
    if error is not None:
        if FAILED_OP.search(output):
            trouble = TROUBLE_WITH.search(output)
            return Result(condition, reason="no operating point: ngspice finds none"
                          + (f" (trouble with {trouble.group(1)})" if trouble else ""))
        raise HeadroomError(f"{condition.name}: {error}")
    missing = [name for name in expected(plan, condition) if name not in figures]
    if missing:
        raise HeadroomError(f"{condition.name}: the run printed no {', '.join(missing)} (see {log})")
    note = "reached through ngspice's transient op" if TRANSIENT_OP in output else ""
    goal = row(plan.table, condition.code)["vrefd_mv"]
    value = vrefd_mv(figures)
    if abs(value - goal) > RUNNING_TOLERANCE * goal:
        return Result(condition, figures,
                      f"no operating point: ngspice settles outside the running state, VREFD {value:.0f} mV "
                      f"for {goal:g} mV and VOUT1 {figures['n_vout1'] * 1e3:.0f} mV"
                      + (f", {note}" if note else ""), note)
    return Result(condition, figures, note=note)


def measure(plan, condition, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        figures = spice.run(deck(plan, condition, plan.path), folder, plan.kit)
    except spice.SimulationError as error:
        return outcome(plan, condition, folder, error=error)
    return outcome(plan, condition, folder, figures)


def measure_all(plan, folder, chosen=None, workers=None):
    """Every condition, side by side, each in its own folder; results in the order of the conditions."""
    chosen = chosen or conditions(plan.table)
    workers = workers or int(os.environ.get("PDBGR_JOBS", os.cpu_count() or 1))
    print(f"headroom: {plan.kit}: {len(chosen)} operating points on {workers} workers", flush=True)
    results = {}
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        started = time.monotonic()
        jobs = {pool.submit(measure, plan, condition, Path(folder) / condition.folder): condition
                for condition in chosen}
        for job in as_completed(jobs):
            result = job.result()
            results[jobs[job]] = result
            print(f"headroom: {plan.kit} {result.condition.name}: {summary(plan, result)} "
                  f"({time.monotonic() - started:.0f} s)", flush=True)
    return [results[condition] for condition in chosen]


# figures of a run

def vds(figures, ends):
    drain, source = ends
    return abs(figures[f"n_{source}"] - figures[f"n_{drain}"])


def headroom(plan, result):
    """VDS of every current source, by device or stack name."""
    return {name: vds(result.figures, plan.ends(name)) for name in SOURCES}


def tap_drop(plan, result):
    return vds(result.figures, plan.ends(tap(result.condition)))


def output_range(result):
    """Each amplifier node's distance to VDD and to VSS, keyed by node and rail."""
    figures = result.figures
    found = {}
    for net, _ in OUTPUTS:
        found[(net, "VDD")] = figures["n_vdd"] - figures[f"n_{net}"]
        found[(net, "VSS")] = figures[f"n_{net}"]
    return found


def branch_currents(result):
    figures = result.figures
    found = {label: sum(figures[f"i_{name}"] for name in names) for label, names, _ in BRANCHES}
    found["start-up and the rest"] = figures["idd"] - sum(found.values())
    found["Xsrep"] = figures[f"i_{REPLICA}"]
    found["Xspull"] = abs(figures[f"i_{PULL}"])
    return found


def vout1_leakage(plan, result):
    """Channel current into VOUT1 from each switch with an end on it, None for a switch inside it.

    The models report the channel current without its direction, so the direction is taken from
    the two ends: the current flows from the higher one to the lower one."""
    group = joined(plan.table, result.condition.code)
    figures = result.figures
    found = {}
    for name in plan.switches:
        ends = plan.mos(name).channel
        inside = [net for net in ends if net in group]
        if not inside:
            continue
        if len(inside) == 2:
            found[name] = None
            continue
        outside = ends[1] if inside[0] == ends[0] else ends[0]
        rise = figures[f"n_{outside}"] - figures[f"n_{inside[0]}"]
        found[name] = math.copysign(abs(figures[f"i_{name}"]), rise) if rise else 0.0
    return found


def source_resistance(table):
    fixed = table["fixed"]
    return fixed["r1a_ohm"] * fixed["r1b_ohm"] / (fixed["r1a_ohm"] + fixed["r1b_ohm"])


def vrefd_shift(table, current_a):
    """The amplifier offset and the VREFD shift, in volts, of a current into VOUT1."""
    offset = current_a * source_resistance(table)
    return offset, offset * table["mismatch_budget"]["sensitivities"]["offset"]


def drift_budget_v(table, code):
    return DRIFT_BUDGET_PCT / 100 * row(table, code)["vrefd_mv"] * 1e-3


# picks

def least(values):
    """The key with the smallest value, and that value; the first on a tie."""
    if not values:
        raise HeadroomError("nothing to pick from")
    key = min(values, key=lambda name: values[name])
    return key, values[key]


def highest(values):
    if not values:
        raise HeadroomError("nothing to pick from")
    key = max(values, key=lambda name: values[name])
    return key, values[key]


def flagged(value):
    return value < LIMIT_V


# text

def plain(text):
    return text[1:] if text.startswith("-") and float(text) == 0 else text


def volts(value):
    return plain(f"{value:.2f}")


def cell(value):
    return volts(value) + (" FLAG" if flagged(value) else "")


def nano(value):
    return plain(f"{value * 1e9:.0f}")


def significant(value, digits=3, finest=3):
    """Three significant digits, with no more than finest decimals."""
    if value == 0:
        return "0"
    places = min(finest, max(0, digits - 1 - math.floor(math.log10(abs(value)))))
    return plain(f"{value:.{places}f}")


def summary(plan, result):
    if not result.running:
        return result.reason
    name, value = least(headroom(plan, result))
    return (f"VREFD {vrefd_mv(result.figures):.1f} mV, least VDS {volts(value)} V (X{name}), "
            f"IDD {nano(result.figures['idd'])} nA" + (f", {result.note}" if result.note else ""))


def table_lines(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join("---" for _ in header) + "|"]
    return lines + ["| " + " | ".join(row) + " |" for row in rows]


def stopped(result, width):
    return [result.condition.corner, str(result.condition.code), result.reason] + [""] * (width - 3)


def headroom_section(plan, results):
    header = ["Condition", "Code", *(f"X{name}" for name in SOURCES), "Tap switch drop", "Least"]
    rows = []
    for result in results:
        if not result.running:
            rows.append(stopped(result, len(header)))
            continue
        values = headroom(plan, result)
        name, value = least(values)
        rows.append([result.condition.corner, str(result.condition.code),
                     *(cell(values[name]) for name in SOURCES),
                     f"{volts(tap_drop(plan, result))} (Xtap{result.condition.code})", f"{volts(value)} X{name}"])
    return table_lines(header, rows)


def output_section(results):
    header = ["Condition", "Code"]
    for _, label in OUTPUTS:
        header += [f"VDD-{label}", label]
    header.append("Least")
    rows = []
    for result in results:
        if not result.running:
            rows.append(stopped(result, len(header)))
            continue
        values = output_range(result)
        (net, rail), value = least(values)
        rows.append([result.condition.corner, str(result.condition.code), *(cell(values[key]) for key in values),
                     f"{volts(value)} {dict(OUTPUTS)[net]} to {rail}"])
    return table_lines(header, rows)


def current_section(results):
    labels = [label for label, _, _ in BRANCHES] + ["start-up and the rest", "Xsrep", "Xspull (pA)"]
    header = ["Condition", "Code", "IDD (nA)", "Total budget", *labels]
    budget = ["plan budget", "", "", f"{TOTAL_BUDGET_NA['typical']} typical, {TOTAL_BUDGET_NA['worst']} worst",
              *(str(value) for _, _, value in BRANCHES), f"under {STARTUP_BUDGET_NA}", "within start-up",
              f"under {PULL_LIMIT_A * 1e12:g}"]
    rows = [budget]
    for result in results:
        if not result.running:
            rows.append(stopped(result, len(header)))
            continue
        kind = corner_kind(result.condition)
        total = result.figures["idd"]
        branches = branch_currents(result)
        over = total * 1e9 > TOTAL_BUDGET_NA[kind]
        startup = branches["start-up and the rest"]
        rows.append([result.condition.corner, str(result.condition.code), nano(total) + (" OVER" if over else ""),
                     f"{TOTAL_BUDGET_NA[kind]} ({kind})",
                     *(nano(branches[label]) for label, _, _ in BRANCHES),
                     nano(startup) + (" OVER" if startup * 1e9 > STARTUP_BUDGET_NA else ""), nano(branches["Xsrep"]),
                     pull_cell(branches["Xspull"])])
    return table_lines(header, rows)


def pull_cell(current):
    return significant(current * 1e12) + (" ON" if current > PULL_LIMIT_A else "")


def leak_cell(currents, name):
    if name not in currents:
        return "not joined"
    if currents[name] is None:
        return "inside"
    return significant(currents[name] * 1e12)


def leakage_section(plan, results):
    switches = plan.switches
    header = ["Condition", "Code", "M1 elements on", *(f"X{name} (pA)" for name in switches), "Sum (pA)",
              "Offset (uV)", "VREFD shift (uV)", "Budget (uV)"]
    rows = []
    for result in results:
        if not result.running:
            rows.append(stopped(result, len(header)))
            continue
        currents = vout1_leakage(plan, result)
        total = sum(value for value in currents.values() if value is not None)
        offset, shift = vrefd_shift(plan.table, total)
        budget = drift_budget_v(plan.table, result.condition.code)
        rows.append([result.condition.corner, str(result.condition.code),
                     ", ".join(str(index) for index in row(plan.table, result.condition.code)["m1_on"]),
                     *(leak_cell(currents, name) for name in switches),
                     significant(total * 1e12), significant(offset * 1e6),
                     significant(shift * 1e6) + (" OVER" if abs(shift) > budget else ""), significant(budget * 1e6)])
    return table_lines(header, rows)


def least_section(plan, results):
    header = ["Corner", "Least VDS (V)", "Device and code", "Least output distance (V)", "Node and code",
              "Highest IDD (nA)", "Codes without an operating point"]
    rows = []
    for corner in dict.fromkeys(result.condition.corner for result in results):
        group = [result for result in results if result.condition.corner == corner]
        running = [result for result in group if result.running]
        missing = ", ".join(str(result.condition.code) for result in group if not result.running) or "none"
        if not running:
            rows.append([corner, "", "", "", "", "", missing])
            continue
        sources = {(name, result.condition.code): value for result in running
                   for name, value in headroom(plan, result).items()}
        ends = {(key, result.condition.code): value for result in running
                for key, value in output_range(result).items()}
        (name, code), value = least(sources)
        ((net, rail), end_code), distance = least(ends)
        current_code, current = highest({result.condition.code: result.figures["idd"] for result in running})
        rows.append([corner, cell(value), f"X{name}, code {code}", cell(distance),
                     f"{dict(OUTPUTS)[net]} to {rail}, code {end_code}", f"{nano(current)}, code {current_code}",
                     missing])
    return table_lines(header, rows)


def report(plan, results, command):
    table = plan.table
    kit = plan.kit
    failed = [result for result in results if not result.running]
    leaking = [result for result in results if (result.condition.process, result.condition.temp) == LEAKAGE_CORNER]
    fixed = table["fixed"]
    lines = [f"Generated by `{command}`; rebuild, do not edit.", "",
             f"# pdbgr_core headroom and leakage on {kit}", "",
             f"Each row is one DC operating point of pdbgr_core at a process corner, temperature, supply and code, "
             f"with power-down low and every select line tied to VDD or VSS at the code's level. "
             f"Voltages are in volts, rounded to 10 mV, and currents are in nA unless a column says otherwise. "
             f"FLAG marks a voltage below {LIMIT_V:g} V before rounding, and OVER marks a figure above its budget. "
             f"A condition at which ngspice finds no operating point, or settles with VREFD more than "
             f"{RUNNING_TOLERANCE * 100:g}% from the code's value, is listed as no operating point, "
             f"and you must not read it as a pass.", ""]
    lines += ["## Conditions without an operating point", ""]
    if failed:
        lines += [f"- {result.condition.name}: {result.reason}" for result in failed]
    else:
        lines.append("Every condition has a running operating point.")
    lines += ["", "## Least headroom and highest current", "",
              "The least current-source VDS, the least amplifier output distance to a rail and the highest "
              "supply current, over the codes of each corner.", "", *least_section(plan, results)]
    lines += ["", "## Current-source headroom", "",
              "Each device column is the source-to-drain voltage magnitude of that current source "
              "(Xpga and Xpgb for the CG branches, Xpgt for the DVG tail, Xatail for the CG amplifier tail, "
              "Xdload for the DVG second-stage load, Xsrep for the start-up replica, Xpca and Xpcb for the CG "
              "cascodes, Xasa and Xasb for the CG amplifier's folding sinks, Xanca for its output cascode and "
              "Xapta for its output top device; a stack is measured from its first segment's drain to its last "
              "one's source). "
              "The tap switch drop is the voltage across the R3 tap switch of the code. That switch is on, so a "
              "small drop is expected and is not flagged, and it comes out of the DVG tail's headroom. "
              "Least names the smallest VDS of the row.",
              "", *headroom_section(plan, results)]
    lines += ["", "## Amplifier output range", "",
              "Each node's distance to VDD and to VSS. PG is the CG amplifier output and fa the folding node on "
              "its output side. VOUT2 is the DVG output and d1 its first-stage output.", "", *output_section(results)]
    lines += ["", "## Supply current", "",
              "IDD is the current drawn from VDD. The branch columns add the channel currents of "
              "Xpga and Xpgb (CG branches), Xatail, Xapta0, Xaptb0, Xabs, Xabc, Xabw and Xacf0 (CG amplifier and "
              "its bias), "
              "Xpgt (DVG tail) and Xdload (DVG second stage). The start-up column is IDD less those branches, "
              "so it holds the start-up circuit, detector, level shifters and every junction leakage, "
              "and Xsrep is its replica branch. Xspull is the start-up's pull on PG, which must draw nothing in "
              f"the running state: ON marks a pull above {PULL_LIMIT_A * 1e12:g} pA, which the CG amplifier's input "
              "would then carry. "
              "The total is held to the typical budget at tt and to the worst-corner budget elsewhere.",
              "", *current_section(results)]
    lines += ["", f"## VOUT1 leakage at {LEAKAGE_CORNER[0]} {LEAKAGE_CORNER[1]:g} C", "",
              f"Each switch column is the channel current into VOUT1 from that switch, in pA, read from the "
              f"model as its drain current and given the direction of the voltage across its two ends. "
              f"An M1 element that is on has its gate joined to VOUT1 by its pass switch, which then lies inside "
              f"VOUT1, and its parking switch counts. The parking switch of an element that is off is not joined. "
              f"Junction leakage is left out, because the netlist gives no drawn diffusion areas, so you must "
              f"add it from the extracted layout. "
              f"The sum flows through the VOUT1 tap's source resistance, R1A parallel R1B = "
              f"{source_resistance(table) / 1e6:.3g} MOhm ({fixed['r1a_ohm'] / 1e6:.3g} and "
              f"{fixed['r1b_ohm'] / 1e6:.3g} MOhm from the sizing table), and gives the offset at the CG "
              f"amplifier input. The VREFD shift is that offset times the offset sensitivity of "
              f"{table['mismatch_budget']['sensitivities']['offset']:.3g} mV per mV, which the sizing table gives "
              f"at code {table['mismatch_budget']['code']}. The budget is {DRIFT_BUDGET_PCT:g}% of the "
              f"code's VREFD.", "", *leakage_section(plan, leaking)]
    return "\n".join(lines) + "\n"


def write(kit_name, table_path, netlist_path, out, work, command):
    table = netlist.load(kit_name, table_path)
    path = Path(netlist_path)
    if not path.is_file():
        raise HeadroomError(f"{path}: no such netlist")
    built = plan(kit_name, table, path.read_text(), path)
    results = measure_all(built, work)
    replace_text(out, report(built, results, command))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the headroom and VOUT1 leakage report of pdbgr_core.")
    parser.add_argument("kit")
    parser.add_argument("table")
    parser.add_argument("netlist")
    parser.add_argument("out")
    parser.add_argument("--work", help="folder for the runs (default: OUT without its suffix, plus _runs)")
    args = parser.parse_args(argv)
    out = Path(args.out)
    work = Path(args.work) if args.work else out.with_name(out.stem + "_runs")
    command = f"python -m pdbgr.headroom {args.kit} {args.table} {args.netlist} {args.out}"
    try:
        results = write(args.kit, args.table, args.netlist, out, work, command)
    except (HeadroomError, netlist.NetlistError, SizingError, spice.SimulationError) as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1
    failed = [result.condition.name for result in results if not result.running]
    print(f"headroom: wrote {out} ({len(results)} conditions, {len(failed)} without an operating point"
          + (f": {'; '.join(failed)}" if failed else "") + ")")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""pdbgr_core bench decks from the sizing table"""

import argparse
import re
import sys
from pathlib import Path

from pdbgr import netlist
from pdbgr.sizing import CODES, SizingError, replace_text, row
from pdbgr.spice import SimulationError

REFERENCE_VDD = 3.3
# the temperature where the operating point is found from the guess; on SG13G2 the npn13G2 at nA
# stalls Newton's iteration at 27 C, so its benches start at 77 C and sweep down to the point
START_C = {"sky130": 27.0, "ihp": 77.0}
# drift sweeps: start, and steps that land on 125 C and -40 C
DRIFT_C = {"sky130": (25.0, 2.5, 2.5), "ihp": (77.0, 2.0, 1.0)}
TRIM_STEPS = 40
# ngspice under ngbehavior=hs, which SKY130 runs with, solves every dc sweep point afresh from the
# nodesets, and far from them it fails or settles on junk; so SKY130 decks solve one point at a
# time and carry each solution into the next point's nodesets
CARRIED = {"sky130": True, "ihp": False}
CARRY_STEP_C = 2.5
# the code-change deck on SG13G2: at ff and 1.8 V the guess at 77 C lands off the running branch,
# while the guess at 125 C holds, so a corner above the start temperature is solved there first
HOT_START = {"sky130": False, "ihp": True}
# nodes the code-change deck carries only on a walk from the start temperature and leaves at their
# guesses at a corner that the hot start solves at its own temperature: on SG13G2 the start-up
# comparator's mirror and replica nodes, carried from a solution, stall Newton's iteration at ff 125 C
HELD = {"sky130": (), "ihp": ("xdut.sm", "xdut.vr")}
STRING_NODE = re.compile(r"x0\.t[12]$|\.r(1a[ab]|1b[ab]|2|3|zcg|zdvg)_\d+$")
# a point outside these is off the running branch, and its run stops
OUTPUT_RANGE = (0.05, 1.0)
TRIM_RANGE_MV = 400
DRIFT_BRANCH = 0.2
# nodes that sit a fixed voltage below VDD in the running block
FROM_VDD = ("pg", "sm", "run", "pdb", "yb")
FROM_VDD_STACKS = ("apta_", "aptb_")
# KLU: with ngspice's sparse solver and ngbehavior=hsa, some SKY130 sweep points land on kilovolts;
# at the default reltol, Newton's iteration stops up to 0.3 mV from VOUT2's solution
SOLVER = ("* a shunt on every node, the KLU solver and tight tolerances", ".option rshunt=1e12 klu reltol=1e-5")
# start-up runs: output step and length, the settling band, the flat end that makes a final value,
# the band around Eq. 12 that a final value must lie in, and when PD is let go
STARTUP_STEP_US = 1.0
STARTUP_RUN_US = 500.0
SETTLE_BAND = 0.01
FLAT_BAND = 0.001
FLAT_SHARE = 0.1
NORMAL_TOLERANCE = 0.05
PD_RELEASE_US = 2.0
# code changes from the running state of the old code: each case's old and new code, when the
# lines switch, their edge and series resistance, the run's length and output step
CODE_CHANGES = ((7, 3), (0, 1), (0, 7))
CHANGE_AT_US = 50.0
CHANGE_EDGE_NS = 10.0
SELECT_OHM = 1000.0
CHANGE_RUN_US = 800.0
CHANGE_STEP_US = 0.5
# trapezoidal steps ring on the fast start and end on points no circuit gives
STARTUP_SOLVER = ("* a shunt on every node, the KLU solver, Gear's method, and output at each step",
                  ".option rshunt=1e12 klu method=gear interp")


def guess_values(table, code, temp, switched=True):
    """Node and value of the running block's guess at a code, values written against {vdd}.

    Without switched, the element gates and the tap switch gates are left to the solver, so that
    one guess serves every code."""
    guess = netlist.operating_guess(table, code, temp, REFERENCE_VDD)
    outer = set(netlist.ports(table))
    if not switched:
        outer |= {node for node in guess if node.startswith(("m1g", "m2g", "s3b_"))}
    pairs = []
    for node in sorted(guess):
        if node in outer:
            continue
        if node in FROM_VDD or node.startswith(FROM_VDD_STACKS) or (node.startswith("s3b_") and guess[node] > 0):
            pairs.append((f"xdut.{node}", f"{{vdd-{REFERENCE_VDD - guess[node]:.4f}}}"))
        else:
            pairs.append((f"xdut.{node}", f"{guess[node]:.4f}"))
    return pairs + [("VOUT1", f"{guess['VOUT1']:.4f}"), ("VOUT2", f"{guess['VOUT2']:.4f}")]


def in_rows(keyword, words):
    return [f"{keyword} " + " ".join(words[start:start + 6]) for start in range(0, len(words), 6)]


def nodesets(table, code, temp=27.0, switched=True):
    """.nodeset lines of the running block at a code."""
    return in_rows(".nodeset", [f"v({node})={value}" for node, value in guess_values(table, code, temp, switched)])


def carried_nodes(table, code, temp, switched):
    """The guess without the inner nodes of the strings, which the solver finds between their ends."""
    return [(node, value) for node, value in guess_values(table, code, temp, switched)
            if not STRING_NODE.search(node)]


def carried_nodesets(pairs):
    """Nodesets held in parameters, so that each solution can become the next point's nodesets."""
    lines = ["* nodesets as parameters, carried from each solution to the next point"]
    lines += in_rows(".param", [f"ns{index}={value}" for index, (_, value) in enumerate(pairs)])
    return lines + in_rows(".nodeset", [f"v({node})={{ns{index}}}" for index, (node, _) in enumerate(pairs)])


def carry(pairs, sources=None, held=None):
    """The solution into the nodesets; sources names, for a node, the node whose value it takes instead,
    and held = (condition, nodes) carries those nodes only while the control condition holds."""
    sources = sources or {}
    condition, nodes = held or ("", ())
    lines, guarded = [], []
    for index, (node, _) in enumerate(pairs):
        (guarded if node in nodes else lines).append(f"alterparam ns{index}=$&v({sources.get(node, node)})")
    if guarded:
        lines += [f"if {condition}", *guarded, "end"]
    return lines + ["reset"]


def gate_sources(table, code):
    """Each switched gate at a code: an element's gates at its gate line or its own source, a tap switch's at VDD or VSS."""
    levels = netlist.select_levels(table, code)
    found = {}
    for side, select, line, source in (("m1", "s1", "VOUT1", "xdut.sm1"), ("m2", "s2", "VOUT2", "xdut.sm2")):
        for element in range(len(table["fixed"][f"{side}_elements"])):
            found[f"xdut.{side}g{element}"] = line if levels[f"{select}_{element}"] else source
    for line in range(CODES):
        found[f"xdut.s3b_{line}"] = "VSS" if levels[f"s3_{line}"] else "VDD"
    return found


def point(low_mv, high_mv):
    """One operating point at temperature t from the carried nodesets, stopped if off the running branch."""
    return ["dc temp $&t $&t 1", "set last = $curplot",
            "let out1 = v(VOUT1)", "let gate = v(xdut.pg)", "let supply = v(VDD)",
            "let vrefd_point = (v(VOUT2) - v(VOUT1)) * 1000",
            f"if out1 < {OUTPUT_RANGE[0]} or out1 > {OUTPUT_RANGE[1]} or gate < 0 or gate > supply "
            f"or vrefd_point < {low_mv:g} or vrefd_point > {high_mv:g}",
            'echo "Error: off the running branch at $&t C: VOUT1 $&out1 V, PG $&gate V, VREFD $&vrefd_point mV"',
            "quit 1", "end"]


def sweep_check(low_mv, high_mv):
    """Every point of the last sweep on the running branch, or the run stops."""
    return ["let out1 = v(VOUT1)", "let gate = v(xdut.pg)", "let supply = v(VDD)",
            "let vrefd_sweep = (v(VOUT2) - v(VOUT1)) * 1000",
            f"if vecmin(out1) < {OUTPUT_RANGE[0]} or vecmax(out1) > {OUTPUT_RANGE[1]} or vecmin(gate) < 0 "
            f"or vecmax(gate - supply) > 0 or vecmin(vrefd_sweep) < {low_mv:g} or vecmax(vrefd_sweep) > {high_mv:g}",
            'echo "Error: the sweep left the running branch"', "quit 1", "end"]


def advance(pairs, sources=None, held=None):
    """The solution becomes the next point's nodesets; its plot goes, because kept plots slow every step."""
    return [*carry(pairs, sources, held), "destroy $last"]


def walk(pairs, start, low_mv, high_mv, hot_start=False, held=None):
    """From the start temperature to the corner's in steps, each point from the last one; with
    hot_start, a corner above the start temperature is solved at its own temperature first."""
    first = ["if corner > t", "let t = corner", "end"] if hot_start else []
    carried = advance(pairs, held=held)
    return ["let corner = $temp", f"let t = {start:g}", *first, *point(low_mv, high_mv), *carried,
            "while abs(corner - t) > 0.001",
            f"if corner > t", f"let t = t + {CARRY_STEP_C:g}", "if t > corner", "let t = corner", "end",
            "else", f"let t = t - {CARRY_STEP_C:g}", "if t < corner", "let t = corner", "end", "end",
            *point(low_mv, high_mv), *carried, "end"]


def instance(table):
    return "xdut " + " ".join(netlist.ports(table)) + " pdbgr_core"


def head(table, title):
    return [f"* {title}",
            f"* generated by python -m pdbgr.benches {table['kit']} from design/sizing_{table['kit']}.json; "
            "rebuild, do not edit", "",
            "vdd VDD 0 {vdd}", "vss VSS 0 0", "vpd pd 0 0", "",
            instance(table), "c1 VOUT1 0 1p", "c2 VOUT2 0 1p", ""]


def trim(table):
    """Every code by its own operating point at the corner's temperature, the select sources altered between them."""
    kit = table["kit"]
    lines = head(table, f"pdbgr_core trim bench on {kit}")
    lines.append("* select lines at VDD or VSS, code 0 first; the control section sets each code")
    for port, level in netlist.select_levels(table, 0).items():
        lines.append(f"e{port} {port} 0 VDD 0 {level}")
    start = START_C[kit]
    lines.append("")
    if CARRIED[kit]:
        # the switched gates are carried too, each code's taken from its gate line or source
        pairs = carried_nodes(table, 0, start, switched=True)
        lines += [*carried_nodesets(pairs), *SOLVER, "", ".control", "setplot const",
                  "* a code whose analysis fails keeps this value, far from any code",
                  "let vrefd = vector(8) * 0 - 1e6",
                  "* code 0 from its guess, then to the corner's temperature",
                  *walk(pairs, start, 0, TRIM_RANGE_MV)]
    else:
        lines += ["* start from the running block at code 0", *nodesets(table, 0, start, switched=False),
                  *SOLVER, "", ".control", "setplot const",
                  "* a code whose analysis fails keeps this value, far from any code",
                  "let vrefd = vector(8) * 0 - 1e6",
                  "* each code swept from the start temperature to the corner's",
                  "let corner = $temp", f"let step = (corner - {start:g}) / {TRIM_STEPS}"]
    for code in range(CODES):
        levels = netlist.select_levels(table, code)
        lines += [f"alter @e{port}[gain] = {level}" for port, level in levels.items()]
        if CARRIED[kit]:
            following = gate_sources(table, min(code + 1, CODES - 1))
            lines += ["let t = corner", *point(0, TRIM_RANGE_MV), f"let vrefd[{code}] = vrefd_point",
                      *advance(pairs, following)]
        else:
            lines += [f"dc temp {start:g} $&corner $&step", *sweep_check(0, TRIM_RANGE_MV),
                      "let last = length(v(VOUT1)) - 1",
                      f"let vrefd[{code}] = (v(VOUT2)[last] - v(VOUT1)[last]) * 1000"]
        lines += [f"let code{code}_mv = vrefd[{code}]", f'echo "vrefd_code{code}_mv = $&code{code}_mv"']
    lines += ["setplot const", "let nominal = 25 * (vector(8) + 1)",
              "let error = abs(vrefd - nominal) / nominal * 100",
              "let error_pct = vecmax(error)",
              f"let steps = vrefd[1,{CODES - 1}] - vrefd[0,{CODES - 2}]",
              "let min_step_mv = vecmin(steps)",
              'echo "error_pct = $&error_pct"', 'echo "min_step_mv = $&min_step_mv"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def figures(nominal, start):
    """The drift figures from the vectors hot and cold, each starting at the start temperature."""
    return [f"let worst = vecmax(abs(hot - {nominal}))", f"let cold_worst = vecmax(abs(cold - {nominal}))",
            "if cold_worst > worst", "let worst = cold_worst", "end",
            f"let error_pct = worst / {nominal} * 100",
            "let highest = vecmax(hot)", "if vecmax(cold) > highest", "let highest = vecmax(cold)", "end",
            "let lowest = vecmin(hot)", "if vecmin(cold) < lowest", "let lowest = vecmin(cold)", "end",
            f"let box_ppm = (highest - lowest) / {nominal} / 165 * 1e6",
            "let at_cold = cold[length(cold) - 1]", "let at_hot = hot[length(hot) - 1]",
            "let start_value = cold[0]",
            f'echo "vrefd_{start:g}c_mv = $&start_value"',
            'echo "vrefd_m40c_mv = $&at_cold"', 'echo "vrefd_125c_mv = $&at_hot"',
            'echo "error_pct = $&error_pct"', 'echo "box_ppm = $&box_ppm"']


def carried_sweep(name, pairs, start, step, count, low_mv, high_mv):
    return [f"* {name} sweep from the start point, each point from the last one",
            "setplot $first", *carry(pairs), "setplot const",
            f"let {name} = vector({count}) * 0", "let k = 0", f"let t = {start:g}",
            f"while k < {count}", *point(low_mv, high_mv), f"let {name}[k] = vrefd_point", *advance(pairs),
            "let k = k + 1", f"let t = t + {step:g}", "end"]


def drift(table):
    """The 100 mV code over -40 to 125 C, swept up to 125 C and down to -40 C from the start temperature."""
    kit = table["kit"]
    code = table["mismatch_budget"]["code"]
    entry = row(table, code)
    lines = head(table, f"pdbgr_core drift bench on {kit}")
    lines.append(f"* select lines of the {entry['vrefd_mv']:g} mV code")
    for port, level in netlist.select_levels(table, code).items():
        lines.append(f"r{port} {port} {'VDD' if level else 'VSS'} 1")
    start, hot_step, cold_step = DRIFT_C[kit]
    nominal = f"{entry['vrefd_mv']:g}"
    low, high = entry["vrefd_mv"] * (1 - DRIFT_BRANCH), entry["vrefd_mv"] * (1 + DRIFT_BRANCH)
    if CARRIED[kit]:
        pairs = carried_nodes(table, code, start, switched=True)
        hot_count = round((125 - start) / hot_step) + 1
        cold_count = round((start + 40) / cold_step) + 1
        lines += ["", *carried_nodesets(pairs), *SOLVER, "", ".control",
                  "* the start point from its guess", f"dc temp {start:g} {start:g} 1", "set first = $curplot",
                  *carried_sweep("hot", pairs, start, hot_step, hot_count, low, high),
                  *carried_sweep("cold", pairs, start, -cold_step, cold_count, low, high),
                  "setplot const", *figures(nominal, start), ".endc", ".end"]
    else:
        lines += ["", *nodesets(table, code, start), *SOLVER, "", ".control",
                  f"dc temp {start:g} 125 {hot_step:g}", *sweep_check(low, high),
                  "let hot = (v(VOUT2) - v(VOUT1)) * 1000",
                  f"dc temp {start:g} -40 -{cold_step:g}", *sweep_check(low, high),
                  "let cold = (v(VOUT2) - v(VOUT1)) * 1000",
                  "* the first sweep's results stay in plot dc1", "let hot = dc1.hot",
                  *figures(nominal, start), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def final_lines(expected):
    """Control lines that take the run's end as VREFD's final value, and set normal_ok to 0 unless
    its last tenth stays within the flat band of it and it lies within the tolerance of Eq. 12."""
    first = int(round(STARTUP_RUN_US * (1 - FLAT_SHARE) / STARTUP_STEP_US))
    return ["* its end is the final value if it has stopped moving and lies near Eq. 12",
            "let vrefd = (v(VOUT2) - v(VOUT1)) * 1000", "let last = length(vrefd) - 1",
            "let final_mv = vrefd[last]", f"let band = {SETTLE_BAND:g} * abs(final_mv)",
            f"let tail = vrefd[{first},last]", "let normal_ok = 1",
            f"if vecmax(abs(tail - final_mv)) > {FLAT_BAND:g} * abs(final_mv)", "let normal_ok = 0", "end",
            f"if abs(final_mv - {expected:.4f}) > {NORMAL_TOLERANCE * expected:.4f}", "let normal_ok = 0", "end"]


# k: the first point after the last one outside the band
LAST_OUTSIDE = ("let k = last", "while k >= 0", "if dev[k] > band", "break", "end", "let k = k - 1", "end",
                "if k < last", "let k = k + 1", "end")


def run_figures(name):
    """Control lines for one transient run: VREFD and IREF at its end, and its settling time."""
    return ["let vrefd = (v(VOUT2) - v(VOUT1)) * 1000", "let last = length(vrefd) - 1",
            f"let {name}_mv = vrefd[last]", f"let {name}_iref = iref[last]",
            "* the settling time: after the last point outside the band around the final value",
            f"let dev = abs(vrefd - final_mv)", *LAST_OUTSIDE, f"let {name}_us = time[k] * 1e6"]


def startup(table):
    """The 100 mV code from a supply ramp, from a forced zero-current point and from PD let go."""
    kit = table["kit"]
    fixed = table["fixed"]
    code = table["mismatch_budget"]["code"]
    entry = row(table, code)
    lines = head(table, f"pdbgr_core start-up bench on {kit}")
    lines[lines.index("vdd VDD 0 {vdd}")] = "* the supply ramp; sign-off sets ramp from the spec rows\n.param ramp=1u\nvdd VDD 0 dc {vdd} pwl(0 0 {ramp} {vdd})"
    lines[lines.index("vpd pd 0 0")] = "vpd pd 0 dc 0 pwl(0 0 1 0)"
    lines.append(f"* select lines of the {entry['vrefd_mv']:g} mV code")
    for port, level in netlist.select_levels(table, code).items():
        lines.append(f"r{port} {port} {'VDD' if level else 'VSS'} 1")
    expected = entry["vrefd_eq12_mv"]
    run = f"tran {STARTUP_STEP_US:g}u {STARTUP_RUN_US:g}u"
    iref = (f"let iref = (v(xdut.nb) - v(xdut.tb)) / {fixed['r1a_ohm']:.6g} "
            f"+ (v(xdut.nb) - v(xdut.qb)) / {fixed['r2_ohm']:.6g}")
    lines += ["", "* PG in the first point of each run: at zero under the ramp, at VDD for a forced zero-current start",
              ".param icpg=0", ".ic v(xdut.pg)={icpg}", *STARTUP_SOLVER, "", ".control",
              "* start from the supply ramp", run, iref,
              *final_lines(expected),
              *run_figures("ramp"), "let normal_iref = ramp_iref",
              "* the highest IREF during the ramp run over its final value",
              "let peak_ratio = vecmax(iref) / ramp_iref",
              "* without a final value the peak is read against the design table's IREF",
              "if normal_ok = 0", f"let peak_ratio = vecmax(iref) / {fixed['iref_a']:.6g}", "end",
              "set peak_ratio = $&peak_ratio",
              "let supply = v(VDD)[last]", 'set supply = "$&supply"', "set final = $&final_mv",
              "set band = $&band", "set normal_iref = $&normal_iref", "set normal_ok = $&normal_ok",
              "set ramp_us = $&ramp_us", "",
              "* from a forced zero-current point at a steady supply: PG held at VDD in the first point",
              "alterparam icpg = $supply", "reset", "alter @vdd[pwl] = [ 0 $supply 1 $supply ]", run, iref,
              "let final_mv = $final", "let band = $band", *run_figures("forced"),
              "set forced_iref = $&forced_iref", "set forced_us = $&forced_us", "",
              f"* PD held for {PD_RELEASE_US:g} us at a steady supply, then let go",
              "reset", "alter @vdd[pwl] = [ 0 $supply 1 $supply ]",
              f"alter @vpd[pwl] = [ 0 $supply {PD_RELEASE_US:g}u $supply {PD_RELEASE_US + 0.001:g}u 0 ]",
              run, iref, "let final_mv = $final", "let band = $band", *run_figures("pd"), "",
              "* figures; none passes without a final value",
              "let normal_iref = $normal_iref", "let ramp_us = $ramp_us", "let forced_us = $forced_us",
              "let iref_peak_ratio = $peak_ratio",
              "let forced_ratio = $forced_iref / normal_iref", "let pd_ratio = pd_iref / normal_iref",
              "let iref_ratio = forced_ratio", "if pd_ratio < iref_ratio", "let iref_ratio = pd_ratio", "end",
              "let settle_us = ramp_us",
              f"if $normal_ok = 0", f"let settle_us = {STARTUP_RUN_US:g}", "let iref_ratio = 0", "end",
              "let final_mv = $final",
              'echo "final_mv = $&final_mv"', 'echo "settle_forced_us = $&forced_us"',
              'echo "settle_pd_us = $&pd_us"', 'echo "iref_forced_ratio = $&forced_ratio"',
              'echo "iref_pd_ratio = $&pd_ratio"', 'echo "iref_peak_ratio = $&iref_peak_ratio"',
              'echo "settle_us = $&settle_us"', 'echo "iref_ratio = $&iref_ratio"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def set_code(table, code, old=None):
    """The select levels at a code; with old, the lines hold the old code and switch to this one at the change."""
    first = netlist.select_levels(table, code if old is None else old)
    last = netlist.select_levels(table, code)
    words = [f"{name}_{port}={levels[port]}" for port in first for name, levels in (("was", first), ("now", last))]
    return [f"alterparam {word}" for word in words] + ["reset"]


def change_run(old, new):
    """The transient of one change and its settling time to the band around the new code's value."""
    name = f"change{old}{new}"
    return [f"tran {CHANGE_STEP_US:g}u {CHANGE_RUN_US:g}u",
            "let vrefd = (v(VOUT2) - v(VOUT1)) * 1000", "let last = length(vrefd) - 1",
            f"let target = $target{old}{new}", f"let band = {SETTLE_BAND:g} * abs(target)",
            "let dev = abs(vrefd - target)",
            "* the settling time: after the last point outside the band, from the change",
            *LAST_OUTSIDE, f"let {name}_us = time[k] * 1e6 - {CHANGE_AT_US:g}",
            f"if {name}_us < 0", f"let {name}_us = 0", "end",
            "* a run that ends outside the band has not settled",
            f"if dev[last] > band", f"let {name}_us = {CHANGE_RUN_US - CHANGE_AT_US:g}", "end",
            f"let {name}_end_mv = vrefd[last]",
            f'echo "settle_{old}to{new}_us = $&{name}_us"', f'echo "target_{old}to{new}_mv = $&target"',
            f'echo "end_{old}to{new}_mv = $&{name}_end_mv"',
            f"set {name}_us = $&{name}_us", "destroy $curplot"]


def code_change(table):
    """Code changes from the running state of the old code, with the select lines at VDD level."""
    kit = table["kit"]
    start = START_C[kit]
    lines = head(table, f"pdbgr_core code-change bench on {kit}")
    lines.append(f"* select lines at VDD level through {SELECT_OHM:g} Ohm; the control section sets each case")
    after = CHANGE_AT_US + CHANGE_EDGE_NS / 1000
    levels = netlist.select_levels(table, 0)
    lines += in_rows(".param", [f"{name}_{port}=0" for port in levels for name in ("was", "now")])
    for port in levels:
        was, now = f"{{vdd*was_{port}}}", f"{{vdd*now_{port}}}"
        lines += [f"vsel_{port} {port}_in 0 dc {was} pwl(0 {was} {CHANGE_AT_US:g}u {was} {after:g}u {now})",
                  f"rsel_{port} {port} {port}_in {SELECT_OHM:g}"]
    low, high = 0, TRIM_RANGE_MV
    pairs = carried_nodes(table, CODE_CHANGES[0][1], start, switched=True)
    # a corner that the hot start does not reach is walked from the start temperature
    held = (f"corner <= {start:g}", HELD[kit]) if HOT_START[kit] else None
    lines += ["", *carried_nodesets(pairs), *STARTUP_SOLVER, ".option reltol=1e-5", "", ".control",
              "let corner = $temp"]
    previous = None
    for old, new in CODE_CHANGES:
        lines.append(f"* code {old} to code {new}: the new code's value at the corner's temperature")
        if previous is None:
            lines += [*set_code(table, new), *walk(pairs, start, low, high, HOT_START[kit], held), "let t = corner"]
        else:
            # the last case's old code, which its lines still hold at DC, solved again so that its
            # gates can be carried; the reset puts its nodesets back in place of the transient's end
            lines += ["reset", "let t = corner", *point(low, high), *advance(pairs, gate_sources(table, new), held),
                      *set_code(table, new)]
        lines += [*point(low, high), f"set target{old}{new} = $&vrefd_point",
                  "* the old code from the new one's solution",
                  *advance(pairs, gate_sources(table, old), held), *set_code(table, old), *point(low, high),
                  *advance(pairs, held=held), *set_code(table, new, old), *change_run(old, new), ""]
        previous = old
    lines += [*longest([f"change{old}{new}_us" for old, new in CODE_CHANGES]), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def longest(names):
    """settle_us, the longest of the cases' settling times, each held in a control variable."""
    lines = [f"let settle_us = ${names[0]}"]
    for name in names[1:]:
        lines += [f"if ${name} > settle_us", f"let settle_us = ${name}", "end"]
    return lines + ['echo "settle_us = $&settle_us"']


def write(kit_name, table_path, folder):
    table = netlist.load(kit_name, table_path)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    from pdbgr.loop import deck as loop

    for name, maker in (("trim", trim), ("drift", drift), ("startup", startup), ("loop", loop),
                        ("codechange", code_change)):
        path = folder / f"{name}_{kit_name}.sp"
        replace_text(path, maker(table))
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the pdbgr_core bench decks of a kit from its sizing table.")
    parser.add_argument("kit")
    parser.add_argument("table")
    parser.add_argument("folder")
    args = parser.parse_args(argv)
    try:
        for path in write(args.kit, args.table, args.folder):
            print(f"benches: wrote {path}")
    except (netlist.NetlistError, SizingError, SimulationError) as error:
        print(f"benches: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""pdbgr netlists from the sizing table"""

import argparse
import sys
from pathlib import Path

import jinja2

from pdbgr.devices import DEVICES, Adapter
from pdbgr.sizing import CODES, SizingError, read_json, replace_text, row
from pdbgr.spice import SimulationError, known
from pdbgr.targets import targets

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "templates"

# devices that the mismatch budget does not size
CASCODE_FINGERS = 16
# DVG output device: twice the mirror's fingers at its length, so that it carries IREF at d1
DVG_OUT_COPIES = 2
MILLER_DVG_PF = 8.0
PG_CAP_PF = 2.0
CB_CAP_PF = 4.0
# operating guess of the amplifier nodes, volts beyond a unit device's VGS or VSG
AMP_GUESS_V = {
    "sky130": {"sink": 0.445, "nbc": 0.46, "nbw": 0.13, "fold": 0.22, "top": 0.37,
               "cascode": 0.16, "drain": -0.06, "pinch": {"nmos": 0.16, "pmos": 0.25},
               "startup_mirror": -0.05, "replica": -0.05, "sense": 0.07},
    "ihp": {"sink": 0.384, "nbc": 0.345, "nbw": 0.09, "fold": 0.22, "top": 0.165,
            "cascode": 0.065, "drain": 0.02, "pinch": {"nmos": 0.16, "pmos": 0.25},
            "startup_mirror": -0.21, "replica": -0.05, "sense": 0.03},
}
ZERO_UNITS = 20
SWITCH_WIDTH_UM = 1.0
LOGIC_LENGTH_UM = 1.0
TAP_LENGTH_UM = 1.0
VOUT1_SWITCH_LENGTH_UM = 4.0
VOUT2_SWITCH_LENGTH_UM = 1.0
SENSE = (2.0, 5.0)
HYSTERESIS = (0.5, 10.0)
# IREF over the replica current: with the reference side twice as wide, Q1 must carry several
# times the replica current to release the pull, and in the running state it must stay well clear
# of that threshold at every corner (the Xspull column of the headroom report)
REPLICA_SHARE = 58
PULL_LENGTH_UM = 20.0


class NetlistError(ValueError):
    pass


def select_ports(table):
    """The select ports of pdbgr_core, most significant bit first per bus."""
    fixed = table["fixed"]
    names = [f"s1_{bit}" for bit in reversed(range(len(fixed["m1_elements"])))]
    names += [f"s2_{bit}" for bit in reversed(range(len(fixed["m2_elements"])))]
    names += [f"s3_{bit}" for bit in reversed(range(CODES))]
    return names


def ports(table):
    return ["VDD", "VSS", "VOUT1", "VOUT2", "pd", *select_ports(table)]


def select_levels(table, code):
    """Each select port's level (0 or 1) at a code, from the table's bit strings."""
    entry = row(table, code)
    levels = {}
    for bus in ("s1", "s2", "s3"):
        word = entry[bus]
        for position, bit in enumerate(word):
            if bit not in "01":
                raise NetlistError(f"code {code}: {bus} = {word} is not a bit string")
            levels[f"{bus}_{len(word) - 1 - position}"] = int(bit)
    return levels


def tap_node(index):
    return "sm2" if index == 0 else f"r3_{index}"


def context(table):
    kit = table.get("kit")
    known(kit)
    fixed = table["fixed"]
    sizes = table["mismatch_budget"]["sizes"]
    for code in range(CODES):
        row(table, code)
    taps = fixed["r3_taps_from_m2_source"]
    if len(taps) != CODES:
        raise NetlistError(f"the table gives {len(taps)} R3 taps, not {CODES}")
    shares = targets(kit)["cg_amplifier"]
    amp = {key: value for key, value in shares.items() if not key.endswith("_share")}
    amp.update(tail=max(1, round(sizes["pg_mirror"] * shares["tail_share"])),
               sink_bias=max(1, round(sizes["pg_mirror"] * shares["sink_bias_share"])),
               bias=max(1, round(sizes["pg_mirror"] * shares["bias_share"])))
    return {
        "kit": kit, "d": Adapter(kit), "fixed": fixed, "sizes": sizes, "codes": CODES,
        "ports": " ".join(select_ports(table)), "length": fixed["unit_length_um"],
        "per_unit": fixed["bjt_devices_per_unit"], "q2_units": fixed["m"],
        "cascode": CASCODE_FINGERS, "amp": amp, "miller_dvg_pf": MILLER_DVG_PF, "pg_cap_pf": PG_CAP_PF,
        "cb_cap_pf": CB_CAP_PF,
        "zero_units": ZERO_UNITS, "dvg_out_copies": DVG_OUT_COPIES,
        "tap_nodes": [tap_node(index) for index in taps],
        "switch_width": SWITCH_WIDTH_UM, "logic_length": LOGIC_LENGTH_UM, "tap_length": TAP_LENGTH_UM,
        "vout1_length": VOUT1_SWITCH_LENGTH_UM,
        "pair": [
            {"name": "m1", "elements": fixed["m1_elements"], "drain": "d1", "gate": "VOUT1", "source": "sm1",
             "select": "s1_", "switch_length": VOUT1_SWITCH_LENGTH_UM},
            {"name": "m2", "elements": fixed["m2_elements"], "drain": "d2", "gate": "VOUT2", "source": "sm2",
             "select": "s2_", "switch_length": VOUT2_SWITCH_LENGTH_UM},
        ],
        "replica": max(1, round(sizes["pg_mirror"] / REPLICA_SHARE)),
        "sense": SENSE, "hysteresis_width": HYSTERESIS[0], "hysteresis_length": HYSTERESIS[1],
        "pull_length": PULL_LENGTH_UM,
        "pulled": ["VOUT1", "VOUT2", "d1"],
    }


def operating_guess(table, code, temp=27.0, vdd=3.3):
    """Every node voltage of the running block, from the core's weak-inversion guess.

    The kit's resistor models have inner nodes, and the switched gates follow the select lines,
    so the guess reads both from the rendered netlist. A partial guess leaves ngspice's Newton
    iteration far from the solution and costs thousands of gmin steps."""
    from pdbgr.coredeck import operating_guess as core_guess
    from pdbgr.targets import targets

    entry = row(table, code)
    core = core_guess(table, entry, temp)
    shift = vdd - targets(table["kit"])["vdd"]
    renamed = {"s1": "sm1", "s2": "sm2", "tail_i": "tail", "vout1": "VOUT1", "vout2": "VOUT2"}
    # the core deck's amplifier nodes are not in the netlist
    guess = {renamed.get(node, node): volts for node, volts in core.items() if node not in ("da", "ob")}
    guess["pg"] += shift
    # amplifier nodes from the unit devices' law, long devices a fixed step beyond it
    drop = AMP_GUESS_V[table["kit"]]
    vgs = core["d2"]
    vsg = vdd - guess["pg"]
    guess.update({"VDD": vdd, "VSS": 0.0, "pd": 0.0, "sn": drop["sense"], "run": vdd, "sh": 0.0,
                  "vr": guess["na"] + drop["replica"], "sm": guess["pg"] + drop["startup_mirror"], "pdb": vdd, "sp": 0.0, "zdvg": guess["d1"],
                  "nbs": vgs + drop["sink"], "nbc": vgs + drop["nbc"], "nbw": vgs + drop["nbw"],
                  "fa": drop["fold"], "fb": drop["fold"], "yb": vdd - vsg - drop["top"]})
    guess["cb"] = guess["tail"] - vsg - drop["cascode"]
    guess.update({"ma": guess["tail"] + drop["drain"], "mb": guess["tail"] + drop["drain"]})
    levels = select_levels(table, code)
    guess.update({port: vdd * level for port, level in levels.items()})
    text = render(table)
    adapter = Adapter(table["kit"])
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].startswith("X"):
            continue
        name = words[0][1:]
        # switched gates: on at the gate line, off at the device's source
        for side, gate, source in (("m1", "VOUT1", "sm1"), ("m2", "VOUT2", "sm2")):
            if name.startswith(side + "pass"):
                select, element = words[2], words[3]
                guess[element] = guess[gate] if levels[select] else guess[source]
        if name.startswith("s3inp"):
            guess[words[1]] = 0.0 if levels[words[2]] else vdd
    # stacks: the charge-sheet profile between source and drain, pinched off near the drain
    for prefix, kind, segments, drain, source in stacks(table["kit"], text):
        pinch = drop["pinch"][kind]
        start, end = guess[source], guess[drain]
        span = min(pinch, abs(end - start))
        sign = 1 if end >= start else -1
        for step in range(1, segments):
            share = (segments - step) / segments
            remaining = pinch ** 2 - share * (pinch ** 2 - (pinch - span) ** 2)
            guess[f"{prefix}_{step}"] = start + sign * (pinch - remaining ** 0.5)
    # strings: linear between their ends
    for prefix, first, last in (("rzdvg", "zdvg", "d1"),):
        for index in range(1, ZERO_UNITS):
            guess[f"{prefix}_{index}"] = guess[first] + (guess[last] - guess[first]) * index / ZERO_UNITS
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and adapter.is_resistor(line):
            for inner, end in adapter.resistor_inner(words[0][1:], words[1], words[2]):
                guess[inner] = guess[end]
    missing = [node for node in nets(table["kit"], text) if node not in guess]
    if missing:
        raise NetlistError(f"no operating guess for nodes {', '.join(sorted(missing)[:8])}")
    return guess


def stacks(kit_name, text):
    """Each stack of the netlist: prefix, kind, segment count, drain and source, its inner nodes
    being prefix_1 (beside the drain) to prefix_(count-1) (beside the source)."""
    kinds = {value: key for key, value in DEVICES[kit_name].items() if key in ("nmos", "pmos")}
    lines = {line.split()[0][1:]: line.split() for line in text.splitlines() if line.startswith("X")}
    found = []
    for name, words in lines.items():
        if name.endswith("0") and words[3] == f"{name[:-1]}_1":
            prefix = name[:-1]
            count = 1
            while f"{prefix}{count}" in lines:
                count += 1
            found.append((prefix, kinds[words[5]], count, words[1], lines[f"{prefix}{count - 1}"][3]))
    return found


def nets(kit_name, text):
    """Every net of the subcircuit's device lines, inner resistor nodes aside."""
    models = {value for value in DEVICES[kit_name].values() if isinstance(value, str)}
    found = set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            found.update(word for word in words[1:] if "=" not in word and word not in models)
    return found


def nodeset_lines(table, code, instance="xdut", temp=27.0, vdd=3.3, outputs=("VOUT1", "VOUT2")):
    """.nodeset lines for an instance of pdbgr_core whose outputs the bench names outputs."""
    guess = operating_guess(table, code, temp, vdd)
    outer = set(ports(table))
    names = [f"v({instance}.{node})={guess[node]:.4f}" for node in sorted(guess) if node not in outer]
    names += [f"v({net})={guess[port]:.4f}" for net, port in zip(outputs, ("VOUT1", "VOUT2"))]
    return [".nodeset " + " ".join(names[start:start + 6]) for start in range(0, len(names), 6)]


def render(table):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                     trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
    try:
        return environment.get_template("pdbgr_core.sp.j2").render(**context(table))
    except (KeyError, TypeError) as error:
        raise NetlistError(f"the sizing table lacks what the template needs ({error})") from None
    except jinja2.UndefinedError as error:
        raise NetlistError(f"the template names what the table does not give ({error})") from None


def load(kit_name, path):
    known(kit_name)
    table = read_json(path, "sizing table")
    if table.get("kit") != kit_name:
        raise NetlistError(f"{path}: the table is for kit {table.get('kit')!r}, not {kit_name!r}")
    for key in ("fixed", "codes", "mismatch_budget"):
        if key not in table:
            raise NetlistError(f"{path}: the sizing table has no {key}")
    return table


def write(kit_name, table_path, out):
    text = render(load(kit_name, table_path))
    replace_text(out, text)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the pdbgr_core netlist of a kit from its sizing table.")
    parser.add_argument("kit")
    parser.add_argument("table")
    parser.add_argument("out")
    args = parser.parse_args(argv)
    try:
        text = write(args.kit, args.table, args.out)
    except (NetlistError, SizingError, SimulationError) as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    devices = sum(1 for line in text.splitlines() if line.startswith("X"))
    print(f"netlist: wrote {args.out} ({devices} device lines)")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""ngspice runs for characterisation and tests"""

import math
import os
import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


class SimulationError(RuntimeError):
    pass


def model_lines(kit_name, process="tt"):
    if kit_name != "sky130":
        raise SimulationError(f"no model set for kit '{kit_name}' in this library yet")
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    library = Path(root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.is_file():
        raise SimulationError(f"{library}: the kit's model library is missing")
    return [f".lib {library} {process}"]


def figures(text):
    """Every 'name = number' line; a line that names a figure but holds no number fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise SimulationError(f"figure {name} has no number: {line.strip()}") from None
        if not math.isfinite(number):
            raise SimulationError(f"figure {name} is not finite: {line.strip()}")
        found[name] = number
    return found


def run(deck, folder):
    """Run one deck in batch mode on one thread; return its printed figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "deck.sp"
    path.write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "run.out").write_text(output)
    if result.returncode != 0 or re.search(r"^\s*Error\b|fatal", output, re.I | re.M):
        raise SimulationError(f"ngspice failed in {folder} (exit {result.returncode}); see run.out")
    return figures(result.stdout)


def deck_with(kit_name, bench, includes, process="tt", temp=27):
    """A bench deck with models, cells and temperature added after its title."""
    lines = bench.splitlines()
    title, body = lines[0], lines[1:]
    extra = model_lines(kit_name, process)
    extra += [f".include {Path(include).resolve()}" for include in includes]
    extra.append(f".temp {temp}")
    return "\n".join([title, *extra, *body]) + "\n"

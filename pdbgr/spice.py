"""ngspice runs for characterisation and tests"""

import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
# an overflow inside a B-source expression during gmin stepping is retried by ngspice, and the
# run's own results show whether it converged
TROUBLE = re.compile(r"^\s*(?:Error\b(?!: \S+, \S+ out of range for \^)|(?-i:error:))|fatal|Timestep too small|simulation\(s\) aborted|"
                     r"no such command|Unable to open|^Undefined parameter|could not find a valid modelname|"
                     r"^Too (few|many) parameters", re.I | re.M)
KITS = ("sky130", "ihp")


class SimulationError(RuntimeError):
    pass


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def known(kit_name):
    if kit_name not in KITS:
        raise SimulationError(f"no model set for kit '{kit_name}' (this library simulates: {', '.join(KITS)})")


def model_lines(kit_name, process="tt", mismatch=False):
    """The lines that load a kit's models at one process corner, with or without mismatch."""
    known(kit_name)
    if kit_name == "sky130":
        library = pdk_root() / "sky130A/libs.tech/combined/sky130.lib.spice"
        if not library.is_file():
            raise SimulationError(f"{library}: the kit's model library is missing")
        return [f".lib {library} {process}{'_mm' if mismatch else ''}"]
    folder = pdk_root() / "ihp-sg13g2/libs.tech/ngspice/models"
    end = "_mismatch" if mismatch else ""
    passive = {"tt": "typ", "ss": "wcs", "ff": "bcs"}[process]
    sections = {"MOShv": f"mos_{process}{end}", "RES": f"res_{passive}{end}", "HBT": f"hbt_{passive}{end}",
                "CAP": f"cap_{passive}{end}"}
    lines = []
    for name, section in sections.items():
        library = folder / f"corner{name}.lib"
        if not library.is_file():
            raise SimulationError(f"{library}: the kit's model library is missing")
        lines.append(f".lib {library} {section}")
    return lines


def init_lines(kit_name):
    """The .spiceinit of a run: one thread, and on SG13G2 the compiled device models."""
    known(kit_name)
    lines = ["set num_threads=1"]
    if kit_name == "sky130":
        return lines + ["set ngbehavior=hsa"]
    folder = pdk_root() / "ihp-sg13g2/libs.tech/ngspice/osdi"
    for name in ("psp103.osdi", "r3_cmc.osdi"):
        if not (folder / name).is_file():
            raise SimulationError(f"{folder / name}: the kit's compiled model is missing")
        lines.append(f"osdi {folder / name}")
    return lines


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


def table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: the run wrote no table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise SimulationError(f"{path}: the table holds no rows")
    names, rows = lines[0], lines[1:]
    try:
        values = [[float(word) for word in row] for row in rows]
    except ValueError:
        raise SimulationError(f"{path}: a row of the table is not numeric") from None
    if any(len(row) != len(names) for row in values):
        raise SimulationError(f"{path}: a row of the table has the wrong number of columns")
    if not all(math.isfinite(value) for row in values for value in row):
        raise SimulationError(f"{path}: the table holds a value that is not finite")
    return {name: [row[index] for row in values] for index, name in enumerate(names)}


def run(deck, folder, kit_name="sky130"):
    """Run one deck in batch mode on one thread; return its printed figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "deck.sp"
    path.write_text(deck)
    (folder / ".spiceinit").write_text("\n".join(init_lines(kit_name)) + "\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                            env=environment)
    output = result.stdout + result.stderr
    (folder / "run.out").write_text(output)
    if result.returncode != 0 or TROUBLE.search(output):
        raise SimulationError(f"ngspice failed in {folder} (exit {result.returncode}); see run.out")
    return figures(result.stdout)


def worker_count(workers=None):
    """Runs side by side: as asked, else PDBGR_JOBS, else one per core."""
    return max(1, workers or int(os.environ.get("PDBGR_JOBS", os.cpu_count() or 1)))


def run_all(decks, folder, kit_name, workers=None):
    """Run named decks side by side, each in its own folder; return their figures by name."""
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=worker_count(workers)) as pool:
        jobs = {name: pool.submit(run, deck, folder / name, kit_name) for name, deck in decks.items()}
        return {name: job.result() for name, job in jobs.items()}


def deck_with(kit_name, bench, includes, process="tt", temp=27, mismatch=False, seed=None):
    """A bench deck with models, cells and temperature added after its title."""
    lines = bench.splitlines()
    title, body = lines[0], lines[1:]
    extra = model_lines(kit_name, process, mismatch)
    extra += [f".include {Path(include).resolve()}" for include in includes]
    if seed is not None:
        extra.append(f".option seed={seed}")
    extra.append(f".temp {temp}")
    return "\n".join([title, *extra, *body]) + "\n"

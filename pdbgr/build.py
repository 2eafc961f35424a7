"""Build layouts into build/"""

import argparse
from pathlib import Path

from pdbgr.layout.bjt_array import bjt_array

CELLS = {"sky130": {"bjt_array": bjt_array}}


def build(kit_name, out):
    if kit_name not in CELLS:
        raise SystemExit(f"build: no layouts for kit '{kit_name}' yet")
    folder = Path(out) / "gds"
    folder.mkdir(parents=True, exist_ok=True)
    for name, draw in CELLS[kit_name].items():
        path = folder / f"{name}.gds"
        draw(kit_name, name).write(path)
        print(f"build: wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kit")
    parser.add_argument("out")
    args = parser.parse_args(argv)
    build(args.kit, args.out)


if __name__ == "__main__":
    main()

# Cell builder

import argparse
import sys
from pathlib import Path

from giaprimlib import DesignError
from giaprimlib.kits import load_kit
from giaprimlib.layout.export import write_gds

# Cells of each kit, name to generator; the primitives join as they pass sign-off
CELLS = {"sky130": {}}


def build(kit_name, out):
    kit = load_kit(kit_name)
    cells = CELLS.get(kit_name, {})
    gds = Path(out) / kit_name / "gds"
    gds.mkdir(parents=True, exist_ok=True)
    if not cells:
        print(f"build: no cells are registered for {kit_name} yet")
    for name, generate in cells.items():
        print(f"build: {kit_name} {name}")
        write_gds(generate(kit), kit, gds / f"{name}.gds", cellname=name)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="giaprimlib.build")
    parser.add_argument("--kit", action="append", required=True)
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    try:
        for kit_name in args.kit:
            build(kit_name, args.out)
    except DesignError as error:
        print(f"build: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

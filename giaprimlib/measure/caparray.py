# Trim-group ratios of the integrator capacitor

import argparse
import math
import os
import re
import sys
from pathlib import Path

from giaprimlib import DesignError
from giaprimlib.cells import capacitors
from giaprimlib.kits import load_kit

VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def read(text, names):
    """The named values that the bench printed, each once and a finite number."""
    printed = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            printed.setdefault(match.group(1), []).append(match.group(2))
    values = {}
    for name in names:
        found = printed.get(name, [])
        if len(found) != 1:
            raise DesignError(f"the bench printed {name} {len(found)} times, expected once")
        try:
            value = float(found[0])
        except ValueError:
            raise DesignError(f"the bench printed {name} = {found[0]}, which is not a number") from None
        if not math.isfinite(value):
            raise DesignError(f"the bench printed {name} = {found[0]}")
        values[name] = value
    return values


def ratios(capacitance, groups):
    """Each group against the one-unit group, as (group, ratio, error in % of its design ratio), and the worst."""
    unit = [name for name, units in groups if units == 1]
    if len(unit) != 1:
        raise DesignError(f"the array needs exactly one group of one unit, got {groups!r}")
    reference = capacitance[unit[0]]
    if reference <= 0:
        raise DesignError(f"the one-unit group {unit[0]} reads {reference} fF")
    rows = []
    for name, units in groups:
        if name == unit[0]:
            continue
        ratio = capacitance[name] / reference
        rows.append((name, ratio, 100 * (ratio / units - 1)))
    worst = max(rows, key=lambda row: abs(row[2]))
    return rows, worst


def figures(text, groups):
    """Lines to print: every group's ratio and error, and the worst error."""
    names = [f"cap_{name.lower()}_ff" for name, _ in groups]
    values = read(text, names)
    capacitance = {name: values[f"cap_{name.lower()}_ff"] for name, _ in groups}
    rows, worst = ratios(capacitance, groups)
    lines = [f"ratio_{name.lower()} = {ratio:.6g}" for name, ratio, _ in rows]
    lines += [f"ratio_error_{name.lower()}_pct = {error:.4g}" for name, _, error in rows]
    lines.append(f"ratio_error_pct = {abs(worst[2]):.4g}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="giaprimlib.measure.caparray")
    parser.add_argument("kit")
    parser.add_argument("--log", help="the bench's output (default: run.log in SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        kit = load_kit(args.kit)
        path = Path(args.log) if args.log else Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
        if not path.is_file():
            raise DesignError(f"the bench's output {path} is missing")
        for line in figures(path.read_text(errors="replace"), capacitors(kit, "caparray_m")):
            print(line)
    except DesignError as error:
        print(f"caparray groups: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

# Kit parameter tables

import json
from pathlib import Path

from giaprimlib import DesignError

KITS = ("sky130", "sg13g2")
SECTIONS = ("command", "ngspice", "vdd_v", "corners", "passives", "resistor", "capacitor", "mos", "noise")


def refuse_constant(word):
    raise ValueError(f"{word} is not a number that a kit table may hold")


def load(kit, path=None):
    """The measured table of a kit, from the JSON file beside this module unless a path is given."""
    if kit not in KITS:
        raise DesignError(f"there is no kit table for {kit!r}, only for {' and '.join(KITS)}")
    path = Path(path) if path is not None else Path(__file__).with_name(f"{kit}.json")
    try:
        table = json.loads(path.read_text(), parse_constant=refuse_constant)
    except FileNotFoundError:
        raise DesignError(f"the {kit} kit table {path} is missing, "
                          f"run python -m giaprimlib.sizing.kitdata {kit} to write it") from None
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise DesignError(f"the {kit} kit table {path} cannot be read: {error}") from None

    # Check the sections before anyone indexes them
    if not isinstance(table, dict):
        raise DesignError(f"the {kit} kit table {path} does not hold a JSON object")
    missing = [section for section in SECTIONS if section not in table]
    if missing:
        raise DesignError(f"the {kit} kit table {path} has no {', '.join(missing)} section")
    if table.get("kit") != kit:
        raise DesignError(f"the table {path} belongs to kit {table.get('kit')!r}, not {kit!r}")
    return table

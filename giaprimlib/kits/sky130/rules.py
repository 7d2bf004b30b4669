# SKY130 layout rules

import os
import re
from functools import lru_cache
from pathlib import Path

from giaprimlib import DesignError

# Rules that the kit states only in derived form, in nm
STATED = {
    "nsd.5a": 125,   # implant enclosure of diffusion
    "li.5": 80,      # li1 enclosure of licon, one direction
    "ct.4": 0,       # li1 enclosure of mcon
    "m1.4": 30,      # met1 enclosure of mcon
    "m1.5": 60,      # met1 enclosure of mcon, one direction
    "via.4a": 55,
    "via.5a": 85,
    "m2.4": 55,
    "m2.5": 85,
    "licon.15": 100,  # npc enclosure of poly licon
    "mcon.size": 170,
    "via.size": 150,
    "licon.size": 170,
    "rpm.3": 200,     # urpm, psdm and npc enclosure of the xhigh_po strip
}


def _pdk_root():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(root) / "sky130A"
    if not path.is_dir():
        raise DesignError(f"sky130A is not installed under PDK_ROOT ({root})")
    return path


@lru_cache(maxsize=None)
def _magic_rules():
    # Join continued statements, then keep the first value stated for each rule name
    text = (_pdk_root() / "libs.tech/magic/sky130A.tech").read_text()
    text = text.split("\ndrc\n", 1)[1].split("\nend\n", 1)[0]
    text = re.sub(r"\\\s*\n", " ", text)
    rules = {}
    for line in text.splitlines():
        found = re.match(r'\s*(width|spacing|surround|overhang|extend|area)\s+(.*?)"(.*)\(([^()]+)\)"', line)
        if not found:
            continue
        numbers = [int(token) for token in found.group(2).split() if token.isdigit()]
        if numbers:
            rules.setdefault(found.group(4).replace(" ", ""), numbers[0])
    return rules


@lru_cache(maxsize=None)
def _deck_rules():
    text = (_pdk_root() / "libs.tech/klayout/drc/sky130A_mr.drc").read_text()
    rules = {}
    for name, value in re.findall(r'output\("([\w.]+)",\s*"[^"]*:\s*([0-9.]+)um"\)', text):
        rules.setdefault(name, round(float(value) * 1000))
    return rules


def rule(name):
    """A rule value in nm, read from the kit's KLayout deck or Magic technology file."""
    deck = _deck_rules()
    if name in deck:
        return deck[name]
    magic = _magic_rules()
    if name in magic:
        return magic[name]
    if name in STATED:
        return STATED[name]
    raise DesignError(f"no SKY130 rule named '{name}'")

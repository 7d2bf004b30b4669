# SG13G2 layout rules

import json
import os
from functools import lru_cache
from pathlib import Path

from giaprimlib import DesignError

TECH = "ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"


@lru_cache(maxsize=None)
def _rules():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(root) / TECH
    if not path.is_file():
        raise DesignError(f"ihp-sg13g2 is not installed under PDK_ROOT ({root})")
    params = json.loads(path.read_text())["techParams"]
    return {name: value for name, value in params.items() if isinstance(value, (int, float))}


def rule(name):
    """A rule value in nm, read by its rule name (Cnt.a or Cnt_a) from the kit's technology file."""
    key = name.replace(".", "_")
    rules = _rules()
    if key not in rules:
        raise DesignError(f"no SG13G2 rule named '{name}'")
    return round(rules[key] * 1000)

# Kit loader

import importlib

from giaprimlib import DesignError

KITS = ("sky130", "sg13g2")


def load_kit(name):
    if name not in KITS:
        raise DesignError(f"unknown kit '{name}': giaprimlib knows {', '.join(KITS)}")
    return importlib.import_module(f"giaprimlib.kits.{name}").KIT

# Square-law drain current from the kit tables

import math

from giaprimlib import DesignError

# Gate voltages either side of the bias that fix the fitted line, in V
SPAN = 0.06


def sweep(table, device, corner, l_um):
    for entry in table["mos"]["sweeps"]:
        if entry["device"] == device and entry["corner"] == corner and entry["l_um"] == l_um:
            return entry
    raise DesignError(f"the {table['kit']} table has no {device} sweep at {corner} with L = {l_um:g} um")


def parameters(table, device, corner, l_um, vgs):
    """Threshold (V) and K' = mu Cox (A/V2) from the sqrt(Id) line through two table points."""
    entry = sweep(table, device, corner, l_um)
    volts, currents = entry["vgs_v"], entry["id_a"]
    if not volts[0] + SPAN <= vgs <= volts[-1] - SPAN:
        raise DesignError(f"gate voltage {vgs:g} V lies outside the table's sweep")

    # Take the table points nearest to vgs - SPAN and vgs + SPAN
    low = min(range(len(volts)), key=lambda index: abs(volts[index] - (vgs - SPAN)))
    high = min(range(len(volts)), key=lambda index: abs(volts[index] - (vgs + SPAN)))
    root_low, root_high = math.sqrt(currents[low]), math.sqrt(currents[high])
    slope = (root_high - root_low) / (volts[high] - volts[low])
    if slope <= 0:
        raise DesignError(f"the {device} sweep at {corner} does not rise around {vgs:g} V")
    threshold = volts[low] - root_low / slope
    width = table["mos"]["w_um"]
    return threshold, 2 * slope ** 2 * l_um / width


def drain_current(table, device, corner, w_um, l_um, vgs):
    """Saturation current (A) of a W/L device at vgs, from the square law at the table's drain voltage."""
    threshold, kprime = parameters(table, device, corner, l_um, vgs)
    if vgs <= threshold:
        raise DesignError(f"gate voltage {vgs:g} V is under the fitted threshold {threshold:.3f} V")
    return kprime / 2 * w_um / l_um * (vgs - threshold) ** 2


def current_range(table, device, biases, w_um, l_um, tolerance):
    """Row bounds (uA) around the square-law currents of every corner, biases being {corner: vgs}."""
    if not biases:
        raise DesignError("no corner to estimate the current at")
    currents = [drain_current(table, device, corner, w_um, l_um, vgs) * 1e6 for corner, vgs in biases.items()]
    return math.floor(min(currents) * (1 - tolerance)), math.ceil(max(currents) * (1 + tolerance))

# Two-stage OTA sizing from the kit tables

import math

import numpy as np

from giaprimlib import DesignError

# Phase margin of 60 degrees puts the second pole at this multiple of the unity-gain frequency
SECOND_POLE = 1.73

ROLES = ("input", "load", "bias", "cmfb", "output")
KINDS = {"input": "nmos", "load": "pmos", "bias": "nmos", "cmfb": "nmos", "output": "pmos"}
ENTRIES = ("unity_hz", "miller_hz", "gain_db", "phase_deg", "cm_phase_deg", "swing_gain_db", "ibias_a", "cc_units",
           "zero_over_gm2", "sense_units", "summing_f", *ROLES)


def density(table, device, l_um, gm_over_id, corner="tt"):
    """Drain current per um of width (A/um) at a gm/Id on the strong-inversion side of the kit sweep."""
    for entry in table["mos"]["sweeps"]:
        if entry["device"] == device and entry["corner"] == corner and entry["l_um"] == l_um:
            break
    else:
        lengths = sorted({entry["l_um"] for entry in table["mos"]["sweeps"] if entry["device"] == device})
        raise DesignError(f"the {table['kit']} table has no {device} sweep at L = {l_um:g} um (it has {lengths})")
    ratio = np.array(entry["gm_over_id"])
    current = np.array(entry["id_a"]) / table["mos"]["w_um"]

    # Walk down from the peak of gm/Id, where it falls with the gate voltage
    peak = int(np.argmax(ratio))
    falling = ratio[peak:]
    if not falling[-1] <= gm_over_id <= falling[0]:
        raise DesignError(f"gm/Id of {gm_over_id:g} lies outside the {device} sweep at L = {l_um:g} um "
                          f"({falling[-1]:.1f} to {falling[0]:.1f})")
    return float(np.interp(-gm_over_id, -falling, current[peak:]))


def output_current(unity_hz, load_f, gm_over_id):
    """Current (A) of each output device for gm2 = 2 pi 1.73 f_u C_L at its gm/Id."""
    if min(unity_hz, load_f, gm_over_id) <= 0:
        raise DesignError("unity-gain frequency, load and gm/Id must all be positive")
    return 2 * math.pi * SECOND_POLE * unity_hz * load_f / gm_over_id


def check_output(unity_hz, load_f, gm_over_id, current):
    """Refuse an output stage whose current is under what its bandwidth and load need."""
    needed = output_current(unity_hz, load_f, gm_over_id)
    if current < needed:
        raise DesignError(f"output current {current * 1e6:.2f} uA is under the {needed * 1e6:.2f} uA that "
                          f"{unity_hz / 1e6:g} MHz into {load_f * 1e12:.2f} pF needs at gm/Id {gm_over_id:g}")
    return needed


def finger_width(kit_name, width_um, fingers, step_um, limit_um, least_um=0.0):
    """Width (um) of each finger of a device split into fingers, on the kit's width step, at least least_um."""
    each = math.ceil(max(width_um / fingers, least_um) / step_um - 1e-9) * step_um
    if each > limit_um:
        raise DesignError(f"a finger of {each:g} um is wider than the {limit_um:g} um allowed on {kit_name}")
    return round(each, 3)


def fingers_for(width_um, limit_um):
    """The fewest fingers of a pair row (1, 2 or a multiple of 4) that keep each finger under the limit."""
    fingers = 1
    while width_um / fingers > limit_um:
        fingers = 2 if fingers == 1 else (4 if fingers == 2 else fingers + 4)
    return fingers


def size(kit_name, table, entries, load, step_um=0.01, limit_um=20.0, least_um=0.42):
    """Device sizes, currents and capacitors of one OTA from its sizing entries and its load.

    The reference current (ibias_a) flows in two fingers of the bias row, so the tail and the CMFB
    tail, two fingers each, carry it too and each input device half of it. Each PMOS load carries
    half the CMFB tail, as the CMFB diode does at balance. The output devices carry what the second
    pole needs at the design unity-gain frequency.
    """
    missing = [name for name in ENTRIES if name not in entries]
    if missing:
        raise DesignError(f"OTA sizing entry {', '.join(missing)} is missing")
    reference = entries["ibias_a"]
    branch = reference / 2
    load_f = load["c_load_f"]
    output = entries["output"]
    out_current = output_current(entries["unity_hz"], load_f, output["gm_over_id"])
    devices = {}

    def device(name, role, current, fingers):
        spec = entries[role]
        width = current / density(table, KINDS[role], spec["l_um"], spec["gm_over_id"])
        least = max(least_um, spec.get("w_min_um", 0.0))
        devices[name] = {"kind": KINDS[role][0], "l_um": spec["l_um"], "fingers": fingers,
                         "w_um": finger_width(kit_name, width, fingers, step_um, limit_um, least)}

    # Input pair of ABBA two-finger units, four fingers a device
    device("M1A", "input", branch, 4)
    devices["M1B"] = dict(devices["M1A"])

    # Bias row: reference, tail and CMFB tail of two fingers each, on one finger width
    device("MR", "bias", reference, 2)
    devices["MT"] = dict(devices["MR"])
    devices["MTC"] = dict(devices["MR"])

    # Output sinks at the reference's finger width times the current ratio
    ratio = out_current / (reference / 2)
    fingers = fingers_for(devices["MR"]["w_um"] * ratio, limit_um)
    sink = dict(devices["MR"], fingers=fingers)
    sink["w_um"] = finger_width(kit_name, devices["MR"]["w_um"] * ratio, fingers, step_um, limit_um)
    devices["MSA"], devices["MSB"] = sink, dict(sink)

    # Loads and the CMFB diode, two fingers each
    device("MLA", "load", branch, 2)
    devices["MLB"] = dict(devices["MLA"])
    devices["MD"] = dict(devices["MLA"])

    # CMFB pair, and the output pair in the fewest fingers that keep each under the width limit
    device("MQA", "cmfb", reference / 2, 1)
    devices["MQB"] = dict(devices["MQA"])
    spec = entries["output"]
    width = out_current / density(table, "pmos", spec["l_um"], spec["gm_over_id"])
    device("MPA", "output", out_current, fingers_for(width, limit_um))
    devices["MPB"] = dict(devices["MPA"])

    # Actual output current from the drawn sink width, and the Miller capacitor for the unity-gain frequency
    drawn = reference / 2 * sink["w_um"] * sink["fingers"] / devices["MR"]["w_um"]
    gm1 = entries["input"]["gm_over_id"] * branch
    miller = gm1 / (2 * math.pi * entries["miller_hz"])
    return {"ibias_a": reference, "output_a": drawn, "supply_a": 2 * reference + 2 * drawn,
            "gm1_s": gm1, "gm2_s": output["gm_over_id"] * drawn, "miller_f": miller, "devices": devices}


# Finger width limits (um): the SG13G2 models scale wrongly past 10 um a finger; on SKY130 a PMOS row's
# n-tap lies 1.72 um past its diffusion, and LU.3 holds every P-diff within 15 um of an n-tap
FINGER_LIMIT = {"sky130": 13.0, "sg13g2": 10.0}
FINGER_LEAST = {"sky130": 0.42, "sg13g2": 0.3}


def design(kit_name, table, passives, kit_entries, parts, trim_result, grid_um=0.05):
    """Both OTAs of a kit with their loads in the integrators, for sizing.json."""
    result = {}
    for name, capacitor, next_units, next_c in (("ota1", parts["c1_f"], parts["r2_units"], 0.0),
                                                ("ota2", parts["c2_f"], parts["t_series_units"], 50e-15)):
        if name not in kit_entries:
            raise DesignError(f"sizing entry kits.{kit_name}.{name} is missing")
        entries = kit_entries[name]
        unit = trim_result["unit"] * capacitor
        feedback = trim_result["fixed_units"] * unit
        summing = entries.get("summing_f", 0.0)
        series = feedback * summing / (feedback + summing) if summing else 0.0
        # Every trim unit is parked on the output at code 0
        parked = 2 ** trim_result["bits"] - 1
        load = {"c_load_f": parked * unit + series + next_c}
        sized = size(kit_name, table, entries, load, limit_um=FINGER_LIMIT[kit_name], least_um=FINGER_LEAST[kit_name])
        check_output(entries["unity_hz"], load["c_load_f"], entries["output"]["gm_over_id"], sized["output_a"])

        # Miller capacitor in equal units of a square MIM on the grid
        per_unit = sized["miller_f"] / entries["cc_units"]
        sized["miller_units"] = entries["cc_units"]
        sized["miller_side_um"] = round(math.ceil(passives.mim_side(per_unit) / grid_um) * grid_um, 3)
        # Nulling resistor at zero_over_gm2 / gm2, in a strip of its own length: one unit of the
        # modulator's resistor would put gm1 times RZ near one, where the crossing runs out past p2
        sized["zero_ohm"] = entries["zero_over_gm2"] / sized["gm2_s"]
        sized["zero_length_um"] = round(math.ceil(passives.unit_length(sized["zero_ohm"]) / grid_um) * grid_um, 3)
        sized["sense_units"] = entries["sense_units"]
        sized["load"] = {"mim_model": table["capacitor"]["cell"],
                         "unit_side_um": round(passives.mim_side(unit), 3), "unit_f": unit,
                         "parked_units": parked, "feedback_units": trim_result["fixed_units"], "summing_f": summing,
                         "next_r_units": next_units, "r_unit_ohm": parts["r_unit_ohm"],
                         "r_unit_w_um": passives.resistor_width, "r_unit_l_um": parts["r_unit_length_um"],
                         "res_model": table["resistor"]["cell"], "next_c_f": next_c, "c_load_f": load["c_load_f"]}
        sized["targets"] = {"gain_db": entries["gain_db"], "design_unity_hz": entries["unity_hz"],
                            "phase_deg": entries["phase_deg"], "cm_phase_deg": entries["cm_phase_deg"],
                            "noise_v": kit_entries[f"{name}_density_v"], "swing_gain_db": entries["swing_gain_db"],
                            "margin_v": 0.05}
        result[name] = sized
    return result

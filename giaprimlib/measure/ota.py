# OTA benches and their figures

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np
from jinja2 import Environment, FileSystemLoader, StrictUndefined, TemplateError

from giaprimlib import DesignError
from giaprimlib.cells import BLOCKS
from giaprimlib.kits import load_kit
from giaprimlib.measure import read_table
from giaprimlib.measure.caparray import read

BENCHES = Path(__file__).resolve().parents[2] / "benches"
LOAD_KEYS = ("unit_side_um", "mim_model", "parked_units", "feedback_units", "summing_f", "next_r_units",
             "r_unit_w_um", "r_unit_l_um", "res_model", "next_c_f")

# Saturation voltage of a replica, by kit: the BSIM4 or PSP instance inside the kit's device subcircuit
SATURATION = {"sky130": "@m.{instance}.m{model}[vdsat]", "sg13g2": "@n.{instance}.n{model}[vdss]"}

# Differential output targets of the servo, from the deck's own supply parameter
TARGETS = {"ac": "0", "swing": "{vdd - 0.3}"}

NOISE_BAND = (1250.0, 20000.0)
LOW_PHASE_DEG = 10.0
PHASE_STEP_DEG = 90.0
HOLD_LIMIT_MV = 1.0
LOG_FIGURES = ("supply_ua", "margin_pair_a_mv", "margin_pair_b_mv", "margin_tail_mv", "output_offset_mv",
               "output_cm_mv")
SWING_FIGURES = ("swing_outp_v", "swing_outn_v", "swing_hold_mv", "swing_vcm_shift_mv")
ERROR_LINE = re.compile(r"^\s*(Error|ERROR|Fatal)\b")


# Deck rendering

def number(entry, key, where, least=0.0):
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < least:
        raise DesignError(f"{where} {key} is {value!r}, expected a number of at least {least:g}")
    return float(value)


def count(entry, key, where):
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise DesignError(f"{where} {key} is {value!r}, expected a whole count of at least 1")
    return value


def resistor_size(kit, model, width, length):
    """Instance size of one unit resistor; the narrow SKY130 xhigh_po cell takes its width from its name."""
    if kit.name == "sky130" and model == kit.res_model:
        if abs(width * 1000 - kit.res_width) > 1e-6:
            raise DesignError(f"{model} is {kit.res_width / 1000:g} um wide, the sizing asks for {width:g} um")
        return f"L={length:.6g}"
    return f"W={width:.6g}{kit.size_unit} L={length:.6g}{kit.size_unit}"


def load_values(kit, load, where):
    missing = [key for key in LOAD_KEYS if key not in load]
    if missing:
        raise DesignError(f"{where} has no {', '.join(missing)}")
    for key in ("mim_model", "res_model"):
        if not isinstance(load[key], str) or not load[key]:
            raise DesignError(f"{where} {key} is {load[key]!r}, expected a model name")
    side = number(load, "unit_side_um", where, least=1e-3)
    width = number(load, "r_unit_w_um", where, least=1e-3)
    length = number(load, "r_unit_l_um", where, least=1e-3)
    return {"mim": load["mim_model"], "mim_size": f"W={side:.6g}{kit.size_unit} L={side:.6g}{kit.size_unit}",
            "parked": count(load, "parked_units", where), "feedback": count(load, "feedback_units", where),
            "summing": f"{number(load, 'summing_f', where):.6g}", "resistors": count(load, "next_r_units", where),
            "res": load["res_model"], "res_size": resistor_size(kit, load["res_model"], width, length),
            "next_c": f"{number(load, 'next_c_f', where):.6g}" if load["next_c_f"] else ""}


def replica(kit, devices, name, instance, where):
    device = devices.get(name)
    if not isinstance(device, dict):
        raise DesignError(f"{where} devices has no {name}")
    if device.get("kind") != "n":
        raise DesignError(f"{where} {name} is of kind {device.get('kind')!r}, the benches expect an NMOS (n)")
    width = number(device, "w_um", f"{where} {name}", least=1e-3)
    length = number(device, "l_um", f"{where} {name}", least=1e-3)
    count(device, "fingers", f"{where} {name}")
    model = kit.devices["n"]

    # Copy one finger, because every finger sits at the same terminal voltages
    size = f"{model} W={width:.6g}{kit.size_unit} L={length:.6g}{kit.size_unit}"
    return size, SATURATION[kit.name].format(instance=instance, model=model)


def deck_values(kit, sizing, cell):
    ota = sizing.get("ota") if isinstance(sizing, dict) else None
    if not isinstance(ota, dict):
        raise DesignError("the sizing holds no ota entry, so the OTA benches cannot be rendered")
    entry = ota.get(cell)
    where = f"the sizing's ota {cell}"
    if not isinstance(entry, dict):
        raise DesignError(f"the sizing's ota entry has no {cell}")
    devices = entry.get("devices")
    if not isinstance(devices, dict):
        raise DesignError(f"{where} has no devices")
    load = entry.get("load")
    if not isinstance(load, dict):
        raise DesignError(f"{where} has no load")
    pair_a, saturation_a = replica(kit, devices, "M1A", "xrpa", where)
    pair_b, saturation_b = replica(kit, devices, "M1B", "xrpb", where)
    tail, saturation_tail = replica(kit, devices, "MT", "xrt", where)
    return {"cell": cell, "ibias": f"{number(entry, 'ibias_a', where, least=1e-12):.6g}",
            "load": load_values(kit, load, f"{where} load"),
            "replica": {"pair_a": pair_a, "pair_b": pair_b, "tail": tail, "saturation_a": saturation_a,
                        "saturation_b": saturation_b, "saturation_tail": saturation_tail}}


def render(kit_name, sizing, folder):
    """Write the ac and swing decks of both OTAs into folder, and return their paths."""
    kit = load_kit(kit_name)
    environment = Environment(loader=FileSystemLoader(BENCHES), undefined=StrictUndefined, trim_blocks=True,
                              lstrip_blocks=True, keep_trailing_newline=True)
    texts = {}
    for cell in BLOCKS:
        values = deck_values(kit, sizing, cell)
        for bench, target in TARGETS.items():
            try:
                texts[f"{cell}_{bench}.sp"] = environment.get_template(f"ota_{bench}.sp.j2").render(
                    target=target, **values)
            except TemplateError as error:
                raise DesignError(f"the ota_{bench} template in {BENCHES} cannot be rendered: {error}") from None
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for name, text in texts.items():
        (folder / name).write_text(text)
        paths.append(folder / name)
    return paths


# Reading the runs

def read_data(path, names, complex_values=True):
    """Frequencies and the named columns of a wrdata file written with one scale and vector names."""
    expected = ["frequency"] + [name for name in names for _ in range(2 if complex_values else 1)]
    table = read_table(path, expected, "response", "frequencies, expected a sweep")
    frequency = table[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise DesignError(f"{path} does not sweep upward from a positive frequency")
    columns = {}
    for position, name in enumerate(names):
        if complex_values:
            columns[name] = table[:, 1 + 2 * position] + 1j * table[:, 2 + 2 * position]
        else:
            columns[name] = table[:, 1 + position]
    return frequency, columns


def low_end(frequency, response, what):
    """Gain in dB at the lowest frequency, which must lie well under the first pole."""
    magnitude = abs(response[0])
    if magnitude == 0:
        raise DesignError(f"{what} is zero at {frequency[0]:g} Hz")
    phase = math.degrees(np.angle(response[0]))
    if abs(phase) > LOW_PHASE_DEG:
        raise DesignError(f"the phase of {what} at {frequency[0]:g} Hz is {phase:.1f} degrees, so neither its sense "
                          f"nor its gain at DC can be read")
    return 20 * math.log10(magnitude)


def unity(frequency, response, what):
    """The last frequency where the response falls through unity, and the least phase margin of every crossing."""
    magnitude = np.abs(response)
    if np.any(magnitude == 0):
        raise DesignError(f"{what} is zero at {frequency[np.argmax(magnitude == 0)]:g} Hz")
    level = 20 * np.log10(magnitude)
    falls = [index for index in range(len(level) - 1) if level[index] >= 0 > level[index + 1]]
    if not falls:
        raise DesignError(f"{what} never falls through unity between {frequency[0]:g} and {frequency[-1]:g} Hz")
    last = falls[-1]
    if np.any(level[last + 1:] >= 0):
        raise DesignError(f"{what} rises above unity again after {frequency[last + 1]:g} Hz")
    rises = [index for index in range(last) if level[index] < 0 <= level[index + 1]]

    # Unwrap the phase up to the last crossing only, because beyond it a notch can turn it half a cycle at once
    phase = np.degrees(np.angle(response[:last + 2]))
    steps = (np.diff(phase) + 180) % 360 - 180
    if np.any(np.abs(steps) > PHASE_STEP_DEG):
        index = int(np.argmax(np.abs(steps) > PHASE_STEP_DEG))
        raise DesignError(f"the phase of {what} cannot be read: it moves {steps[index]:.1f} degrees between "
                          f"{frequency[index]:g} and {frequency[index + 1]:g} Hz")
    if abs(phase[0]) > LOW_PHASE_DEG:
        raise DesignError(f"the phase of {what} at {frequency[0]:g} Hz is {phase[0]:.1f} degrees, so its phase "
                          f"margin cannot be read")
    unwrapped = phase[0] + np.concatenate([[0.0], np.cumsum(steps)])

    crossings = {}
    for index in falls + rises:
        share = level[index] / (level[index] - level[index + 1])
        crossing = frequency[index] * (frequency[index + 1] / frequency[index]) ** share
        crossings[index] = (crossing, 180 + unwrapped[index] + share * (unwrapped[index + 1] - unwrapped[index]))
    return crossings[last][0], min(margin for _, margin in crossings.values())


def loop_gain(driven, returned):
    """Common-mode loop gain broken at NC, the output of the CMFB pair.

    Each run is given as (output common mode, NC): driven holds the responses to the VCM pin, returned
    those to a common-mode current into both outputs with VCM quiet. VCM reaches the outputs only
    through the CMFB pair, so output / NC of the driven run is the forward gain from NC to the output
    common mode, and NC / output of the returned run the way back through the sense network and the pair.
    Their product with its sign turned is the loop gain, positive at low frequency, and no symmetry of
    the pair is assumed. NC is not quite a one-way node, because the outputs also reach it through the
    loads' Cgd and the bias node NB, so the margin read here can lie a few degrees above that of a loop
    opened at the pair's gate.
    """
    output, control = driven
    back, returned_control = returned
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = -(output / control) * (returned_control / back)
    if not np.all(np.isfinite(gain)):
        raise DesignError("NC or the output common mode does not move in a common-mode run, so the loop gain "
                          "cannot be read")
    return gain


def band_noise(frequency, density):
    """Input-referred density in nV/rtHz, the power averaged over the signal band."""
    low, high = NOISE_BAND
    if abs(frequency[0] / low - 1) > 1e-6 or abs(frequency[-1] / high - 1) > 1e-6:
        raise DesignError(f"the noise sweep runs from {frequency[0]:g} to {frequency[-1]:g} Hz, "
                          f"expected {low:g} to {high:g} Hz")
    if np.any(density < 0):
        raise DesignError("the noise sweep holds a negative density")
    power = np.sum((density[1:] ** 2 + density[:-1] ** 2) / 2 * np.diff(frequency))
    return math.sqrt(power / (frequency[-1] - frequency[0])) * 1e9


def ac_figures(folder, cell, log_text):
    folder = Path(folder)
    printed = read(log_text, LOG_FIGURES)
    if abs(printed["output_offset_mv"]) > HOLD_LIMIT_MV:
        raise DesignError(f"the outputs settled {printed['output_offset_mv']:.4g} mV apart at VCM, so the servo "
                          f"did not hold them and the figures cannot be read")
    frequency, columns = read_data(folder / f"{cell}_dm.data", ["vod"])
    response = columns["vod"]
    gain = low_end(frequency, response, "the differential response")
    crossing, margin = unity(frequency, response, "the differential response")
    frequency_cm, driven = read_data(folder / f"{cell}_cm.data", ["output", "control"])
    frequency_return, returned = read_data(folder / f"{cell}_cm_return.data", ["output", "control"])
    if len(frequency_return) != len(frequency_cm) or np.any(np.abs(frequency_return / frequency_cm - 1) > 1e-6):
        raise DesignError(f"{cell}_cm.data and {cell}_cm_return.data do not sweep the same frequencies")
    loop = loop_gain((driven["output"], driven["control"]), (returned["output"], returned["control"]))
    low_end(frequency_cm, loop, "the common-mode loop gain")
    crossing_cm, margin_cm = unity(frequency_cm, loop, "the common-mode loop gain")
    frequency_noise, columns = read_data(folder / f"{cell}_noise.data", ["inoise_spectrum"], complex_values=False)
    noise = band_noise(frequency_noise, columns["inoise_spectrum"])
    pair = min(printed["margin_pair_a_mv"], printed["margin_pair_b_mv"])
    return [f"gain_db = {gain:.6g}", f"unity_mhz = {crossing / 1e6:.6g}", f"phase_deg = {margin:.6g}",
            f"cm_unity_mhz = {crossing_cm / 1e6:.6g}", f"cm_phase_deg = {margin_cm:.6g}",
            f"noise_nv = {noise:.6g}", f"margin_pair_mv = {pair:.6g}"]


def swing_figures(folder, cell, log_text):
    printed = read(log_text, SWING_FIGURES)
    if printed["swing_hold_mv"] > HOLD_LIMIT_MV:
        raise DesignError(f"the outputs settled {printed['swing_hold_mv']:.4g} mV from their targets "
                          f"(OUTP {printed['swing_outp_v']:.4g} V, OUTN {printed['swing_outn_v']:.4g} V), "
                          f"so the gain at the swing cannot be read")
    frequency, columns = read_data(Path(folder) / f"{cell}_swing.data", ["vod"])
    gain = low_end(frequency, columns["vod"], "the differential response at the swing")
    return [f"swing_gain_db = {gain:.6g}"]


def measured_supply(run, cell):
    """Supply current (A) of an OTA at each corner of a signoff run, from its ac bench's own output."""
    benches = Path(run) / "spec" / f"{cell}_ac"
    corners = sorted(path for path in benches.glob("*") if path.is_dir()) if benches.is_dir() else []
    if not corners:
        raise DesignError(f"{benches} holds no corner: run signoff on the configuration first")
    found = {}
    for corner in corners:
        log = corner / "run.log"
        if not log.is_file():
            raise DesignError(f"the bench's output {log} is missing")
        printed = read(log.read_text(errors="replace"), ("supply_ua",))
        found[corner.name] = printed["supply_ua"] * 1e-6
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="giaprimlib.measure.ota")
    parser.add_argument("kit")
    parser.add_argument("cell")
    parser.add_argument("--bench", choices=sorted(TARGETS), default="ac")
    parser.add_argument("--folder", help="the run folder (default: SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        load_kit(args.kit)
        if args.cell not in BLOCKS:
            raise DesignError(f"unknown cell {args.cell!r}, expected one of {', '.join(BLOCKS)}")
        folder = Path(args.folder or os.environ.get("SIGNOFF_DIR", "."))
        log = folder / "run.log"
        if not log.is_file():
            raise DesignError(f"the bench's output {log} is missing")
        text = log.read_text(errors="replace")
        errors = [line.strip() for line in text.splitlines() if ERROR_LINE.match(line)]
        if errors:
            raise DesignError(f"the bench's output holds an ngspice error: {errors[0]}")
        lines = (ac_figures if args.bench == "ac" else swing_figures)(folder, args.cell, text)
        for line in lines:
            print(line)
    except DesignError as error:
        print(f"ota {args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

# Sizing report

import argparse
import dataclasses
import json
import sys
import time
from pathlib import Path

import numpy as np

from giaprimlib import DesignError
from giaprimlib.behavioural.loop import simulate
from giaprimlib.behavioural.study import SETTLE, RECORD, peaks, sqnr, sqnr_over_starts, starting_states
from giaprimlib.behavioural.trim import code_steps
from giaprimlib.cells import BLOCKS, drawn_density
from giaprimlib.kits import load_kit
from giaprimlib.measure.ota import measured_supply
from giaprimlib.sizing import description as blocks
from giaprimlib.behavioural.loop import CLOCK_HZ
from giaprimlib.behavioural.ota import TwoPole
from giaprimlib.sizing import fitted, loopgain, noise, trim
from giaprimlib.sizing.__main__ import commit
from giaprimlib.sizing.design import real_loop, size
from giaprimlib.sizing.passives import Passives

KITS = ("sky130", "sg13g2")
COMMAND = "python -m giaprimlib.sizing.report"
LIMITS = {"sndr": 68.0, "sndr_jitter": 66.0}


def table(headers, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [headers, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def figure(value, digits=1):
    return f"{value:.{digits}f}"


def sized_loop(result, description, corner="tt", **changes):
    parts = {**result["loop"], **result["components"]}
    models, _ = fitted.load(result["kit"])
    loop = real_loop(parts, description["loop"], models[corner])
    return dataclasses.replace(loop, **changes) if changes else loop


def sqnr_rows(loop, starts, factors, record):
    values = sqnr_over_starts(loop, factors, starts, record=record)
    return [(factor, float(np.median(row)), float(row.min())) for factor, row in zip(factors, values)]


def study(kit, description, result):
    """Every table of one kit that the sizing itself does not hold."""
    print(f"report: {kit} tables")
    passives = Passives.load(kit)
    loop = sized_loop(result, description)
    starts = starting_states(loop, count=10, seed=description["loop"]["start_seed"])
    trim_result = result["trim"]
    low, high = trim_result["gain_low"], trim_result["gain_high"]
    factors = [float(value) for value in np.round(np.linspace(low, high, 5), 3)]
    tables = {}

    # SQNR at the bench's record and longer ones
    print(f"report: {kit} SQNR over ten starts")
    tables["sqnr"] = {record: sqnr_rows(loop, starts, [1.0] + factors, record) for record in (4096, 16384)}
    tables["sqnr_long"] = sqnr_rows(loop, starts[:3], [low, 1.0, high], 65536)

    # Static code over the whole temperature range
    array = trim.Array(trim_result["bits"], trim_result["fixed_units"], trim_result["unit"])
    static = []
    for start_temp, end_temp in ((-40, 85), (85, -40)):
        for corner in ("typ", "rcmin", "rcmax"):
            target = array.target(passives.rc(corner, start_temp))
            code = int(np.clip(round(target), 0, array.codes - 1))
            gain = 1 / (passives.rc(corner, end_temp) * array.capacitance(code))
            static.append((start_temp, end_temp, corner, code, gain))
    static_gains = sorted({round(row[4], 3) for row in static})
    extremes = [static_gains[0], static_gains[-1]]
    static_sqnr = sqnr_rows(loop, starts, extremes, 4096)
    static_peaks = peaks(loop, extremes, starts[:3], cycles=16384)
    tables["static"] = (static, static_sqnr, static_peaks)

    # Zero placement against the window
    print(f"report: {kit} zero placement")
    zeros = []
    for zero in (10e3, 12e3, 15e3):
        shape = loopgain.unit_loop(zero, description["loop"]["dac2_over_c"], delay=description["loop"]["delay_fraction"])
        window = loopgain.window(shape, starts_per_set=10, seed=description["loop"]["start_seed"])
        at = {float(factor): value for factor, value in zip(window.grid, window.smoothed)}
        zeros.append((zero, window.low, window.high, at[0.85], at[1.0], at[1.15]))
    tables["zeros"] = zeros

    # Faults that the fault issues rely on
    print(f"report: {kit} fault growth and code steps")
    base1, base2 = peaks(loop, [1.0], starts[:3], cycles=16384)
    halved = dataclasses.replace(loop, k2=2 * loop.k2, load2=2 * loop.weight_load2)
    doubled = dataclasses.replace(loop, dac1=2 * loop.weight_dac1)
    both = dataclasses.replace(loop, dac1=2 * loop.weight_dac1, dac2=2 * loop.dac2)
    growth = []
    for label, changed in (("R2 halved", halved), ("DAC1 unit doubled", doubled), ("both DAC units doubled", both)):
        peak1, peak2 = peaks(changed, [1.0], starts[:3], cycles=16384)
        growth.append((label, float(peak1[0] / base1[0]), float(peak2[0] / base2[0]),
                       float(max(peak1[0], peak2[0]))))
    tables["growth"] = (float(base1[0]), float(base2[0]), growth)

    # Code steps while running at -3 dBFS
    code = int(trim_result["bench"]["ss_hot_rcmin"]["run_code"])
    steps = [(label, *code_step(loop, starts, array, high, code, size, every))
             for label, size, every in (("held", 0, 64), ("one step", 1, 64), ("five steps at once", 5, 1))]
    tables["steps"] = (code, steps)

    # OTA and delay costs at nominal loop gain
    print(f"report: {kit} OTA and delay costs")
    many = starting_states(loop, count=40, seed=description["loop"]["start_seed"])
    ideal = dataclasses.replace(loop, ota1=None, ota2=None, delay=0.0)
    costs = []
    for label, changed in (("ideal OTAs, no delay", ideal), ("as sized, OTAs fitted at tt", loop),
                           ("OTA1 ideal", dataclasses.replace(loop, ota1=None)),
                           ("OTA1 at half speed", dataclasses.replace(loop, ota1=faster(loop.ota1, 0.5))),
                           ("OTA2 at half speed", dataclasses.replace(loop, ota2=faster(loop.ota2, 0.5))),
                           ("delay of 4% of T", dataclasses.replace(loop, delay=0.04))):
        values = sqnr_over_starts(changed, [1.0], many)[0]
        costs.append((label, float(np.median(values)), float(values.reshape(4, 10).min(axis=1).mean())))
    tables["costs"] = costs

    # Loop shape and OTA2 against the worst of fifty
    tables["changes"] = changes(kit, description, result)
    return tables


def faster(model, factor):
    """The same OTA with every pole and zero moved by a factor, its DC gain kept."""
    return TwoPole(gain=model.gain, pole1_hz=model.pole1_hz * factor, pole2_hz=model.pole2_hz * factor,
                   zero_hz=None if model.zero_hz is None else model.zero_hz * factor)


TUNING_SETS = 12
DAC2_WEIGHTS = (1.5, 12 / 7, 2.0, 2.4)
ZEROS_HZ = (12e3, 14e3)


def changes(kit, description, result):
    """Each change of the loop shape or of OTA2, on the judged fifty and on the tuning sets."""
    entries = description["loop"]
    loops = {corner: sized_loop(result, description, corner) for corner in fitted.CORNERS}
    judged = fitted.fifty(loops["tt"], entries)
    count = entries["starts"] + entries["more_starts"]
    tuning = starting_states(loops["tt"], count=TUNING_SETS * count, seed=entries["tuning_seed"])
    c = loops["tt"].c

    def zero(loop, hertz):
        return dataclasses.replace(loop, g=(2 * np.pi * hertz / CLOCK_HZ) ** 2 / loop.k2)

    variants = [("as sized", lambda loop: loop)]
    variants += [(f"DAC2 at {weight:.2f} c", lambda loop, weight=weight: dataclasses.replace(loop, dac2=weight * c))
                 for weight in DAC2_WEIGHTS]
    variants += [(f"zero at {hertz / 1e3:.0f} kHz", lambda loop, hertz=hertz: zero(loop, hertz)) for hertz in ZEROS_HZ]
    variants += [("zero at 12 kHz, DAC2 at 1.50 c",
                  lambda loop: dataclasses.replace(zero(loop, 12e3), dac2=1.5 * c)),
                 ("k1 at 0.9 times", lambda loop: dataclasses.replace(
                     loop, k1=0.9 * loop.k1, load1=0.9 * loop.weight_load1, g=0.9 * loop.g)),
                 ("c at 0.9 times", lambda loop: dataclasses.replace(
                     loop, k2=0.9 * loop.k2, dac2=0.9 * loop.dac2, load2=0.9 * loop.weight_load2)),
                 ("OTA2 at twice the speed", lambda loop: dataclasses.replace(loop, ota2=faster(loop.ota2, 2.0))),
                 ("OTA2 at 0.75 times the speed", lambda loop: dataclasses.replace(loop, ota2=faster(loop.ota2, 0.75))),
                 ("decision delay of 3.6 % of T", lambda loop: dataclasses.replace(loop, delay=0.036))]
    hot, least = result["judged"]["thermal_db"], result["judged"]["least_db"]
    rows = []
    for label, change in variants:
        print(f"report: {kit} {label}")
        worst, expected, failing = {}, {}, {}
        for corner, loop in loops.items():
            gain = result["trim"]["bench"][corner]["gain"]
            changed = change(loop)
            worst[corner] = fitted.worst(sqnr_over_starts(changed, [gain], judged)[0])
            minima = sqnr_over_starts(changed, [gain], tuning)[0].reshape(TUNING_SETS, count).min(axis=1)
            expected[corner] = float(minima.mean())
            failing[corner] = int(sum(not fitted.meets(noise.sndr_db(value, hot), least) for value in minima))
        rows.append({"label": label, "worst": worst, "expected": expected, "failing": failing})
    for row in rows:
        row["effect"] = fitted.effect(row["worst"], rows[0]["worst"])
    return rows


ARCHITECTURE = {
    "sky130": {"zero_hz": 12e3, "c": "about 0.1", "k1": 0.3, "c1_pf": 2.6, "trim": "0.64 to 1.54", "step": 4.5,
               "residual": 3.9, "interval": 5, "tc": -2500, "thermal": -78.7, "sndr_hot": 68.5,
               "jitter_hot": 68.0},
    "sg13g2": {"zero_hz": 12e3, "c": "about 0.1", "k1": 0.3, "c1_pf": 5.2, "trim": "0.61 to 1.73", "step": 5.9,
               "residual": 4.9, "interval": 5, "tc": -2300, "thermal": -78.1, "sndr_hot": 68.5,
               "jitter_hot": 68.0},
}


def disagreements(kit, result):
    """Figures of the architecture document beside the sized ones."""
    stated = ARCHITECTURE[kit]
    loop, trim_result, parts = result["loop"], result["trim"], result["components"]
    hot = result["expected"]["ss_hot_rcmin"]
    rows = [("noise zero", f"near {stated['zero_hz'] / 1e3:.0f} kHz", f"{loop['zero_hz'] / 1e3:.2f} kHz"),
            ("DAC2 weight", "1.5 c", f"{loop['dac2_over_c']:.3f} c"),
            ("c", stated["c"], f"{loop['c']:.3f}"),
            ("k1", f"about {stated['k1']}", f"{loop['k1']:.3f}"),
            ("C1", f"about {stated['c1_pf']} pF", f"{parts['c1_f'] * 1e12:.2f} pF"),
            ("trim range", stated["trim"], f"{trim_result['low']:.3f} to {trim_result['high']:.3f}"),
            ("largest step", f"{stated['step']} %", f"{100 * trim_result['largest_step']:.1f} %"),
            ("residual after trim", f"{stated['residual']} %",
             f"{100 * trim_result['residual']['total']:.1f} %"),
            ("re-trim interval", f"{stated['interval']} K", f"{trim_result['retrim_interval_k']} K"),
            ("resistor temperature coefficient", f"about {stated['tc']} ppm/K",
             f"{trim_result['tc_ppm_per_k']:.0f} ppm/K ({trim_result['drift_source']})"),
            ("thermal and distortion at 27 C", f"about {stated['thermal']} dB", f"{result['noise']['27']['sum']:.1f} dB"),
            ("SNDR at 85 C, worst of fifty starts", f"at least {stated['sndr_hot']} dB", f"{hot['sndr_worst']:.1f} dB"),
            ("SNDR with jitter at 85 C, worst of fifty starts", f"about {stated['jitter_hot']} dB",
             f"{hot['sndr_jitter_worst']:.1f} dB")]
    return rows


# Allocations of the architecture's current budget, uA, for the blocks not built yet
ALLOCATED = {"sky130": {"comparator, latch, drivers, divide-by-two, trim comparator": 7, "bias": 5},
             "sg13g2": {"comparator, latch, drivers, divide-by-two, trim comparator": 6, "bias": 5}}
V_TO_I_AMPLIFIER = 2e-6
RESISTOR_PITCH_UM = 1.6
RESISTOR_HEADS_UM = 3.0


def budgets(kit, description, result, measured):
    """Block budgets, current and an area estimate from the sized values and the OTAs' measured currents."""
    loop, parts, trim_result = result["loop"], result["components"], result["trim"]
    entries = description["kits"][kit]
    loop_entries = description["loop"]
    period = 1 / description["clock_hz"]
    inputs = result["inputs"]

    # OTA bandwidths as the judged loop relied on them
    needs = result["ota_needs"]
    blocks = [
        ("OTA1", "DC gain", f"over {entries['ota1']['gain_db']} dB"),
        ("OTA1", "unity-gain frequency with its integrator load and 31 parked units",
         f"at least {needs['ota1']['unity_hz'] / 1e6:.2f} MHz, its fit at {needs['ota1']['corner']}"),
        ("OTA1", "input-referred noise, band average", f"under {entries['ota1_density_v'] * 1e9:.0f} nV/rtHz"),
        ("OTA1, OTA2", "linear output range per side", f"{rows_margin(inputs):.2f} V from either rail at {inputs['vdd_low_v']} V"),
        ("OTA2", "DC gain", f"over {entries['ota2']['gain_db']} dB"),
        ("OTA2", "unity-gain frequency with its load and 31 parked units",
         f"at least {needs['ota2']['unity_hz'] / 1e6:.2f} MHz, its fit at {needs['ota2']['corner']}"),
        ("OTA2", "supply current", f"{needs['ota2']['supply_a'] * 1e6:.1f} uA as sized"),
        ("OTA2", "input-referred noise, band average", f"under {entries['ota2_density_v'] * 1e9:.0f} nV/rtHz"),
        ("comparator and latch", "decision to latch output at ss_hot_rcmin", "under 5 ns"),
        ("DAC switch drivers", "delay at ss_hot_rcmin", "under 2 ns"),
        ("whole decision path", "as modelled", f"{loop_entries['delay_fraction'] * period * 1e9:.1f} ns "
                                                 f"({100 * loop_entries['delay_fraction']:.1f} % of T)"),
        ("comparator", "offset, 3 sigma", "under 30 mV"),
        ("trim comparator", "offset, 3 sigma", f"under {entries['trim_comparator_offset_v'] * 1e3:.0f} mV "
                                                 f"({100 * trim_result['residual']['offset']:.2f} % of the threshold)"),
        ("trim comparator", "resolved before the replica reset", f"within {period / 2 * 1e9:.0f} ns"),
        ("DAC1 unit", "current", f"{parts['dac1_current_a'] * 1e6:.3f} uA, within 5 % of VREF / R_REF"),
        ("DAC2 unit", "current", f"{parts['dac2_current_a'] * 1e6:.3f} uA ({parts['dac2_fraction']} of DAC1)"),
        ("DAC sources", "gm/Id", f"{entries['dac_gm_over_id']} or less, gates filtered near 100 Hz"),
        ("replica", "capacitance at the nominal code", f"{parts['replica_f'] * 1e12:.3f} pF, half a step small "
                                                        f"in its fixed part"),
        ("replica", "charging current and threshold", f"{parts['replica_current_a'] * 1e6:.2f} uA for one period, "
                                                       f"{parts['threshold_v']:.2f} V across {parts['string_units']} units")]

    # Supply current
    reference = parts["dac1_current_a"]
    current = {cell.upper(): round(1e6 * max(measured[cell].values()), 2) for cell in BLOCKS}
    current.update(ALLOCATED[kit])
    current["DAC1, DAC2, V/I loop and replica"] = round(1e6 * (parts["dac1_current_a"] + parts["dac2_current_a"]
                                                               + reference + V_TO_I_AMPLIFIER + reference
                                                               + reference / 2), 2)

    # Area from the arrays at their largest code, with a stated overhead
    area, perimeter = Passives.load(kit).mim()
    codes = trim_result["fixed_units"] + 2 ** trim_result["bits"] - 1
    capacitance = 2 * codes * trim_result["unit"] * (parts["c1_f"] + parts["c2_f"]) \
        + codes * trim_result["unit"] * parts["replica_f"]
    cap_area = capacitance * 1e15 / area * drawn_density(load_kit(kit), "caparray_m")
    units = (2 * parts["r1_units"] + parts["r_ref_units"] + 2 * parts["r2_units"]
             + 2 * (parts["t_series_units"] + parts["t_arm_units"] + parts["t_shunt_units"]) + parts["string_units"])
    resistor_area = units * (parts["r_unit_length_um"] + RESISTOR_HEADS_UM) * RESISTOR_PITCH_UM
    return blocks, current, {"capacitors": (capacitance, cap_area), "resistors": (units, resistor_area)}


def rows_margin(inputs):
    return inputs["vdd_low_v"] / 2 - inputs["allowed_side_v"]


def code_step(loop, starts, array, gain, code, steps, every):
    """Peaks and median SQNR at -3 dBFS while the code moves down by steps after 2,112 cycles.

    The loop runs at the given loop gain for the starting code, and the SQNR is that of the last
    4,096 cycles.
    """
    cycles = SETTLE + 2048 + RECORD
    codes = code_steps(code, code - steps, cycles, first=SETTLE + 2048, every=every)
    capacitance = array.capacitance(np.arange(array.codes))
    gains = gain * capacitance[code] / capacitance[codes]
    run = simulate(loop, cycles, amplitude=10 ** (-3 / 20), start=starts, gain=gains[:, None], peaks_from=SETTLE)
    return float(run.peak1.max()), float(run.peak2.max()), float(np.median(sqnr(run, settle=cycles - RECORD)))


def margin(value, limit):
    return f"{value - limit:+.1f}"


def kit_section(kit, description, result, tables, stamp, run, measured):
    loop, parts, trim_result = result["loop"], result["components"], result["trim"]
    lines = [kit.upper(), "-" * len(kit), ""]
    entries = description["kits"][kit]
    lines.append(f"The figures below were made by ``{COMMAND}`` at {stamp}, from ``python -m giaprimlib.sizing "
                 f"--kit {kit}`` (``build/{kit}/sizing.json``).\n")

    # Coefficients and components
    lines.append("Loop and components\n~~~~~~~~~~~~~~~~~~~\n")
    rows = [("k1", figure(loop["k1"], 4), f"T/(R1 C1)"),
            ("c = k1 k2", figure(loop["c"], 4), "scales integrator 2 and DAC2 together"),
            ("k2", figure(loop["k2"], 4), "T/(R2 C2)"),
            ("DAC2 weight", figure(loop["dac2"], 4), f"{loop['dac2_over_c']:.3f} c"),
            ("resonator weight g", f"{loop['g']:.3e}", "T/(R_T C1)"),
            ("noise zero", f"{loop['zero_hz'] / 1e3:.2f} kHz", "after rounding the T network to whole units"),
            ("R unit", f"{parts['r_unit_ohm'] / 1e3:.0f} kOhm", f"{parts['r_unit_length_um']:.2f} um long"),
            ("R1, R_REF", f"{parts['r1_units']} units, {entries['r1_ohm'] / 1e3:.0f} kOhm", "each side"),
            ("R2", f"{parts['r2_units']} units, {parts['r2_ohm'] / 1e3:.0f} kOhm", "each side"),
            ("C1 at nominal", f"{parts['c1_f'] * 1e12:.3f} pF", "each side"),
            ("C2 at nominal", f"{parts['c2_f'] * 1e12:.3f} pF", "each side"),
            ("T network", f"{parts['t_series_units']} + {parts['t_arm_units']} units, shunt 1 unit",
             f"{parts['t_equivalent_ohm'] / 1e6:.1f} MOhm equivalent"),
            ("DAC1 current", f"{parts['dac1_current_a'] * 1e6:.3f} uA", "VREF / R_REF"),
            ("DAC2 current", f"{parts['dac2_current_a'] * 1e6:.3f} uA", f"{parts['dac2_fraction']} of DAC1"),
            ("threshold string", f"{parts['string_units']} units", f"{parts['threshold_v']:.3f} V"),
            ("replica", f"{parts['replica_f'] * 1e12:.3f} pF at nominal",
             f"{parts['replica_scale']:.4f} of C1, charged by {parts['replica_current_a'] * 1e6:.2f} uA")]
    lines.append(table(("quantity", "value", "note"), rows))

    # Trim
    lines.append("Trim and re-trim interval\n~~~~~~~~~~~~~~~~~~~~~~~~~\n")
    residual = trim_result["residual"]
    interval = trim_result["retrim_interval_k"]
    rows = [("codes", f"{2 ** trim_result['bits']}", f"{trim_result['bits']} bits, equal steps"),
            ("fixed part", f"{trim_result['fixed_units']} units", f"unit {trim_result['unit']:.4f} of nominal"),
            ("range", f"{trim_result['low']:.3f} to {trim_result['high']:.3f}",
             f"needed {trim_result['needed_low']:.3f} to {trim_result['needed_high']:.3f}"),
            ("code at typical", f"{trim_result['nominal_code']:.2f}", ""),
            ("largest step", f"{100 * trim_result['largest_step']:.2f} %", "at code 0"),
            ("rounding", f"{100 * residual['rounding']:.2f} %", "half the largest step"),
            ("trim comparator offset", f"{100 * residual['offset']:.2f} %", "of the threshold"),
            ("replica mismatch and mirror", f"{100 * residual['mismatch']:.2f} %", "allowance"),
            ("residual after trim", f"{100 * residual['total']:.2f} %", "added linearly"),
            ("resistor drift", f"{trim_result['tc_ppm_per_k']:.0f} ppm/K", trim_result["drift_source"]),
            ("loop-gain window", f"{loop['window'][0]:.3f} to {loop['window'][1]:.3f}",
             f"expected worst start within {description['loop']['sqnr_window_db']} dB of "
             f"{loop['window_nominal_db']:.1f} dB"),
            ("re-trim interval", f"{interval} K",
             "meets the window" if trim_result["window_met"] else "no interval meets the window, so the shortest step"),
            ("loop-gain bounds", f"{trim_result['gain_low']:.3f} to {trim_result['gain_high']:.3f}",
             "residual, drift over the interval and one adverse step")]
    lines.append(table(("quantity", "value", "note"), rows))
    rows = [(name, f"{bench['trim_temp']} C", f"{bench['target']:.2f}", bench["found"], bench["run_code"],
             f"{bench['gain']:.3f}") for name, bench in trim_result["bench"].items()]
    lines.append("The benches trim at the corner's temperature moved by the interval toward 27 C, step one code "
                 "to the adverse side, and run at the corner's own temperature:\n")
    lines.append(table(("corner", "trim temperature", "target code", "found", "run", "loop gain"), rows))

    # SQNR
    lines.append("SQNR\n~~~~\n")
    lines.append("Ten starts (the zero state and nine drawn with seed "
                 f"{description['loop']['start_seed']}), -6 dBFS at 4.375 kHz, 64 settling cycles, "
                 "sized loop with the OTAs fitted at tt and the decision delay:\n")
    rows = []
    for record, values in tables["sqnr"].items():
        rows += [(record, f"{factor:.3f}", figure(median), figure(worst)) for factor, median, worst in values]
    rows += [(65536, f"{factor:.3f}", figure(median), figure(worst) + " (3 starts)")
             for factor, median, worst in tables["sqnr_long"]]
    lines.append(table(("cycles", "loop gain", "median (dB)", "worst (dB)"), rows))
    rows = [(f"{zero / 1e3:.0f} kHz", f"{low:.3f} to {high:.3f}", figure(at_low), figure(at_one), figure(at_high))
            for zero, low, high, at_low, at_one, at_high in tables["zeros"]]
    lines.append("Placement of the noise zero on the loop with ideal OTAs and the decision delay: the window in loop "
                 "gain and the expected worst start (mean over sixteen sets of ten, smoothed over five grid points) at "
                 "0.85, 1 and 1.15:\n")
    lines.append(table(("zero", "window", "at 0.85 (dB)", "at 1 (dB)", "at 1.15 (dB)"), rows))
    static, static_sqnr, static_peaks = tables["static"]
    rows = [(f"{start} C", f"{end} C", corner, code, f"{gain:.3f}") for start, end, corner, code, gain in static]
    lines.append("A code held static from one temperature extreme to the other, for comparison:\n")
    lines.append(table(("trimmed at", "run at", "passives", "code", "loop gain"), rows))
    rows = [(f"{factor:.3f}", figure(median), figure(worst), f"{peak1:.3f}", f"{peak2:.3f}")
            for (factor, median, worst), peak1, peak2 in zip(static_sqnr, *static_peaks)]
    lines.append(table(("static loop gain", "median (dB)", "worst (dB)", "integrator 1 peak (FS)",
                        "integrator 2 peak (FS)"), rows))

    # Worst of fifty starts
    lines.append("Worst of fifty starts\n~~~~~~~~~~~~~~~~~~~~~\n")
    judged = result["judged"]
    loop_entries = description["loop"]
    lines.append(f"Fifty starts (the ten above and forty drawn with seed {judged['more_seed']}), -6 dBFS at 4.375 kHz, "
                 "4096 cycles, at each bench's loop gain with the OTAs fitted at that corner. The judged SNDR adds the "
                 f"sum of thermal noise and distortion at {judged['temp_c']} C ({judged['thermal_db']:.1f} dB) to the "
                 f"worst of fifty, against the sizing's {judged['least_db']} dB:\n")
    rows = [(name, f"{expected['gain']:.3f}", figure(expected["sqnr_median"], 2), figure(expected["sqnr_worst_ten"], 2),
             figure(expected["sqnr_worst"], 2), figure(expected["sndr_judged"], 2),
             "met" if expected["meets"] else "missed") for name, expected in result["expected"].items()]
    lines.append(table(("corner", "loop gain", "median (dB)", "worst of ten (dB)", "worst of fifty (dB)",
                        "judged SNDR (dB)", f"{judged['least_db']} dB"), rows))
    corners = list(result["expected"])
    sized_row = tables["changes"][0]
    lines.append("The judged fifty are one draw. On the tuning sets below, the loop as sized keeps an expected worst "
                 "of fifty of " + ", ".join(f"{figure(sized_row['expected'][corner], 2)} dB at {corner}"
                                             for corner in corners)
                 + f", and {', '.join(str(sized_row['failing'][corner]) for corner in corners)} of the {TUNING_SETS} "
                 f"sets of fifty fall under {judged['least_db']} dB there, in the same order. The transistor-level "
                 "sndr bench is one start, so it carries that risk as well.\n")
    lines.append(f"The loop shape was chosen by the expected worst of fifty, the mean over {TUNING_SETS} sets of fifty "
                 f"starts drawn with seed {loop_entries['tuning_seed']}, taking the least over the three corners of both "
                 "kits. Each row below is one change to the sized loop, with the worst of the judged fifty SQNR at each "
                 "corner, its effect against the loop as sized (positive where the change helps), and the expected "
                 "worst of fifty on the tuning sets. The DAC2 weights are those of DAC2 currents of 1/8, 1/7, 1/6 and "
                 "1/5 of DAC1 at the sized R2, beside the 2/13 as sized, and a zero or a DAC2 weight moved here is not "
                 "rounded to whole resistor units:\n")
    rows = []
    for row in tables["changes"]:
        cells = [row["label"]]
        cells += [f"{figure(row['worst'][corner], 2)} ({row['effect'][corner]:+.2f})" for corner in corners]
        cells += [figure(row["expected"][corner], 2) for corner in corners]
        rows.append(cells)
    lines.append(table(["change"] + [f"{corner}, worst of fifty (effect)" for corner in corners]
                       + [f"{corner}, expected" for corner in corners], rows))
    trim_result = result["trim"]
    chosen = trim_result["integrator2_bits"]
    lines.append("Integrator 2 trimmed by fewer bits than integrator 1, its own rounding swept over seven points "
                 "from minus to plus half its largest step, and the worst of the judged fifty taken at each corner. "
                 + (f"The sizing takes {chosen} bits, the fewest from which every larger count reaches "
                    f"{judged['least_db']} dB at every corner.\n" if chosen is not None else
                    f"No count reaches {judged['least_db']} dB at every corner, so integrator 2 keeps all "
                    f"{trim_result['bits']} bits.\n"))
    rows = [(row["bits"], f"{100 * row['rounding']:.2f} %", *(figure(row["sndr_judged"][corner], 2) for corner in corners),
             "met" if row["meets"] else "missed") for row in trim_result["integrator2"]]
    lines.append(table(["bits", "rounding"] + [f"{corner}, judged SNDR (dB)" for corner in corners]
                       + [f"{judged['least_db']} dB"], rows))

    # Swing
    lines.append("Swing\n~~~~~\n")
    lines.append(f"At -3 dBFS (bin 2 of 1024) over 65,536 cycles, the largest over the fifty starts and the fits of "
                 f"all three corners, at the lowest supply "
                 f"({result['inputs']['vdd_low_v']} V), where {result['inputs']['allowed_side_v']:.3f} V per side "
                 f"({result['inputs']['allowed_fs']:.3f} FS differential) is allowed:\n")
    rows = [(f"{row['gain']:.3f}", f"{row['peak1_fs']:.3f}", f"{row['peak2_fs']:.3f}", f"{100 * row['use']:.1f} %",
             f"{row['margin_v']:.3f}") for row in result["swing"]]
    lines.append(table(("loop gain", "integrator 1 (FS)", "integrator 2 (FS)", "use of the allowed swing",
                        "distance from the rail (V)"), rows))
    base1, base2, growth = tables["growth"]
    rows = [(label, f"{first:.2f}", f"{second:.2f}", f"{peak:.3f}") for label, first, second, peak in growth]
    lines.append(f"Faults in the model, at loop gain 1 over 16,384 cycles and three starts (peaks {base1:.3f} and "
                 f"{base2:.3f} FS unchanged):\n")
    lines.append(table(("change", "integrator 1 growth", "integrator 2 growth", "largest peak (FS)"), rows))
    code, steps = tables["steps"]
    rows = [(label, f"{peak1:.3f}", f"{peak2:.3f}", figure(median)) for label, peak1, peak2, median in steps]
    lines.append(f"Code changes at -3 dBFS while running, from code {code} at the highest loop gain, after 2,112 "
                 "cycles, with the SQNR of the last 4,096 cycles:\n")
    lines.append(table(("change", "integrator 1 peak (FS)", "integrator 2 peak (FS)", "median SQNR (dB)"), rows))

    # Noise
    lines.append("Noise budget\n~~~~~~~~~~~~\n")
    names = {"r1": "R1, 2 x 4kTR1", "dac1": f"DAC1 sources at gm/Id {entries['dac_gm_over_id']}",
             "ota1": f"OTA1 at {entries['ota1_density_v'] * 1e9:.0f} nV/rtHz",
             "resonator_arm": "T network at integrator 1", "r2_and_integrator2": "R2, DAC2 and OTA2",
             "distortion": "distortion (allocation)", "sum": "sum"}
    noise = result["noise"]
    rows = [(label, figure(noise["27"][key]), figure(noise["85"][key])) for key, label in names.items()]
    rows.append(("white jitter, 100 ps", figure(result["jitter_db"]), figure(result["jitter_db"])))
    lines.append(table(("entry", "27 C (dB)", "85 C (dB)"), rows))
    lines.append(f"OTA1's noise gain is {noise['27']['ota1_noise_gain']:.3f}. The jitter entry uses "
                 f"E[(y[n] - y[n-1])^2] = {result['transitions']:.2f} from the model at -6 dBFS.\n")
    rows = []
    for name, expected in result["expected"].items():
        rows.append((name, f"{expected['temp_c']} C", f"{expected['gain']:.3f}", figure(expected["sqnr_worst"]),
                     figure(expected["sqnr_median"]), figure(expected["sndr_worst"]),
                     figure(expected["sndr_median"]), figure(expected["sndr_jitter_worst"]),
                     margin(expected["sndr_worst"], LIMITS["sndr"]),
                     margin(expected["sndr_jitter_worst"], LIMITS["sndr_jitter"])))
    lines.append("Expected SNDR at each bench's loop gain, the worst being that of the fifty starts, and the thermal "
                 "sum taken at the corner's temperature:\n")
    lines.append(table(("corner", "temperature", "loop gain", "SQNR worst", "SQNR median", "SNDR worst",
                        "SNDR median", "with jitter, worst", "margin on sndr", "margin on sndr_jitter"), rows))
    rows = [(label, figure(median), figure(expected)) for label, median, expected in tables["costs"]]
    lines.append("OTA and delay costs at loop gain 1 (40 starts, the OTAs moved from their fits at tt):\n")
    lines.append(table(("loop", "median SQNR (dB)", "expected worst of ten (dB)"), rows))

    # Block budgets, current and area
    blocks, current, area = budgets(kit, description, result, measured)
    lines.append("Block budgets\n~~~~~~~~~~~~~\n")
    lines.append(table(("block", "quantity", "budget"), blocks))
    rows = [(name, f"{value}") for name, value in current.items()]
    total = sum(current.values())
    rows.append(("total", f"{total:.1f}"))
    lines.append("Supply current in uA. OTA1 and OTA2 are the most that the extracted OTAs draw at the three corners "
                 f"of their ac benches in the signoff run of dsm_{kit} (``{run}``), the comparator group and the bias "
                 "are the architecture's allocations, and the DAC line is the sized currents plus 2 uA for the V/I "
                 "amplifier and half the replica's charging current, which flows on alternate periods:\n")
    lines.append(table(("block", "current (uA)"), rows))
    capacitance, cap_area = area["capacitors"]
    units, resistor_area = area["resistors"]
    density = drawn_density(load_kit(kit), "caparray_m")
    lines.append(f"The capacitor arrays at their largest code hold {capacitance * 1e12:.1f} pF, about "
                 f"{cap_area:,.0f} um2 at the drawn density of caparray_m, {density:.2f} times the MIM area of its "
                 "active units with its dummy edge, buses and guard ring. The "
                 f"{units} resistor units take about {resistor_area:,.0f} um2 at a {RESISTOR_PITCH_UM} um strip pitch. "
                 "The layout issues replace these estimates with drawn areas.\n")
    rows = [("sndr", "68 dB", f"{min(e['sndr_worst'] for e in result['expected'].values()):.1f} dB at the worst of fifty",
             margin(min(e["sndr_worst"] for e in result["expected"].values()), LIMITS["sndr"]) + " dB"),
            ("sndr_jitter", "66 dB",
             f"{min(e['sndr_jitter_worst'] for e in result['expected'].values()):.1f} dB at the worst of fifty",
             margin(min(e["sndr_jitter_worst"] for e in result["expected"].values()), LIMITS["sndr_jitter"]) + " dB"),
            ("swing_margin", "0.15 V", f"{min(r['margin_v'] for r in result['swing']):.3f} V at the highest loop gain",
             f"{min(r['margin_v'] for r in result['swing']) - 0.15:+.3f} V"),
            ("supply_current", "200 uA", f"{total:.1f} uA budgeted", f"{200 - total:+.1f} uA"),
            ("comparator_offset", "30 mV", "30 mV budgeted for the comparator", "set by the comparator issue"),
            ("area", "80,000 um2", f"{cap_area + resistor_area:,.0f} um2 for the passives alone",
             "set by the layout")]
    lines.append("Margins on the locked rows, from the model and the budget:\n")
    lines.append(table(("row", "limit", "expected", "margin"), rows))

    # Against the architecture document
    lines.append("Against the architecture document\n~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\n")
    lines.append("Figures that \"giaprimlib architecture\" (sections Specification, Modulator and Budgets) states, "
                 "beside the sized ones:\n")
    lines.append(table(("quantity", "architecture", "sized"), disagreements(kit, result)))
    return "\n".join(lines)


def speed(description, result):
    """CPU time of the model over 65,536 cycles, as scripts/model_speed.py measures it."""
    loop = sized_loop(result, description)
    rows = []
    for batch in (1, 10):
        start = time.process_time()
        simulate(loop, 65536, amplitude=10 ** (-3 / 20), tone_bin=2, record=1024, start=np.zeros((batch, 2)))
        rows.append((batch, f"{time.process_time() - start:.1f}"))
    return ("Model speed\n-----------\n\nCPU time of the sized SG13G2 loop (OTAs fitted at tt and the decision delay) "
            "over 65,536 cycles, with one thread:\n\n" + table(("runs in the batch", "CPU time (s)"), rows))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="giaprimlib.sizing.report")
    parser.add_argument("--out", default="doc/sizing.rst")
    parser.add_argument("--json", default="build")
    args = parser.parse_args(argv)
    stamp = f"commit {commit()}"
    start = time.process_time()
    try:
        description = blocks.load()
        sections = []
        for kit in KITS:
            run = Path(args.json) / "signoff" / f"dsm_{kit}"
            measured = {cell: measured_supply(run, cell) for cell in BLOCKS}
            print(f"report: sizing {kit}")
            result = size(kit, description)
            path = Path(args.json) / kit / "sizing.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(result, indent=1, default=float) + "\n")
            sections.append(kit_section(kit, description, result, study(kit, description, result), stamp,
                                        run, measured))
    except DesignError as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    text = Path(__file__).with_name("report_head.rst").read_text().format(command=COMMAND, stamp=stamp)
    Path(args.out).write_text(text + "\n" + "\n".join(sections) + "\n" + speed(description, result))
    print(f"report: wrote {args.out} in {time.process_time() - start:.0f} s of CPU time")
    return 0


if __name__ == "__main__":
    sys.exit(main())

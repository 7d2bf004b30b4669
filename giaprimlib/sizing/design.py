# Modulator sizing per kit

from dataclasses import replace
from fractions import Fraction

import numpy as np

from giaprimlib import DesignError
from giaprimlib.behavioural.loop import CLOCK_HZ, Loop, simulate
from giaprimlib.behavioural.study import SETTLE, sqnr_over_starts, starting_states
from giaprimlib.sizing import description as blocks
from giaprimlib.sizing import fitted, loopgain, noise, ota, trim
from giaprimlib.sizing.kitdata import load as load_table
from giaprimlib.sizing.passives import Passives

ADVERSE = {"tt": 0, "ss_hot_rcmin": -1, "ff_cold_rcmax": +1}
ATTEMPTS = 8
ROUNDING_POINTS = 7
FIRST_GAIN = 1.15


def size(kit, description=None, passives=None, fits=fitted.FITS):
    description = description or blocks.load()
    entries = blocks.kit_entries(description, kit)
    corners, rows = blocks.limits(entries)
    passives = passives or Passives.load(kit)
    loop_entries = description["loop"]
    trim_entries = description["trim"]
    models, fitted_digests = fitted.load(kit, fits)
    fit_errors = fitted.errors(kit, fits)
    if not np.isclose(description["clock_hz"], CLOCK_HZ):
        raise DesignError(f"the clock of {description['clock_hz']:g} Hz is not the {CLOCK_HZ:g} Hz at which the "
                          "loop model places the OTAs' poles")

    period = 1 / description["clock_hz"]
    band = description["band_hz"]
    osr = int(round(description["clock_hz"] / (2 * band)))
    full_scale = entries["full_scale_v"]
    vref = entries["vref_v"]
    if not np.isclose(full_scale, 2 * vref):
        raise DesignError(f"full scale {full_scale} V must be twice VREF ({vref} V), since R_REF is a copy of R1")

    # Allowed excursion at the lowest supply
    vdd_low = min(corner["vdd"] for corner in corners.values())
    allowed_side = vdd_low / 2 - rows["swing_margin"]["min"]
    allowed = 2 * allowed_side / full_scale
    limit = loop_entries["swing_use"] * allowed

    # Loop-gain window on the loop with real OTAs and the decision delay, at a first scaling for the swing
    shape = loopgain.unit_loop(loop_entries["zero_hz"], loop_entries["dac2_over_c"],
                               delay=loop_entries["delay_fraction"])
    starts = starting_states(shape, count=loop_entries["starts"], seed=loop_entries["start_seed"])
    per_k1, per_c = loopgain.normalised_peaks(shape, [FIRST_GAIN], starts)
    k1_first, c_first = loopgain.largest_scaling(limit, per_k1[0], per_c[0])
    first = loopgain.unit_loop(loop_entries["zero_hz"], loop_entries["dac2_over_c"], k1=k1_first, c=c_first)
    first = real_loop({"k1": first.k1, "k2": first.k2, "c": c_first, "dac2": first.dac2, "g": first.g,
                       "load1": first.k1 * (1 + 1 / entries["arm_over_r1"])}, loop_entries, models["tt"])
    window = loopgain.window(first, starts_per_set=loop_entries["starts"], seed=loop_entries["start_seed"],
                             margin_db=loop_entries["sqnr_window_db"])

    # Trim array, residual and re-trim interval
    array, needed_low, needed_high = trim.design_array(passives, trim_entries["bits"], trim_entries["margin"])
    threshold = vdd_low / 2
    errors = trim.residual(array, entries["trim_comparator_offset_v"] / threshold, trim_entries["replica_mismatch"])
    interval = trim.retrim_interval(passives, array, errors["total"], window.low, window.high,
                                    trim_entries["retrim_step_k"])

    # Fall back to the shortest interval where none fits, and say so in the result
    usable = interval if interval is not None else trim_entries["retrim_step_k"]
    gain_low, gain_high = trim.gain_bounds(array, errors["total"], trim.drift(passives, usable))
    bench = {name: trim.bench_condition(passives, array, name, corners[name]["temp"], usable, adverse)
             for name, adverse in ADVERSE.items()}

    # First scaling from the ideal loop at the highest loop gain
    per_k1, per_c = loopgain.normalised_peaks(shape, [gain_high], starts)
    k1_most, c = loopgain.largest_scaling(limit, per_k1[0], per_c[0])
    c = on_grid(c, loop_entries["c_grid"])
    dac2_fraction = Fraction(entries["dac2_fraction"]).limit_denominator(64)
    r2_units = int(np.floor(loop_entries["dac2_over_c"] * k1_most * entries["r1_units"] / float(dac2_fraction)))

    # Shrink k1 and c until the fitted loop holds the swing at every checked loop gain with every corner's fits
    attempts = []
    for _ in range(ATTEMPTS):
        parts = components(entries, loop_entries, passives, period, r2_units, dac2_fraction, c, threshold)
        sized = real_loop(parts, loop_entries, models["tt"])
        sized_starts = starting_states(sized, count=loop_entries["starts"], seed=loop_entries["start_seed"])
        judged = fitted.fifty(sized, loop_entries)
        swing = swing_table([real_loop(parts, loop_entries, models[corner]) for corner in fitted.CORNERS],
                            judged, [gain_low, 1.0, gain_high], allowed, vdd_low, full_scale)
        use1 = max(row["peak1_fs"] for row in swing) / allowed
        use2 = max(row["peak2_fs"] for row in swing) / allowed
        attempts.append({"k1": parts["k1"], "c": c, "use1": use1, "use2": use2})
        if use1 <= loop_entries["swing_use"] and use2 <= loop_entries["swing_use"]:
            break
        if use1 > loop_entries["swing_use"]:
            r2_units -= 1
        if use2 > loop_entries["swing_use"]:
            # Largest c on the grid at which the swing would scale to the limit, and at least one step down
            grid = loop_entries["c_grid"]
            c = on_grid(min(c * loop_entries["swing_use"] / use2, c - grid), grid)
    else:
        raise DesignError(f"{kit}: no scaling held the swing within {ATTEMPTS} attempts")

    # Noise
    values = noise_values(entries, parts, full_scale, band, period)
    budgets = {str(int(temp)): noise.budget(values, temp) for temp in (27.0, 85.0)}
    transitions = transition_rate(sized, sized_starts)
    jitter = noise.jitter_db(100e-12, period, transitions, osr)

    # Worst of fifty starts at each bench's loop gain with the corner's fitted OTAs, judged with the hot thermal sum
    hot = noise.budget(values, float(loop_entries["judge_temp_c"]))["sum"]
    least = loop_entries["least_sndr_db"]
    expected = {}
    for name, condition in bench.items():
        sqnr = sqnr_over_starts(real_loop(parts, loop_entries, models[name]), [condition["gain"]], judged)[0]
        thermal = noise.budget(values, float(corners[name]["temp"]))["sum"]
        with_jitter = noise.power_sum_db([thermal, jitter])
        worst, median = fitted.worst(sqnr), float(np.median(sqnr))
        ten = fitted.worst(sqnr[:loop_entries["starts"]])
        expected[name] = {"gain": condition["gain"], "temp_c": corners[name]["temp"], "sqnr_worst": worst,
                          "sqnr_worst_ten": ten, "sqnr_median": median, "thermal_db": thermal,
                          "sndr_worst": noise.sndr_db(worst, thermal), "sndr_median": noise.sndr_db(median, thermal),
                          "sndr_jitter_worst": noise.sndr_db(worst, with_jitter),
                          "sndr_jitter_median": noise.sndr_db(median, with_jitter),
                          "sndr_judged": noise.sndr_db(worst, hot),
                          "meets": fitted.meets(noise.sndr_db(worst, hot), least)}

    # Trim bits of integrator 2, its rounding swept over its range
    integrator2 = integrator2_bits(passives, array, trim_entries, parts, loop_entries, models, bench, judged, hot,
                                   least, {name: expected[name]["sqnr_worst"] for name in bench})
    fewest = None
    for row in integrator2:
        if not row["meets"]:
            break
        fewest = row["bits"]

    # Both OTAs at their loads, and OTA2's bandwidth as the judged loop relied on it
    amplifiers = ota.design(kit, load_table(kit), passives, entries, parts,
                            {"unit": array.unit, "fixed_units": array.fixed_units, "bits": array.bits})
    needs = {}
    for name in fitted.OTAS:
        slowest = min(fitted.CORNERS, key=lambda corner: models[corner][name].unity_hz)
        needs[name] = {"unity_hz": models[slowest][name].unity_hz, "corner": slowest,
                       "gain": min(models[corner][name].gain for corner in fitted.CORNERS),
                       "supply_a": amplifiers[name]["supply_a"],
                       "corners": {corner: {"unity_hz": models[corner][name].unity_hz,
                                            "phase_deg": models[corner][name].phase_margin_deg,
                                            "gain": models[corner][name].gain,
                                            "fit_error": fit_errors[corner][name],
                                            "poor": fit_errors[corner][name] > fitted.POOR_FIT}
                                   for corner in fitted.CORNERS}}
    sized_digests = {name: fitted.drawn(amplifiers[name]) for name in fitted.OTAS}

    return {
        "kit": kit,
        "inputs": {"full_scale_v": full_scale, "vref_v": vref, "r1_ohm": entries["r1_ohm"], "vdd_low_v": vdd_low,
                   "allowed_side_v": allowed_side, "allowed_fs": allowed, "limit_fs": limit, "osr": osr},
        "loop": {"k1": parts["k1"], "k2": parts["k2"], "c": parts["c"], "dac2": parts["dac2"], "g": parts["g"],
                 "dac2_over_c": loop_entries["dac2_over_c"], "load1": parts["load1"], "zero_hz": parts["zero_hz"],
                 "window": [window.low, window.high], "window_nominal_db": window.nominal_db,
                 "scaling_attempts": attempts},
        "fits": {"file": str(fits), "fitted": fitted_digests, "sized": sized_digests,
                 "current": fitted_digests == sized_digests,
                 "models": {corner: {name: vars(model) for name, model in pair.items()}
                            for corner, pair in models.items()}},
        "trim": {"bits": array.bits, "fixed_units": array.fixed_units, "unit": array.unit, "low": array.low,
                 "high": array.high, "needed_low": needed_low, "needed_high": needed_high,
                 "largest_step": array.largest_step, "nominal_code": float(array.target(1.0)),
                 "residual": errors, "retrim_interval_k": usable, "window_met": interval is not None,
                 "every_periods": trim_entries["every_periods"],
                 "drift_source": passives.drift_source["typ"], "tc_ppm_per_k": passives.tc_ppm(),
                 "gain_low": gain_low, "gain_high": gain_high, "bench": bench,
                 "integrator2": integrator2, "integrator2_bits": fewest},
        "components": {key: value for key, value in parts.items()
                       if key not in ("k1", "k2", "c", "dac2", "g", "load1", "zero_hz")},
        "swing": swing,
        "noise": budgets,
        "jitter_db": jitter,
        "transitions": transitions,
        "expected": expected,
        "judged": {"starts": len(judged), "more_seed": loop_entries["more_seed"],
                   "temp_c": loop_entries["judge_temp_c"], "thermal_db": hot, "least_db": least,
                   "fits_current": fitted_digests == sized_digests,
                   "meets": all(entry["meets"] for entry in expected.values()) and fitted_digests == sized_digests},
        "ota": amplifiers,
        "ota_needs": needs,
    }


def on_grid(value, grid):
    """The value rounded down to a whole number of grid steps, so that small changes in the fits leave it alone."""
    steps = np.floor(value / grid + 1e-9)
    if steps < 1:
        raise DesignError(f"{value:g} is under one step of the {grid:g} grid")
    return float(steps * grid)


def components(entries, loop_entries, passives, period, r2_units, dac2_fraction, c, threshold):
    """Component values for a whole number of R2 units and a scaling c."""
    if r2_units < 1 or c <= 0:
        raise DesignError(f"R2 needs at least one unit and c must be positive, got {r2_units} and {c}")
    r1 = entries["r1_ohm"]
    r1_units = int(entries["r1_units"])
    r_unit = r1 / r1_units
    ratio = loop_entries["dac2_over_c"]

    # DAC2 current is a fixed fraction of DAC1's, so k1 follows from the whole R2 units
    k1 = r2_units * float(dac2_fraction) / (ratio * r1_units)
    k2 = c / k1
    r2 = r2_units * r_unit
    c1 = period / (k1 * r1)
    c2 = period / (k2 * r2)
    dac1_current = entries["vref_v"] / r1

    # Resonator T network in whole units, the long arm at integrator 1
    g_wanted = (2 * np.pi * loop_entries["zero_hz"] * period) ** 2 / k2
    wanted = period / (g_wanted * c1)
    arm_units = int(np.ceil(entries["arm_over_r1"] * r1_units))
    series_units = max(1, int(round((wanted - arm_units * r_unit) / (r_unit * (1 + arm_units)))))
    t_series, t_arm, t_shunt = series_units * r_unit, arm_units * r_unit, r_unit
    equivalent = noise.t_network_resistance(t_series, t_arm, t_shunt)
    g = period / (equivalent * c1)

    # Replica capacitor and threshold string
    string_units = int(round(threshold / (dac1_current * r_unit)))
    replica = period / (string_units * r_unit)
    return {"k1": k1, "k2": k2, "c": c, "dac2": ratio * c, "g": g,
            "load1": k1 * (1 + r1 / noise.t_network_input(t_series, t_arm, t_shunt)),
            "zero_hz": float(np.sqrt(g * k2) / (2 * np.pi * period)),
            "r_unit_ohm": r_unit, "r_unit_length_um": passives.unit_length(r_unit), "r1_units": r1_units,
            "r2_units": r2_units, "r2_ohm": r2, "r_ref_units": r1_units, "c1_f": c1, "c2_f": c2,
            "dac1_current_a": dac1_current, "dac2_current_a": float(dac2_fraction) * dac1_current,
            "dac2_fraction": str(dac2_fraction),
            "t_series_units": series_units, "t_arm_units": arm_units, "t_shunt_units": 1,
            "t_equivalent_ohm": equivalent, "t_wanted_ohm": wanted,
            "string_units": string_units, "threshold_v": string_units * r_unit * dac1_current,
            "replica_f": replica, "replica_scale": replica / c1, "replica_current_a": dac1_current}


def real_loop(parts, loop_entries, models):
    """The sized loop with one corner's fitted OTAs and the decision delay."""
    return Loop(k1=parts["k1"], k2=parts["k2"], dac2=parts["dac2"], g=parts["g"], load1=parts["load1"],
                load2=parts["k2"], ota1=models["ota1"], ota2=models["ota2"], delay=loop_entries["delay_fraction"])


def integrator2_bits(passives, array, trim_entries, parts, loop_entries, models, bench, judged, hot, least, full):
    """Worst of the judged starts with integrator 2 trimmed by fewer bits than integrator 1.

    With as many bits as integrator 1 both take the same code. With fewer, integrator 2 takes its code
    nearest to integrator 1's capacitance, so its own rounding of up to half its largest step scales its
    coefficients against integrator 1's, swept over that range in either direction.
    """
    rows = []
    for bits in trim_entries["integrator2_bits"]:
        if bits == array.bits:
            rounding = 0.0
            figures = dict(full)
        else:
            coarse, _, _ = trim.design_array(passives, bits, trim_entries["margin"])
            rounding = 0.5 * coarse.largest_step
            figures = {}
            for name, condition in bench.items():
                corner_loop = real_loop(parts, loop_entries, models[name])
                errors = np.linspace(-rounding, rounding, ROUNDING_POINTS)
                figures[name] = min(fitted.worst(sqnr_over_starts(scaled_integrator2(corner_loop, 1 + error),
                                                                  [condition["gain"]], judged)[0])
                                    for error in errors)
        judged_sndr = {name: noise.sndr_db(value, hot) for name, value in figures.items()}
        rows.append({"bits": bits, "rounding": rounding, "sqnr_worst": figures, "sndr_judged": judged_sndr,
                     "meets": all(fitted.meets(value, least) for value in judged_sndr.values())})
    return rows


def scaled_integrator2(loop, factor):
    return replace(loop, k2=loop.k2 * factor, dac2=loop.dac2 * factor, load2=loop.weight_load2 * factor)


def swing_table(loops, starts, factors, allowed, vdd_low, full_scale):
    """Largest excursions at each loop gain over every start and every corner's fitted OTAs."""
    found = [loopgain.peaks(loop, factors, starts) for loop in loops]
    rows = []
    for index, factor in enumerate(factors):
        first = max(peak1[index] for peak1, _ in found)
        second = max(peak2[index] for _, peak2 in found)
        worst = max(first, second)
        rows.append({"gain": float(factor), "peak1_fs": float(first), "peak2_fs": float(second),
                     "use": float(worst / allowed), "margin_v": float(vdd_low / 2 - worst * full_scale / 2)})
    return rows


def noise_values(entries, parts, full_scale, band, period):
    r_unit = parts["r_unit_ohm"]
    return {"full_scale": full_scale, "r1": entries["r1_ohm"], "r2": parts["r2_ohm"], "k1": parts["k1"],
            "band": band, "period": period, "dac1_current": parts["dac1_current_a"],
            "dac2_current": parts["dac2_current_a"], "gm_over_id": entries["dac_gm_over_id"],
            "ota1_density": entries["ota1_density_v"], "ota2_density": entries["ota2_density_v"],
            "t_series": parts["t_series_units"] * r_unit, "t_arm": parts["t_arm_units"] * r_unit,
            "t_shunt": r_unit, "distortion_db": entries["distortion_db"]}


def transition_rate(loop, starts):
    """E[(y[n] - y[n-1])^2] of the bitstream at -6 dBFS and nominal loop gain."""
    run = simulate(loop, SETTLE + 4096, amplitude=0.5, start=starts)
    bits = run.decisions[SETTLE:]
    return float(np.mean(np.diff(bits, axis=0) ** 2))

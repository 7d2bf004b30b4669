# In-band noise budget

import numpy as np

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
CHANNEL_GAMMA = 2 / 3


def db(ratio):
    return float(10 * np.log10(ratio))


def power_sum_db(entries_db):
    return db(sum(10 ** (value / 10) for value in entries_db))


def parallel(*resistances):
    return 1 / sum(1 / value for value in resistances)


def t_network_resistance(series, arm, shunt):
    """Transresistance of the T network from integrator 2's output to integrator 1's summing node."""
    return series + arm + series * arm / shunt


def t_network_input(series, arm, shunt):
    """Resistance that the T network presents at integrator 1's summing node."""
    return arm + parallel(series, shunt)


def budget(design, temp_c=27.0):
    """Noise entries referred to the input over the band, in dB below the -6 dBFS tone.

    design holds the kit's values in SI units: full_scale, r1, r2, k1, band, period, dac1_current,
    dac2_current, gm_over_id, ota1_density, ota2_density, t_series, t_arm, t_shunt, distortion_db.
    """
    kt4 = 4 * BOLTZMANN * (temp_c + KELVIN)
    band = design["band"]
    signal = (design["full_scale"] / 2) ** 2 / 2
    r1 = design["r1"]
    arm_input = t_network_input(design["t_series"], design["t_arm"], design["t_shunt"])
    noise_gain1 = 1 + r1 / arm_input

    # Integrator 2's inputs are divided by integrator 1's gain k1/(w T), averaged over the band
    behind = (2 * np.pi * band * design["period"] / design["k1"]) ** 2 / 3

    entries = {}
    entries["r1"] = 2 * kt4 * r1 * band
    entries["dac1"] = 2 * kt4 * CHANNEL_GAMMA * design["gm_over_id"] * design["dac1_current"] * r1 ** 2 * band
    entries["ota1"] = (design["ota1_density"] * noise_gain1) ** 2 * band
    entries["resonator_arm"] = 2 * kt4 / arm_input * r1 ** 2 * band
    r2_side = 2 * kt4 * design["r2"] * band * behind
    dac2_side = (2 * kt4 * CHANNEL_GAMMA * design["gm_over_id"] * design["dac2_current"] * design["r2"] ** 2
                 * band * behind)
    ota2_side = design["ota2_density"] ** 2 * band * behind
    entries["r2_and_integrator2"] = r2_side + dac2_side + ota2_side
    result = {name: db(value / signal) for name, value in entries.items()}
    result["distortion"] = design["distortion_db"]
    thermal = [value for name, value in result.items()]
    result["sum"] = power_sum_db(thermal)
    result["ota1_noise_gain"] = noise_gain1
    return result


def jitter_db(jitter_s, period, transitions, osr):
    """White synchronous jitter on the NRZ DAC: (sigma/T)^2 E[(y[n] - y[n-1])^2] / OSR, against the -6 dBFS tone.

    The DAC levels are +1 and -1 in units of FS, and the tone's power is 0.125 in the same units.
    """
    return db((jitter_s / period) ** 2 * transitions / osr / 0.125)


def sndr_db(sqnr, thermal_db):
    return -power_sum_db([-sqnr, thermal_db])

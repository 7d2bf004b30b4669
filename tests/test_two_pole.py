# Two-pole OTA model, its fit and the OTA2 bandwidth study

import dataclasses
import importlib.util
from pathlib import Path

import numpy as np
import pytest
from scipy import signal
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

from giaprimlib import DesignError
from giaprimlib.behavioural.loop import CLOCK_HZ, Loop, propagators, simulate, state_matrices
from giaprimlib.sizing import description as blocks
from giaprimlib.behavioural.ota import TwoPole, fit
from giaprimlib.behavioural.study import starting_states

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "ota_bandwidth.py"
SWEEP = np.logspace(0, 9, 91)


def load_script():
    spec = importlib.util.spec_from_file_location("ota_bandwidth", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def written_response(frequency, gain, pole1, pole2, zero):
    s = 1j * np.asarray(frequency)
    numerator = 1 + (0 if zero is None else s / zero)
    return gain * numerator / ((1 + s / pole1) * (1 + s / pole2))


def rate(frequency_hz):
    return 2 * np.pi * frequency_hz / CLOCK_HZ


def sized_like(**changes):
    unity1, unity2 = rate(5e6), rate(20e6)
    loop = Loop(k1=0.3, k2=0.342, dac2=0.154, g=2.618e-3, load1=0.3366, load2=0.342, delay=0.018,
                gain1=3162.0, unity1=unity1, gain2=1000.0, unity2=unity2)
    return dataclasses.replace(loop, **changes)


@pytest.mark.parametrize("gain, pole1, pole2, zero", [
    (2000.0, 2e3, 15e6, -60e6),
    (3162.0, 900.0, 4.3e6, 12e6),
    (1000.0, 5e3, 30e6, None),
])
def test_fit_recovers_a_synthetic_two_pole(gain, pole1, pole2, zero):
    print(f"fitting A0 = {gain:g}, poles {pole1:g} and {pole2:g} Hz, zero {zero} Hz over 1 Hz to 1 GHz")
    result = fit(SWEEP, written_response(SWEEP, gain, pole1, pole2, zero))
    ota = result.ota
    print(f"  fitted A0 = {ota.gain:.6g}, poles {ota.pole1_hz:.6g} and {ota.pole2_hz:.6g} Hz, zero {ota.zero_hz} Hz")
    assert ota.gain == pytest.approx(gain, rel=0.01)
    assert ota.pole1_hz == pytest.approx(pole1, rel=0.01)
    assert ota.pole2_hz == pytest.approx(pole2, rel=0.01)
    if zero is None:
        assert ota.zero_hz is None
    else:
        assert ota.zero_hz == pytest.approx(zero, rel=0.01)

    # Unity-gain frequency and phase margin from the written response
    unity = brentq(lambda f: abs(written_response(f, gain, pole1, pole2, zero)) - 1, 1.0, 1e10, xtol=1e-6)
    phase = np.degrees(np.arctan(unity / zero) if zero else 0.0) - np.degrees(
        np.arctan(unity / pole1) + np.arctan(unity / pole2))
    print(f"  unity gain {result.unity_hz / 1e6:.4f} MHz against {unity / 1e6:.4f} MHz, phase margin "
          f"{result.phase_margin_deg:.2f} against {180 + phase:.2f} degrees")
    assert result.unity_hz == pytest.approx(unity, rel=0.01)
    assert result.phase_margin_deg == pytest.approx(180 + phase, rel=0.01)
    assert result.largest_error < 1e-6


def test_fit_follows_a_noisy_response():
    print("fitting a two-pole response with 0.5 % complex noise, seed 4")
    rng = np.random.default_rng(4)
    noise = 1 + 0.005 * (rng.normal(size=SWEEP.size) + 1j * rng.normal(size=SWEEP.size))
    result = fit(SWEEP, written_response(SWEEP, 2000.0, 2e3, 15e6, -60e6) * noise)
    ota = result.ota
    print(f"  fitted A0 = {ota.gain:.1f}, poles {ota.pole1_hz:.1f} and {ota.pole2_hz:.4g} Hz, zero {ota.zero_hz:.4g} Hz")
    assert ota.gain == pytest.approx(2000.0, rel=0.01)
    assert ota.pole1_hz == pytest.approx(2e3, rel=0.01)
    assert ota.pole2_hz == pytest.approx(15e6, rel=0.01)
    assert ota.zero_hz == pytest.approx(-60e6, rel=0.05)


def bad_response(kind):
    frequency = SWEEP.copy()
    response = written_response(frequency, 1000.0, 5e3, 30e6, None)
    if kind == "seven points":
        return frequency[:7], response[:7]
    if kind == "NaN gain":
        response[40] = np.nan
    if kind == "infinite frequency":
        frequency[-1] = np.inf
    if kind == "falling axis":
        frequency[[30, 31]] = frequency[[31, 30]]
    if kind == "repeated frequency":
        frequency[31] = frequency[30]
    if kind == "inverted":
        response = -response
    return frequency, response


@pytest.mark.parametrize("kind, message", [
    ("seven points", "has 7 points, and the two-pole fit needs at least 8"),
    ("NaN gain", "NaN or infinite"),
    ("infinite frequency", "NaN or infinite"),
    ("falling axis", "strictly increasing"),
    ("repeated frequency", "strictly increasing"),
    ("inverted", "must not be inverted"),
])
def test_fit_refuses_a_bad_response(kind, message):
    print(f"fitting a response with a fault: {kind}")
    frequency, response = bad_response(kind)
    with pytest.raises(DesignError, match=message):
        fit(frequency, response)


def test_unity_placement_and_phase_margin():
    print("placing the first pole for 70 dB and 2.5 MHz unity gain, second pole at 1.73 times that")
    ota = TwoPole.at_unity(10 ** 3.5, 2.5e6, 1.73 * 2.5e6)
    magnitude = abs(written_response(2.5e6, ota.gain, ota.pole1_hz, ota.pole2_hz, None))
    print(f"  first pole {ota.pole1_hz:.1f} Hz, |A| at 2.5 MHz {magnitude:.6f}, phase margin "
          f"{ota.phase_margin_deg:.2f} degrees")
    assert magnitude == pytest.approx(1.0, abs=1e-9)
    assert ota.unity_hz == pytest.approx(2.5e6, rel=1e-9)
    assert ota.phase_margin_deg == pytest.approx(90 - np.degrees(np.arctan(1 / 1.73)), abs=0.05)


@pytest.mark.parametrize("build, message", [
    (lambda: TwoPole(1.0, 1e3, 1e7), "gain must exceed 1"),
    (lambda: TwoPole(1000.0, -1e3, 1e7), "pole1_hz must be positive"),
    (lambda: TwoPole(1000.0, 1e3, 1e7, 0.0), "zero must be finite and non-zero"),
    (lambda: TwoPole.at_unity(10.0, 1e6, 1e4), "never reaches unity gain"),
])
def test_two_pole_refuses_bad_parameters(build, message):
    print(f"building an OTA that should fail with '{message}'")
    with pytest.raises(DesignError, match=message):
        build()


@pytest.mark.parametrize("changes, message", [
    ({"ota2": TwoPole(1000.0, 2e4, 3e7)}, "not both"),
    ({"gain1": None, "unity1": None, "ota1": (1000.0, 2e4, 3e7)}, "must be a TwoPole model"),
])
def test_loop_refuses_two_models_for_one_ota(changes, message):
    print(f"building a loop with {changes}")
    with pytest.raises(DesignError, match=message):
        sized_like(**changes)


@pytest.mark.parametrize("zero_ratio", [None, -1000.0, 2000.0])
def test_far_second_pole_gives_the_single_pole_loop(zero_ratio):
    # The far pole and zero change the integrator's closed-loop response only in its s^2 term, of order
    # 1 / (wu wp2), so the sampled states move by well under 1e-5 FS while a doubled OTA2 bandwidth moves
    # them by about 5e-3 FS. A decision would flip only on a sample that close to the threshold.
    def far(gain, unity):
        zero = None if zero_ratio is None else zero_ratio * unity
        return TwoPole(gain, unity / gain, 1000.0 * unity, zero)

    single = sized_like()
    two = sized_like(gain1=None, unity1=None, gain2=None, unity2=None, ota1=far(3162.0, 5e6), ota2=far(1000.0, 20e6))
    starts = starting_states(single, count=10, seed=1)
    print(f"ten starts over 4160 cycles, second poles at 1000 times unity gain, zeros at {zero_ratio} times")
    reference = simulate(single, 4160, start=starts, keep_states=True)
    result = simulate(two, 4160, start=starts, keep_states=True)
    drift = max(np.abs(result.x1 - reference.x1).max(), np.abs(result.x2 - reference.x2).max())
    differing = int((result.decisions != reference.decisions).sum())
    print(f"  {differing} decisions differ, largest state difference {drift:.2e} FS")
    assert differing == 0
    assert drift < 1e-5

    # A doubled OTA2 bandwidth must not pass the same comparison
    faster = dataclasses.replace(two, ota2=TwoPole(1000.0, 2 * 20e6 / 1000.0, 2e10))
    changed = simulate(faster, 4160, start=starts)
    print(f"  with OTA2's first pole doubled, {int((changed.decisions != reference.decisions).sum())} decisions differ")
    assert np.any(changed.decisions != reference.decisions)


def closed_step(gain, pole1, pole2, zero, dac, load, time):
    """Integrator 2's step response to its DAC, from A(s) = N/D as -dac N / (s (D + N) + load D)."""
    numerator = gain * np.array([0.0 if zero is None else 1 / rate(zero), 1.0])
    denominator = np.polymul([1 / rate(pole1), 1.0], [1 / rate(pole2), 1.0])
    system = signal.lti(-dac * numerator,
                        np.polyadd(np.polymul([1.0, 0.0], np.polyadd(denominator, numerator)), load * denominator))
    _, response = signal.step(system, T=np.linspace(0.0, time, 401))
    return response[-1]


def test_integrator_step_matches_scipy():
    print("step of DAC2 into integrator 2 with a two-pole OTA2 (1000, 5 kHz, 8.65 MHz, zero at -40 MHz)")
    loop = Loop(k1=0.3, k2=0.342, dac2=0.154, load2=0.342, ota2=TwoPole(1000.0, 5e3, 8.65e6, -40e6))
    a, b, index = state_matrices(loop, 7 / 4096)
    _, gamma = propagators(a, b, 0.2)
    model = gamma[index["x2"], 1]
    expected = closed_step(1000.0, 5e3, 8.65e6, -40e6, 0.154, 0.342, 0.2)
    print(f"  x2 at 0.2 T: model {model:.9f}, scipy.signal {expected:.9f}, ideal integrator {-0.154 * 0.2:.6f}")
    assert model == pytest.approx(expected, abs=1e-9)

    # Each altered OTA lands at least 1e-3 away, far outside the tolerance
    for label, changed in (("first pole doubled", (1000.0, 10e3, 8.65e6, -40e6)),
                           ("second pole doubled", (1000.0, 5e3, 17.3e6, -40e6)),
                           ("second pole and zero swapped", (1000.0, 5e3, 40e6, -8.65e6)),
                           ("zero in the left half plane", (1000.0, 5e3, 8.65e6, 40e6))):
        other = closed_step(*changed, 0.154, 0.342, 0.2)
        print(f"  {label}: {other:.6f}")
        assert abs(other - expected) > 1e-3


def test_two_pole_loop_against_an_ode_solver():
    # Write the OTAs in observable form, x' = -a1 x + w + b1 vx and w' = -a0 x + b0 vx, not as the model's cascade
    ota1 = TwoPole(3162.0, 800.0, 4.3e6, 12e6)
    ota2 = TwoPole(1000.0, 10e3, 17e6, -50e6)
    loop = sized_like(gain1=None, unity1=None, gain2=None, unity2=None, ota1=ota1, ota2=ota2, delay=0.1)
    cycles = 40
    run = simulate(loop, cycles, amplitude=0.5, tone_bin=50, record=4096, keep_states=True)
    omega = 2 * np.pi * 50 / 4096

    def coefficients(ota):
        pole1, pole2 = rate(ota.pole1_hz), rate(ota.pole2_hz)
        inverse_zero = 1 / rate(ota.zero_hz)
        return pole1 + pole2, pole1 * pole2, ota.gain * pole1 * pole2, ota.gain * pole1 * pole2 * inverse_zero

    first, second = coefficients(ota1), coefficients(ota2)

    def slope(time, state, level):
        x1, w1, p1, x2, w2, p2 = state
        u = 0.5 * np.sin(omega * time)
        v1, v2 = p1 - x1, p2 - x2
        return [-first[0] * x1 + w1 + first[3] * v1, -first[1] * x1 + first[2] * v1,
                loop.k1 * u - loop.g * x2 - loop.weight_load1 * v1 - loop.k1 * level,
                -second[0] * x2 + w2 + second[3] * v2, -second[1] * x2 + second[2] * v2,
                loop.k2 * x1 - loop.weight_load2 * v2 - loop.dac2 * level]

    print("integrating the loop with two-pole OTAs by an ODE solver over 40 periods, split at the decision delay")
    state = np.zeros(6)
    old = 1.0
    largest = 0.0
    for cycle in range(cycles):
        largest = max(largest, abs(state[0] - run.x1[cycle, 0]), abs(state[3] - run.x2[cycle, 0]))
        new = run.decisions[cycle, 0]
        for begin, end, level in ((0.0, loop.delay, old), (loop.delay, 1.0, new)):
            state = solve_ivp(slope, (cycle + begin, cycle + end), state, args=(level,), method="Radau",
                              rtol=1e-10, atol=1e-12).y[:, -1]
        old = new
    print(f"  largest difference in x1 and x2 at the sampling instants: {largest:.2e}")
    assert largest < 1e-6


@pytest.mark.parametrize("frequencies, values, expected", [
    # Rising values, the window of 71.0 dB first met at 20 MHz
    ([5e6, 10e6, 20e6, 30e6], [69.0, 70.9, 71.2, 71.6], 20e6),
    ([30e6, 20e6, 10e6, 5e6], [71.6, 71.2, 70.9, 69.0], 20e6),
    # A pass at 5 MHz below a miss at 10 MHz does not count
    ([5e6, 10e6, 20e6, 30e6], [71.3, 70.5, 71.4, 71.6], 20e6),
    ([30e6, 20e6, 10e6, 5e6], [71.6, 71.4, 70.5, 71.3], 20e6),
    # Every value inside the window
    ([7.5e6, 2.5e6, 15e6], [71.1, 71.05, 72.0], 2.5e6),
    # The highest frequency misses, so none is good enough
    ([5e6, 10e6, 20e6], [71.2, 71.4, 70.8], None),
])
def test_least_frequency_in_both_orders(frequencies, values, expected):
    bandwidth = load_script()
    print(f"least frequency within 0.5 dB of 71.5 dB for {frequencies} at {values}")
    assert bandwidth.least_frequency(frequencies, values, 71.5, 0.5) == expected


@pytest.mark.parametrize("frequencies, values, message", [
    ([5e6, 10e6], [71.0], "equal length"),
    ([5e6, 10e6], [71.0, np.nan], "not finite"),
    ([5e6, 5e6], [71.0, 71.2], "distinct"),
])
def test_least_frequency_refuses_bad_input(frequencies, values, message):
    bandwidth = load_script()
    print(f"least frequency for {frequencies} at {values}")
    with pytest.raises(DesignError, match=message):
        bandwidth.least_frequency(frequencies, values, 71.5)


def test_expected_worst_of_ten():
    bandwidth = load_script()
    values = np.concatenate([np.full(10, 72.0), np.full(10, 74.0)])
    values[[3, 15]] = [69.0, 71.0]
    print("two sets of ten with worst starts 69 and 71 dB")
    assert bandwidth.expected_worst(values) == (pytest.approx(70.0), pytest.approx(1.0))
    with pytest.raises(DesignError, match="do not make two or more sets"):
        bandwidth.expected_worst(values[:15])


def test_study_refuses_a_missing_sizing(tmp_path):
    bandwidth = load_script()
    print(f"reading the sized loop from an empty build directory {tmp_path}")
    with pytest.raises(DesignError, match="missing; run make"):
        bandwidth.sized_loop("sky130", build=tmp_path)
    with pytest.raises(DesignError, match="unknown kit 'nokit'"):
        bandwidth.sized_loop("nokit")


def test_small_study_runs_on_the_sized_loop():
    bandwidth = load_script()
    sized = blocks.load()["loop"]["dac2_over_c"]
    ratios = np.array([sized - 0.1, sized, sized + 0.1])
    print(f"OTA2 at 20 MHz on the sized SKY130 loop, DAC2 at {ratios} c, two sets of ten")
    study = bandwidth.study_kit("sky130", frequencies=(20e6,), ratios=ratios, sets=2, smoothing=1)
    print(bandwidth.report(study))
    labels = [row["label"] for row in study["rows"]]
    assert labels == ["ideal OTAs", "ideal OTAs, sized DAC2", "OTA2 ideal", "OTA2 at 20 MHz"]
    assert study["rows"][0]["difference"] == 0.0
    assert study["rows"][1]["ratio"] == pytest.approx(sized)
    assert all(row["ratio"] in ratios for row in study["rows"])
    assert all(np.isfinite(row["expected_worst"]) and row["expected_worst"] > 40 for row in study["rows"])
    assert study["least_hz"] in (None, 20e6)

# Behavioural loop model

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from giaprimlib import DesignError
from giaprimlib.behavioural.loop import Loop, simulate
from giaprimlib.behavioural.study import RECORD, SETTLE, TONE_BIN, peaks, sqnr, sqnr_over_starts, starting_states
from giaprimlib.behavioural.trim import code_steps, replica_flag, search

CLOCK = 2.56e6


def resonated(k1=0.3, c=0.1, zero_hz=10e3, **options):
    k2 = c / k1
    return Loop(k1=k1, k2=k2, dac2=1.5 * c, g=(2 * np.pi * zero_hz / CLOCK) ** 2 / k2, **options)


def discrete_time_bits(cycles, amplitude, tone_bin, record):
    """1-bit loop with NTF (1 - z^-1)^2, fed the input sampled through c/s^2 at c = 1."""
    omega = 2 * np.pi * tone_bin / record
    time = np.arange(cycles, dtype=float)
    sampled = amplitude * (time / omega - np.sin(omega * time) / omega ** 2)
    filtered = np.zeros(cycles)
    bits = np.zeros(cycles)
    for n in range(cycles):
        # Feedback through L(z) = (2 z^-1 - z^-2) / (1 - z^-1)^2
        value = 0.0
        if n >= 1:
            value += 2 * filtered[n - 1] + 2 * bits[n - 1]
        if n >= 2:
            value -= filtered[n - 2] + bits[n - 2]
        filtered[n] = value
        bits[n] = 1.0 if sampled[n] - value > 0 else -1.0
    return bits


def test_matches_discrete_time_loop_sample_for_sample():
    print("running the ideal loop and the discrete-time loop over 4096 cycles")
    run = simulate(Loop(k1=1.0, k2=1.0, dac2=1.5), 4096, amplitude=0.5, tone_bin=7, record=4096)
    expected = discrete_time_bits(4096, 0.5, 7, 4096)
    assert np.array_equal(run.decisions[:, 0], expected)


def test_discrete_time_comparison_catches_a_changed_loop():
    print("checking that a DAC2 weight of 1.4 no longer matches the discrete-time loop")
    run = simulate(Loop(k1=1.0, k2=1.0, dac2=1.4), 4096, amplitude=0.5, tone_bin=7, record=4096)
    assert not np.array_equal(run.decisions[:, 0], discrete_time_bits(4096, 0.5, 7, 4096))


def test_scaling_of_integrator_two_leaves_the_bits():
    print("scaling integrator 2 and DAC2 by c = 0.1 and k1 to 0.3")
    reference = simulate(Loop(k1=1.0, k2=1.0, dac2=1.5), 4096, amplitude=0.5)
    scaled = simulate(Loop(k1=0.3, k2=0.1 / 0.3, dac2=0.15), 4096, amplitude=0.5)
    assert np.array_equal(reference.decisions, scaled.decisions)


def test_ideal_loop_stays_under_linear_ceiling():
    loop = Loop(k1=1.0, k2=1.0, dac2=1.5)
    starts = starting_states(loop)
    values = sqnr_over_starts(loop, [1.0], starts)[0]
    print(f"ideal loop without resonator, ten starts: {np.round(values, 1)} dB")
    assert values.max() < 73.2
    assert values.min() > 60


def test_resonator_raises_median_sqnr():
    plain = Loop(k1=1.0, k2=1.0, dac2=1.5)
    loop = resonated(k1=1.0, c=1.0)
    starts = starting_states(plain)
    without = np.median(sqnr_over_starts(plain, [1.0], starts))
    with_zero = np.median(sqnr_over_starts(loop, [1.0], starts))
    print(f"median SQNR {without:.1f} dB without the resonator, {with_zero:.1f} dB with the zero at 10 kHz")
    assert with_zero > without + 1.5
    assert loop.zero_hz == pytest.approx(10e3)


def test_loop_gain_factor_grows_and_shrinks_peaks():
    loop = resonated()
    starts = starting_states(loop, count=3)
    peak1, peak2 = peaks(loop, [0.8, 1.0, 1.25], starts, cycles=8192)
    print(f"integrator 1 peaks {np.round(peak1, 3)}, integrator 2 peaks {np.round(peak2, 3)} at 0.8, 1.0, 1.25")
    assert peak1[2] > peak1[1] and peak2[2] > peak2[1]
    assert peak1[0] < peak1[1] and peak2[0] < peak2[1]

    # Ask for the factors in falling order, so the peaks must fall with them
    falling1, falling2 = peaks(loop, [1.25, 1.0, 0.8], starts, cycles=8192)
    print(f"integrator 1 peaks {np.round(falling1, 3)}, integrator 2 peaks {np.round(falling2, 3)} at 1.25, 1.0, 0.8")
    assert falling1[0] > falling1[1] > falling1[2] and falling2[0] > falling2[1] > falling2[2]


def test_exact_periods_against_an_ode_solver():
    unity = 2 * np.pi * 5e6 / CLOCK
    loop = resonated(gain1=300.0, unity1=unity, gain2=100.0, unity2=unity, delay=0.1)
    cycles = 40
    run = simulate(loop, cycles, amplitude=0.5, tone_bin=50, record=4096, keep_states=True)
    omega = 2 * np.pi * 50 / 4096
    load1, load2 = loop.weight_load1, loop.weight_load2

    def slope(time, state, level):
        x1, p1, x2, p2 = state
        u = 0.5 * np.sin(omega * time)
        return [unity * (p1 - x1) - unity * x1 / 300.0,
                loop.k1 * u - loop.g * x2 - load1 * (p1 - x1) - loop.k1 * level,
                unity * (p2 - x2) - unity * x2 / 100.0,
                loop.k2 * x1 - load2 * (p2 - x2) - loop.dac2 * level]

    print("integrating the same loop with an ODE solver over 40 periods, split at the decision delay")
    state = np.zeros(4)
    old = 1.0
    largest = 0.0
    for cycle in range(cycles):
        largest = max(largest, abs(state[0] - run.x1[cycle, 0]), abs(state[2] - run.x2[cycle, 0]))
        new = run.decisions[cycle, 0]
        for first, last, level in ((0.0, loop.delay, old), (loop.delay, 1.0, new)):
            span = (cycle + first, cycle + last)
            state = solve_ivp(slope, span, state, args=(level,), rtol=1e-10, atol=1e-12).y[:, -1]
        old = new
    print(f"  largest difference in x1 and x2 at the sampling instants: {largest:.2e}")
    assert largest < 1e-6


def test_peaks_include_the_inside_of_the_period():
    loop = resonated()
    coarse = simulate(loop, 4096, amplitude=0.7, substeps=1, keep_states=True)
    fine = simulate(loop, 4096, amplitude=0.7, substeps=8, keep_states=True)
    for label, sampled, one, eight in (("1", fine.x1, coarse.peak1[0], fine.peak1[0]),
                                       ("2", fine.x2, coarse.peak2[0], fine.peak2[0])):
        print(f"integrator {label}: sampled peak {np.abs(sampled).max():.4f}, one sub-step {one:.4f}, "
              f"eight sub-steps {eight:.4f}")
        assert eight >= one >= np.abs(sampled).max()


def median_after_code_change(loop, starts, codes, capacitance):
    gains = capacitance[codes[0]] / capacitance[codes]
    cycles = len(codes)
    run = simulate(loop, cycles, amplitude=10 ** (-3 / 20), start=starts,
                   gain=np.repeat(gains[:, None], len(starts), axis=1), peaks_from=SETTLE)
    tail = cycles - RECORD
    return run, np.median(sqnr(run, settle=tail))


def test_one_step_code_change_keeps_the_loop():
    loop = resonated()
    starts = starting_states(loop)
    capacitance = 0.6 + np.arange(32) * 1.1 / 31
    cycles = SETTLE + 2048 + RECORD
    steady = np.full(cycles, 11)
    stepped = code_steps(11, 10, cycles, first=SETTLE + 2048)
    jumped = code_steps(11, 6, cycles, first=SETTLE + 2048, every=1)
    base, base_median = median_after_code_change(loop, starts, steady, capacitance)
    step, step_median = median_after_code_change(loop, starts, stepped, capacitance)
    jump, jump_median = median_after_code_change(loop, starts, jumped, capacitance)
    print(f"code 11 held: peaks {base.peak1.max():.3f} and {base.peak2.max():.3f}, median SQNR {base_median:.1f} dB")
    print(f"one step to 10: peaks {step.peak1.max():.3f} and {step.peak2.max():.3f}, median {step_median:.1f} dB")
    print(f"five steps to 6: peaks {jump.peak1.max():.3f} and {jump.peak2.max():.3f}, median {jump_median:.1f} dB")
    assert (stepped[SETTLE + 2048:] == 10).all() and (stepped[:SETTLE + 2048] == 11).all()

    # One step stays inside 75% of the swing that a 0.975 FS limit allows
    assert step.peak1.max() < 0.975 and step.peak2.max() < 0.975
    assert abs(step_median - base_median) < 1.0
    assert np.all(np.abs(step.decisions) == 1)


def test_code_steps_walk_one_at_a_time():
    codes = code_steps(20, 17, 400, first=10, every=64)
    print(f"codes at 0, 10, 74, 138, 202: {codes[[0, 10, 74, 138, 202]]}")
    assert list(codes[[0, 9, 10, 73, 74, 137, 138, 399]]) == [20, 20, 19, 19, 18, 18, 17, 17]
    assert np.all(np.abs(np.diff(codes)) <= 1)


@pytest.mark.parametrize("target, expected, flags", [
    # A quarter step above code 12: the flag is high up to 12 and low from 13
    (12.25, 12, {11: True, 12: True, 13: False, 14: False}),
    # Three quarters above code 12: high up to 13 and low from 14
    (12.75, 13, {12: True, 13: True, 14: False, 15: False}),
])
def test_trim_search_rounds_to_the_nearest_code(target, expected, flags):
    print(f"searching for a target at code {target}")
    for code, level in flags.items():
        assert replica_flag(code, target) is level
    assert search(lambda code: replica_flag(code, target)) == expected


def test_trim_search_ends_of_range():
    print("targets below code 0 and above code 31")
    assert search(lambda code: replica_flag(code, -3.0)) == 0
    assert search(lambda code: replica_flag(code, 40.0)) == 31
    assert [search(lambda code: replica_flag(code, value)) for value in np.arange(0, 31, 1.0)] == list(range(31))


def test_finite_ota_gain_costs_sqnr():
    ideal = resonated()
    finite = resonated(gain1=100.0, unity1=2 * np.pi * 5e6 / CLOCK, gain2=100.0, unity2=2 * np.pi * 5e6 / CLOCK)
    starts = starting_states(ideal)
    best = np.median(sqnr_over_starts(ideal, [1.0], starts))
    low = np.median(sqnr_over_starts(finite, [1.0], starts))
    print(f"median SQNR {best:.1f} dB with ideal OTAs, {low:.1f} dB at 40 dB gain")
    assert low < best


def test_decision_delay_of_two_percent():
    ideal = resonated()
    late = resonated(delay=0.02)
    starts = starting_states(ideal)
    best = np.median(sqnr_over_starts(ideal, [1.0], starts))
    delayed = np.median(sqnr_over_starts(late, [1.0], starts))
    print(f"median SQNR {best:.1f} dB without delay, {delayed:.1f} dB at 2% of T")
    assert best - delayed < 1.0


def test_edge_error_follows_equation_one():
    loop = resonated()
    cycles = 512
    timing = np.random.default_rng(3).normal(0, 0.01, (cycles, 1))
    plain = simulate(loop, cycles, amplitude=0.5)
    bits = plain.decisions[:, 0]
    change = np.diff(np.concatenate([[1.0], bits]))
    print("comparing a timing error with the same error given as an additive sequence")
    by_edge = simulate(loop, cycles, amplitude=0.5, edge_error=timing, keep_states=True)
    by_sequence = simulate(loop, cycles, amplitude=0.5, dac_error=change[:, None] * timing, keep_states=True)
    same = np.argmax(by_edge.decisions[:, 0] != bits) if np.any(by_edge.decisions[:, 0] != bits) else cycles
    assert same > 2
    first = min(same, cycles)
    assert np.allclose(by_edge.x2[:first], by_sequence.x2[:first])


@pytest.mark.parametrize("arguments, message", [
    ({"k1": -0.3}, "k1 must be positive"),
    ({"k2": 0.0}, "k2 must be positive"),
    ({"g": -1e-3}, "g must be zero or positive"),
    ({"delay": 1.2}, "decision delay"),
    ({"gain1": 100.0}, "needs both"),
    ({"levels": (1.0, -1.0)}, "ascending"),
])
def test_loop_refuses_bad_coefficients(arguments, message):
    print(f"building a loop with {arguments}")
    values = {"k1": 0.3, "k2": 0.33, "dac2": 0.15}
    values.update(arguments)
    with pytest.raises(DesignError, match=message):
        Loop(**values)


@pytest.mark.parametrize("gain, message", [
    (0.0, "positive and finite"),
    (np.nan, "positive and finite"),
    (np.ones((3, 2)), "needs 100 rows"),
])
def test_simulate_refuses_bad_gain(gain, message):
    print(f"simulating with a loop-gain factor of {gain!r}")
    with pytest.raises(DesignError, match=message):
        simulate(resonated(), 100, gain=gain)


def test_one_gain_sequence_serves_every_start():
    loop = resonated()
    starts = starting_states(loop, count=3)
    sequence = np.full((600, 1), 1.0)
    sequence[300:] = 1.05
    print("one loop-gain sequence for three starts, against the same sequence given per start")
    shared = simulate(loop, 600, start=starts, gain=sequence)
    separate = simulate(loop, 600, start=starts, gain=np.repeat(sequence, 3, axis=1))
    assert np.array_equal(shared.decisions, separate.decisions)
    assert np.allclose(shared.peak1, separate.peak1) and np.allclose(shared.peak2, separate.peak2)


def test_simulate_refuses_mismatched_batches():
    print("giving three starts with two loop-gain factors")
    with pytest.raises(DesignError, match="batch sizes disagree"):
        simulate(resonated(), 100, gain=[1.0, 1.1], start=np.zeros((3, 2)))


def test_multilevel_quantizer():
    one_bit = Loop(k1=1.0, k2=1.0, dac2=1.5)
    two_bit = Loop(k1=1.0, k2=1.0, dac2=1.5, levels=(-1.0, -1 / 3, 1 / 3, 1.0))
    coarse = simulate(one_bit, SETTLE + RECORD, amplitude=0.5)
    fine = simulate(two_bit, SETTLE + RECORD, amplitude=0.5)
    levels = np.unique(fine.decisions)
    print(f"four-level decisions {np.round(levels, 3)}, SQNR {sqnr(fine)[0]:.1f} dB against {sqnr(coarse)[0]:.1f} dB")
    assert np.allclose(levels, [-1.0, -1 / 3, 1 / 3, 1.0])
    assert sqnr(fine)[0] > sqnr(coarse)[0] + 5

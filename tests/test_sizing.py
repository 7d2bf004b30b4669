# Modulator sizing

import json
from pathlib import Path

import numpy as np
import pytest

from giaprimlib import DesignError
from giaprimlib.behavioural.loop import Loop
from giaprimlib.behavioural.study import sqnr_over_starts, starting_states
from giaprimlib.sizing import description as blocks
from giaprimlib.sizing import fitted, loopgain, noise, trim
from giaprimlib.sizing.design import real_loop
from giaprimlib.sizing.report import budgets, code_step
from giaprimlib.sizing.passives import Passives

ROOT = Path(__file__).resolve().parents[1]
KITS = ("sky130", "sg13g2")
KT4 = 4 * 1.380649e-23 * 300.15


class LinearPassives:
    """RC that falls linearly with temperature, with its own slope per corner."""

    corners = ("typ", "rcmin", "rcmax")

    def __init__(self, slopes, levels=None):
        self.slopes = slopes
        self.levels = levels or {"typ": 1.0, "rcmin": 0.8, "rcmax": 1.25}

    def rc(self, corner, temp):
        return self.levels[corner] * (1 + self.slopes[corner] * (temp - 27))


@pytest.fixture(scope="module")
def sized():
    results = {}
    for kit in KITS:
        path = ROOT / "build" / kit / "sizing.json"
        if not path.is_file():
            pytest.fail(f"{path} is missing: run make, which writes it, before the tests")
        results[kit] = json.loads(path.read_text())
    return results


def test_r1_noise_against_hand_calculation():
    # 2 x 4kT x 500 kOhm x 20 kHz = 3.315e-10 V2 against 0.125 V2 is -85.76 dB
    design = {"full_scale": 1.0, "r1": 500e3, "r2": 1.5e6, "k1": 0.3, "band": 20e3, "period": 1 / 2.56e6,
              "dac1_current": 1e-6, "dac2_current": 0.125e-6, "gm_over_id": 4.0, "ota1_density": 130e-9,
              "ota2_density": 200e-9, "t_series": 0.9e6, "t_arm": 4e6, "t_shunt": 0.1e6, "distortion_db": -85}
    entries = noise.budget(design)
    hand = 10 * np.log10(2 * KT4 * 500e3 * 20e3 / 0.125)
    print(f"R1 entry {entries['r1']:.2f} dB against the hand value {hand:.2f} dB")
    assert hand == pytest.approx(-85.76, abs=0.01)
    assert entries["r1"] == pytest.approx(hand, abs=0.05)

    # The arm sees 4 MOhm plus 0.9 MOhm in parallel with 0.1 MOhm
    arm = 4e6 + 0.09e6
    assert entries["ota1_noise_gain"] == pytest.approx(1 + 500e3 / arm, rel=1e-6)
    assert entries["resonator_arm"] == pytest.approx(10 * np.log10(2 * KT4 / arm * 500e3 ** 2 * 20e3 / 0.125), abs=0.05)
    assert entries["resonator_arm"] - entries["r1"] == pytest.approx(10 * np.log10(500e3 / arm), abs=0.05)


def test_jitter_entry_against_hand_calculation():
    # (100 ps / 390.625 ns)^2 x 2.35 / 64 against 0.125 is -77.2 dB
    value = noise.jitter_db(100e-12, 1 / 2.56e6, 2.35, 64)
    print(f"jitter entry {value:.2f} dB")
    assert value == pytest.approx(-77.2, abs=0.05)


def test_t_network_against_nodal_analysis():
    series, arm, shunt = 0.9e6, 4e6, 0.1e6
    conductance = np.array([[1 / series + 1 / arm + 1 / shunt]])
    middle = np.linalg.solve(conductance, [1.0 / series])[0]
    current = middle / arm
    print(f"T network: {1 / current / 1e6:.3f} MOhm from nodal analysis")
    assert noise.t_network_resistance(series, arm, shunt) == pytest.approx(1 / current, rel=1e-9)
    assert noise.t_network_input(series, arm, shunt) == pytest.approx(arm + series * shunt / (series + shunt))


def test_power_sum_and_sndr():
    print("adding -80 dB and -80 dB, and an SQNR of 70 dB with thermal noise at -70 dB")
    assert noise.power_sum_db([-80.0, -80.0]) == pytest.approx(-76.99, abs=0.01)
    assert noise.sndr_db(70.0, -70.0) == pytest.approx(66.99, abs=0.01)


def test_array_targets_and_capacitance():
    array = trim.Array(bits=5, fixed_units=17, unit=0.036)
    print(f"array from {array.low:.3f} to {array.high:.3f}, largest step {array.largest_step:.4f}")
    assert array.low == pytest.approx(0.612)
    assert array.high == pytest.approx(1.728)
    assert array.capacitance(0) == pytest.approx(0.612)
    assert array.target(1 / array.capacitance(11)) == pytest.approx(11)
    assert array.largest_step == pytest.approx(1 / 17)
    with pytest.raises(DesignError, match="outside 0 to 31"):
        array.capacitance(32)
    with pytest.raises(DesignError, match="outside 0 to 31"):
        array.capacitance(-1)


def test_design_array_covers_the_spread():
    passives = LinearPassives({"typ": -2e-3, "rcmin": -2e-3, "rcmax": -2e-3})
    array, low, high = trim.design_array(passives, 5, 0.02)
    print(f"needed {low:.3f} to {high:.3f}, array {array.low:.3f} to {array.high:.3f}")
    assert low == pytest.approx(1 / (1.25 * (1 + 2e-3 * 67)))
    assert high == pytest.approx(1 / (0.8 * (1 - 2e-3 * 58)))
    assert array.low <= low * 0.98 + 1e-12 and array.high >= high * 1.02 - 1e-12


@pytest.mark.parametrize("steep", ["rcmin", "rcmax"])
def test_drift_takes_the_steepest_corner_in_either_order(steep):
    slopes = {"typ": -1e-3, "rcmin": -1e-3, "rcmax": -1e-3}
    slopes[steep] = -3e-3
    passives = LinearPassives(slopes)
    value = trim.drift(passives, 20)
    hand = max((1 - 3e-3 * (temp - 27)) / (1 - 3e-3 * (temp + 20 - 27)) for temp in range(-40, 66, 5))
    print(f"steep corner {steep}: drift over 20 K {value:.4f}, hand {hand:.4f}")
    assert value == pytest.approx(hand)


def test_gain_bounds_against_hand_calculation():
    array = trim.Array(bits=5, fixed_units=20, unit=0.03)
    low, high = trim.gain_bounds(array, 0.04, 1.05)
    print(f"bounds {low:.4f} to {high:.4f}")
    assert high == pytest.approx(1.05 * 1.05 / 0.96)
    assert low == pytest.approx(1 / (1.05 * 1.05 * 1.04))


def test_retrim_interval_just_inside_and_just_past_the_window():
    passives = LinearPassives({"typ": -2e-3, "rcmin": -2e-3, "rcmax": -2e-3})
    array = trim.Array(bits=5, fixed_units=20, unit=0.03)
    low15, high15 = trim.gain_bounds(array, 0.04, trim.drift(passives, 15))
    low20, high20 = trim.gain_bounds(array, 0.04, trim.drift(passives, 20))
    print(f"bounds {low15:.4f} to {high15:.4f} at 15 K, {low20:.4f} to {high20:.4f} at 20 K")

    # A window edge just past the 15 K bound allows 15 K and no more
    assert trim.retrim_interval(passives, array, 0.04, low15 - 1e-6, high15 + 1e-6, 5) == 15
    assert trim.retrim_interval(passives, array, 0.04, low15 - 1e-6, high15 - 1e-6, 5) == 10
    assert trim.retrim_interval(passives, array, 0.04, low15 + 1e-6, high15 + 1e-6, 5) == 10
    assert trim.retrim_interval(passives, array, 0.04, low20 - 1e-6, high20 + 1e-6, 5) == 20
    assert trim.retrim_interval(passives, array, 0.04, 0.99, 1.01, 5) is None


def test_bench_condition_against_hand_calculation():
    passives = LinearPassives({"typ": -2e-3, "rcmin": -2e-3, "rcmax": -2e-3})
    array = trim.Array(bits=5, fixed_units=20, unit=0.03)
    hot = trim.bench_condition(passives, array, "ss_hot_rcmin", 85, 15, -1)
    rc_trim = 0.8 * (1 - 2e-3 * (70 - 27))
    target = 1 / (rc_trim * 0.03) - 20
    print(f"hot corner: trim at {hot['trim_temp']} C, target {hot['target']:.3f} (hand {target:.3f}), "
          f"found {hot['found']}, run {hot['run_code']}")
    assert hot["trim_temp"] == 70
    assert hot["target"] == pytest.approx(target)
    assert hot["found"] == int(round(target))
    assert hot["run_code"] == hot["found"] - 1
    assert hot["gain"] == pytest.approx(1 / (0.8 * (1 - 2e-3 * 58) * 0.03 * (20 + hot["run_code"])))
    cold = trim.bench_condition(passives, array, "ff_cold_rcmax", -40, 15, +1)
    assert cold["trim_temp"] == -25 and cold["run_code"] == cold["found"] + 1


def test_window_edges_on_a_synthetic_curve(monkeypatch):
    grid = loopgain.GRID

    # Expected worst start: a plateau of 71 dB from 0.9 to 1.2 that falls by 4 dB per 0.1 outside
    def curve(loop, factors, starts, **options):
        level = 71 - 40 * np.clip(0.9 - factors, 0, None) - 40 * np.clip(factors - 1.2, 0, None)
        return np.repeat(level[:, None], len(starts), axis=1)

    monkeypatch.setattr(loopgain, "sqnr_over_starts", curve)
    monkeypatch.setattr(loopgain, "starting_states", lambda loop, count, seed: np.zeros((count, 2)))
    window = loopgain.window(Loop(k1=1.0, k2=1.0, dac2=1.5), margin_db=0.5)
    print(f"synthetic window {window.low} to {window.high}")
    assert window.nominal_db == pytest.approx(71.0)
    # Smoothed over 0.85 to 0.95 the curve reads 70.4 dB at 0.9, just past the 70.5 dB edge, and 70.8 dB at 0.925
    assert window.low == pytest.approx(0.925)
    assert window.high == pytest.approx(1.175)
    assert window.low in grid and window.high in grid


def test_moving_average():
    print("smoothing a step over three points")
    assert np.allclose(loopgain.moving_average(np.array([0.0, 0.0, 3.0, 3.0]), 3), [0.0, 1.0, 2.0, 3.0])
    with pytest.raises(DesignError, match="odd"):
        loopgain.moving_average(np.zeros(4), 4)


def test_largest_scaling():
    print("scaling to a 0.99 FS limit")
    assert loopgain.largest_scaling(0.99, 3.3, 9.9) == pytest.approx((0.3, 0.1))
    with pytest.raises(DesignError, match="must be positive"):
        loopgain.largest_scaling(0.0, 3.3, 9.9)


def test_passives_read_both_kits():
    for kit in KITS:
        passives = Passives.load(kit)
        print(f"{kit}: RC from {passives.rc('rcmin', 85):.3f} to {passives.rc('rcmax', -40):.3f}, "
              f"drift {passives.tc_ppm():.0f} ppm/K ({passives.drift_source['typ']})")
        assert passives.rc("typ", 27) == pytest.approx(1.0, abs=1e-3)
        assert passives.rc("rcmin", 85) < passives.rc("typ", 27) < passives.rc("rcmax", -40)

        # The same order with the corners held and the temperatures exchanged
        assert passives.rc("rcmin", 27) < passives.rc("typ", 27) < passives.rc("rcmax", 27)
        for corner in ("rcmin", "typ", "rcmax"):
            assert passives.rc(corner, 85) < passives.rc(corner, 27) < passives.rc(corner, -40), corner
        assert passives.tc_ppm() < -1000
    assert Passives.load("sky130").drift_source["typ"] == "declared"
    assert Passives.load("sg13g2").drift_source["typ"] == "simulated"


@pytest.mark.parametrize("call, message", [
    (lambda: Passives.load("nokit"), "no kit table for 'nokit'"),
    (lambda: Passives.load("sky130").rc("slow", 27), "unknown passive corner"),
    (lambda: Passives.load("sky130").rc("typ", 125), "outside the kit table"),
    (lambda: Passives.load("sky130").mim_side(-1e-15), "capacitance must be positive"),
    (lambda: Passives.load("sg13g2").unit_length(100.0), "shorter than its heads"),
    (lambda: Loop(k1=0.3, k2=0.3, dac2=0.15).scaled(0.0), "loop-gain factor must be positive"),
])
def test_refusals(call, message):
    print(f"expecting a refusal: {message}")
    with pytest.raises(DesignError, match=message):
        call()


def test_mim_side_against_hand_calculation():
    passives = Passives.load("sg13g2")
    area, perimeter = passives.mim()
    side = passives.mim_side(200e-15)
    print(f"a 200 fF SG13G2 unit is {side:.3f} um square")
    assert area * side ** 2 + 4 * perimeter * side == pytest.approx(200.0, rel=1e-9)


def test_description_refuses_a_kit_and_a_missing_entry(tmp_path):
    description = blocks.load()
    with pytest.raises(DesignError, match="unknown kit 'nokit'"):
        blocks.kit_entries(description, "nokit")

    print("dropping r1_ohm, making the DAC2 fraction negative and breaking the YAML")
    text = (ROOT / "design" / "dsm.yaml").read_text()
    missing = tmp_path / "missing.yaml"
    missing.write_text(text.replace("    r1_ohm: 500.0e+3\n", ""))
    with pytest.raises(DesignError, match="kits.sky130.r1_ohm is missing"):
        blocks.kit_entries(blocks.load(missing), "sky130")
    negative = tmp_path / "negative.yaml"
    negative.write_text(text.replace('dac2_fraction: "2/13"', 'dac2_fraction: "-2/13"', 1))
    with pytest.raises(DesignError, match="dac2_fraction must be a positive number"):
        blocks.kit_entries(blocks.load(negative), "sky130")
    garbled = tmp_path / "garbled.yaml"
    garbled.write_text("loop: [unclosed\n")
    with pytest.raises(DesignError, match="not valid YAML"):
        blocks.load(garbled)
    with pytest.raises(DesignError, match="cannot read"):
        blocks.load(tmp_path / "absent.yaml")


@pytest.mark.parametrize("kit", KITS)
def test_sized_design_meets_its_own_rules(sized, kit):
    result = sized[kit]
    entries = blocks.kit_entries(blocks.load(), kit)
    loop, parts = result["loop"], result["components"]
    print(f"{kit}: k1 {loop['k1']:.3f}, c {loop['c']:.3f}, zero {loop['zero_hz'] / 1e3:.2f} kHz, "
          f"interval {result['trim']['retrim_interval_k']} K, noise {result['noise']['27']['sum']:.1f} dB")

    # Coefficients against the components, a second calculation
    period = 1 / 2.56e6
    loop_entries = blocks.load()["loop"]
    assert loop["k1"] == pytest.approx(period / (entries["r1_ohm"] * parts["c1_f"]))
    assert loop["k2"] == pytest.approx(period / (parts["r2_ohm"] * parts["c2_f"]))
    assert loop["dac2"] == pytest.approx(loop_entries["dac2_over_c"] * loop["c"])
    assert loop["zero_hz"] == pytest.approx(loop_entries["zero_hz"], rel=0.03)

    # DAC2's current against its weight: I2 R2 / (I1 R1) = dac2 / k2, since DAC1's weight is k1
    current_ratio = parts["dac2_current_a"] / parts["dac1_current_a"]
    assert current_ratio * parts["r2_ohm"] / entries["r1_ohm"] == pytest.approx(loop["dac2"] / loop["k2"])

    # Budgets and bounds
    assert parts["t_arm_units"] >= 8 * parts["r1_units"]
    assert result["noise"]["27"]["ota1_noise_gain"] <= 1.125
    assert result["noise"]["27"]["sum"] <= entries["thermal_limit_db"]
    assert all(row["use"] <= 0.75 for row in result["swing"])
    assert result["trim"]["low"] <= result["trim"]["needed_low"]
    assert result["trim"]["high"] >= result["trim"]["needed_high"]
    assert all(expected["sndr_worst"] >= 68 for expected in result["expected"].values())


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_budget_takes_the_greatest_ota_current(sized, order):
    corners = {"ota1": [("tt", 18.0e-6), ("ss_hot_rcmin", 23.5e-6)],
               "ota2": [("tt", 30.0e-6), ("ff_cold_rcmax", 41.25e-6)]}
    if order == "falling":
        corners = {cell: pairs[::-1] for cell, pairs in corners.items()}
    measured = {cell: dict(pairs) for cell, pairs in corners.items()}
    _, current, _ = budgets("sky130", blocks.load(), sized["sky130"], measured)
    print(f"corners in {order} order: OTA1 {current['OTA1']} uA, OTA2 {current['OTA2']} uA budgeted")
    assert current["OTA1"] == pytest.approx(23.5)
    assert current["OTA2"] == pytest.approx(41.25)


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss: residual and one adverse step alone take the loop gain past "
                                        "the window's edge on both kits, so no re-trim interval fits")
@pytest.mark.parametrize("kit", KITS)
def test_retrim_interval_meets_the_window(sized, kit):
    trim_result = sized[kit]["trim"]
    low, high = sized[kit]["loop"]["window"]
    print(f"{kit}: window {low} to {high}, bounds {trim_result['gain_low']:.3f} to {trim_result['gain_high']:.3f} "
          f"at {trim_result['retrim_interval_k']} K")
    assert trim_result["window_met"]
    assert low <= trim_result["gain_low"] and trim_result["gain_high"] <= high


def one_step_at_the_highest_gain(result):
    description = blocks.load()
    trim_result = result["trim"]
    models, _ = fitted.load(result["kit"])
    loop = real_loop({**result["loop"], **result["components"]}, description["loop"], models["ss_hot_rcmin"])
    starts = starting_states(loop, count=10, seed=description["loop"]["start_seed"])
    array = trim.Array(trim_result["bits"], trim_result["fixed_units"], trim_result["unit"])
    code = int(trim_result["bench"]["ss_hot_rcmin"]["run_code"])
    outcome = {}
    for label, steps in (("held", 0), ("stepped", 1)):
        peak1, peak2, median = code_step(loop, starts, array, trim_result["gain_high"], code, steps, 64)
        outcome[label] = (max(peak1, peak2), median)
    return outcome


@pytest.mark.parametrize("kit", KITS)
def test_one_step_at_the_highest_loop_gain(sized, kit):
    outcome = one_step_at_the_highest_gain(sized[kit])
    allowed = sized[kit]["inputs"]["allowed_fs"]
    print(f"{kit}: held peak {outcome['held'][0]:.3f} FS, median {outcome['held'][1]:.1f} dB; "
          f"one step peak {outcome['stepped'][0]:.3f} FS, median {outcome['stepped'][1]:.1f} dB")
    assert outcome["stepped"][0] < allowed
    assert abs(outcome["stepped"][1] - outcome["held"][1]) < 1.0


@pytest.mark.parametrize("kit", KITS)
def test_worst_of_fifty_reaches_the_requirement(sized, kit):
    result = sized[kit]
    judged = result["judged"]
    print(f"{kit}: worst of {judged['starts']} starts, thermal sum {judged['thermal_db']:.1f} dB at "
          f"{judged['temp_c']} C, against {judged['least_db']} dB")
    for corner, expected in result["expected"].items():
        print(f"  {corner}: median {expected['sqnr_median']:.2f}, worst of ten {expected['sqnr_worst_ten']:.2f}, "
              f"worst of fifty {expected['sqnr_worst']:.2f} dB SQNR, {expected['sndr_judged']:.2f} dB SNDR")

        # The judged SNDR again from the worst SQNR and the hot sum
        assert expected["sndr_judged"] == pytest.approx(noise.sndr_db(expected["sqnr_worst"], judged["thermal_db"]))
        assert expected["sqnr_worst"] <= expected["sqnr_worst_ten"] <= expected["sqnr_median"]
    assert judged["starts"] == 50
    assert judged["meets"] == (judged["fits_current"] and all(expected["meets"] for expected in result["expected"].values()))
    assert all(expected["sndr_judged"] >= 68.5 for expected in result["expected"].values())


@pytest.mark.parametrize("kit", KITS)
def test_fits_are_of_the_drawn_otas(sized, kit):
    fits = sized[kit]["fits"]
    print(f"{kit}: fitted {fits['fitted']}, sized {fits['sized']}")
    assert fits["current"], ("the OTA fits are of other OTAs than this sizing draws: build, run signoff on both dsm "
                             "configurations and write the fits again with scripts/ota_fit.py --fits")


@pytest.mark.parametrize("kit", KITS)
def test_integrator2_bits_are_the_fewest_that_keep_the_requirement(sized, kit):
    trim_result = sized[kit]["trim"]
    rows = trim_result["integrator2"]
    for row in rows:
        print(f"{kit}: {row['bits']} bits, rounding {100 * row['rounding']:.2f} %, worst SNDR "
              f"{min(row['sndr_judged'].values()):.2f} dB, {'meets' if row['meets'] else 'misses'}")
    assert [row["bits"] for row in rows] == sorted((row["bits"] for row in rows), reverse=True)
    assert rows[0]["bits"] == trim_result["bits"] and rows[0]["rounding"] == 0

    # Fewest bits from which every larger count keeps the requirement
    fewest = None
    for row in rows:
        if not all(value >= 68.5 for value in row["sndr_judged"].values()):
            break
        fewest = row["bits"]
    assert trim_result["integrator2_bits"] == fewest


def test_c_grid_rounds_down_and_refuses_less_than_a_step():
    from giaprimlib.sizing.design import on_grid
    print("0.135, 0.13499 and 0.1399 on a 0.005 grid, and 0.004 under one step")
    assert on_grid(0.135, 0.005) == pytest.approx(0.135)
    assert on_grid(0.13499, 0.005) == pytest.approx(0.130)
    assert on_grid(0.1399, 0.005) == pytest.approx(0.135)
    with pytest.raises(DesignError, match="under one step"):
        on_grid(0.004, 0.005)


@pytest.mark.parametrize("value, expected", [("2/13", 2 / 13), ("24/13", 24 / 13), (0.125, 0.125), ("1.5", 1.5)])
def test_ratio_entries_read_as_fractions(value, expected):
    print(f"{value!r} read as {blocks.ratio(value, 'loop.dac2_over_c')}")
    assert blocks.ratio(value, "loop.dac2_over_c") == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("value", ["2/0", "two thirds", "1/"])
def test_garbled_ratio_entry_fails_plainly(value):
    with pytest.raises(DesignError, match="not a number or a fraction"):
        blocks.ratio(value, "kits.nokit.dac2_fraction")


def thermal_at_resistor_corner(result, kit, corner, temp):
    """The noise sum with every resistor at its corner and the DAC currents following VREF / R_REF."""
    from giaprimlib.sizing.design import noise_values
    description = blocks.load()
    entries = blocks.kit_entries(description, kit)
    values = noise_values(entries, {**result["loop"], **result["components"]}, result["inputs"]["full_scale_v"],
                          description["band_hz"], 1 / description["clock_hz"])
    passives = Passives.load(kit)
    factor = passives.resistance(corner, temp) / passives.resistance("typ", 27.0)
    for key in ("r1", "r2", "t_series", "t_arm", "t_shunt"):
        values[key] *= factor
    for key in ("dac1_current", "dac2_current"):
        values[key] /= factor
    return factor, noise.budget(values, temp)["sum"]


@pytest.mark.parametrize("kit", [pytest.param("sky130"), pytest.param("sg13g2", marks=pytest.mark.xfail(
    strict=True, raises=AssertionError, reason="listed miss: with the resistors at rcmax the SG13G2 thermal and "
                                                "distortion sum reads -77.73 dB at 27 C"))])
def test_thermal_sum_at_every_resistor_corner(sized, kit):
    entries = blocks.kit_entries(blocks.load(), kit)
    sums = {}
    for corner in ("typ", "rcmin", "rcmax"):
        factor, sums[corner] = thermal_at_resistor_corner(sized[kit], kit, corner, 27.0)
        print(f"{kit} {corner}: resistors at {factor:.3f} of typical, sum {sums[corner]:.2f} dB at 27 C")
    assert sums["typ"] == pytest.approx(sized[kit]["noise"]["27"]["sum"], abs=1e-9)
    assert max(sums.values()) <= entries["thermal_limit_db"]


def judged_at(result, kit, corner, gain):
    description = blocks.load()
    models, _ = fitted.load(kit)
    parts = {**result["loop"], **result["components"]}
    starts = fitted.fifty(real_loop(parts, description["loop"], models["tt"]), description["loop"])
    values = sqnr_over_starts(real_loop(parts, description["loop"], models[corner]), [gain], starts)[0]
    return noise.sndr_db(fitted.worst(values), result["judged"]["thermal_db"])


@pytest.mark.parametrize("kit", KITS)
def test_worst_of_fifty_at_the_loop_gain_bounds(sized, kit):
    result = sized[kit]
    trim_result = result["trim"]
    figures = {}
    for label, corner, gain in (("lowest", "ff_cold_rcmax", trim_result["gain_low"]),
                                ("highest", "ss_hot_rcmin", trim_result["gain_high"])):
        figures[label] = judged_at(result, kit, corner, gain)
        print(f"{kit}: {label} loop gain {gain:.3f} with the {corner} fits, judged SNDR {figures[label]:.2f} dB")

    # The bench's own loop gain again, a second calculation of the sizing's figure
    bench = trim_result["bench"]["tt"]["gain"]
    assert judged_at(result, kit, "tt", bench) == pytest.approx(result["expected"]["tt"]["sndr_judged"], abs=1e-9)
    assert min(figures.values()) >= 68.5


@pytest.mark.parametrize("kit", KITS)
def test_ota_needs_follow_the_fits(sized, kit):
    models, _ = fitted.load(kit)
    errors = fitted.errors(kit)
    needs = sized[kit]["ota_needs"]
    for name in fitted.OTAS:
        corners = needs[name]["corners"]
        print(f"{kit} {name}: least unity-gain frequency {needs[name]['unity_hz'] / 1e6:.2f} MHz at "
              f"{needs[name]['corner']}, poor fits at {[corner for corner in corners if corners[corner]['poor']]}")
        for corner, entry in corners.items():
            assert entry["unity_hz"] == pytest.approx(models[corner][name].unity_hz)
            assert entry["phase_deg"] == pytest.approx(models[corner][name].phase_margin_deg)
            assert entry["poor"] == (errors[corner][name] > 0.10)
        assert needs[name]["unity_hz"] == min(entry["unity_hz"] for entry in corners.values())

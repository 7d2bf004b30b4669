# Fitted OTAs in the sizing's loop

import importlib.util
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
import yaml

from giaprimlib import DesignError
from giaprimlib.behavioural.loop import CLOCK_HZ, simulate
from giaprimlib.behavioural.ota import TwoPole
from giaprimlib.sizing import description as blocks
from giaprimlib.sizing import design, fitted

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"

# Written models, OTA1 slower than OTA2 as in both kits
OTA1 = TwoPole(gain=8000.0, pole1_hz=440.0, pole2_hz=15e6, zero_hz=-18e6)
OTA2 = TwoPole(gain=4000.0, pole1_hz=2500.0, pole2_hz=50e6, zero_hz=-40e6)
PARTS = {"k1": 0.3, "k2": 0.35, "dac2": 0.2, "g": 0.0, "load1": 0.34}
TONE_BIN, RECORD = 1, 8


def planted(tmp_path, monkeypatch, module, patch):
    """A copy of a module with a deliberate test bug applied, imported under its own name."""
    program = shutil.which("patch")
    assert program, "the patch program is needed to plant the test bugs"
    text = (FAULTS / patch).read_text()
    assert "deliberate test bug" in text.split("\n--- ", 1)[0].lower(), f"{patch} does not say it is a test bug"
    source = Path(module.__file__)
    copy = tmp_path / source.name
    shutil.copyfile(source, copy)
    run = subprocess.run([program, "--batch", "--forward", "--fuzz=0", "--no-backup-if-mismatch", "-i",
                          str(FAULTS / patch), str(copy)], capture_output=True, text=True)
    assert run.returncode == 0, f"{patch} does not apply to {source.name}:\n{run.stdout}{run.stderr}"
    name = f"{source.stem}_planted_{Path(patch).stem}"
    location = importlib.util.spec_from_file_location(name, copy)
    copied = importlib.util.module_from_spec(location)
    monkeypatch.setitem(sys.modules, name, copied)
    location.loader.exec_module(copied)
    return copied


def hand_response(model, frequency_hz):
    s = 2j * np.pi * frequency_hz
    zero = 1 + s / (2 * np.pi * model.zero_hz)
    return model.gain * zero / ((1 + s / (2 * np.pi * model.pole1_hz)) * (1 + s / (2 * np.pi * model.pole2_hz)))


def integrator1_error(builder):
    """Integrator 1's response to the input at an eighth of the clock, against the hand value."""
    loop = builder(PARTS, {"delay_fraction": 0.0}, {"ota1": OTA1, "ota2": OTA2})

    # Cut the DAC and the resonator, so that only the input drives integrator 1
    loop = replace(loop, dac1=0.0, g=0.0)
    run = simulate(loop, 2048, amplitude=0.5, tone_bin=TONE_BIN, record=RECORD, keep_states=True)
    samples = np.arange(1024, 2048)
    phase = np.exp(-2j * np.pi * TONE_BIN / RECORD * samples)
    output = 2 * np.mean(run.x1[samples, 0] * phase)
    tone = 2 * np.mean(0.5 * np.sin(2 * np.pi * TONE_BIN / RECORD * samples) * phase)
    measured = output / tone

    # x1 / u = k1 / (s + (s + load1) / A1(s)), s in units of 1/T
    frequency = TONE_BIN / RECORD * CLOCK_HZ
    s = 2j * np.pi * TONE_BIN / RECORD
    hand = PARTS["k1"] / (s + (s + PARTS["load1"]) / hand_response(OTA1, frequency))
    print(f"  at {frequency / 1e3:.0f} kHz: model {abs(measured):.5f} at {np.degrees(np.angle(measured)):.2f} deg, "
          f"hand {abs(hand):.5f} at {np.degrees(np.angle(hand)):.2f} deg")
    return abs(measured / hand - 1)


def test_worst_of_starts_in_both_orders():
    print("worst of 70.2, 68.9, 71.5 and of the same reversed")
    assert fitted.worst([70.2, 68.9, 71.5]) == 68.9
    assert fitted.worst([71.5, 68.9, 70.2]) == 68.9
    assert fitted.worst([68.9, 70.2]) == fitted.worst([70.2, 68.9]) == 68.9


@pytest.mark.parametrize("values, passes", [([70.1, 68.4, 71.3], False), ([70.1, 68.6, 71.3], True),
                                            ([68.6, 70.1], True), ([68.4, 70.1], False)])
def test_worst_of_starts_against_the_requirement(values, passes):
    worst = fitted.worst(values)
    print(f"starts {values}: worst {worst} dB against 68.5 dB")
    assert fitted.meets(worst, 68.5) is passes


@pytest.mark.parametrize("values, message", [([], "no starts"), ([70.0, float("nan")], "not a number"),
                                             ([float("inf"), 70.0], "not a number")])
def test_empty_or_garbled_set_of_starts_fails(values, message):
    print(f"starts {values}")
    with pytest.raises(DesignError, match=message):
        fitted.worst(values)


def test_requirement_refuses_a_figure_that_is_not_a_number():
    with pytest.raises(DesignError, match="not a number"):
        fitted.meets(float("nan"), 68.5)


def test_effect_of_a_change_in_both_directions():
    base = {"tt": 69.0, "ss_hot_rcmin": 70.0}
    changed = {"tt": 69.5, "ss_hot_rcmin": 69.2}
    result = fitted.effect(changed, base)
    print(f"base {base}, changed {changed}: effect {result}")
    assert result["tt"] == pytest.approx(0.5)
    assert result["ss_hot_rcmin"] == pytest.approx(-0.8)
    with pytest.raises(DesignError, match="differ in corners"):
        fitted.effect({"tt": 69.5}, base)


def test_fitted_integrator_against_hand_calculation():
    print("integrator 1 with OTA1's written two-pole model, through the sizing's loop")
    assert integrator1_error(design.real_loop) < 0.01


def test_hand_calculation_sees_a_pole_in_the_wrong_place():
    # The same check with OTA1's first pole doubled must fail, so that it is sharp enough
    wrong = TwoPole(gain=OTA1.gain, pole1_hz=2 * OTA1.pole1_hz, pole2_hz=OTA1.pole2_hz, zero_hz=OTA1.zero_hz)

    def builder(parts, entries, models):
        return design.real_loop(parts, entries, {"ota1": wrong, "ota2": models["ota2"]})

    print("OTA1's first pole doubled in the loop, the hand value left alone")
    assert integrator1_error(builder) > 0.02


def test_planted_fits_swapped_fail_the_hand_check(tmp_path, monkeypatch):
    print("applying sizing_fits_swapped.patch to a copy of the sizing")
    copy = planted(tmp_path, monkeypatch, design, "sizing_fits_swapped.patch")
    error = integrator1_error(copy.real_loop)
    print(f"  relative error {error:.3f}")
    assert error > 0.02


def test_planted_sign_flip_fails_the_effect_check(tmp_path, monkeypatch):
    print("applying fitted_effect_sign.patch to a copy of the fitted-loop helpers")
    copy = planted(tmp_path, monkeypatch, fitted, "fitted_effect_sign.patch")
    result = copy.effect({"tt": 69.5}, {"tt": 69.0})
    print(f"  a change from 69.0 to 69.5 dB reads {result['tt']:+.2f} dB")
    assert result["tt"] != pytest.approx(0.5)


def test_nokit_has_no_fits():
    print("fits of nokit, and the sizing of nokit")
    with pytest.raises(DesignError, match="no OTA fits of kit nokit"):
        fitted.load("nokit")
    with pytest.raises(DesignError, match="unknown kit 'nokit'"):
        design.size("nokit")


def test_missing_fit_fails_plainly(tmp_path):
    table = yaml.safe_load(fitted.FITS.read_text())
    del table["sky130"]["ff_cold_rcmax"]["ota2"]
    path = tmp_path / "ota_fits.yaml"
    path.write_text(yaml.safe_dump(table))
    print(f"sky130 fits without OTA2 at ff_cold_rcmax, in {path}")
    with pytest.raises(DesignError, match="no complete ota2 fit of sky130 at ff_cold_rcmax"):
        fitted.load("sky130", path)
    with pytest.raises(DesignError, match="cannot read the OTA fits"):
        fitted.load("sky130", tmp_path / "absent.yaml")
    with pytest.raises(DesignError, match="cannot read the OTA fits"):
        fitted.errors("sky130", tmp_path / "absent.yaml")

    # The fit error that the sizing flags poor fits by
    del table["sky130"]["tt"]["ota1"]["error"]
    path.write_text(yaml.safe_dump(table))
    with pytest.raises(DesignError, match="records no fit error"):
        fitted.errors("sky130", path)
    path.write_text("sky130: [unclosed")
    with pytest.raises(DesignError, match="not valid YAML"):
        fitted.errors("sky130", path)


def test_garbled_fit_fails_plainly(tmp_path):
    table = yaml.safe_load(fitted.FITS.read_text())
    table["sg13g2"]["tt"]["ota1"]["pole2_hz"] = -1.0
    path = tmp_path / "ota_fits.yaml"
    path.write_text(yaml.safe_dump(table))
    print("SG13G2 OTA1 at tt with a negative second pole")
    with pytest.raises(DesignError, match="ota1 fit of sg13g2 at tt"):
        fitted.load("sg13g2", path)


def test_fifty_starts_begin_with_the_sizing_ten():
    loop = design.real_loop(PARTS | {"dac2": 0.3, "g": 2.6e-3}, {"delay_fraction": 0.018},
                            {"ota1": OTA1, "ota2": OTA2})
    entries = blocks.load()["loop"]
    starts = fitted.fifty(loop, entries)
    print(f"{len(starts)} starts, seeds {entries['start_seed']} and {entries['more_seed']}")
    assert starts.shape == (entries["starts"] + entries["more_starts"], 2)
    assert np.array_equal(starts[:entries["starts"]],
                          fitted.starting_states(loop, count=entries["starts"], seed=entries["start_seed"]))
    assert len(np.unique(starts, axis=0)) == len(starts)


def test_digest_follows_the_drawn_ota():
    entry = {"devices": {"M1A": {"kind": "n", "l_um": 2.0, "fingers": 4, "w_um": 2.0}}, "miller_units": 2,
             "miller_side_um": 6.1, "zero_length_um": 6.25, "sense_units": 4, "ibias_a": 1e-6,
             "load": {"c_load_f": 7.5e-13}, "supply_a": 2.4e-5}
    other = {**entry, "supply_a": 3.0e-5}
    wider = {**entry, "devices": {"M1A": {**entry["devices"]["M1A"], "w_um": 2.2}}}
    biased = {**entry, "ibias_a": 2e-6}
    print(f"digests {fitted.drawn(entry)}, {fitted.drawn(other)} (current only), {fitted.drawn(wider)} (wider), "
          f"{fitted.drawn(biased)} (twice the bench's bias)")
    assert fitted.drawn(entry) == fitted.drawn(other)
    assert fitted.drawn(entry) != fitted.drawn(wider)
    assert fitted.drawn(entry) != fitted.drawn(biased)
    with pytest.raises(DesignError, match="needs devices"):
        fitted.drawn({"devices": {}})

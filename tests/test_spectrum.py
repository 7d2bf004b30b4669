# SNDR and in-band noise measurement

import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from giaprimlib import DesignError
from giaprimlib.measure import spectrum
from giaprimlib.measure.spectrum import band_noise, measure

SOURCE = Path(spectrum.__file__)
FAULTS = Path(__file__).parent / "faults"

LENGTH = 65536
OSR = 2
TONE_BIN = 1001
AMPLITUDE = 0.5
SIGMA = 0.002

# Checks of the hand calculation that each planted bug must break
CATCHES = {
    "spectrum_window_power.patch": {"signal power", "noise power"},
    "spectrum_swapped_bins.patch": {"SNDR", "signal power", "noise power"},
    "spectrum_tone_off.patch": {"SNDR", "signal power", "noise power"},
}


def sine(length, index, amplitude=1.0, phase=0.3):
    return amplitude * np.sin(2 * np.pi * index * np.arange(length) / length + phase)


def hand_check(module):
    rng = np.random.default_rng(2024)
    record = sine(LENGTH, TONE_BIN, AMPLITUDE) + rng.normal(0.0, SIGMA, LENGTH)
    result = module.measure(record, TONE_BIN, osr=OSR)

    # Work out the expected values from the formula
    # Bins 2 to N/(2 OSR) = 16384 are in band, which is 16383 bins less the 3 tone bins.
    noise_bins = LENGTH // (2 * OSR) - 1 - 3                # 16380
    signal = AMPLITUDE ** 2 / 2                             # 0.25 / 2 = 0.125
    noise = SIGMA ** 2 * noise_bins / (LENGTH / 2)          # 4e-6 * 16380 / 32768 = 1.99951e-6
    sndr = 10 * np.log10(signal / noise)                    # 10 log10(62515.3) = 47.960 dB
    assert noise_bins == 16380 and abs(sndr - 47.960) < 0.001

    # Compare
    failed = set()
    if abs(result.sndr_db - sndr) > 0.2:
        failed.add("SNDR")
    if abs(result.signal_power / signal - 1) > 0.005:
        failed.add("signal power")
    if abs(10 * np.log10(result.noise_power / noise)) > 0.2:
        failed.add("noise power")
    if result.noise_bins != noise_bins:
        failed.add("noise bins")
    print(f"  SNDR {result.sndr_db:.3f} dB against {sndr:.3f} dB, signal {result.signal_power:.6g} against {signal:.6g}, "
          f"noise {result.noise_power:.6g} against {noise:.6g}")
    return failed


def planted(tmp_path, monkeypatch, name):
    program = shutil.which("patch")
    assert program, "the patch program is needed to plant the test bugs"
    copy = tmp_path / "spectrum.py"
    shutil.copyfile(SOURCE, copy)
    run = subprocess.run(
        [program, "--batch", "--forward", "--fuzz=0", "--no-backup-if-mismatch", "-i", str(FAULTS / name), str(copy)],
        capture_output=True, text=True)
    assert run.returncode == 0, f"{name} does not apply to spectrum.py:\n{run.stdout}{run.stderr}"
    assert copy.read_text() != SOURCE.read_text(), f"{name} left spectrum.py unchanged"

    # Import the copy under its own name
    module_name = "spectrum_planted_" + Path(name).stem
    location = importlib.util.spec_from_file_location(module_name, copy)
    module = importlib.util.module_from_spec(location)
    monkeypatch.setitem(sys.modules, module_name, module)
    location.loader.exec_module(module)
    return module


def test_tone_in_white_noise_against_hand_calculation():
    print(f"measuring a {AMPLITUDE} amplitude tone at bin {TONE_BIN} in noise of sigma {SIGMA}, {LENGTH} samples, OSR {OSR}")
    assert hand_check(spectrum) == set()


def test_rms_is_root_of_noise_power():
    print("checking the in-band rms against the noise power")
    rng = np.random.default_rng(5)
    result = measure(sine(8192, 41) + rng.normal(0.0, 0.01, 8192), 41)
    assert result.inband_noise_rms == pytest.approx(np.sqrt(result.noise_power), rel=1e-12)
    assert (result.tone_bin, result.band_edge, result.osr, result.length) == (41, 64, 64, 8192)


def test_second_harmonic_level():
    length, tone_bin, first, second = 8192, 101, 0.5, 0.005
    print(f"measuring a second harmonic {20 * np.log10(second / first):.1f} dBc below a tone at bin {tone_bin}")
    rng = np.random.default_rng(11)
    record = sine(length, tone_bin, first) + sine(length, 2 * tone_bin, second, 1.1) + rng.normal(0.0, 1e-5, length)
    result = measure(record, tone_bin, osr=4)
    assert [(order, index) for order, index, _ in result.harmonics] == [(2, 202), (3, 303), (4, 404), (5, 505)]
    assert result.harmonics[0][2] == pytest.approx(20 * np.log10(second / first), abs=0.1)
    assert result.sndr_db == pytest.approx(20 * np.log10(first / second), abs=0.1)


def test_folded_third_harmonic():
    length, tone_bin, first, third = 4096, 900, 0.5, 0.0005
    print(f"measuring a third harmonic of bin {tone_bin} that folds about N/2 to bin 1396")
    record = sine(length, tone_bin, first) + sine(length, 3 * tone_bin, third, 0.7)
    result = measure(record, tone_bin, osr=1)
    levels = {order: (index, level) for order, index, level in result.harmonics}
    assert [levels[order][0] for order in (2, 3, 4, 5)] == [1800, 1396, 496, 404]
    assert levels[3][1] == pytest.approx(20 * np.log10(third / first), abs=0.1)


def test_band_noise_shares_bin_power():
    print("comparing band_noise with the noise of measure and with white noise in the lower half band")
    rng = np.random.default_rng(3)
    noise = rng.normal(0.0, SIGMA, LENGTH)
    result = measure(sine(LENGTH, TONE_BIN, AMPLITUDE) + noise, TONE_BIN, osr=OSR)
    total = band_noise(sine(LENGTH, TONE_BIN, AMPLITUDE) + noise, 2, result.band_edge,
                       exclude=(TONE_BIN - 1, TONE_BIN, TONE_BIN + 1))
    assert total == pytest.approx(result.noise_power, rel=1e-12)

    # Lower half of the band, bins 2 to 8192
    lower = band_noise(noise, 2, 8192)
    assert 10 * np.log10(lower / (SIGMA ** 2 * 8191 / (LENGTH / 2))) == pytest.approx(0.0, abs=0.2)


@pytest.mark.parametrize("first, last, exclude, message", [
    (10, 5, (), "not an ordered range"),
    (2, 5000, (), "not an ordered range"),
    (2.0, 20, (), "must be an integer"),
    (3, 4, (3, 4), "no bins are left"),
])
def test_band_noise_refusals(first, last, exclude, message):
    print(f"asking for band noise of bins {first} to {last} less {exclude}")
    with pytest.raises(DesignError, match=message):
        band_noise(sine(8192, 41), first, last, exclude)


def spoiled(value):
    record = sine(8192, 41)
    record[100] = value
    return record


@pytest.mark.parametrize("case, record, tone_bin, osr, message", [
    ("none", None, 41, 64, "no record given"),
    ("empty", [], 41, 64, "record is empty"),
    ("NaN", spoiled(np.nan), 41, 64, "1 NaN or inf samples"),
    ("inf", spoiled(-np.inf), 41, 64, "1 NaN or inf samples"),
    ("text", ["a"] * 8192, 41, 64, "must hold real numbers"),
    ("two-dimensional", np.zeros((2, 8192)), 41, 64, r"one-dimensional, got shape \(2, 8192\)"),
    ("under 64 samples", sine(32, 3), 3, 1, "32 samples is too short, at least 64"),
    ("too short for the band", sine(4096, 31), 31, 64, "too short, because the band must reach bin 33"),
    ("tone bin at 2", sine(8192, 41), 2, 64, "tone bin 2 is outside the band"),
    ("tone bin past the band", sine(8192, 41), 300, 64, "tone bin 300 is outside the band"),
    ("fractional tone bin", sine(8192, 41), 41.0, 64, "tone bin must be an integer"),
    ("fractional OSR", sine(8192, 41), 41, 64.0, "OSR must be an integer"),
    ("zero OSR", sine(8192, 41), 41, 0, "OSR must be at least 1"),
    ("tone one bin off", sine(8192, 41), 40, 64, "largest in-band bin is 41, not the expected tone bin 40"),
    ("noiseless tone", sine(8192, 41), 41, 64, "at rounding level"),
])
def test_refusals(case, record, tone_bin, osr, message):
    print(f"measuring a bad record or setting: {case}")
    with pytest.raises(DesignError, match=message):
        measure(record, tone_bin, osr=osr)


@pytest.mark.parametrize("spur_bin", [20, 55])
@pytest.mark.parametrize("tone_level, spur_level", [(1.0, 0.5), (0.5, 1.0)])
def test_peak_bin_in_both_orders(spur_bin, tone_level, spur_level):
    print(f"tone at bin 40 of level {tone_level}, spur at bin {spur_bin} of level {spur_level}")
    record = sine(8192, 40, tone_level) + sine(8192, spur_bin, spur_level, 1.0)
    if tone_level > spur_level:
        result = measure(record, 40)
        assert result.tone_bin == 40
        assert result.sndr_db == pytest.approx(20 * np.log10(tone_level / spur_level), abs=0.01)
    else:
        with pytest.raises(DesignError, match=f"largest in-band bin is {spur_bin}, not the expected tone bin 40"):
            measure(record, 40)


def test_planted_bugs_are_all_listed():
    print(f"listing planted bugs in {FAULTS}")
    assert sorted(path.name for path in FAULTS.glob("spectrum_*.patch")) == sorted(CATCHES)


@pytest.mark.parametrize("name", sorted(CATCHES))
def test_planted_bug_fails_hand_check(tmp_path, monkeypatch, name):
    print(f"applying {name} to a copy and running the hand calculation against it")
    text = (FAULTS / name).read_text()
    heading = text.split("\n--- ", 1)[0]
    assert "deliberate test bug" in heading.lower(), f"{name} does not say it is a deliberate test bug"
    failed = hand_check(planted(tmp_path, monkeypatch, name))
    print(f"  caught by the hand check on {', '.join(sorted(failed))}")
    assert failed == CATCHES[name]

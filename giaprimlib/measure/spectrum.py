# SNDR and in-band noise

from dataclasses import dataclass
from numbers import Integral

import numpy as np

from giaprimlib import DesignError

SHORTEST = 64
HARMONICS = range(2, 6)


@dataclass(frozen=True)
class Spectrum:
    sndr_db: float
    signal_power: float
    noise_power: float
    inband_noise_rms: float
    noise_bins: int
    tone_bin: int
    band_edge: int
    osr: int
    length: int
    harmonics: tuple


def whole(value, name):
    if isinstance(value, bool) or not isinstance(value, Integral):
        raise DesignError(f"{name} must be an integer, got {value!r}")
    return int(value)


def checked(record):
    if record is None:
        raise DesignError("no record given")
    try:
        samples = np.asarray(record)
    except (TypeError, ValueError) as error:
        raise DesignError(f"record cannot be read as an array ({error})") from None
    if samples.ndim != 1:
        raise DesignError(f"record must be one-dimensional, got shape {samples.shape}")
    if samples.size == 0:
        raise DesignError("record is empty")
    if samples.dtype.kind not in "biuf":
        raise DesignError(f"record must hold real numbers, got dtype {samples.dtype}")
    samples = samples.astype(float)
    bad = np.count_nonzero(~np.isfinite(samples))
    if bad:
        raise DesignError(f"record holds {bad} NaN or inf samples")
    if samples.size < SHORTEST:
        raise DesignError(f"record of {samples.size} samples is too short, at least {SHORTEST} are needed")
    return samples


def bin_power(record):
    samples = checked(record)
    count = samples.size

    # Window and transform
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    spectrum = np.fft.rfft(samples * window)
    return 2 * np.abs(spectrum) ** 2 / (count * np.sum(window ** 2))


def band_noise(record, first_bin, last_bin, exclude=()):
    first_bin = whole(first_bin, "first bin")
    last_bin = whole(last_bin, "last bin")
    excluded = {whole(index, "excluded bin") for index in exclude}
    power = bin_power(record)
    if not 0 <= first_bin <= last_bin < power.size:
        raise DesignError(f"bins {first_bin} to {last_bin} are not an ordered range within 0 to {power.size - 1}")
    bins = [index for index in range(first_bin, last_bin + 1) if index not in excluded]
    if not bins:
        raise DesignError(f"no bins are left between {first_bin} and {last_bin} once {sorted(excluded)} are excluded")
    return float(power[bins].sum())


def fold(index, count):
    index %= count
    return min(index, count - index)


def measure(record, tone_bin, osr=64):
    tone_bin = whole(tone_bin, "tone bin")
    osr = whole(osr, "OSR")
    if osr < 1:
        raise DesignError(f"OSR must be at least 1, got {osr}")
    samples = checked(record)
    count = samples.size
    band_edge = count // (2 * osr)

    # Check the tone against the band
    if tone_bin <= 2:
        raise DesignError(f"tone bin {tone_bin} is outside the band and must lie above bin 2, clear of the DC bins 0 and 1")
    if band_edge < tone_bin + 2:
        raise DesignError(
            f"tone bin {tone_bin} is outside the band of {count} samples at OSR {osr}, which ends at bin {band_edge}. "
            f"The record is too short, because the band must reach bin {tone_bin + 2}.")

    # Find the largest in-band bin
    power = bin_power(samples)
    band = np.arange(2, band_edge + 1)
    peak = int(band[np.argmax(power[band])])
    if peak != tone_bin:
        raise DesignError(f"largest in-band bin is {peak}, not the expected tone bin {tone_bin}")

    # Sum signal and noise
    tone = [tone_bin - 1, tone_bin, tone_bin + 1]
    noise = np.setdiff1d(band, tone)
    signal_power = float(power[tone].sum())
    noise_power = float(power[noise].sum())

    # Refuse noise at rounding level, which no converter output gives
    if not noise_power > signal_power * 1e-20:
        raise DesignError(f"in-band noise of {noise_power:.3g} is at rounding level against a signal of {signal_power:.3g}")

    # Read the harmonics
    # Sum a harmonic on either band edge over its in-band bins only. This keeps DC bin 1 out and stays below Nyquist.
    harmonics = []
    for order in HARMONICS:
        index = fold(order * tone_bin, count)
        if 2 <= index <= band_edge:
            level = power[max(index - 1, 2):min(index + 1, band_edge) + 1].sum()
            harmonics.append((order, index, float(10 * np.log10(level / signal_power))))

    return Spectrum(
        sndr_db=float(10 * np.log10(signal_power / noise_power)),
        signal_power=signal_power,
        noise_power=noise_power,
        inband_noise_rms=float(np.sqrt(noise_power)),
        noise_bins=int(noise.size),
        tone_bin=tone_bin,
        band_edge=band_edge,
        osr=osr,
        length=count,
        harmonics=tuple(harmonics),
    )

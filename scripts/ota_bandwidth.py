#!/usr/bin/env python3
# OTA2 bandwidth study

import argparse
import dataclasses
import json
import sys
import time
from pathlib import Path

import numpy as np

from giaprimlib import DesignError
from giaprimlib.behavioural.ota import TwoPole
from giaprimlib.behavioural.study import peaks, sqnr_over_starts, starting_states
from giaprimlib.sizing import description as blocks
from giaprimlib.sizing import fitted
from giaprimlib.sizing.design import real_loop, size
from giaprimlib.sizing.loopgain import moving_average

KITS = ("sky130", "sg13g2")
BUILD = Path(__file__).resolve().parents[1] / "build"
FREQUENCIES_HZ = (2.5e6, 5e6, 7.5e6, 10e6, 15e6, 20e6, 30e6)
OTA1_GAIN_DB = 70.0
OTA1_UNITY_HZ = 2.5e6
OTA2_GAIN_DB = 60.0
SECOND_POLE = 1.73
RATIOS = np.round(np.arange(1.2, 3.0001, 0.1), 2)
SETS = 16
STARTS_PER_SET = 10
SMOOTHING = 5
MARGIN_DB = 0.5
PEAK_STARTS = 3
PEAK_CYCLES = 16384


def sized_loop(kit, build=BUILD, resize=False, description=None):
    """The kit's sized loop with its OTAs fitted at tt, and the sizing result it came from."""
    description = description or blocks.load()
    blocks.kit_entries(description, kit)
    if resize:
        print(f"ota_bandwidth: sizing {kit}")
        result = size(kit, description)
    else:
        path = Path(build) / kit / "sizing.json"
        try:
            result = json.loads(path.read_text())
        except FileNotFoundError:
            raise DesignError(f"{path} is missing; run make, or pass --resize to size the kit here") from None
        except json.JSONDecodeError as error:
            raise DesignError(f"{path} is not valid JSON: {error}") from None
    parts = {**result["loop"], **result["components"]}
    models, _ = fitted.load(kit)
    return real_loop(parts, description["loop"], models["tt"]), result


def two_pole(gain_db, unity_hz):
    return TwoPole.at_unity(10 ** (gain_db / 20), unity_hz, SECOND_POLE * unity_hz)


def variants(loop, frequencies):
    """The ideal-OTA loop, then OTA1 as a two-pole OTA with OTA2 ideal and at each unity-gain frequency."""
    ideal = dataclasses.replace(loop, gain1=None, unity1=None, gain2=None, unity2=None, ota1=None, ota2=None)
    first = dataclasses.replace(ideal, ota1=two_pole(OTA1_GAIN_DB, OTA1_UNITY_HZ))
    rows = [("ideal OTAs", None, ideal), ("OTA2 ideal", None, first)]
    for frequency in sorted(frequencies):
        rows.append((f"OTA2 at {frequency / 1e6:g} MHz", frequency,
                     dataclasses.replace(first, ota2=two_pole(OTA2_GAIN_DB, frequency))))
    return rows


def expected_worst(values, starts_per_set=STARTS_PER_SET):
    """Mean of the worst start over sets of ten, and its standard error."""
    values = np.asarray(values, dtype=float)
    if values.size % starts_per_set or values.size < 2 * starts_per_set:
        raise DesignError(f"{values.size} SQNR values do not make two or more sets of {starts_per_set}")
    minima = values.reshape(-1, starts_per_set).min(axis=1)
    return float(minima.mean()), float(minima.std(ddof=1) / np.sqrt(len(minima)))


def retune(loop, starts, ratios=RATIOS, smoothing=SMOOTHING):
    """DAC2 weight, as a multiple of c, with the highest smoothed expected worst of ten."""
    curve = []
    for ratio in ratios:
        values = sqnr_over_starts(dataclasses.replace(loop, dac2=float(ratio) * loop.c), [1.0], starts)[0]
        curve.append(expected_worst(values)[0])
    smoothed = moving_average(np.array(curve), smoothing)
    best = int(np.argmax(smoothed))
    edge = best < smoothing // 2 or best > len(ratios) - 1 - smoothing // 2
    return float(ratios[best]), edge


def evaluate(loop, starts):
    values = sqnr_over_starts(loop, [1.0], starts)[0]
    worst, error = expected_worst(values)
    peak1, peak2 = peaks(loop, [1.0], starts[:PEAK_STARTS], cycles=PEAK_CYCLES)
    return {"expected_worst": worst, "standard_error": error, "median": float(np.median(values)),
            "peak_fs": float(max(peak1[0], peak2[0]))}


def least_frequency(frequencies, values, reference, margin_db=MARGIN_DB):
    """The least swept frequency from which on every swept frequency stays within margin_db of reference."""
    frequencies = np.asarray(frequencies, dtype=float)
    values = np.asarray(values, dtype=float)
    if frequencies.ndim != 1 or values.shape != frequencies.shape or len(frequencies) == 0:
        raise DesignError("frequencies and values must be one-dimensional, non-empty and of equal length")
    if not np.all(np.isfinite(frequencies)) or not np.all(np.isfinite(values)) or not np.isfinite(reference):
        raise DesignError("a frequency, value or the reference is not finite")
    if len(np.unique(frequencies)) != len(frequencies):
        raise DesignError("the swept frequencies must be distinct")

    # Walk down from the highest frequency while the window holds
    order = np.argsort(frequencies)
    meets = values[order] >= reference - margin_db
    if not meets[-1]:
        return None
    least = len(order) - 1
    while least > 0 and meets[least - 1]:
        least -= 1
    return float(frequencies[order][least])


def study_kit(kit, frequencies=FREQUENCIES_HZ, ratios=RATIOS, sets=SETS, smoothing=SMOOTHING, build=BUILD,
              resize=False, measure_sets=None):
    description = blocks.load()
    loop, result = sized_loop(kit, build, resize, description)
    seed = description["loop"]["start_seed"]

    # Tune on one set of starts and measure on another, so the pick's own scatter stays out of the figures
    measure_sets = measure_sets or sets
    reference = variants(loop, [])[0][2]
    tuning = starting_states(reference, count=sets * STARTS_PER_SET, seed=seed + 1)
    measuring = starting_states(reference, count=measure_sets * STARTS_PER_SET, seed=seed)
    rows = []
    for label, frequency, changed in variants(loop, frequencies):
        print(f"ota_bandwidth: {kit} {label}, DAC2 over {len(ratios)} weights")
        ratio, edge = retune(changed, tuning, ratios, smoothing)
        tuned = dataclasses.replace(changed, dac2=ratio * loop.c)
        rows.append({"label": label, "unity_hz": frequency, "ratio": ratio, "dac2": tuned.dac2, "edge": edge,
                     **evaluate(tuned, measuring)})

    # Add the ideal OTAs at the sized weight for comparison
    print(f"ota_bandwidth: {kit} ideal OTAs at the sized DAC2 weight")
    rows.insert(1, {"label": "ideal OTAs, sized DAC2", "unity_hz": None, "ratio": loop.dac2 / loop.c,
                    "dac2": loop.dac2, "edge": False, **evaluate(reference, measuring)})

    ideal = rows[0]["expected_worst"]
    for row in rows:
        row["difference"] = row["expected_worst"] - ideal
    swept = [row for row in rows if row["unity_hz"] is not None]
    least = least_frequency([row["unity_hz"] for row in swept], [row["expected_worst"] for row in swept], ideal)
    return {"kit": kit, "c": loop.c, "limit_fs": result["inputs"]["limit_fs"], "rows": rows, "least_hz": least,
            "sets": sets, "measure_sets": measure_sets}


def report(study):
    lines = [f"{study['kit']}: c = {study['c']:.4f}, DAC2 tuned on {study['sets']} sets of ten starts, SQNR over "
             f"{study['measure_sets']} other sets",
             f"peak: largest integrator excursion at -3 dBFS and loop gain 1, {PEAK_STARTS} starts over "
             f"{PEAK_CYCLES} cycles (the sizing holds {study['limit_fs']:.3f} FS at its highest loop gain)",
             f"{'loop':<24}{'DAC2 / c':>9}{'DAC2':>8}{'worst (dB)':>16}{'median (dB)':>13}{'difference':>12}"
             f"{'peak (FS)':>11}"]
    for row in study["rows"]:
        edge = " (edge)" if row["edge"] else ""
        lines.append(f"{row['label']:<24}{row['ratio']:>9.2f}{row['dac2']:>8.4f}"
                     f"{row['expected_worst']:>10.2f} +-{row['standard_error']:.2f}{row['median']:>13.2f}"
                     f"{row['difference']:>+12.2f}{row['peak_fs']:>11.3f}{edge}")
    least = study["least_hz"]
    lines.append(f"least OTA2 unity-gain frequency within {MARGIN_DB} dB of the ideal-OTA loop: "
                 + ("none of those swept" if least is None else f"{least / 1e6:g} MHz"))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ota_bandwidth")
    parser.add_argument("--kit", action="append", choices=KITS)
    parser.add_argument("--build", default=str(BUILD))
    parser.add_argument("--resize", action="store_true", help="size the kit instead of reading sizing.json")
    parser.add_argument("--measure-sets", type=int, default=SETS, help="sets of ten starts for the SQNR figures")
    parser.add_argument("--json", help="write the tables to this file")
    args = parser.parse_args(argv)
    start = time.process_time()
    studies = []
    try:
        for kit in args.kit or KITS:
            studies.append(study_kit(kit, build=args.build, resize=args.resize, measure_sets=args.measure_sets))
            print(report(studies[-1]))
    except DesignError as error:
        print(f"ota_bandwidth: {error}", file=sys.stderr)
        return 1
    if args.json:
        Path(args.json).write_text(json.dumps(studies, indent=1) + "\n")
    print(f"ota_bandwidth: {time.process_time() - start:.0f} s of CPU time")
    return 0


if __name__ == "__main__":
    sys.exit(main())

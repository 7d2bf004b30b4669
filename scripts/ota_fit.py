#!/usr/bin/env python3
# Two-pole fit of the extracted OTAs

import argparse
import csv
import dataclasses
import json
import math
import re
import sys
import time
from pathlib import Path

import numpy as np
import yaml

from giaprimlib import DesignError
from giaprimlib.behavioural.loop import CLOCK_HZ
from giaprimlib.behavioural.ota import Fit, fit
from giaprimlib.behavioural.study import starting_states
from giaprimlib.measure.ota import read_data, unity
from giaprimlib.sizing import description as blocks
from giaprimlib.sizing import fitted
from giaprimlib.sizing.__main__ import commit

# Import the bandwidth study from this folder, also when this file is loaded by its path
sys.path.insert(0, str(Path(__file__).resolve().parent))
from ota_bandwidth import (PEAK_CYCLES, PEAK_STARTS, RATIOS, SETS, STARTS_PER_SET, evaluate,  # noqa: E402
                           retune, sized_loop, variants)

KITS = ("sky130", "sg13g2")
OTAS = ("ota1", "ota2")
CORNERS = ("tt", "ss_hot_rcmin", "ff_cold_rcmax")
BUILD = Path(__file__).resolve().parents[1] / "build"

# Fit from the bottom of the sweep up to three times the unity-gain frequency read from the same sweep
WINDOW = 3.0
POOR_FIT = 0.10
REPORT_TOLERANCE = 1e-4


@dataclasses.dataclass(frozen=True)
class Row:
    kit: str
    ota: str
    corner: str
    result: Fit
    top_hz: float
    points: int
    bench_unity_hz: float
    bench_phase_deg: float

    @property
    def poor(self):
        return self.result.largest_error > POOR_FIT


def data_path(build, kit, ota, corner):
    return Path(build) / "signoff" / f"dsm_{kit}" / "spec" / f"{ota}_ac" / corner / f"{ota}_dm.data"


def read_response(path):
    frequency, columns = read_data(path, ["vod"])
    return frequency, columns["vod"]


def fit_file(path, window=WINDOW):
    """Fit of one sweep over its window, the top of that window and the number of points in it."""
    frequency, response = read_response(path)
    crossing, _ = unity(frequency, response, f"the differential response in {path}")
    inside = frequency <= window * crossing
    try:
        result = fit(frequency[inside], response[inside])
    except DesignError as error:
        raise DesignError(f"{path}: {error}") from None
    return result, float(frequency[inside][-1]), int(np.count_nonzero(inside))


def least_corner(values):
    """The corner of the least value, the worst for a figure with a lower limit."""
    if not values:
        raise DesignError("no corner values to pick from")
    return min(values, key=lambda corner: values[corner])


def bench_values(build, kit, corners=CORNERS):
    """Unity-gain frequency (Hz) and phase margin (deg) of each OTA and corner as the AC bench measured them.

    report.json holds only the worst corner of each row and the spread, so the values of every corner
    come from the spec table of the same run and must agree with the report's worst.
    """
    folder = Path(build) / "signoff" / f"dsm_{kit}"
    report_path = folder / "report.json"
    table_path = folder / "spec" / "values.csv"
    try:
        report = json.loads(report_path.read_text())
        items = report["checks"]["spec"]["items"]
        figures = report["figures"]
    except FileNotFoundError:
        raise DesignError(f"{report_path} is missing; run signoff on signoff/dsm_{kit}.toml") from None
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise DesignError(f"{report_path} cannot be read as a signoff report ({error!r})") from None
    try:
        with table_path.open(newline="") as handle:
            table = list(csv.DictReader(handle))
    except FileNotFoundError:
        raise DesignError(f"{table_path} is missing; run signoff on signoff/dsm_{kit}.toml") from None

    values = {}
    for ota in OTAS:
        for name, scale in (("unity", 1e6), ("phase", 1.0)):
            row_name = f"{ota}_{name}"

            # Collect the extracted netlist's value at each corner
            per_corner = {}
            for entry in table:
                if entry.get("row") == row_name and entry.get("netlist") == "layout":
                    try:
                        per_corner[entry["where"]] = float(entry["value"])
                    except (TypeError, ValueError):
                        raise DesignError(f"{table_path} row {row_name} at {entry.get('where')} holds "
                                          f"{entry.get('value')!r}, not a number") from None
            missing = [corner for corner in corners if corner not in per_corner]
            if missing:
                raise DesignError(f"{table_path} has no {row_name} of the layout at {', '.join(missing)}")

            # Check the report's worst against the table
            item = next((entry for entry in items if entry.get("name") == row_name), None)
            figure = figures.get(f"spec.{row_name}")
            if item is None or not isinstance(figure, (int, float)):
                raise DesignError(f"{report_path} holds no {row_name} item and figure")
            named = re.search(r" at (\S+?);", item.get("text", ""))
            if named is None:
                raise DesignError(f"{report_path} {row_name} names no worst corner: {item.get('text')!r}")
            worst = least_corner({corner: per_corner[corner] for corner in corners})
            if named.group(1) != worst or not math.isclose(figure, per_corner[worst], rel_tol=REPORT_TOLERANCE):
                raise DesignError(f"{report_path} gives {row_name} {figure:g} at {named.group(1)}, but "
                                  f"{table_path} has its least value {per_corner[worst]:g} at {worst}; the two "
                                  "are from different runs")
            for corner in corners:
                values.setdefault((ota, corner), {})[name] = per_corner[corner] * scale
    return values


def fit_kit(kit, build=BUILD, corners=CORNERS):
    bench = bench_values(build, kit, corners)
    rows = []
    for ota in OTAS:
        for corner in corners:
            print(f"ota_fit: fitting {kit} {ota} at {corner}")
            result, top, points = fit_file(data_path(build, kit, ota, corner))
            rows.append(Row(kit=kit, ota=ota, corner=corner, result=result, top_hz=top, points=points,
                            bench_unity_hz=bench[(ota, corner)]["unity"],
                            bench_phase_deg=bench[(ota, corner)]["phase"]))
    return rows


def table_heading():
    return (f"{'kit':<8}{'OTA':<6}{'corner':<15}{'A0 (dB)':>8}{'p1 (Hz)':>9}{'p2 (MHz)':>10}{'z (MHz)':>10}"
            f"{'fu fit':>8}{'fu bench':>10}{'PM fit':>8}{'PM bench':>10}{'error':>8}")


def table_row(row):
    ota = row.result.ota
    zero = "none" if ota.zero_hz is None else f"{ota.zero_hz / 1e6:+.1f}"
    note = "  poor fit" if row.poor else ""
    return (f"{row.kit:<8}{row.ota:<6}{row.corner:<15}{20 * math.log10(ota.gain):>8.1f}{ota.pole1_hz:>9.0f}"
            f"{ota.pole2_hz / 1e6:>10.2f}{zero:>10}{row.result.unity_hz / 1e6:>8.3f}"
            f"{row.bench_unity_hz / 1e6:>10.3f}{row.result.phase_margin_deg:>8.1f}{row.bench_phase_deg:>10.1f}"
            f"{100 * row.result.largest_error:>7.1f}%{note}")


def fit_report(rows):
    lines = [f"Two-pole fits of the extracted OTAs, each over its sweep from the lowest frequency up to {WINDOW:g} "
             "times the unity-gain frequency read from that sweep.",
             "Unity-gain frequencies (fu) are in MHz and phase margins (PM) in degrees. A negative zero lies in the "
             "right half-plane, and the error is the largest relative error of the fitted response in the window.",
             "", table_heading()]
    lines += [table_row(row) for row in rows]
    poor = [row for row in rows if row.poor]
    if poor:
        names = ", ".join(f"{row.kit} {row.ota} {row.corner}" for row in poor)
        lines += ["", f"{len(poor)} of {len(rows)} fits are poor (error above {100 * POOR_FIT:g} %): {names}. "
                  "The extracted response there has more than two poles near its unity-gain frequency, so the "
                  "fitted unity-gain frequency and phase margin are only rough, and so is the SQNR of the loop "
                  "built on them."]
    return "\n".join(lines)


def fits_text(rows, digests, kept=None):
    """The fits file that the sizing reads, the kits of rows replacing those of kept."""
    table = dict(kept or {})
    for kit in sorted({row.kit for row in rows}):
        if kit not in digests:
            raise DesignError(f"no sizing of {kit} to name the fitted OTAs by")
        entry = {"drawn": dict(digests[kit])}
        for row in (row for row in rows if row.kit == kit):
            model = row.result.ota
            entry.setdefault(row.corner, {})[row.ota] = {
                "gain": model.gain, "pole1_hz": model.pole1_hz, "pole2_hz": model.pole2_hz, "zero_hz": model.zero_hz,
                "error": row.result.largest_error}
        table[kit] = entry
    head = ["# Two-pole fits of the extracted OTAs at each corner, the OTAs of the sizing's loop model",
            f"# Generated by scripts/ota_fit.py --fits at commit {commit()} from build/signoff/dsm_KIT; do not edit",
            "# drawn names the OTAs fitted, as digests of their entries in build/KIT/sizing.json"]
    return "\n".join(head) + "\n" + yaml.safe_dump(table, sort_keys=True)


def sized_digests(build, kit):
    path = Path(build) / kit / "sizing.json"
    try:
        result = json.loads(path.read_text())
        return {name: fitted.drawn(result["ota"][name]) for name in OTAS}
    except FileNotFoundError:
        raise DesignError(f"{path} is missing; run make before the fits") from None
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise DesignError(f"{path} holds no OTA sizing ({error!r})") from None


def fitted_loop(ideal, ota1, ota2):
    return dataclasses.replace(ideal, ota1=ota1, ota2=ota2)


def study_kit(kit, rows, build=BUILD, sets=SETS, ratios=RATIOS):
    description = blocks.load()
    if not math.isclose(description["clock_hz"], CLOCK_HZ):
        raise DesignError(f"the description's clock is {description['clock_hz']:g} Hz, but the loop model's "
                          f"OTA frequencies assume {CLOCK_HZ:g} Hz")
    loop, _ = sized_loop(kit, build, description=description)
    seed = description["loop"]["start_seed"]
    ideal = variants(loop, [])[0][2]

    # Tune on one set of starts and measure on another, as the bandwidth study does
    tuning = starting_states(ideal, count=sets * STARTS_PER_SET, seed=seed + 1)
    measuring = starting_states(ideal, count=sets * STARTS_PER_SET, seed=seed)
    models = {(row.ota, row.corner): row.result.ota for row in rows if row.kit == kit}
    corners = [corner for corner in CORNERS if ("ota1", corner) in models and ("ota2", corner) in models]
    if not corners:
        raise DesignError(f"no corner of {kit} has fits of both OTAs")
    loops = [("ideal OTAs", ideal)]
    loops += [(f"fitted, {corner}", fitted_loop(ideal, models[("ota1", corner)], models[("ota2", corner)]))
              for corner in corners]

    results = []
    for label, changed in loops:
        print(f"ota_fit: {kit} {label} at the sized DAC2 weight")
        results.append({"label": label, "dac2": "sized", "ratio": loop.dac2 / loop.c, "edge": False,
                        **evaluate(changed, measuring)})
        print(f"ota_fit: {kit} {label}, DAC2 over {len(ratios)} weights")
        ratio, edge = retune(changed, tuning, ratios)
        results.append({"label": label, "dac2": "retuned", "ratio": ratio, "edge": edge,
                        **evaluate(dataclasses.replace(changed, dac2=ratio * loop.c), measuring)})

    # Compare each loop with the ideal-OTA loop at the same DAC2 treatment
    reference = {entry["dac2"]: entry["expected_worst"] for entry in results if entry["label"] == "ideal OTAs"}
    for entry in results:
        entry["difference"] = entry["expected_worst"] - reference[entry["dac2"]]
    return {"kit": kit, "c": loop.c, "sets": sets, "weights": len(ratios), "results": results}


def study_report(study):
    lines = [f"{study['kit']}: c = {study['c']:.4f}, DAC2 retuned over {study['weights']} weights on "
             f"{study['sets']} sets of ten starts, SQNR as expected worst of ten over {study['sets']} other sets "
             f"({study['sets'] * STARTS_PER_SET} starts). The difference is taken from the ideal-OTA loop with the "
             "same DAC2 treatment. The peak is the largest integrator excursion at -3 dBFS over "
             f"{PEAK_STARTS} starts of {PEAK_CYCLES} cycles.",
             f"{'loop':<24}{'DAC2':<9}{'DAC2 / c':>9}{'worst (dB)':>16}{'median (dB)':>13}{'difference':>12}"
             f"{'peak (FS)':>11}"]
    for entry in study["results"]:
        edge = " (edge)" if entry["edge"] else ""
        lines.append(f"{entry['label']:<24}{entry['dac2']:<9}{entry['ratio']:>9.2f}"
                     f"{entry['expected_worst']:>10.2f} +-{entry['standard_error']:.2f}{entry['median']:>13.2f}"
                     f"{entry['difference']:>+12.2f}{entry['peak_fs']:>11.3f}{edge}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ota_fit")
    parser.add_argument("--kit", action="append", choices=KITS)
    parser.add_argument("--build", default=str(BUILD))
    parser.add_argument("--sets", type=int, default=SETS, help="sets of ten starts for tuning and for the SQNR")
    parser.add_argument("--fit-only", action="store_true", help="print the fit table without the SQNR study")
    parser.add_argument("--fits", help="write the fits for the sizing to this file, keeping other kits' entries")
    parser.add_argument("--output", help="write the report to this file (default: ota_fit.txt in the build folder, "
                        "and none with --fit-only)")
    args = parser.parse_args(argv)
    if args.sets < 2:
        parser.error("--sets must be at least 2")
    kits = args.kit or list(KITS)

    # Fit every sweep before the slow study, so a missing file stops the run early
    rows = []
    spent = {}
    try:
        for kit in kits:
            start = time.monotonic()
            rows += fit_kit(kit, args.build)
            spent[kit] = time.monotonic() - start
        sections = [fit_report(rows)]
        if not args.fit_only:
            for kit in kits:
                start = time.monotonic()
                sections.append(study_report(study_kit(kit, rows, args.build, sets=args.sets)))
                spent[kit] += time.monotonic() - start
    except DesignError as error:
        print(f"ota_fit: {error}", file=sys.stderr)
        return 1

    # Write the sizing's fits, keeping the entries of kits not fitted here
    if args.fits:
        try:
            path = Path(args.fits)
            kept = yaml.safe_load(path.read_text()) if path.is_file() else {}
            text = fits_text(rows, {kit: sized_digests(args.build, kit) for kit in kits}, kept)
        except (DesignError, yaml.YAMLError) as error:
            print(f"ota_fit: {error}", file=sys.stderr)
            return 1
        path.write_text(text)
        print(f"ota_fit: fits written to {path}")

    text = "\n\n".join(sections) + "\n"
    print()
    print(text, end="")
    for kit in kits:
        print(f"ota_fit: {kit} took {spent[kit]:.0f} s")
    output = args.output or (None if args.fit_only else Path(args.build) / "ota_fit.txt")
    if output:
        Path(output).parent.mkdir(parents=True, exist_ok=True)
        Path(output).write_text(text)
        print(f"ota_fit: report written to {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

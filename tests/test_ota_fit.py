# Two-pole fit of the extracted OTAs

import csv
import importlib.util
import json
from pathlib import Path

import numpy as np
import pytest

from giaprimlib import DesignError
from giaprimlib.behavioural.loop import Loop
from giaprimlib.behavioural.ota import Fit, TwoPole

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "ota_fit.py"
SIZING = Path(__file__).resolve().parent / "cases" / "ota_fit_sizing.json"
SWEEP = np.logspace(0, 9, 181)
KNOWN = TwoPole(gain=3000.0, pole1_hz=900.0, pole2_hz=9e6, zero_hz=-40e6)
LAYOUT = {"tt": KNOWN,
          "ss_hot_rcmin": TwoPole(gain=2500.0, pole1_hz=800.0, pole2_hz=7e6, zero_hz=-35e6),
          "ff_cold_rcmax": TwoPole(gain=3500.0, pole1_hz=1000.0, pole2_hz=11e6, zero_hz=-45e6)}

# Study fits of two corners, OTA2 faster and of lower gain than OTA1 so a swap shows
STUDY_OTA1 = {"tt": KNOWN, "ss_hot_rcmin": LAYOUT["ss_hot_rcmin"]}
STUDY_OTA2 = {"tt": TwoPole(gain=1000.0, pole1_hz=8e3, pole2_hz=25e6, zero_hz=-80e6),
              "ss_hot_rcmin": TwoPole(gain=800.0, pole1_hz=7e3, pole2_hz=20e6, zero_hz=-70e6)}
STUDY_RATIOS = np.array([1.4, 1.6, 1.8])


def load_script():
    spec = importlib.util.spec_from_file_location("ota_fit", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_sweep(path, ota, frequency=SWEEP):
    response = ota.response(frequency)
    lines = [" frequency         vod               vod              "]
    lines += [f" {f:.10e}  {value.real:.10e} {value.imag:.10e} " for f, value in zip(frequency, response)]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def write_run(build, kit, models=LAYOUT, second=None):
    """A signoff tree of one kit with every sweep, its spec table and a report that agrees with it.

    OTA2 takes the models of second where given, and those of OTA1 otherwise.
    """
    script = load_script()
    table = []
    for ota, chosen in zip(script.OTAS, (models, second or models)):
        for corner, model in chosen.items():
            write_sweep(script.data_path(build, kit, ota, corner), model)
            table.append({"row": f"{ota}_unity", "where": corner, "value": f"{model.unity_hz / 1e6:.6g}",
                          "unit": "MHz", "netlist": "layout"})
            table.append({"row": f"{ota}_phase", "where": corner, "value": f"{model.phase_margin_deg:.6g}",
                          "unit": "deg", "netlist": "layout"})

    # Add schematic rows after the layout ones, which the reader must pass over
    table += [{**entry, "value": f"{1.5 * float(entry['value']):.6g}", "netlist": "netlist"} for entry in table]
    folder = build / "signoff" / f"dsm_{kit}"
    with (folder / "spec" / "values.csv").open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=["row", "where", "value", "unit", "netlist"])
        writer.writeheader()
        writer.writerows(table)
    items, figures = [], {}
    for name in dict.fromkeys(entry["row"] for entry in table):
        rows = {entry["where"]: float(entry["value"]) for entry in table
                if entry["row"] == name and entry["netlist"] == "layout"}
        worst = min(rows, key=rows.get)
        items.append({"name": name, "status": "pass",
                      "text": f"{rows[worst]:g} (at least 0) at {worst}; 3 values from {min(rows.values()):g} to "
                              f"{max(rows.values()):g}"})
        figures[f"spec.{name}"] = rows[worst]
    report = {"figures": figures, "checks": {"spec": {"status": "pass", "items": items}}}
    (folder / "report.json").write_text(json.dumps(report, indent=1))
    return folder


def test_fit_of_a_written_sweep_returns_the_known_model(tmp_path):
    print(f"fitting a wrdata sweep written from A0 = {KNOWN.gain:g}, poles {KNOWN.pole1_hz:g} and "
          f"{KNOWN.pole2_hz:g} Hz, zero {KNOWN.zero_hz:g} Hz")
    script = load_script()
    result, top, points = script.fit_file(write_sweep(tmp_path / "ota1_dm.data", KNOWN))
    ota = result.ota
    print(f"  fitted A0 = {ota.gain:.6g}, poles {ota.pole1_hz:.6g} and {ota.pole2_hz:.6g} Hz, zero {ota.zero_hz} Hz, "
          f"unity gain {result.unity_hz / 1e6:.4f} MHz, {points} points up to {top:.4g} Hz")
    assert ota.gain == pytest.approx(KNOWN.gain, rel=0.01)
    assert ota.pole1_hz == pytest.approx(KNOWN.pole1_hz, rel=0.01)
    assert ota.pole2_hz == pytest.approx(KNOWN.pole2_hz, rel=0.01)
    assert ota.zero_hz == pytest.approx(KNOWN.zero_hz, rel=0.01)
    assert result.unity_hz == pytest.approx(KNOWN.unity_hz, rel=0.01)
    assert result.phase_margin_deg == pytest.approx(KNOWN.phase_margin_deg, rel=0.01)

    # The window must end within one sweep step of three times the unity-gain frequency
    step = SWEEP[1] / SWEEP[0]
    assert script.WINDOW * KNOWN.unity_hz / step < top <= script.WINDOW * KNOWN.unity_hz
    assert points == np.count_nonzero(SWEEP < top * np.sqrt(step))


@pytest.mark.parametrize("damage, message", [
    ("word", "not a number"),
    ("short row", "holds 2 values, expected 3"),
    ("header only", "holds 0 frequencies"),
    ("missing", "is missing"),
])
def test_a_damaged_sweep_raises(tmp_path, damage, message):
    print(f"reading a sweep with damage: {damage}")
    script = load_script()
    path = write_sweep(tmp_path / "ota2_dm.data", KNOWN)
    lines = path.read_text().splitlines()
    if damage == "word":
        lines[40] = lines[40].replace(lines[40].split()[1], "nan-ish")
    elif damage == "short row":
        lines[40] = " ".join(lines[40].split()[:2])
    elif damage == "header only":
        lines = lines[:1]
    path.write_text("\n".join(lines) + "\n")
    if damage == "missing":
        path.unlink()
    with pytest.raises(DesignError, match=message):
        script.fit_file(path)


def test_a_missing_sweep_stops_the_table(tmp_path):
    print("fitting a kit whose tree lacks the ota2 ff_cold_rcmax sweep")
    script = load_script()
    write_run(tmp_path, "sky130")
    script.data_path(tmp_path, "sky130", "ota2", "ff_cold_rcmax").unlink()
    with pytest.raises(DesignError, match="ff_cold_rcmax"):
        script.fit_kit("sky130", tmp_path)


def test_table_puts_the_bench_beside_the_fit(tmp_path):
    print("fitting a written tree of one kit and checking each row against its model and the bench values")
    script = load_script()
    write_run(tmp_path, "sg13g2")
    rows = script.fit_kit("sg13g2", tmp_path)
    assert [(row.ota, row.corner) for row in rows] == [(ota, corner) for ota in script.OTAS for corner in LAYOUT]
    for row in rows:
        model = LAYOUT[row.corner]
        print(f"  {row.ota} {row.corner}: fu {row.result.unity_hz / 1e6:.4f} against {row.bench_unity_hz / 1e6:.4f} "
              f"MHz, PM {row.result.phase_margin_deg:.2f} against {row.bench_phase_deg:.2f} deg")
        assert row.result.unity_hz == pytest.approx(model.unity_hz, rel=0.01)
        assert row.bench_unity_hz == pytest.approx(model.unity_hz, rel=1e-5)
        assert row.bench_phase_deg == pytest.approx(model.phase_margin_deg, rel=1e-5)
        assert not row.poor
        text = script.table_row(row)
        assert f"{20 * np.log10(model.gain):.1f}" in text
        assert f"{model.zero_hz / 1e6:+.1f}" in text and "poor" not in text


def test_table_marks_a_poor_fit_and_the_zero_sign():
    print("formatting rows with a right-half-plane zero and a 15 % error, and with a left-half-plane zero and 2 %")
    script = load_script()
    right = TwoPole(gain=1000.0, pole1_hz=5e3, pole2_hz=20e6, zero_hz=-60e6)
    left = TwoPole(gain=1000.0, pole1_hz=5e3, pole2_hz=20e6, zero_hz=60e6)
    rows = [script.Row(kit="sky130", ota="ota2", corner="tt", result=Fit(ota, ota.unity_hz, ota.phase_margin_deg,
                                                                          error),
                       top_hz=1e7, points=100, bench_unity_hz=4.9e6, bench_phase_deg=60.0)
            for ota, error in ((right, 0.15), (left, 0.02))]
    poor, good = (script.table_row(row) for row in rows)
    print(f"  {poor}\n  {good}")
    assert "-60.0" in poor and "poor fit" in poor and "15.0%" in poor
    assert "+60.0" in good and "poor" not in good
    assert "1 of 2 fits are poor" in script.fit_report(rows)
    assert "poor" not in script.fit_report(rows[1:])


@pytest.mark.parametrize("values, expected", [
    ({"tt": 3.1, "ss_hot_rcmin": 2.9, "ff_cold_rcmax": 3.5}, "ss_hot_rcmin"),
    ({"tt": 3.1, "ss_hot_rcmin": 3.5, "ff_cold_rcmax": 2.9}, "ff_cold_rcmax"),
])
def test_least_corner_in_both_orders(values, expected):
    print(f"picking the least of {values}")
    assert load_script().least_corner(values) == expected


@pytest.mark.parametrize("damage, message", [
    ("stale report", "from different runs"),
    ("no corner", "no ota1_unity of the layout at ff_cold_rcmax"),
    ("no table", "values.csv is missing"),
    ("no report", "report.json is missing"),
])
def test_bench_values_that_disagree_or_are_missing_raise(tmp_path, damage, message):
    print(f"reading the bench values with damage: {damage}")
    script = load_script()
    folder = write_run(tmp_path, "sky130")
    if damage == "stale report":
        report = json.loads((folder / "report.json").read_text())
        report["figures"]["spec.ota2_phase"] += 1.0
        (folder / "report.json").write_text(json.dumps(report))
    elif damage == "no corner":
        lines = (folder / "spec" / "values.csv").read_text().splitlines()
        kept = [line for line in lines if not line.startswith("ota1_unity,ff_cold_rcmax")]
        (folder / "spec" / "values.csv").write_text("\n".join(kept) + "\n")
    elif damage == "no table":
        (folder / "spec" / "values.csv").unlink()
    else:
        (folder / "report.json").unlink()
    with pytest.raises(DesignError, match=message):
        script.bench_values(tmp_path, "sky130")


def test_fitted_loop_places_each_model_in_its_own_integrator():
    print("building the loop with distinct fitted OTAs and checking which integrator holds each")
    script = load_script()
    ideal = Loop(k1=0.3, k2=0.342, dac2=0.154, g=2.618e-3, delay=0.018)
    first, second = LAYOUT["ss_hot_rcmin"], LAYOUT["ff_cold_rcmax"]
    loop = script.fitted_loop(ideal, first, second)
    assert loop.ota1 is first and loop.ota2 is second
    assert (loop.k1, loop.k2, loop.dac2, loop.g, loop.delay) == (ideal.k1, ideal.k2, ideal.dac2, ideal.g, ideal.delay)


def write_study_tree(build, kit="sg13g2"):
    """Written sweeps of both OTAs at two corners and a sized loop, fitted into the rows the study takes."""
    script = load_script()
    write_run(build, kit, STUDY_OTA1, STUDY_OTA2)
    (build / kit).mkdir(parents=True, exist_ok=True)
    (build / kit / "sizing.json").write_text(SIZING.read_text())
    return script, script.fit_kit(kit, build, corners=tuple(STUDY_OTA1))


@pytest.fixture(scope="module")
def study_run(tmp_path_factory):
    """One short study of two sets on the written tree, with every loop it evaluated beside what it measured."""
    build = tmp_path_factory.mktemp("study")
    script, rows = write_study_tree(build)
    evaluated = []
    measure = script.evaluate

    def recording(loop, starts):
        values = measure(loop, starts)
        evaluated.append((loop, values))
        return values

    # Patch the study's own copy of the script, which no other test shares
    script.evaluate = recording
    study = script.study_kit("sg13g2", rows, build, sets=2, ratios=STUDY_RATIOS)
    return rows, study, evaluated


def test_study_puts_each_fit_in_its_own_integrator(study_run):
    print("checking which integrator holds each fit in every loop the study of two corners evaluated")
    rows, study, evaluated = study_run
    fits = {(row.ota, row.corner): row.result.ota for row in rows}
    results = study["results"]
    assert [(entry["label"], entry["dac2"]) for entry in results] == [
        (label, dac2) for label in ("ideal OTAs", "fitted, tt", "fitted, ss_hot_rcmin")
        for dac2 in ("sized", "retuned")]
    assert len(evaluated) == len(results)

    for entry, (loop, values) in zip(results, evaluated):
        print(f"  {entry['label']}, {entry['dac2']} DAC2: OTA1 {loop.ota1}, OTA2 {loop.ota2}")
        assert entry["expected_worst"] == values["expected_worst"]
        assert loop.dac2 == pytest.approx(entry["ratio"] * study["c"])
        if entry["label"] == "ideal OTAs":
            assert (loop.ota1, loop.ota2, loop.gain1, loop.gain2) == (None, None, None, None)
            continue
        corner = entry["label"].removeprefix("fitted, ")
        assert loop.ota1 == fits[("ota1", corner)] and loop.ota2 == fits[("ota2", corner)]
        assert loop.ota1.gain == pytest.approx(STUDY_OTA1[corner].gain, rel=0.01)
        assert loop.ota2.gain == pytest.approx(STUDY_OTA2[corner].gain, rel=0.01)


def test_study_difference_is_the_fitted_loop_less_the_ideal(study_run):
    print("comparing each difference of the study with its own worsts at the same DAC2 treatment")
    _, study, _ = study_run
    ideal = {entry["dac2"]: entry["expected_worst"] for entry in study["results"] if entry["label"] == "ideal OTAs"}
    print(f"  ideal OTAs: {ideal['sized']:.2f} dB at the sized DAC2 and {ideal['retuned']:.2f} dB retuned")
    assert ideal["sized"] != ideal["retuned"]
    for entry in study["results"]:
        expected = entry["expected_worst"] - ideal[entry["dac2"]]
        print(f"  {entry['label']}, {entry['dac2']}: {entry['expected_worst']:.2f} dB, difference "
              f"{entry['difference']:+.2f} dB against {expected:+.2f} dB from the two worsts")
        assert entry["difference"] == pytest.approx(expected, abs=1e-9)

    # OTAs of 58 to 70 dB gain must cost SQNR at the sized weight
    fitted = [entry for entry in study["results"] if entry["label"] != "ideal OTAs" and entry["dac2"] == "sized"]
    assert all(entry["difference"] < 0 for entry in fitted)


@pytest.mark.parametrize("damage, message", [
    ("no ota2", "no corner of sg13g2 has fits of both OTAs"),
    ("no sizing", "sizing.json is missing"),
])
def test_study_without_its_inputs_raises(tmp_path, damage, message):
    print(f"starting the SQNR study with damage: {damage}")
    script, rows = write_study_tree(tmp_path)
    if damage == "no ota2":
        rows = [row for row in rows if row.ota == "ota1"]
    else:
        (tmp_path / "sg13g2" / "sizing.json").unlink()
    with pytest.raises(DesignError, match=message):
        script.study_kit("sg13g2", rows, tmp_path, sets=2, ratios=STUDY_RATIOS)


def test_fits_file_reads_back_as_written(tmp_path):
    script = load_script()
    from giaprimlib.sizing import fitted
    rows = []
    for ota, models in (("ota1", LAYOUT), ("ota2", {corner: STUDY_OTA2["tt"] for corner in LAYOUT})):
        for corner, model in models.items():
            rows.append(script.Row(kit="sky130", ota=ota, corner=corner,
                                   result=Fit(model, model.unity_hz, model.phase_margin_deg, 0.01), top_hz=1e7,
                                   points=100, bench_unity_hz=model.unity_hz, bench_phase_deg=60.0))
    kept = {"sg13g2": {"drawn": {"ota1": "kept", "ota2": "kept"}}}
    path = tmp_path / "ota_fits.yaml"
    path.write_text(script.fits_text(rows, {"sky130": {"ota1": "aaa", "ota2": "bbb"}}, kept))
    print(f"fits of six sweeps written to {path} beside another kit's entry")
    models, digests = fitted.load("sky130", path)
    assert digests == {"ota1": "aaa", "ota2": "bbb"}
    for corner, model in LAYOUT.items():
        assert models[corner]["ota1"] == model
        assert models[corner]["ota2"] == STUDY_OTA2["tt"]
    assert "Generated by scripts/ota_fit.py" in path.read_text().splitlines()[1]
    assert "sg13g2" in path.read_text()
    with pytest.raises(DesignError, match="no sizing of sky130"):
        script.fits_text(rows, {})

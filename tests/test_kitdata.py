# Kit parameter tables

import copy
import json
import math
import os
import re
from pathlib import Path

import pytest

from giaprimlib import DesignError
from giaprimlib.sizing import kitdata
from giaprimlib.sizing.kitdata import SECTIONS, load
from giaprimlib.sizing.kitdata.measure import KITS as KITS_CONFIG
from giaprimlib.sizing.kitdata.measure import ngspice_version, parse, resistor, run, scalar, thermal_floor

KITS = ("sky130", "sg13g2")
PASSIVES = ("typ", "rcmin", "rcmax")
BOLTZMANN = 1.380649e-23
KELVIN = 300.15
GAMMA_LOW = 0.5
GAMMA_HIGH = 1.5
FLICKER_SHARE = 0.1
NUMBER = r"(\d*\.?\d+(?:[eE][-+]?\d+)?)"

# Noise rows whose thermal floor lies past GAMMA_HIGH, as kit, device, L, W and Id
NOISE_MISSES = {
    ("sky130", "nmos", 1.0, 10.0, 5e-06), ("sky130", "nmos", 1.0, 10.0, 1e-05), ("sky130", "nmos", 1.0, 40.0, 1e-05),
    ("sky130", "nmos", 2.0, 10.0, 5e-06), ("sky130", "nmos", 2.0, 10.0, 1e-05), ("sky130", "nmos", 2.0, 40.0, 5e-06),
    ("sky130", "nmos", 2.0, 40.0, 1e-05), ("sky130", "nmos", 4.0, 10.0, 5e-06), ("sky130", "nmos", 4.0, 10.0, 1e-05),
    ("sky130", "nmos", 4.0, 40.0, 5e-06), ("sky130", "nmos", 4.0, 40.0, 1e-05), ("sky130", "nmos", 4.0, 160.0, 1e-05),
}
SKY130_FLAT = ("listed miss: ngspice leaves out tc1 and tc2 of the SKY130 xhigh_po body, whose value is an "
               "expression, so the simulated resistor is flat over temperature")


def numbers(value):
    if isinstance(value, dict):
        for item in value.values():
            yield from numbers(item)
    elif isinstance(value, list):
        for item in value:
            yield from numbers(item)
    elif isinstance(value, (int, float)) and not isinstance(value, bool):
        yield value


@pytest.mark.parametrize("kit", KITS)
def test_every_section(kit):
    print(f"loading the {kit} table and counting its entries")
    table = load(kit)
    for section in SECTIONS:
        assert section in table, section
    assert table["command"] == f"python -m giaprimlib.sizing.kitdata {kit}"
    assert table["ngspice"].startswith("ngspice-")
    assert "Generated" in table["generated"]
    assert set(table["corners"]) == {"tt", "ss_hot_rcmin", "ff_cold_rcmax"}
    for passive in PASSIVES:
        assert passive in table["passives"]
        assert table["resistor"][passive]["sheet_ohm_sq"] > 0
        assert table["capacitor"][passive]["area_ff_um2"] > 0
        assert len(table["resistor"][passive]["r_ratio"]) == len(table["resistor"]["temp_c"]) == 26
    sweeps = table["mos"]["sweeps"]
    assert len(sweeps) == 12
    for sweep in sweeps:
        assert len(sweep["vgs_v"]) == len(sweep["id_a"]) == len(sweep["gm_over_id"]) == 61
        assert sweep["vgs_v"][-1] == pytest.approx(table["vdd_v"])
    assert len(table["noise"]["rows"]) == 36
    assert all(math.isfinite(value) for value in numbers(table))

    # Keep the committed file small
    size = Path(kitdata.__file__).with_name(f"{kit}.json").stat().st_size
    print(f"{kit}.json holds {size} bytes")
    assert size < 100_000


def test_unknown_kit():
    print("asking for the table of nokit")
    with pytest.raises(DesignError, match="no kit table for 'nokit'"):
        load("nokit")


@pytest.mark.parametrize("text", ['{"kit": "sky130", "resistor": {', "[1, 2, 3]", '{"kit": NaN}', "\xff\xfe"])
def test_garbled_file(tmp_path, text):
    print(f"loading a garbled table that starts {text[:12]!r}")
    path = tmp_path / "sky130.json"
    path.write_bytes(text.encode("latin-1"))
    with pytest.raises(DesignError, match="cannot be read|does not hold a JSON object") as caught:
        load("sky130", path)
    assert "Traceback" not in str(caught.value)


def test_missing_file(tmp_path):
    print("loading a table that is not there")
    with pytest.raises(DesignError, match="is missing, run python -m giaprimlib.sizing.kitdata sky130"):
        load("sky130", tmp_path / "sky130.json")


@pytest.mark.parametrize("section", ["resistor", "noise"])
def test_missing_section(tmp_path, section):
    print(f"loading a table without its {section} section")
    table = load("sg13g2")
    del table[section]
    path = tmp_path / "sg13g2.json"
    path.write_text(json.dumps(table))
    with pytest.raises(DesignError, match=f"has no {section} section"):
        load("sg13g2", path)


def test_wrong_kit_in_file(tmp_path):
    print("loading the sky130 table under the sg13g2 name")
    path = tmp_path / "sg13g2.json"
    path.write_text(json.dumps(load("sky130")))
    with pytest.raises(DesignError, match="belongs to kit 'sky130'"):
        load("sg13g2", path)


def kit_file(relative):
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the kit's own MIM density cannot be read")
    path = Path(root) / relative
    try:
        return path, path.read_text()
    except OSError as error:
        pytest.fail(f"cannot read {path}: {error.strerror}")


def nominal_mim_density(table):
    """Typical MIM capacitance per area in fF/um2, as the kit's own model files state it."""
    typical = table["passives"]["typ"]
    if table["kit"] == "sky130":
        path, text = kit_file(f"sky130A/libs.tech/combined/continuous/parameters_cap_{typical['parameters']}.spice")
        found = re.search(rf"^\.param\s+sw_cap_mim_ca\s*=\s*\{{?\s*{NUMBER}", text, re.M | re.I)
    else:
        path, text = kit_file("ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib")
        section = re.search(rf"^\.lib\s+{typical['cap']}\s*$(.*?)^\.endl", text, re.M | re.I | re.S)
        found = section and re.search(rf"^\.param\s+cap_carea\s*=\s*{NUMBER}\s*$", section.group(1), re.M | re.I)
    if not found:
        pytest.fail(f"{path} states no typical MIM capacitance per area for {table['capacitor']['cell']}")

    # Convert F/um2 to fF/um2, both models take their sides in um
    return float(found.group(1)) * 1e15


def corners_exchanged(table, section, key):
    exchanged = copy.deepcopy(table)
    exchanged[section]["rcmin"][key], exchanged[section]["rcmax"][key] = (table[section]["rcmax"][key],
                                                                          table[section]["rcmin"][key])
    return exchanged


@pytest.mark.parametrize("kit", KITS)
def test_resistor_sum(kit):
    print(f"{kit}: rebuilding the unit resistor from sheet and head, and sizing the head against it")
    table = load(kit)["resistor"]
    width, length = table["w_um"], table["unit_l_um"]
    for passive in PASSIVES:
        row = table[passive]
        summed = row["sheet_ohm_sq"] * length / width + 2 * row["head_ohm"]
        print(f"{kit} {passive}: sheet x L/W + 2 x head = {summed:.0f} ohm, table {row['r_unit_ohm']:.0f} ohm, "
              f"head {row['head_ohm']:.1f} ohm")
        assert summed == pytest.approx(row["r_unit_ohm"], rel=0.01)
        assert abs(row["head_ohm"]) < 0.01 * row["r_unit_ohm"], f"{passive}: head {row['head_ohm']} ohm"


@pytest.mark.parametrize("kit", [
    pytest.param("sky130", marks=pytest.mark.xfail(
        strict=True, raises=AssertionError,
        reason="listed miss: the two-point fit on the drawn lengths takes the 0.0592 um by which the xhigh_po "
               "model shortens its body into the head, so the SKY130 head reads -106 ohm at typ")),
    "sg13g2"])
def test_resistor_head_is_positive(kit):
    print(f"{kit}: checking the sign of the fitted head resistance")
    table = load(kit)["resistor"]
    heads = {passive: table[passive]["head_ohm"] for passive in PASSIVES}
    print(f"{kit}: heads {heads} ohm")
    for passive, head in heads.items():
        assert head > 0, passive


@pytest.mark.parametrize("kit", KITS)
def test_mim_sum(kit):
    print(f"{kit}: rebuilding the 20 um MIM from area and perimeter, and holding the density to the kit models")
    whole = load(kit)
    table = whole["capacitor"]
    assert table["sides_um"][1] == 20
    for passive in PASSIVES:
        row = table[passive]
        summed = row["area_ff_um2"] * 400 + row["perimeter_ff_um"] * 80
        print(f"{kit} {passive}: 20 x 20 um MIM from area and perimeter {summed:.2f} fF, table {row['c_ff'][1]:.2f} fF")
        assert summed == pytest.approx(row["c_ff"][1], rel=0.01)

    # Hold the typical density to the kit's own figure
    nominal = nominal_mim_density(whole)
    print(f"{kit}: {table['cell']} density {table['typ']['area_ff_um2']} fF/um2, kit models {nominal:g} fF/um2")
    assert table["typ"]["area_ff_um2"] == pytest.approx(nominal, rel=0.1)


def check_corner_order(table):
    assert table["resistor"]["rcmin"]["sheet_ohm_sq"] < table["resistor"]["rcmax"]["sheet_ohm_sq"]
    assert table["capacitor"]["rcmin"]["area_ff_um2"] < table["capacitor"]["rcmax"]["area_ff_um2"]


def check_cold_above_hot(resistor_table):
    temps = resistor_table["temp_c"]
    cold, hot = temps.index(-40), temps.index(85)
    for passive in PASSIVES:
        ratio = resistor_table[passive]["r_ratio"]
        assert ratio[cold] > ratio[hot], passive


@pytest.mark.parametrize("kit", KITS)
def test_passive_corner_order(kit):
    print(f"{kit}: ordering rcmin under rcmax for the sheet resistance and the MIM density")
    table = load(kit)
    print(f"{kit}: sheet resistance {table['resistor']['rcmin']['sheet_ohm_sq']} (rcmin) and "
          f"{table['resistor']['rcmax']['sheet_ohm_sq']} (rcmax) ohm/sq, MIM density "
          f"{table['capacitor']['rcmin']['area_ff_um2']} (rcmin) and {table['capacitor']['rcmax']['area_ff_um2']} "
          f"(rcmax) fF/um2")
    check_corner_order(table)

    # Refuse the same table with rcmin and rcmax exchanged
    for section, key in (("resistor", "sheet_ohm_sq"), ("capacitor", "area_ff_um2")):
        print(f"{kit}: exchanging rcmin and rcmax of the {section} {key}")
        with pytest.raises(AssertionError):
            check_corner_order(corners_exchanged(table, section, key))


@pytest.mark.parametrize("kit", [pytest.param("sky130", marks=pytest.mark.xfail(
    strict=True, raises=AssertionError, reason=SKY130_FLAT)), "sg13g2"])
def test_temperature_and_corner_order(kit):
    print(f"{kit}: ordering the resistor's cold end over its hot end at every passive corner, and sizing the drift")
    resistor_table = load(kit)["resistor"]
    temps = resistor_table["temp_c"]
    cold, hot = temps.index(-40), temps.index(85)
    for passive in PASSIVES:
        ratio = resistor_table[passive]["r_ratio"]
        print(f"{kit} {passive}: R(-40)/R(27) {ratio[cold]}, R(85)/R(27) {ratio[hot]}, "
              f"cold to hot {ratio[cold] / ratio[hot]:.4f}")
    check_cold_above_hot(resistor_table)

    # Refuse the same table with each corner's cold and hot ends exchanged
    for passive in PASSIVES:
        print(f"{kit} {passive}: exchanging the cold and hot ends")
        exchanged = copy.deepcopy(resistor_table)
        exchanged[passive]["r_ratio"].reverse()
        with pytest.raises(AssertionError):
            check_cold_above_hot(exchanged)

    # Require the drift of a resistor that follows its temperature coefficients
    print(f"{kit}: {resistor_table['tc_ppm_per_k']} ppm/K")
    assert resistor_table["tc_ppm_per_k"] < -1000
    for passive in PASSIVES:
        ratio = resistor_table[passive]["r_ratio"]
        assert ratio[cold] / ratio[hot] > 1.1, passive


def noise_key(kit, row):
    return (kit, row["device"], row["l_um"], row["w_um"], row["id_target_a"])


def check_thermal_floor(kit, row):
    """Channel noise factor of one row from the floor a decade under fT, without its flicker part."""
    label = f"{kit} {row['device']} L={row['l_um']:g} W={row['w_um']:g} Id={row['id_target_a'] * 1e6:g}u"
    floor = row["nv_rthz_thermal"] * 1e-9 * math.sqrt(1 - row["thermal_flicker_share"])
    gamma = floor ** 2 * row["gm_s"] / (4 * BOLTZMANN * KELVIN)
    print(f"{label}: {row['nv_rthz_thermal']} nV/rtHz at {row['thermal_hz'] / 1e6:.3g} MHz, fT "
          f"{row['ft_hz'] / 1e6:.3g} MHz, flicker {row['thermal_flicker_share']:.3f} of the power, gamma {gamma:.2f}")
    assert row["thermal_hz"] * 10 <= row["ft_hz"] * 1.0001, label
    assert 0 <= row["thermal_flicker_share"] < FLICKER_SHARE, label
    assert row["id_a"] == pytest.approx(row["id_target_a"], rel=0.01), label
    assert row["band_nv_rthz"] > row["nv_rthz_1meg"], label
    return gamma


@pytest.mark.parametrize("kit", KITS)
def test_noise_thermal_floor(kit):
    print(f"{kit}: noise floor against sqrt(4 k T gamma / gm), gamma {GAMMA_LOW} to {GAMMA_HIGH}")
    rows = load(kit)["noise"]["rows"]
    listed = {key for key in NOISE_MISSES if key[0] == kit}
    assert listed <= {noise_key(kit, row) for row in rows}, "a listed noise row is not in the table"
    outside = []
    for row in rows:
        if noise_key(kit, row) in listed:
            continue
        gamma = check_thermal_floor(kit, row)
        if not GAMMA_LOW <= gamma <= GAMMA_HIGH:
            outside.append(f"{noise_key(kit, row)} gamma {gamma:.2f}")
    assert not outside, outside


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss: the SKY130 nfet_01v8 model (BSIM4, tnoimod = 1) gives a thermal floor of "
                          "gamma 1.62 to 2.27 on 12 of its 18 noise rows")
def test_noise_thermal_floor_of_listed_rows():
    print(f"{len(NOISE_MISSES)} listed noise rows against gamma {GAMMA_LOW} to {GAMMA_HIGH}")
    outside = []
    for kit in KITS:
        for row in load(kit)["noise"]["rows"]:
            if noise_key(kit, row) not in NOISE_MISSES:
                continue
            gamma = check_thermal_floor(kit, row)
            if not GAMMA_LOW <= gamma <= GAMMA_HIGH:
                outside.append(f"{noise_key(kit, row)} gamma {gamma:.2f}")
    assert not outside, outside


def test_parse_refuses_bad_values():
    print("parsing printed values that are missing, NaN or not numbers")
    values = parse("Circuit: kitdata\nr_unit = 3.6858e+05\nr_nan = nan\n")
    assert scalar(values, "r_unit", "deck") == pytest.approx(368580)
    with pytest.raises(DesignError, match="r_nan is nan"):
        scalar(values, "r_nan", "deck")
    with pytest.raises(DesignError, match="expected one value of r_short"):
        scalar(values, "r_short", "deck")
    with pytest.raises(DesignError, match="not a number"):
        parse("gm = failed\n")


def test_thermal_floor_refuses_bad_output():
    print("reading the thermal spot from printed noise generators that are wrong or missing")
    config = KITS_CONFIG["sg13g2"]
    printed = ("frequency = 2.0e+07\ninoise_spectrum = 1.4e-08\nonoise_spectrum = 1.6e-12\n"
               "onoise_n.xm.nsg13_lv_pmos_flicker = 0.0\nonoise_n.xm.nsg13_lv_pmos_flicker = 1.6e-13\n")
    row = thermal_floor(parse(printed), config, 1e-4, 7e-14, "deck")
    assert row["nv_rthz_thermal"] == pytest.approx(14)
    assert row["thermal_flicker_share"] == pytest.approx(0.01)
    with pytest.raises(DesignError, match="not a decade under fT"):
        thermal_floor(parse(printed), config, 1e-4, 2e-13, "deck")
    with pytest.raises(DesignError, match="no flicker noise generator ending in _flicker"):
        thermal_floor(parse(printed.replace("_flicker", "_idid")), config, 1e-4, 7e-14, "deck")
    with pytest.raises(DesignError, match="expected one value of onoise_spectrum"):
        thermal_floor(parse(printed.replace("onoise_spectrum", "onoise_total")), config, 1e-4, 7e-14, "deck")


def test_failing_ngspice(tmp_path, monkeypatch):
    print("running a deck with an ngspice that fails")
    tool = tmp_path / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text("#!/bin/sh\necho 'Error: no such subcircuit' >&2\nexit 1\n")
    tool.chmod(0o755)
    init = tmp_path / "kits" / "sky130A/libs.tech/combined/spinit"
    init.parent.mkdir(parents=True)
    init.write_text("")
    monkeypatch.setenv("PATH", str(tool.parent))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kits"))
    with pytest.raises(DesignError, match="ngspice failed with exit 1: Error: no such subcircuit"):
        run("sky130", "kitdata sky130 failing", "kitdata sky130 failing\n.end\n")
    with pytest.raises(DesignError, match="printed no version"):
        ngspice_version()

    # Fail as plainly without ngspice at all
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(DesignError, match="ngspice was not found on PATH"):
        run("sky130", "kitdata sky130 missing", "kitdata sky130 missing\n.end\n")


@pytest.mark.ngspice
def test_regenerate_resistor():
    print("running ngspice on the sky130 resistor at typ and 27 C")
    fresh = resistor("sky130", "typ", temperatures=False)
    stored = load("sky130")["resistor"]["typ"]
    for key in ("sheet_ohm_sq", "head_ohm", "r_short_ohm", "r_unit_ohm"):
        print(f"{key}: {fresh[key]:.6g} now, {stored[key]} in the table")
        assert fresh[key] == pytest.approx(stored[key], rel=1e-3)


def test_declared_coefficients_of_sky130():
    print("reading the declared temperature coefficients of the sky130 xhigh_po body")
    table = load("sky130")
    declared = table["resistor"]["typ"]["declared"]
    print(f"sky130 xhigh_po body: tc1 {declared['tc1']:.3e}, tc2 {declared['tc2']:.2e}, tnom {declared['tnom']:g}")

    # The body's tc1 is -1.47e-3 - 5e-7 rs at the nominal 2000 ohm per square
    assert declared["tc1"] == pytest.approx(-1.47e-3 - 5e-7 * 2000.0, rel=1e-3)
    assert declared["r_ratio"][0] > 1.1 and declared["r_ratio"][-1] < 0.9
    assert load("sg13g2")["resistor"]["typ"]["declared"] is None


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=SKY130_FLAT)
def test_simulated_drift_follows_declared_coefficients():
    print("comparing the simulated sky130 resistor drift with its declared coefficients")
    resistor_table = load("sky130")["resistor"]
    simulated = resistor_table["typ"]["r_ratio"]
    declared = resistor_table["typ"]["declared"]["r_ratio"]
    print(f"sky130 R(-40)/R(27): simulated {simulated[0]:.4f}, declared {declared[0]:.4f}")
    assert simulated[0] == pytest.approx(declared[0], rel=0.01)
    assert simulated[-1] == pytest.approx(declared[-1], rel=0.01)

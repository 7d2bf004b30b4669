# OTA benches on stand-in OTAs and their post script

import copy
import json
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from giaprimlib import DesignError
from giaprimlib.kits import load_kit
from giaprimlib.measure import ota
from giaprimlib.sizing.kitdata import load as kit_table
from giaprimlib.sizing.kitdata.measure import KITS as KIT_CONFIG
from giaprimlib.sizing.kitdata.measure import models, pdk_root

SIZING = json.loads((Path(__file__).parent / "cases" / "ota_sizing.json").read_text())
SUPPLY = {"sky130": 1.8, "sg13g2": 1.2}
BOLTZMANN = 1.380649e-23
KELVIN = 300.15
TIMEOUT = 300

# Two-pole macro-model with ideal elements. The differential path is two VCCS stages into noiseless
# RC poles, and the common-mode loop a VCCS comparing CM with VCM into NC, one more pole and the sense
# pole. The outputs are ideal sources behind 10 Ohm, so the kit loads on them hardly change either path. Cff
# couples VCM straight into CM as the capacitances of a real CMFB pair do. Skew parts the outputs after the
# limiter, so that with a lower limit the servo cannot bring them together. The inner nets of the
# replicas are fixed voltages, and only the two input resistors are noisy.
BEHAVIOURAL = """
.subckt {cell} INP INN OUTP OUTN VCM IBIAS VDD VSS
{bias}
Isupply VDD VSS {supply}
Rnp INP inp1 {rn}
Rnn INN inn1 {rn}
G1 VSS d1 inp1 inn1 {gm1}
R1 d1 VSS {r1} noisy=0
C1 d1 VSS {c1}
G2 VSS d2 d1 VSS 1m
R2 d2 VSS 1k noisy=0
C2 d2 VSS {c2}
Gcm VSS NC VCM CM {gcm}
Rc1 NC VSS {rc1} noisy=0
Cc1 NC VSS {cc1}
Gc2 VSS c2 NC VSS 1m
Rc2 c2 VSS 1k noisy=0
Cc2 c2 VSS {cc2}
Boutp sourcep VSS v = {base_p} + v(c2) + {half} * tanh(v(d2) / {limit})
Boutn sourcen VSS v = {base_n} + v(c2) - {half} * tanh(v(d2) / {limit})
Rop sourcep OUTP 10 noisy=0
Ron sourcen OUTN 10 noisy=0
Rsa OUTP CM {rs} noisy=0
Rsb OUTN CM {rs} noisy=0
Ccm CM VSS {ccm}
Cff VCM CM {cff}
Vt T VSS {t}
Vda XA VSS {da}
Vdb XB VSS {db}
.ends {cell}
"""

# Macro-model values: transconductances in S, resistances in Ohm, poles in Hz, the supply current in A
MACRO = {"gm1": 1e-4, "r1": 1e8, "p1": 500.0, "p2": 8e6, "gcm": 1e-4, "rc1": 1e6, "pc1": 1e4, "pc2": 3e6,
         "rs": 5e5, "ph": 2e6, "rn": 1e4, "supply": 123.4e-6}


def behavioural(kit, cell="ota1", offset=0.0, skew=0.0, limit=None, da=None, db=None, t=0.3, nb=0.75, cff=0.0):
    vdd = SUPPLY[kit]
    # The tail gate is the IBIAS pin, which takes the bias current
    return BEHAVIOURAL.format(
        bias=f"Vnb IBIAS VSS {nb}", cell=cell, supply=MACRO["supply"], rn=MACRO["rn"], gm1=MACRO["gm1"], r1=MACRO["r1"],
        c1=1 / (2 * math.pi * MACRO["r1"] * MACRO["p1"]), c2=1 / (2 * math.pi * 1e3 * MACRO["p2"]),
        gcm=MACRO["gcm"], rc1=MACRO["rc1"], cc1=1 / (2 * math.pi * MACRO["rc1"] * MACRO["pc1"]),
        cc2=1 / (2 * math.pi * 1e3 * MACRO["pc2"]), base_p=vdd / 2 + offset + skew / 2,
        base_n=vdd / 2 + offset - skew / 2, half=(limit or 10 * vdd) / 2,
        limit=limit or 10 * vdd, rs=MACRO["rs"], ccm=1 / (2 * math.pi * MACRO["rs"] / 2 * MACRO["ph"]),
        cff=cff, t=t, da=da or vdd / 2, db=db or vdd / 2)


def run_bench(tmp_path, kit, bench, cell_text, cell="ota1", name="run", at_op=(), control=None):
    """Render a deck from the test sizing, put the kit models and the stand-in in, and run it in its own folder.

    Lines in at_op run right after the deck's last operating point, and control takes the place of its analyses.
    """
    config = KIT_CONFIG[kit]
    folder = tmp_path / name
    rendered = {path.name: path for path in ota.render(kit, SIZING[kit], tmp_path / f"{name}_decks")}
    lines = rendered[f"{cell}_{bench}.sp"].read_text().splitlines()
    header = [lines[0], *models(kit, "tt", "typ"), ".option num_threads=1", f".param vdd={SUPPLY[kit]}",
              ".temp 27", cell_text]
    operating = len(lines) - lines[::-1].index("op") - 1 if "op" in lines else 0
    lines[operating + 1:operating + 1] = list(at_op)
    if control is not None:
        lines = lines[:lines.index(".control")] + [".control", "set wr_singlescale", "set wr_vecnames",
                                                    *control, ".endc", ".end"]
    folder.mkdir()
    (folder / "deck.sp").write_text("\n".join(header + lines[1:]) + "\n")
    shutil.copyfile(pdk_root() / config["init"], folder / ".spiceinit")
    environment = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(folder), **config["environment"])
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True,
                            text=True, timeout=TIMEOUT)
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    errors = [line for line in output.splitlines() if re.match(r"\s*(Error|ERROR)\b", line)]
    assert result.returncode == 0 and not errors, output[-3000:]
    return folder, output


def figures(lines):
    return printed("\n".join(lines))


def printed(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


# Two-stage Miller OTA on the kit models, each finger its own device as an extracted netlist has it
TERMINALS = {
    "M1A": ("XA", "INP", "T", "VSS"), "M1B": ("XB", "INN", "T", "VSS"),
    "MR": ("IBIAS", "IBIAS", "VSS", "VSS"),
    "MT": ("T", "IBIAS", "VSS", "VSS"), "MTC": ("TC", "IBIAS", "VSS", "VSS"),
    "MSA": ("OUTP", "IBIAS", "VSS", "VSS"), "MSB": ("OUTN", "IBIAS", "VSS", "VSS"),
    "MLA": ("XA", "NC", "VDD", "VDD"), "MLB": ("XB", "NC", "VDD", "VDD"), "MD": ("NC", "NC", "VDD", "VDD"),
    "MQA": ("NC", "CM", "TC", "VSS"), "MQB": ("VDD", "VCM", "TC", "VSS"),
    "MPA": ("OUTP", "XA", "VDD", "VDD"), "MPB": ("OUTN", "XB", "VDD", "VDD"),
}
PASSIVES = {"sky130": {"cc": 2e-12, "rz": 3e3, "rs": 5e5}, "sg13g2": {"cc": 2e-12, "rz": 3e3, "rs": 5e5}}


def transistors(kit, cell="ota1"):
    chip = load_kit(kit)
    devices = SIZING[kit]["ota"][cell]["devices"]
    passives = PASSIVES[kit]
    lines = [f".subckt {cell} INP INN OUTP OUTN VCM IBIAS VDD VSS"]
    for name, device in devices.items():
        nets = TERMINALS[name]
        for finger in range(1, device["fingers"] + 1):
            lines.append(f"X{name}_{finger} {' '.join(nets)} {chip.devices[device['kind']]} "
                         f"W={device['w_um']:g}{chip.size_unit} L={device['l_um']:g}{chip.size_unit}")
    lines += [f"RZA XA ZA {passives['rz']}", f"CCA ZA OUTP {passives['cc']}",
              f"RZB XB ZB {passives['rz']}", f"CCB ZB OUTN {passives['cc']}",
              f"RSA OUTP CM {passives['rs']}", f"RSB OUTN CM {passives['rs']}", f".ends {cell}"]
    return "\n".join(lines) + "\n"


def reading(kit, device, fingers, parameter):
    """The sum over the fingers of a stand-in device of one operating-point parameter."""
    kind = SIZING[kit]["ota"]["ota1"]["devices"][device]["kind"]
    if kit == "sky130":
        path = "@m.xdut.x{name}_{finger}.msky130_fd_pr__{kind}fet_01v8[{parameter}]"
    else:
        path = "@n.xdut.x{name}_{finger}.nsg13_lv_{kind}mos[{parameter}]"
    return " + ".join(path.format(name=device.lower(), finger=finger, kind=kind, parameter=parameter)
                      for finger in range(1, fingers + 1))


def echoed(name, expression):
    return [f"let {name} = {expression}", f'echo "{name} = $&{name}"']


def crossing(response):
    """Unity crossing (Hz) of a response falling with frequency and its phase margin, by bisection."""
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(response(middle)) > 1:
            low = middle
        else:
            high = middle
    return middle, 180 + math.degrees(np.angle(response(middle)))


def poles(gain, *corners):
    return lambda frequency: gain / np.prod([1 + 1j * frequency / corner for corner in corners])


def write_data(path, frequency, columns):
    """A file as ngspice's wrdata writes it with one scale and vector names."""
    heading = ["frequency"]
    rows = [list(frequency)]
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            heading += [name, name]
            rows += [list(values.real), list(values.imag)]
        else:
            heading.append(name)
            rows.append(list(values))
    text = " " + " ".join(f"{word:<15}" for word in heading) + "\n"
    text += "".join(" " + " ".join(f"{value: .8e}" for value in row) + " \n" for row in zip(*rows))
    Path(path).write_text(text)


def sweep():
    return np.logspace(0, 9, 181)


# Rendering

@pytest.mark.parametrize("kit, drain, saturation", [
    ("sky130", "xa", "@m.xrpa.msky130_fd_pr__nfet_01v8[vdsat]"),
    ("sg13g2", "xa", "@n.xrpa.nsg13_lv_nmos[vdss]"),
])
def test_render_writes_each_deck(tmp_path, kit, drain, saturation):
    gate = "ibias"
    print(f"rendering the {kit} OTA decks and counting their load instances")
    paths = ota.render(kit, SIZING[kit], tmp_path)
    assert sorted(path.name for path in paths) == ["ota1_ac.sp", "ota1_swing.sp", "ota2_ac.sp", "ota2_swing.sp"]
    for cell in ("ota1", "ota2"):
        load = SIZING[kit]["ota"][cell]["load"]
        for bench in ("ac", "swing"):
            text = (tmp_path / f"{cell}_{bench}.sp").read_text()
            lines = text.splitlines()
            assert lines[0].startswith(f"{cell} ") and lines[-1] == ".end"
            assert f"Xdut inp inn outp outn vcmin ibias vdd_ota 0 {cell}" in lines
            assert f"Ibias vdd ibias {SIZING[kit]['ota'][cell]['ibias_a']:g}" in lines
            for side in ("p", "n"):
                parked = [line for line in lines if line.startswith(f"Xpark{side}")]
                feedback = [line for line in lines if line.startswith(f"Xfb{side}")]
                chain = [line.split()[1:3] for line in lines if line.startswith(f"Xnext{side}")]
                assert len(parked) == load["parked_units"] and len(feedback) == load["feedback_units"]
                assert all(line.split()[1:4] == [f"out{side}", "vcm", load["mim_model"]] for line in parked)
                assert all(line.split()[1:3] == [f"out{side}", f"sum{side}"] for line in feedback)
                assert len(chain) == load["next_r_units"]
                assert chain[0][0] == f"out{side}" and chain[-1][1] == "vcm"
                assert all(previous[1] == following[0] for previous, following in zip(chain, chain[1:]))
                assert (f"Cnext{side} out{side} 0 {load['next_c_f']:g}" in lines) == bool(load["next_c_f"])
            assert not re.search(r"(?im)^x.*\sm\s*=", text)
            clamps = [line.split()[1:3] for line in lines if line.startswith(("Dup", "Ddown"))]
            assert len(clamps) == 4 * (load["next_r_units"] - 1)
            assert all("vcm" in nets and any(net.startswith("next") for net in nets) for nets in clamps)
            target = "(0 - v(readf))" if bench == "ac" else "({vdd - 0.3} - v(readf))"
            assert target in text
        ac = (tmp_path / f"{cell}_ac.sp").read_text()
        assert f"let drain_a = v(xdut.{drain})" in ac and f"let tail_gate = v({gate})" in ac and saturation in ac


def refused(kit, sizing, message, tmp_path):
    with pytest.raises(DesignError, match=re.escape(message)):
        ota.render(kit, sizing, tmp_path)


def changed(kit, path, value):
    sizing = copy.deepcopy(SIZING[kit])
    entry = sizing
    for key in path[:-1]:
        entry = entry[key]
    if value is None:
        del entry[path[-1]]
    else:
        entry[path[-1]] = value
    return sizing


@pytest.mark.parametrize("kit, sizing, message", [
    ("nokit", SIZING["sky130"], "unknown kit 'nokit'"),
    ("sky130", {"kit": "sky130"}, "the sizing holds no ota entry"),
    ("sky130", [], "the sizing holds no ota entry"),
    ("sg13g2", changed("sg13g2", ("ota", "ota2"), None), "the sizing's ota entry has no ota2"),
    ("sky130", changed("sky130", ("ota", "ota1", "load", "parked_units"), None), "load has no parked_units"),
    ("sky130", changed("sky130", ("ota", "ota1", "load", "feedback_units"), 0), "feedback_units is 0"),
    ("sg13g2", changed("sg13g2", ("ota", "ota1", "ibias_a"), "10u"), "ibias_a is '10u'"),
    ("sg13g2", changed("sg13g2", ("ota", "ota2", "devices", "MT"), None), "devices has no MT"),
    ("sky130", changed("sky130", ("ota", "ota1", "devices", "M1B", "kind"), "p"), "M1B is of kind 'p'"),
    ("sky130", changed("sky130", ("ota", "ota1", "load", "r_unit_w_um"), 0.5), "is 0.35 um wide"),
    ("sg13g2", changed("sg13g2", ("ota", "ota1", "load", "summing_f"), float("nan")), "summing_f is nan"),
])
def test_render_refuses(tmp_path, kit, sizing, message):
    print(f"rendering a sizing that should fail with '{message}'")
    refused(kit, sizing, message, tmp_path)
    assert not list(tmp_path.iterdir())


# Reading a response

def test_open_loop_reading_against_two_poles():
    print("reading gain, unity-gain frequency and phase margin of 1e4 over poles at 500 Hz and 8 MHz")
    frequency = sweep()
    response = np.array([poles(1e4, 500, 8e6)(value) for value in frequency])
    unity, margin = crossing(poles(1e4, 500, 8e6))
    assert ota.low_end(frequency, response, "A") == pytest.approx(80, abs=1e-3)
    found, phase = ota.unity(frequency, response, "A")
    assert found == pytest.approx(unity, rel=5e-3)
    assert phase == pytest.approx(margin, abs=0.2)

    # A second pole nearer the first lowers the margin that is read
    response = np.array([poles(1e4, 500, 2e6)(value) for value in frequency])
    assert ota.unity(frequency, response, "A")[1] == pytest.approx(crossing(poles(1e4, 500, 2e6))[1], abs=0.2)


def test_three_poles_past_half_a_cycle_read_a_negative_margin():
    print("reading 1e4 over poles at 500 Hz, 200 kHz and 1 MHz, whose phase passes -180 degrees before unity")
    corners = (500, 2e5, 1e6)
    frequency = sweep()
    response = np.array([poles(1e4, *corners)(value) for value in frequency])
    found, margin = ota.unity(frequency, response, "A")

    # Sum the phase of each pole at the crossing, because np.angle would wrap it
    unity = crossing(poles(1e4, *corners))[0]
    expected = 180 - sum(math.degrees(math.atan(unity / corner)) for corner in corners)
    assert expected == pytest.approx(-27.5, abs=0.1)
    assert found == pytest.approx(unity, rel=5e-3)
    assert margin == pytest.approx(expected, abs=0.2)


def shaped(levels, phases):
    """A response through the given (Hz, dB) and (Hz, degrees) corners, straight in log frequency."""
    frequency = sweep()
    level = np.interp(np.log10(frequency), [math.log10(point) for point, _ in levels], [value for _, value in levels])
    phase = np.interp(np.log10(frequency), [math.log10(point) for point, _ in phases], [value for _, value in phases])
    return frequency, 10 ** (level / 20) * np.exp(1j * np.radians(phase))


# Falls through unity at 1 MHz, rises back at 2 MHz and falls again at 10 MHz
THREE_CROSSINGS = [(1, 60), (1e6, 0), (1.5e6, -6), (2e6, 0), (3e6, 6), (1e7, 0), (1e9, -100)]


@pytest.mark.parametrize("first, last", [(40.0, 70.0), (70.0, 40.0)])
def test_last_crossing_and_least_margin_in_either_order(first, last):
    print(f"reading a response that falls through unity at 1 MHz ({first} degrees) and 10 MHz ({last} degrees)")
    phases = [(1, 0), (1e6, first - 180), (2e6, -120), (1e7, last - 180), (1e9, last - 180)]
    frequency, response = shaped(THREE_CROSSINGS, phases)
    found, margin = ota.unity(frequency, response, "A")
    assert found == pytest.approx(1e7, rel=1e-3)
    assert margin == pytest.approx(40.0, abs=0.2)


def test_least_margin_on_a_rising_crossing():
    print("reading a response with 60 degrees of margin where it falls through unity and 10 where it rises at 2 MHz")
    phases = [(1, 0), (1e6, -120), (2e6, -170), (1e7, -120), (1e9, -120)]
    frequency, response = shaped(THREE_CROSSINGS, phases)
    found, margin = ota.unity(frequency, response, "A")
    assert found == pytest.approx(1e7, rel=1e-3)
    assert margin == pytest.approx(10.3, abs=0.05)


@pytest.mark.parametrize("levels, message", [
    ([(1, 60), (1e9, 10)], "never falls through unity between 1 and 1e+09 Hz"),
    ([(1, -5), (1e9, -80)], "never falls through unity"),
    ([(1, 60), (1e6, -10), (1e8, 10), (1e9, 5)], "rises above unity again after"),
])
def test_response_that_never_settles_under_unity_fails(levels, message):
    print(f"reading a response that should fail with '{message}'")
    frequency, response = shaped(levels, [(1, 0), (1e9, -90)])
    with pytest.raises(DesignError, match=re.escape(message)):
        ota.unity(frequency, response, "A")


@pytest.mark.parametrize("low_phase, fails", [(9.9, False), (10.1, True), (-9.9, False), (-10.1, True)])
def test_phase_at_the_lowest_frequency(low_phase, fails):
    print(f"reading a response whose phase at 1 Hz is {low_phase} degrees")
    frequency, response = shaped([(1, 60), (1e9, -60)], [(1, low_phase), (1e9, -90)])
    if fails:
        with pytest.raises(DesignError, match="at 1 Hz is"):
            ota.low_end(frequency, response, "A")
        with pytest.raises(DesignError, match="phase margin cannot be read"):
            ota.unity(frequency, response, "A")
    else:
        assert ota.low_end(frequency, response, "A") == pytest.approx(60, abs=1e-6)
        ota.unity(frequency, response, "A")


@pytest.mark.parametrize("step, fails", [(89.0, False), (91.0, True), (-91.0, True)])
def test_phase_step_ahead_of_the_crossing(step, fails):
    print(f"reading a response whose phase moves {step} degrees between two points under its crossing")
    frequency, response = shaped([(1, 60), (1e9, -60)], [(1, 0), (1e5, 0), (1e9, -60)])
    index = 50
    response[index + 1:] *= np.exp(1j * np.radians(step))
    if fails:
        with pytest.raises(DesignError, match=f"moves {step:.1f} degrees between"):
            ota.unity(frequency, response, "A")
    else:
        ota.unity(frequency, response, "A")


def test_phase_turn_past_the_crossing_is_ignored():
    print("reading a response whose phase turns half a cycle well past its crossing")
    frequency = sweep()
    response = np.array([poles(1e4, 500, 8e6)(value) for value in frequency])
    response[frequency > 3e8] *= -1
    assert ota.unity(frequency, response, "A")[1] == pytest.approx(crossing(poles(1e4, 500, 8e6))[1], abs=0.2)


def test_loop_gain_from_the_forward_and_return_runs():
    print("recovering a known common-mode loop gain from the driven run and the return run")
    frequency = sweep()
    loop = np.array([poles(100, 1e4, 3e6, 2e6)(value) for value in frequency])
    forward = np.array([poles(30, 2e5)(value) for value in frequency])
    control = np.array([poles(0.5, 4e6)(value) for value in frequency]) / (1 + loop)
    back = np.array([poles(2e3, 10, 5e8)(value) for value in frequency])
    gain = ota.loop_gain((forward * control, control), (back, -loop / forward * back))
    assert np.allclose(gain, loop, rtol=1e-9)
    with pytest.raises(DesignError, match="loop gain cannot be read"):
        ota.loop_gain((np.ones(3), np.zeros(3)), (np.ones(3), np.ones(3)))
    with pytest.raises(DesignError, match="loop gain cannot be read"):
        ota.loop_gain((np.ones(3), np.ones(3)), (np.zeros(3), np.ones(3)))


def test_band_noise_of_a_flicker_and_white_spectrum():
    print("averaging 20 nV/rtHz white plus flicker of 100 nV/rtHz at 1 kHz over 1.25 to 20 kHz")
    low, high = ota.NOISE_BAND
    frequency = np.linspace(low, high, 376)
    density = np.sqrt(20e-9 ** 2 + (100e-9) ** 2 * 1e3 / frequency)
    power = 20e-9 ** 2 + (100e-9) ** 2 * 1e3 * math.log(high / low) / (high - low)
    assert ota.band_noise(frequency, density) == pytest.approx(math.sqrt(power) * 1e9, rel=1e-3)


@pytest.mark.parametrize("start, fails", [(1250.001, False), (1250.01, True)])
def test_band_noise_edge(start, fails):
    print(f"averaging a white noise sweep that starts at {start} Hz")
    frequency = np.linspace(start, ota.NOISE_BAND[1], 376)
    if fails:
        with pytest.raises(DesignError, match="expected 1250 to 20000 Hz"):
            ota.band_noise(frequency, np.full(376, 1e-8))
    else:
        assert ota.band_noise(frequency, np.full(376, 1e-8)) == pytest.approx(10, rel=1e-9)


@pytest.mark.parametrize("frequency, density, message", [
    (np.linspace(1300, 20000, 10), np.full(10, 1e-8), "runs from 1300 to 20000 Hz"),
    (np.linspace(1250, 19000, 10), np.full(10, 1e-8), "runs from 1250 to 19000 Hz"),
    (np.linspace(1250, 20000, 3), np.array([1e-8, -1e-8, 1e-8]), "negative density"),
])
def test_band_noise_refuses(frequency, density, message):
    print(f"averaging a noise sweep that should fail with '{message}'")
    with pytest.raises(DesignError, match=re.escape(message)):
        ota.band_noise(frequency, density)


# The post script on written runs

LOG = ("supply_ua = 108.9\nmargin_pair_a_mv = {a}\nmargin_pair_b_mv = {b}\nmargin_tail_mv = 78.9\n"
       "output_offset_mv = {offset}\noutput_cm_mv = 7.6\n")


def written_run(folder, a=340.0, b=352.0, cell="ota1", offset=0.002):
    """A run folder with the ac bench's log and files for a two-pole OTA and a known common-mode loop."""
    folder.mkdir(exist_ok=True)
    frequency = sweep()
    write_data(folder / f"{cell}_dm.data", frequency, {"vod": [poles(1e4, 500, 8e6)(value) for value in frequency]})
    loop = np.array([poles(100, 1e4, 3e6)(value) for value in frequency])
    control = 0.5 / (1 + loop)
    write_data(folder / f"{cell}_cm.data", frequency, {"output": 20 * control, "control": control})
    back = np.full(len(frequency), 1e3 + 0j)
    write_data(folder / f"{cell}_cm_return.data", frequency, {"output": back, "control": -loop / 20 * back})
    band = np.linspace(*ota.NOISE_BAND, 376)
    write_data(folder / f"{cell}_noise.data", band, {"inoise_spectrum": np.full(len(band), 25e-9)})
    (folder / "run.log").write_text(LOG.format(a=a, b=b, offset=offset))
    return folder


@pytest.mark.parametrize("a, b", [(340.0, 352.0), (352.0, 340.0)])
def test_ac_figures_take_the_least_pair_margin_in_either_order(tmp_path, capsys, a, b):
    print(f"running the post script on a written run with pair margins of {a} and {b} mV")
    folder = written_run(tmp_path / "run", a, b)
    assert ota.main(["sky130", "ota1", "--folder", str(folder)]) == 0
    found = figures(capsys.readouterr().out.splitlines())
    print(found)
    unity, margin = crossing(poles(1e4, 500, 8e6))
    unity_cm, margin_cm = crossing(poles(100, 1e4, 3e6))
    assert found["gain_db"] == pytest.approx(80, abs=1e-3)
    assert found["unity_mhz"] == pytest.approx(unity / 1e6, rel=5e-3)
    assert found["phase_deg"] == pytest.approx(margin, abs=0.2)
    assert found["cm_unity_mhz"] == pytest.approx(unity_cm / 1e6, rel=5e-3)
    assert found["cm_phase_deg"] == pytest.approx(margin_cm, abs=0.2)
    assert found["noise_nv"] == pytest.approx(25, rel=1e-6)
    assert found["margin_pair_mv"] == 340.0


def garble(path, old, new):
    path.write_text(path.read_text().replace(old, new, 1))


def cut_row(path):
    lines = path.read_text().splitlines()
    lines[1] = " ".join(lines[1].split()[:-1])
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("damage, message", [
    (lambda folder: (folder / "ota1_dm.data").unlink(), "ota1_dm.data is missing"),
    (lambda folder: (folder / "ota1_cm_return.data").unlink(), "ota1_cm_return.data is missing"),
    (lambda folder: (folder / "run.log").unlink(), "run.log is missing"),
    (lambda folder: (folder / "ota1_noise.data").write_text(""), "is headed 'nothing'"),
    (lambda folder: garble(folder / "ota1_dm.data", "vod ", "vout"), "is headed 'frequency vout vod'"),
    (lambda folder: cut_row(folder / "ota1_cm.data"), "line 2 holds 4 values, expected 5"),
    (lambda folder: garble(folder / "ota1_cm_return.data", "1.00000000e+00", "1.10000000e+00"),
     "do not sweep the same frequencies"),
    (lambda folder: garble(folder / "ota1_dm.data", "1.00000000e+00", "1.0.0"), "line 2 holds a value that is not"),
    (lambda folder: garble(folder / "ota1_noise.data", "2.50000000e-08", "nan"), "not finite"),
    (lambda folder: garble(folder / "ota1_dm.data", "1.00000000e+00", "2.00000000e+00"), "does not sweep upward"),
    (lambda folder: garble(folder / "run.log", "margin_tail_mv = 78.9", "margin_tail_mv = nan"),
     "margin_tail_mv = nan"),
    (lambda folder: garble(folder / "run.log", "supply_ua = 108.9\n", ""), "printed supply_ua 0 times"),
    (lambda folder: garble(folder / "run.log", "margin_pair_b_mv = 352.0", "margin_pair_b_mv = low"),
     "not a number"),
    (lambda folder: garble(folder / "run.log", "supply_ua", "Error: RHS \"v(xdut.xa)\" invalid\nsupply_ua"),
     "holds an ngspice error: Error: RHS"),
])
def test_missing_or_garbled_run_fails(tmp_path, capsys, damage, message):
    print(f"running the post script on a damaged run that should fail with '{message}'")
    folder = written_run(tmp_path / "run")
    damage(folder)
    assert ota.main(["sky130", "ota1", "--folder", str(folder)]) == 1
    captured = capsys.readouterr()
    assert message in captured.err and not printed(captured.out)


def test_command_refuses_a_wrong_kit_or_cell(tmp_path, capsys, monkeypatch):
    print("running the post script for the kit nokit, the cell ota3 and from SIGNOFF_DIR")
    folder = written_run(tmp_path / "run")
    assert ota.main(["nokit", "ota1", "--folder", str(folder)]) == 1
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert ota.main(["sg13g2", "ota3", "--folder", str(folder)]) == 1
    assert "unknown cell 'ota3'" in capsys.readouterr().err
    assert ota.main(["sg13g2", "ota2", "--folder", str(folder)]) == 1
    assert "ota2_dm.data is missing" in capsys.readouterr().err
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert ota.main(["sg13g2", "ota1"]) == 0
    assert "gain_db = 80" in capsys.readouterr().out


SWING_LOG = "swing_outp_v = 1.65\nswing_outn_v = 0.15\nswing_hold_mv = {hold}\nswing_vcm_shift_mv = -7.9\n"


@pytest.mark.parametrize("offset, fails", [(0.99, False), (-0.99, False), (1.01, True), (-1.01, True)])
def test_output_offset_limit(tmp_path, capsys, offset, fails):
    print(f"running the ac post script with the outputs {offset} mV apart at VCM")
    folder = written_run(tmp_path / "run", offset=offset)
    code = ota.main(["sky130", "ota1", "--folder", str(folder)])
    captured = capsys.readouterr()
    if fails:
        assert code == 1 and f"settled {offset:g} mV apart at VCM" in captured.err
    else:
        assert code == 0 and "gain_db" in printed(captured.out)


@pytest.mark.parametrize("hold, fails", [(0.99, False), (1.01, True)])
def test_swing_hold_limit(tmp_path, capsys, hold, fails):
    print(f"running the swing post script with the outputs {hold} mV from their targets")
    frequency = np.logspace(0, 3, 61)
    write_data(tmp_path / "ota2_swing.data", frequency, {"vod": [poles(300, 2e3)(value) for value in frequency]})
    (tmp_path / "run.log").write_text(SWING_LOG.format(hold=hold))
    code = ota.main(["sky130", "ota2", "--bench", "swing", "--folder", str(tmp_path)])
    captured = capsys.readouterr()
    if fails:
        assert code == 1 and "settled 1.01 mV from their targets" in captured.err
    else:
        assert code == 0
        assert figures(captured.out.splitlines())["swing_gain_db"] == pytest.approx(20 * math.log10(300), abs=1e-3)


# The decks on the kit models

# Replica biases of the macro-model (V): tail node, tail gate and the two input drains, lower and higher
REPLICA_BIAS = {"sky130": (0.3, 0.75, 0.7, 0.8), "sg13g2": (0.25, 0.45, 0.45, 0.55)}


@pytest.mark.ngspice
@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
@pytest.mark.parametrize("higher", ["a", "b"])
def test_ac_bench_on_the_macro_model(tmp_path, kit, higher):
    print(f"running ota_ac on {kit} with the two-pole macro-model, input drain {higher} the higher")
    tail, gate, low, high = REPLICA_BIAS[kit]
    ccm = 1 / (2 * math.pi * MACRO["rs"] / 2 * MACRO["ph"])
    cff = ccm
    drains = {"da": high, "db": low} if higher == "a" else {"da": low, "db": high}
    folder, output = run_bench(tmp_path, kit, "ac", behavioural(kit, t=tail, nb=gate, cff=cff, **drains))
    deck = printed(output)
    found = figures(ota.ac_figures(folder, "ota1", output))
    print(deck, found)

    # Outputs held together at VCM, supply without the bias current, and the least pair margin
    assert abs(deck["output_offset_mv"]) < 1e-3 and abs(deck["output_cm_mv"]) < 1e-3
    assert deck["supply_ua"] == pytest.approx(MACRO["supply"] * 1e6, rel=1e-4)
    margins = {side: deck[f"margin_pair_{side}_mv"] for side in "ab"}
    other = "b" if higher == "a" else "a"
    assert margins[higher] - margins[other] == pytest.approx((high - low) * 1e3, abs=5)
    assert found["margin_pair_mv"] == margins[other]

    # Differential path against its two poles
    unity, margin = crossing(poles(MACRO["gm1"] * MACRO["r1"], MACRO["p1"], MACRO["p2"]))
    assert found["gain_db"] == pytest.approx(20 * math.log10(MACRO["gm1"] * MACRO["r1"]), abs=0.01)
    assert found["unity_mhz"] == pytest.approx(unity / 1e6, rel=5e-3)
    assert found["phase_deg"] == pytest.approx(margin, abs=0.3)

    # Common-mode loop with the feedthrough's capacitance on the sensed node
    sense = 1 / (2 * math.pi * MACRO["rs"] / 2 * (ccm + cff))
    unity, margin = crossing(poles(MACRO["gcm"] * MACRO["rc1"], MACRO["pc1"], MACRO["pc2"], sense))
    assert found["cm_unity_mhz"] == pytest.approx(unity / 1e6, rel=5e-3)
    assert found["cm_phase_deg"] == pytest.approx(margin, abs=0.3)

    # Two noisy input resistors
    assert found["noise_nv"] == pytest.approx(math.sqrt(2 * 4 * BOLTZMANN * KELVIN * MACRO["rn"]) * 1e9, rel=2e-3)


@pytest.mark.ngspice
@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_swing_bench_on_the_macro_model(tmp_path, kit):
    vdd = SUPPLY[kit]
    limit = vdd - 0.2
    print(f"running ota_swing on {kit} with the macro-model's outputs limited to {limit:g} V differential")
    folder, output = run_bench(tmp_path, kit, "swing", behavioural(kit, limit=limit))
    deck = printed(output)
    found = figures(ota.swing_figures(folder, "ota1", output))
    print(deck, found)
    assert deck["swing_outp_v"] == pytest.approx(vdd - 0.15, abs=1e-4)
    assert deck["swing_outn_v"] == pytest.approx(0.15, abs=1e-4)
    assert deck["swing_hold_mv"] < 0.1

    # The slope of the limiter at the held output, 1 - (vod / limit)^2
    slope = 1 - ((vdd - 0.3) / limit) ** 2
    assert found["swing_gain_db"] == pytest.approx(20 * math.log10(MACRO["gm1"] * MACRO["r1"] * slope), abs=0.05)


@pytest.mark.ngspice
@pytest.mark.parametrize("offset, worse", [(10.404, "outn"), (-10.404, "outp")])
def test_swing_out_of_reach_fails_in_either_order(tmp_path, capsys, offset, worse):
    vdd = SUPPLY["sky130"]
    print("running ota_swing on sky130 with the outputs 10 mV short and a common-mode offset past the VCM servo")
    folder, output = run_bench(tmp_path, "sky130", "swing", behavioural("sky130", offset=offset, limit=vdd - 0.31))
    deck = printed(output)
    print(deck)

    # The VCM servo stops at 0.1 V against the offset, so the common mode stays 4 mV off and one output is 9 mV short
    assert deck["swing_vcm_shift_mv"] == pytest.approx(-math.copysign(100, offset), abs=1e-3)
    errors = {"outp": abs(deck["swing_outp_v"] - (vdd - 0.15)), "outn": abs(deck["swing_outn_v"] - 0.15)}
    assert errors[worse] == pytest.approx(0.009, abs=2e-4)
    assert deck["swing_hold_mv"] == pytest.approx(errors[worse] * 1e3, abs=1e-3)
    assert ota.main(["sky130", "ota1", "--bench", "swing", "--folder", str(folder)]) == 1
    assert "so the gain at the swing cannot be read" in capsys.readouterr().err


@pytest.mark.ngspice
@pytest.mark.parametrize("kit, sign", [("sky130", 1), ("sg13g2", -1)])
def test_deck_figures_off_vcm_on_the_macro_model(tmp_path, capsys, kit, sign):
    offset, skew, limit = 0.3 * sign, 3e-3 * sign, 1e-3
    loop = MACRO["gcm"] * MACRO["rc1"]
    print(f"running ota_ac and ota_swing on {kit} with the macro-model's outputs {offset:g} V off VCM, "
          f"and in ota_ac {skew * 1e3:g} mV apart past a limit of {limit * 1e3:g} mV")
    folder, output = run_bench(tmp_path, kit, "ac", behavioural(kit, offset=offset, skew=skew, limit=limit),
                               name="ac")
    deck = printed(output)
    print(deck)

    # The servo closes the outputs by the limit only, and the common-mode loop leaves 1 / (1 + loop) of the offset
    assert deck["output_offset_mv"] == pytest.approx((skew - sign * limit) * 1e3, rel=1e-3)
    assert deck["output_cm_mv"] == pytest.approx(offset / (1 + loop) * 1e3, rel=1e-3)
    assert ota.main([kit, "ota1", "--folder", str(folder)]) == 1
    assert f"settled {deck['output_offset_mv']:.4g} mV apart at VCM" in capsys.readouterr().err

    # The VCM servo moves the pin against the offset by 1 / loop of it
    folder, output = run_bench(tmp_path, kit, "swing", behavioural(kit, offset=offset), name="swing")
    deck = printed(output)
    print(deck)
    assert deck["swing_vcm_shift_mv"] == pytest.approx(-offset / loop * 1e3, rel=5e-3)
    assert deck["swing_hold_mv"] < 0.1


def transistor_run(tmp_path, kit):
    """The ac bench on the transistor stand-in, with its own devices read at the operating point."""
    devices = SIZING[kit]["ota"]["ota1"]["devices"]
    saturation, current = ("vdsat", "id") if kit == "sky130" else ("vdss", "ids")
    at_op = []
    for name in ("M1A", "M1B", "MT"):
        margin = f"({reading(kit, name, 1, 'vds')} - {reading(kit, name, 1, saturation)}) * 1e3"
        at_op += echoed(f"own_{name.lower()}_mv", margin)
    pmos = [f"abs({reading(kit, name, devices[name]['fingers'], current)})"
            for name in ("MLA", "MLB", "MD", "MPA", "MPB", "MQB")]
    at_op += echoed("own_supply_ua", f"({' + '.join(pmos)}) * 1e6")
    for name in ("M1A", "MLA", "MPA", "MSA"):
        for parameter in ("gm", "gds"):
            at_op += echoed(f"own_{name.lower()}_{parameter}", reading(kit, name, devices[name]["fingers"], parameter))
    folder, output = run_bench(tmp_path, kit, "ac", transistors(kit), at_op=at_op)
    return printed(output), figures(ota.ac_figures(folder, "ota1", output))


@pytest.mark.ngspice
def test_ac_bench_on_transistors_against_hand_calculation(tmp_path):
    print("running ota_ac on the sky130 transistor stand-in and comparing with gm, gds and the load")
    kit = "sky130"
    deck, found = transistor_run(tmp_path, kit)
    print(deck, found)
    load = SIZING[kit]["ota"]["ota1"]["load"]
    passives = PASSIVES[kit]
    table = kit_table(kit)

    # Load of each output from the kit table: parked units, feedback units in series with the summing node
    capacitor = table["capacitor"]["typ"]
    side = load["unit_side_um"]
    unit = (capacitor["area_ff_um2"] * side ** 2 + capacitor["perimeter_ff_um"] * 4 * side) * 1e-15
    feedback = load["feedback_units"] * unit
    capacitance = load["parked_units"] * unit + feedback * load["summing_f"] / (feedback + load["summing_f"])
    resistor = table["resistor"]["typ"]
    unit_resistance = resistor["sheet_ohm_sq"] * load["r_unit_l_um"] / load["r_unit_w_um"] + 2 * resistor["head_ohm"]
    conductance = 1 / passives["rs"] + 1 / (load["next_r_units"] * unit_resistance)

    # Two stages, Miller pole splitting and the nulling resistor's zero
    gm1, gm2 = deck["own_m1a_gm"], deck["own_mpa_gm"]
    first = gm1 / (deck["own_m1a_gds"] + deck["own_mla_gds"])
    second = gm2 / (deck["own_mpa_gds"] + deck["own_msa_gds"] + conductance)
    bandwidth = gm1 / (2 * math.pi * passives["cc"])
    pole = gm2 / (2 * math.pi * capacitance)
    unity = math.sqrt((math.sqrt(1 + 4 * bandwidth ** 2 / pole ** 2) - 1) * pole ** 2 / 2)
    zero = 1 / (2 * math.pi * passives["cc"] * (passives["rz"] - 1 / gm2))
    margin = 90 - math.degrees(math.atan(unity / pole)) + math.degrees(math.atan(unity / zero))
    print(f"hand: {20 * math.log10(first * second):.2f} dB, {unity / 1e6:.2f} MHz, {margin:.1f} degrees")
    assert found["gain_db"] == pytest.approx(20 * math.log10(first * second), abs=0.5)
    assert found["unity_mhz"] == pytest.approx(unity / 1e6, rel=0.15)
    assert found["phase_deg"] == pytest.approx(margin, abs=6)


@pytest.mark.ngspice
@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_ac_bench_replicas_and_supply_on_transistors(tmp_path, kit):
    print(f"running ota_ac on the {kit} transistor stand-in and reading its own devices at the same point")
    deck, found = transistor_run(tmp_path, kit)
    print(deck, found)
    assert deck["margin_pair_a_mv"] == pytest.approx(deck["own_m1a_mv"], abs=1)
    assert deck["margin_pair_b_mv"] == pytest.approx(deck["own_m1b_mv"], abs=1)
    assert deck["margin_tail_mv"] == pytest.approx(deck["own_mt_mv"], abs=1)
    assert found["margin_pair_mv"] == min(deck["margin_pair_a_mv"], deck["margin_pair_b_mv"])
    assert deck["supply_ua"] == pytest.approx(deck["own_supply_ua"], rel=1e-3)


def broken(kit, cell="ota1"):
    """The transistor stand-in with its CMFB loop opened at the gate of MQA and driven there.

    A dummy of MQA, its drain and source copied from NC and TC, keeps the loading of CM.
    """
    chip = load_kit(kit)
    device = SIZING[kit]["ota"][cell]["devices"]["MQA"]
    text = transistors(kit, cell).replace(" NC CM TC VSS ", " NC CMG TC VSS ")
    lines = ["Lbreak CM CMG 1e12", "Cbreak drive CMG 10m", "Vbreak drive VSS dc 0 ac 1",
             "Encopy nccopy VSS NC VSS 1", "Etcopy tccopy VSS TC VSS 1"]
    lines += [f"XMQAD_{finger} nccopy CM tccopy VSS {chip.devices['n']} "
              f"W={device['w_um']:g}{chip.size_unit} L={device['l_um']:g}{chip.size_unit}"
              for finger in range(1, device["fingers"] + 1)]
    return text.replace(f".ends {cell}", "\n".join(lines) + f"\n.ends {cell}")


@pytest.mark.ngspice
@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_cm_loop_against_a_loop_broken_at_the_pair(tmp_path, kit):
    print(f"reading the {kit} transistor stand-in's CMFB loop from ota_ac and from the loop opened at MQA's gate")
    _, found = transistor_run(tmp_path, kit)
    control = ["alter Vid ac = 0", "ac dec 20 1 1g", "let opened = -v(xdut.cm) / v(xdut.cmg)",
               "wrdata opened.data opened"]
    folder, _ = run_bench(tmp_path, kit, "ac", broken(kit), name="opened", control=control)
    frequency, columns = ota.read_data(folder / "opened.data", ["opened"])
    unity, margin = ota.unity(frequency, columns["opened"], "the opened loop")
    print(found, f"opened: {unity / 1e6:.3f} MHz, {margin:.1f} degrees")
    assert found["cm_unity_mhz"] == pytest.approx(unity / 1e6, rel=0.1)
    assert found["cm_phase_deg"] == pytest.approx(margin, abs=5)


@pytest.mark.ngspice
@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_swing_bench_on_transistors(tmp_path, kit):
    print(f"running ota_swing and ota_ac on the {kit} transistor stand-in")
    folder, output = run_bench(tmp_path, kit, "swing", transistors(kit), name="swing")
    deck = printed(output)
    found = figures(ota.swing_figures(folder, "ota1", output))
    folder, output = run_bench(tmp_path, kit, "ac", transistors(kit), name="ac")
    at_vcm = figures(ota.ac_figures(folder, "ota1", output))
    print(deck, found, at_vcm)
    assert deck["swing_hold_mv"] < ota.HOLD_LIMIT_MV
    assert 0 < found["swing_gain_db"] < at_vcm["gain_db"]


@pytest.mark.ngspice
@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_ota2_decks_on_the_macro_model(tmp_path, kit):
    print(f"running the {kit} ota2 decks, with the comparator's capacitance on each output, on the macro-model")
    folder, output = run_bench(tmp_path, kit, "ac", behavioural(kit, cell="ota2"), cell="ota2", name="ac")
    found = figures(ota.ac_figures(folder, "ota2", output))
    folder, output = run_bench(tmp_path, kit, "swing", behavioural(kit, cell="ota2"), cell="ota2", name="swing")
    found.update(figures(ota.swing_figures(folder, "ota2", output)))
    print(found)
    assert found["gain_db"] == pytest.approx(80, abs=0.01)
    slope = 1 - ((SUPPLY[kit] - 0.3) / (10 * SUPPLY[kit])) ** 2
    assert found["swing_gain_db"] == pytest.approx(80 + 20 * math.log10(slope), abs=0.01)


def write_supply(run, cell, corner, text):
    folder = run / "spec" / f"{cell}_ac" / corner
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


@pytest.mark.parametrize("first, second", [(21.5, 25.25), (25.25, 21.5)])
def test_measured_supply_of_each_corner_in_either_order(tmp_path, first, second):
    print(f"reading the supply current of two corners, {first} and {second} uA")
    write_supply(tmp_path, "ota1", "ss_hot_rcmin", f"noise\nsupply_ua = {first}\n")
    write_supply(tmp_path, "ota1", "tt", f"supply_ua = {second}\noutput_offset_mv = 0\n")
    found = ota.measured_supply(tmp_path, "ota1")
    assert found == {"ss_hot_rcmin": pytest.approx(first * 1e-6), "tt": pytest.approx(second * 1e-6)}
    assert max(found.values()) == pytest.approx(25.25e-6)


@pytest.mark.parametrize("text, message", [
    (None, "holds no corner"),
    ("", "printed supply_ua 0 times"),
    ("supply_ua = 1\nsupply_ua = 2\n", "printed supply_ua 2 times"),
    ("supply_ua = x\n", "not a number"),
])
def test_measured_supply_refuses(tmp_path, text, message):
    print(f"reading a supply current that cannot be read: {message}")
    if text is not None:
        write_supply(tmp_path, "ota2", "tt", text)
    with pytest.raises(DesignError, match=message):
        ota.measured_supply(tmp_path, "ota2")


def test_measured_supply_needs_each_corner_log(tmp_path):
    print("reading a run whose corner has no bench output")
    write_supply(tmp_path, "ota1", "tt", "supply_ua = 20\n")
    (tmp_path / "spec" / "ota1_ac" / "ff_cold_rcmax").mkdir()
    with pytest.raises(DesignError, match="is missing"):
        ota.measured_supply(tmp_path, "ota1")

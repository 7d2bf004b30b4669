# Kit table generator

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np

from giaprimlib import DesignError

FOLDER = Path(__file__).parent
WORKERS = 4
TIMEOUT = 300

CORNERS = {
    "tt": {"mos": "tt", "temp_c": 27, "passive": "typ"},
    "ss_hot_rcmin": {"mos": "ss", "temp_c": 85, "passive": "rcmin"},
    "ff_cold_rcmax": {"mos": "ff", "temp_c": -40, "passive": "rcmax"},
}
PASSIVE_MOS = {corner["passive"]: corner["mos"] for corner in CORNERS.values()}

RESISTOR_BIAS = 0.01
RESISTOR_SHORT = 10.0
RESISTOR_UNIT = 50.0
TEMPERATURES = list(range(-40, 86, 5))
CAP_SIDES = (5.0, 20.0)
CAP_FREQUENCY = 1e6
CAP_TEMPERATURES = (-40, 27, 85)

MOS_WIDTH = 10.0
FINGER_WIDTH = 10.0
MOS_LENGTHS = (0.5, 1.0, 2.0, 4.0)
CORNER_LENGTH = 1.0
SWEEP_STEPS = 60

NOISE_LENGTHS = (1.0, 2.0, 4.0)
NOISE_WIDTHS = (10.0, 40.0, 160.0)
NOISE_CURRENTS = (5e-6, 10e-6)
NOISE_BAND = (1250.0, 20000.0)
NOISE_BAND_POINTS = 376
NOISE_SPOTS = {"nv_rthz_1k": (0, 1e3), "nv_rthz_10k": (10, 1e4), "nv_rthz_1meg": (30, 1e6)}
THERMAL_SPOT_DIVIDER = 10
CURRENT_TOLERANCE = 0.01

SKY130_PASSIVES = {"typ": ("nom", "typical"), "rcmin": ("low", "low"), "rcmax": ("high", "high")}
SG13G2_PASSIVES = {"typ": ("res_typ", "cap_typ"), "rcmin": ("res_bcs", "cap_bcs"), "rcmax": ("res_wcs", "cap_wcs")}

KITS = {
    "sky130": {
        "vdd": 1.8,
        "unit": "",
        "init": "sky130A/libs.tech/combined/spinit",
        "environment": {},
        "resistor": "sky130_fd_pr__res_xhigh_po",
        "resistor_width": 0.35,
        "capacitor": "sky130_fd_pr__cap_mim_m3_1",
        "nmos": "sky130_fd_pr__nfet_01v8",
        "pmos": "sky130_fd_pr__pfet_01v8",
        "finger": "nf",
        "flicker_suffix": ".1overf",
        "length_range": (0.15, 20.0),
    },
    "sg13g2": {
        "vdd": 1.2,
        "unit": "u",
        "init": "ihp-sg13g2/libs.tech/ngspice/.spiceinit",
        "environment": {"PDK": "ihp-sg13g2"},
        "resistor": "rhigh",
        "resistor_width": 0.5,
        "capacitor": "cap_cmim",
        "nmos": "sg13_lv_nmos",
        "pmos": "sg13_lv_pmos",
        "finger": "ng",
        "flicker_suffix": "_flicker",
        "length_range": (0.13, 10.0),
    },
}

VALUE_LINE = re.compile(r"^\s*([A-Za-z_][\w.\[\]]*)\s*=\s*(\S+)\s*$")
ERROR_LINE = re.compile(r"^\s*(Error|ERROR)\b")


def kit_config(kit):
    if kit not in KITS:
        raise DesignError(f"unknown kit {kit!r}, expected one of {', '.join(KITS)}")
    return KITS[kit]


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DesignError("PDK_ROOT is not set, so the kit models cannot be found")
    return Path(root)


def passive_names(kit):
    if kit == "sky130":
        return {name: {"mos": PASSIVE_MOS[name], "parameters": files, "rescap": f"res_{rescap}__cap_{rescap}"}
                for name, (files, rescap) in SKY130_PASSIVES.items()}
    return {name: {"mos": PASSIVE_MOS[name], "res": res, "cap": cap}
            for name, (res, cap) in SG13G2_PASSIVES.items()}


def models(kit, mos, passive):
    """Model lines of one corner, with PDK_ROOT expanded."""
    root = pdk_root()
    if kit == "sky130":
        files, rescap = SKY130_PASSIVES[passive]
        combined = root / "sky130A/libs.tech/combined"
        continuous = combined / "continuous"
        lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
                 ".param process_mc_factor=1", ".param mismatch_factor=1",
                 f".include {continuous}/parameters_fet_{mos}.spice",
                 f".include {continuous}/parameters_res_{files}.spice",
                 f".include {continuous}/parameters_cap_{files}.spice"]
        for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
            lines.append(f".include {continuous}/models_{part}.spice")
        lines += [f".include {combined}/corners/{mos}.spice",
                  f".include {combined}/corners/{mos}/specialized_cells.spice",
                  f".include {combined}/rescap/res_{rescap}__cap_{rescap}.spice",
                  f".include {combined}/rescap/res_{rescap}__cap_{rescap}__lin.spice"]
        return lines
    res, cap = SG13G2_PASSIVES[passive]
    library = root / "ihp-sg13g2/libs.tech/ngspice/models"
    return [f".lib {library}/cornerMOSlv.lib mos_{mos}",
            f".lib {library}/cornerMOShv.lib mos_{mos}",
            f".lib {library}/cornerRES.lib {res}",
            f".lib {library}/cornerCAP.lib {cap}",
            f".lib {library}/cornerHBT.lib hbt_typ",
            f".lib {library}/cornerDIO.lib dio_{mos}"]


def size(kit, width, length):
    unit = KITS[kit]["unit"]
    return f"w={width:g}{unit} l={length:g}{unit}"


def deck(kit, title, mos, passive, temp, circuit, control):
    lines = [title, *models(kit, mos, passive), ".option num_threads=1", *circuit, f".temp {temp:g}",
             ".control", "set numdgt=10", *control, ".endc", ".end", ""]
    return "\n".join(lines)


def parse(text):
    values = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if not match:
            continue
        name, word = match.groups()
        try:
            number = float(word)
        except ValueError:
            raise DesignError(f"ngspice printed {name} = {word}, which is not a number") from None
        values.setdefault(name, []).append(number)
    return values


def run(kit, title, text):
    """Run one deck with ngspice in a folder of its own and return the values it printed."""
    return parse(run_output(kit, title, text))


def run_output(kit, title, text):
    """Run one deck with ngspice in a folder of its own and return what it printed."""
    config = kit_config(kit)
    root = pdk_root()
    environment = dict(os.environ, PDK_ROOT=str(root), OMP_NUM_THREADS="1", **config["environment"])
    init = root / config["init"]
    if not init.is_file():
        raise DesignError(f"{init} is missing, so PDK_ROOT does not hold the {kit} kit")
    with tempfile.TemporaryDirectory(prefix="kitdata-") as folder:
        # Keep ngspice away from any user .spiceinit by pointing HOME at the run folder
        environment["HOME"] = folder
        shutil.copyfile(init, Path(folder) / ".spiceinit")
        (Path(folder) / "deck.sp").write_text(text)
        try:
            result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                    capture_output=True, text=True, timeout=TIMEOUT)
        except FileNotFoundError:
            raise DesignError("ngspice was not found on PATH") from None
        except subprocess.TimeoutExpired:
            raise DesignError(f"{title}: ngspice ran longer than {TIMEOUT} s") from None
    output = result.stdout + result.stderr
    errors = [line.strip() for line in output.splitlines() if ERROR_LINE.match(line)]
    if result.returncode != 0 or errors:
        lines = output.strip().splitlines()
        detail = "; ".join(errors[:3]) or (lines[-1] if lines else "no output")
        raise DesignError(f"{title}: ngspice failed with exit {result.returncode}: {detail}")
    return result.stdout


def scalar(values, name, title):
    found = values.get(name, [])
    if len(found) != 1:
        raise DesignError(f"{title}: expected one value of {name}, ngspice printed {len(found)}")
    return finite(found[0], name, title)


def series(values, name, count, title):
    found = values.get(name, [])
    if len(found) != count:
        raise DesignError(f"{title}: expected {count} values of {name}, ngspice printed {len(found)}")
    return [finite(value, name, title) for value in found]


def finite(value, name, title):
    if not math.isfinite(value):
        raise DesignError(f"{title}: {name} is {value}")
    return value


def resistor(kit, passive, temperatures=True):
    """Sheet and head resistance of one passive corner at 27 C, and the long unit over temperature."""
    config = kit_config(kit)
    width = config["resistor_width"]
    title = f"kitdata {kit} resistor {passive}"
    circuit = []
    for name, length in (("short", RESISTOR_SHORT), ("unit", RESISTOR_UNIT)):
        circuit += [f"V{name} {name} 0 dc {RESISTOR_BIAS:g}",
                    f"X{name} {name} 0 0 {config['resistor']} {size(kit, width, length)}"]
    control = ["op",
               f"let r_short = {RESISTOR_BIAS:g} / (-i(Vshort))",
               f"let r_unit = {RESISTOR_BIAS:g} / (-i(Vunit))",
               "print r_short", "print r_unit"]
    if temperatures:
        control += [f"dc temp {TEMPERATURES[0]} {TEMPERATURES[-1]} {TEMPERATURES[1] - TEMPERATURES[0]}",
                    f"let r_temp = {RESISTOR_BIAS:g} / (-i(Vunit))"]
        control += [f"print r_temp[{index}]" for index in range(len(TEMPERATURES))]
    values = run(kit, title, deck(kit, title, PASSIVE_MOS[passive], passive, 27, circuit, control))

    # Fit R = sheet L / W + 2 head on the drawn sizes
    short = scalar(values, "r_short", title)
    unit = scalar(values, "r_unit", title)
    sheet = (unit - short) / (RESISTOR_UNIT - RESISTOR_SHORT) * width
    head = (unit - sheet * RESISTOR_UNIT / width) / 2
    result = {"sheet_ohm_sq": sheet, "head_ohm": head, "r_short_ohm": short, "r_unit_ohm": unit}
    if temperatures:
        swept = [series(values, f"r_temp[{index}]", 1, title)[0] for index in range(len(TEMPERATURES))]
        result["r_ratio"] = [value / unit for value in swept]
    return result


def declared_coefficients(kit):
    """Temperature coefficients of the resistor body as the kit's model file states them."""
    if kit != "sky130":
        return None
    path = pdk_root() / "sky130A/libs.tech/combined/continuous/models_resistors.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise DesignError(f"cannot read {path}: {error.strerror}") from None
    cell = re.search(r"\.subckt\s+sky130_fd_pr__res_xhigh_po\s.*?\.ends", text, re.S | re.I)
    body = cell and re.search(r"\.model\s+resbody\s+r\s+tc1\s*=\s*(\{[^}]*\}|\S+)\s+tc2\s*=\s*(\S+)"
                              r"\s+tnom\s*=\s*(\S+)", cell.group(0), re.I)
    if not body:
        raise DesignError(f"{path} has no resbody model with tc1, tc2 and tnom in sky130_fd_pr__res_xhigh_po")
    return [word.strip("{}") for word in body.groups()]


def declared(kit, passive):
    """Evaluate the declared body coefficients with the corner's parameters.

    ngspice leaves tc1 and tc2 out for a resistor whose value is an expression, and the SKY130
    xhigh_po body is one, so the simulated resistor is flat over temperature.
    """
    tc1, tc2, tnom = declared_coefficients(kit)
    title = f"kitdata {kit} declared coefficients {passive}"
    circuit = [f"Vtc1 tc1 0 dc {{{tc1}}}", f"Vtc2 tc2 0 dc {{{tc2}}}", f"Vtnom tnom 0 dc {{{tnom}}}",
               "Rtc1 tc1 0 1", "Rtc2 tc2 0 1", "Rtnom tnom 0 1"]
    control = ["op"]
    for name in ("tc1", "tc2", "tnom"):
        control += [f"let declared_{name} = v({name})", f"print declared_{name}"]
    values = run(kit, title, deck(kit, title, PASSIVE_MOS[passive], passive, 27, circuit, control))
    coefficients = {name: scalar(values, f"declared_{name}", title) for name in ("tc1", "tc2", "tnom")}

    # Apply the body's coefficients to the whole unit, whose heads are under 0.3% of it
    def factor(temp):
        step = temp - coefficients["tnom"]
        return 1 + coefficients["tc1"] * step + coefficients["tc2"] * step ** 2

    coefficients["r_ratio"] = [factor(temp) / factor(27) for temp in TEMPERATURES]
    return coefficients


def capacitor(kit, passive, temp):
    """Capacitance of the two squares of one passive corner, from the AC current at 1 MHz."""
    config = kit_config(kit)
    title = f"kitdata {kit} capacitor {passive} {temp:g} C"
    circuit = []
    control = [f"ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}"]
    for index, side in enumerate(CAP_SIDES):
        circuit += [f"Vside{index} side{index} 0 dc 0 ac 1",
                    f"Xside{index} side{index} 0 {config['capacitor']} {size(kit, side, side)}"]
        control += [f"let c_side{index} = abs(imag(i(Vside{index}))) / (2 * pi * {CAP_FREQUENCY:g})",
                    f"print c_side{index}"]
    values = run(kit, title, deck(kit, title, PASSIVE_MOS[passive], passive, temp, circuit, control))
    return [scalar(values, f"c_side{index}", title) * 1e15 for index in range(len(CAP_SIDES))]


def split_capacitance(small, large):
    """Area (fF/um2) and perimeter (fF/um) terms that give both squares exactly."""
    matrix = np.array([[side * side, 4 * side] for side in CAP_SIDES])
    area, perimeter = np.linalg.solve(matrix, np.array([small, large]))
    return float(area), float(perimeter)


def fingers(width):
    return math.ceil(width / FINGER_WIDTH - 1e-9)


def bench(kit, polarity, width, length, gate_ac, drain_ac, suffix=""):
    """One device with source and bulk at its rail and the drain held at VDD/2."""
    config = kit_config(kit)

    # Split wide devices into 10 um fingers because the sg13g2 models scale wrongly beyond that
    cell = f"{config[polarity]} {size(kit, width, length)} {config['finger']}={fingers(width)}"
    half = config["vdd"] / 2
    gate = "dc 0 ac 1" if gate_ac else "dc 0"
    drain = f"dc {half:g} ac 1" if drain_ac else f"dc {half:g}"
    if polarity == "nmos":
        return [f"Vg{suffix} g{suffix} 0 {gate}",
                f"Vd{suffix} d{suffix} 0 {drain}",
                f"X{suffix or 'm'} d{suffix} g{suffix} 0 0 {cell}"]
    return [f"Vg{suffix} rail g{suffix} {gate}",
            f"Vd{suffix} d{suffix} 0 {drain}",
            f"X{suffix or 'm'} d{suffix} g{suffix} rail rail {cell}"]


def drain_current(polarity, source):
    return f"-i({source})" if polarity == "nmos" else f"i({source})"


def rail(kit, polarity):
    return [f"Vrail rail 0 dc {KITS[kit]['vdd']:g}"] if polarity == "pmos" else []


def sweep(kit, polarity, corner, length):
    """Id, gm/Id and gds/Id over |VGS| from 0 to VDD at VDS = VDD/2."""
    config = kit_config(kit)
    setting = CORNERS[corner]
    step = config["vdd"] / SWEEP_STEPS
    title = f"kitdata {kit} sweep {polarity} {corner} L={length:g}"

    # Excite the gate of copy a and the drain of copy b, so one AC run gives gm and gds
    circuit = (rail(kit, polarity) + bench(kit, polarity, MOS_WIDTH, length, True, False, "a")
               + bench(kit, polarity, MOS_WIDTH, length, False, True, "b"))
    control = ["let point = 0",
               f"while point <= {SWEEP_STEPS}",
               f"  let vgs = point * {step:.12g}",
               "  alter Vga dc = $&vgs",
               "  alter Vgb dc = $&vgs",
               "  op",
               f"  let id = {drain_current(polarity, 'Vda')}",
               "  print vgs",
               "  print id",
               "  ac lin 1 1 1",
               "  let gm = abs(real(i(Vda)))",
               "  let gds = abs(real(i(Vdb)))",
               "  print gm",
               "  print gds",
               "  destroy all",
               "  let point = point + 1",
               "end"]
    text = deck(kit, title, setting["mos"], setting["passive"], setting["temp_c"], circuit, control)
    values = run(kit, title, text)
    count = SWEEP_STEPS + 1
    vgs = series(values, "vgs", count, title)
    current = series(values, "id", count, title)
    gm = series(values, "gm", count, title)
    gds = series(values, "gds", count, title)
    if any(abs(value - point * step) > 1e-9 for point, value in enumerate(vgs)):
        raise DesignError(f"{title}: the gate voltages do not follow the {step:g} V grid")
    if any(value <= 0 for value in current):
        raise DesignError(f"{title}: a drain current is not positive")
    return {"device": polarity, "corner": corner, "l_um": length, "vgs_v": vgs, "id_a": current,
            "gm_over_id": [slope / value for slope, value in zip(gm, current)],
            "gds_over_id": [slope / value for slope, value in zip(gds, current)]}


def noise(kit, polarity, length, width, target):
    """Gate-referred noise of one device biased at a target drain current, at tt and 27 C."""
    config = kit_config(kit)
    title = f"kitdata {kit} noise {polarity} L={length:g} W={width:g} Id={target * 1e6:g}u"

    # The drain sits on an ideal source at VDD/2 whose current a unity CCVS turns into the
    # output voltage, so the bench holds no resistor and every noise source is the device's own.
    circuit = rail(kit, polarity) + bench(kit, polarity, width, length, True, False) + ["Hsense out 0 Vd 1"]
    current = drain_current(polarity, "Vd")
    low, high = NOISE_BAND
    control = [f"dc Vg 0 {config['vdd']:g} 1m",
               f"let id = {current}",
               f"meas dc vgs when id={target:g}",
               "alter Vg dc = $&vgs",
               "op",
               f"let id = {current}",
               "print id",
               "ac lin 1 1k 1k",
               "let gm = abs(real(i(Vd)))",
               "let cgg = abs(imag(i(Vg))) / (2 * pi * 1e3)",
               "print gm",
               "print cgg",
               f"let thermal_spot = gm / (2 * pi * cgg * {THERMAL_SPOT_DIVIDER})",
               "set thermal_spot = $&thermal_spot",
               f"noise v(out) Vg lin {NOISE_BAND_POINTS} {low:g} {high:g}",
               "let band = noise2.inoise_total",
               "print band",
               "noise v(out) Vg dec 10 1k 1meg"]
    for name, (index, _) in NOISE_SPOTS.items():
        control += [f"let {name} = noise3.inoise_spectrum[{index}]", f"print {name}",
                    f"let frequency_{name} = noise3.frequency[{index}]", f"print frequency_{name}"]

    # Read the thermal floor a decade under fT, with every noise generator of the device printed.
    # Small SKY130 devices still show flicker noise at 1 MHz, and their flicker slope is shallower than 1/f.
    control += ["noise v(out) Vg lin 1 $thermal_spot $thermal_spot 1",
                "setplot noise5",
                "print line all"]
    values = run(kit, title, deck(kit, title, "tt", "typ", 27, circuit, control))

    # Check the bias and the spot frequencies before using the figures
    measured = scalar(values, "id", title)
    if abs(measured / target - 1) > CURRENT_TOLERANCE:
        raise DesignError(f"{title}: the drain current came to {measured:.4g} A")
    row = {"device": polarity, "l_um": length, "w_um": width, "fingers": fingers(width),
           "id_target_a": target, "id_a": measured,
           "vgs_v": scalar(values, "vgs", title), "gm_s": scalar(values, "gm", title),
           "band_nv_rthz": scalar(values, "band", title) / math.sqrt(high - low) * 1e9}
    for name, (_, frequency) in NOISE_SPOTS.items():
        if abs(scalar(values, f"frequency_{name}", title) / frequency - 1) > 1e-6:
            raise DesignError(f"{title}: the noise point {name} does not fall at {frequency:g} Hz")
        row[name] = scalar(values, name, title) * 1e9
    row.update(thermal_floor(values, config, row["gm_s"], scalar(values, "cgg", title), title))
    return row


def thermal_floor(values, config, gm, cgg, title):
    """Gate-referred noise at the thermal spot and the part of its power that is flicker noise."""
    transit = gm / (2 * math.pi * cgg)
    spot = scalar(values, "frequency", title)

    # Allow for the six digits to which ngspice rounds the substituted spot frequency
    if spot * THERMAL_SPOT_DIVIDER > transit * 1.001:
        raise DesignError(f"{title}: the thermal spot at {spot:.4g} Hz is not a decade under fT of {transit:.4g} Hz")

    # Add up the flicker generators in power, because the SG13G2 PSP device prints two of the same name
    flicker = [finite(value, name, title) for name, found in values.items()
               if name.startswith("onoise") and name.endswith(config["flicker_suffix"]) for value in found]
    if not flicker:
        raise DesignError(f"{title}: ngspice printed no flicker noise generator ending in {config['flicker_suffix']}")
    total = scalar(values, "onoise_spectrum", title)
    if total <= 0:
        raise DesignError(f"{title}: the output noise at the thermal spot is not positive")
    return {"ft_hz": transit, "thermal_hz": spot,
            "nv_rthz_thermal": scalar(values, "inoise_spectrum", title) * 1e9,
            "thermal_flicker_share": sum(value ** 2 for value in flicker) / total ** 2}


def ngspice_version():
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    except FileNotFoundError:
        raise DesignError("ngspice was not found on PATH") from None
    match = re.search(r"ngspice-\S+", result.stdout)
    if not match:
        raise DesignError("ngspice -v printed no version")
    return match.group(0)


def jobs(kit):
    """Every deck of a kit, as a key and a call."""
    listed = []
    for passive in PASSIVE_MOS:
        listed.append((("resistor", passive), lambda passive=passive: resistor(kit, passive)))
        listed.append((("capacitor", passive, 27), lambda passive=passive: capacitor(kit, passive, 27)))
        if kit == "sky130":
            listed.append((("declared", passive), lambda passive=passive: declared(kit, passive)))
    for temp in CAP_TEMPERATURES:
        if temp != 27:
            listed.append((("capacitor", "typ", temp), lambda temp=temp: capacitor(kit, "typ", temp)))
    for polarity in ("nmos", "pmos"):
        for length in MOS_LENGTHS:
            listed.append((("sweep", polarity, "tt", length),
                           lambda polarity=polarity, length=length: sweep(kit, polarity, "tt", length)))
        for corner in ("ss_hot_rcmin", "ff_cold_rcmax"):
            listed.append((("sweep", polarity, corner, CORNER_LENGTH),
                           lambda polarity=polarity, corner=corner: sweep(kit, polarity, corner, CORNER_LENGTH)))
        for length in NOISE_LENGTHS:
            for width in NOISE_WIDTHS:
                for target in NOISE_CURRENTS:
                    listed.append((("noise", polarity, length, width, target),
                                   lambda polarity=polarity, length=length, width=width, target=target:
                                   noise(kit, polarity, length, width, target)))
    return listed


def measure(kit):
    config = kit_config(kit)
    low, high = config["length_range"]
    if not all(low <= length <= high for length in MOS_LENGTHS + NOISE_LENGTHS):
        raise DesignError(f"a channel length lies outside the {kit} range of {low} to {high} um")

    # Run every deck, four at a time
    listed = jobs(kit)
    results = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {pool.submit(call): key for key, call in listed}
        try:
            for done, future in enumerate(as_completed(futures), 1):
                key = futures[future]
                results[key] = future.result()
                print(f"kitdata: {kit} {done}/{len(listed)} {' '.join(str(part) for part in key)}", flush=True)
        except DesignError:
            pool.shutdown(cancel_futures=True)
            raise
    return assemble(kit, results)


def assemble(kit, results):
    config = kit_config(kit)

    # Fit the temperature slope of the resistor at typ
    resistor_table = {"cell": config["resistor"], "w_um": config["resistor_width"],
                      "short_l_um": RESISTOR_SHORT, "unit_l_um": RESISTOR_UNIT, "bias_v": RESISTOR_BIAS,
                      "temp_c": TEMPERATURES}
    for passive in PASSIVE_MOS:
        resistor_table[passive] = results[("resistor", passive)]
        resistor_table[passive]["declared"] = results.get(("declared", passive))
    slope = np.polyfit(TEMPERATURES, resistor_table["typ"]["r_ratio"], 1)[0]
    resistor_table["tc_ppm_per_k"] = float(slope * 1e6)

    # Split each capacitance into area and perimeter terms
    capacitor_table = {"cell": config["capacitor"], "sides_um": list(CAP_SIDES), "frequency_hz": CAP_FREQUENCY}
    for passive in PASSIVE_MOS:
        small, large = results[("capacitor", passive, 27)]
        area, perimeter = split_capacitance(small, large)
        capacitor_table[passive] = {"area_ff_um2": area, "perimeter_ff_um": perimeter, "c_ff": [small, large]}
    reference = results[("capacitor", "typ", 27)][1]
    capacitor_table["temp_c"] = list(CAP_TEMPERATURES)
    capacitor_table["c_ratio"] = [results[("capacitor", "typ", temp)][1] / reference for temp in CAP_TEMPERATURES]

    # Sort the sweeps and the noise rows
    sweeps = [value for key, value in results.items() if key[0] == "sweep"]
    sweeps.sort(key=lambda row: (row["device"], list(CORNERS).index(row["corner"]), row["l_um"]))
    mos_table = {"cells": {"nmos": config["nmos"], "pmos": config["pmos"]}, "w_um": MOS_WIDTH,
                 "fingers": fingers(MOS_WIDTH),
                 "vds_v": config["vdd"] / 2, "vgs_step_v": config["vdd"] / SWEEP_STEPS, "sweeps": sweeps}
    rows = [value for key, value in results.items() if key[0] == "noise"]
    rows.sort(key=lambda row: (row["device"], row["l_um"], row["w_um"], row["id_target_a"]))
    noise_table = {"corner": "tt", "vds_v": config["vdd"] / 2, "finger_w_um": FINGER_WIDTH,
                   "band_hz": list(NOISE_BAND), "rows": rows}

    return {"kit": kit, "vdd_v": config["vdd"], "corners": CORNERS, "passives": passive_names(kit),
            "resistor": resistor_table, "capacitor": capacitor_table, "mos": mos_table, "noise": noise_table}


def rounded(value):
    if isinstance(value, float):
        return float(f"{value:.5g}")
    if isinstance(value, dict):
        return {key: rounded(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [rounded(item) for item in value]
    return value


def dumps(value, depth=0):
    """JSON with objects indented and lists of numbers on one line."""
    pad = "  " * (depth + 1)
    if isinstance(value, dict):
        items = [f"{pad}{json.dumps(key)}: {dumps(item, depth + 1)}" for key, item in value.items()]
        return "{\n" + ",\n".join(items) + "\n" + "  " * depth + "}"
    if isinstance(value, list) and any(isinstance(item, (dict, list)) for item in value):
        items = [f"{pad}{dumps(item, depth + 1)}" for item in value]
        return "[\n" + ",\n".join(items) + "\n" + "  " * depth + "]"
    return json.dumps(value, allow_nan=False)


def write(kit, table, version, path=None):
    header = {"kit": kit,
              "generated": "Generated from the kit models with ngspice. Do not edit, rerun the command instead.",
              "command": f"python -m giaprimlib.sizing.kitdata {kit}",
              "ngspice": version}
    content = {**header, **rounded(table)}
    path = Path(path) if path else FOLDER / f"{kit}.json"
    path.write_text(dumps(content) + "\n")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m giaprimlib.sizing.kitdata",
                                     description="Measure the kit parameters for sizing with ngspice.")
    parser.add_argument("kit", choices=sorted(KITS))
    arguments = parser.parse_args(argv)
    start = time.monotonic()
    try:
        version = ngspice_version()
        table = measure(arguments.kit)
        path = write(arguments.kit, table, version)
    except DesignError as error:
        print(f"kitdata: {error}", file=sys.stderr)
        return 1
    print(f"kitdata: wrote {path} in {time.monotonic() - start:.1f} s")
    return 0

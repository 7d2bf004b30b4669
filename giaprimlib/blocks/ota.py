# Fully differential two-stage Miller OTA

import functools
import json

from giaprimlib import DesignError
from giaprimlib.blocks import block
from giaprimlib.netlist.render import render
from giaprimlib.primitives import cap_array, diffpair, mirror, res_array

PORTS = ("INP", "INN", "OUTP", "OUTN", "VCM", "IBIAS", "VDD", "VSS")


def nm(value_um):
    return int(round(value_um * 1000))


def rows(ota):
    """Each row as (name, primitive, kind, device size, options, port to net), in the order they stack: the
    NMOS rows from the input pair up, then the PMOS rows."""
    devices = ota["devices"]
    for name in ("M1A", "MR", "MSA", "MLA", "MQA", "MPA"):
        if name not in devices:
            raise DesignError(f"the OTA sizing has no device {name}")
    return [
        ("pair", diffpair, "n", devices["M1A"], {"fingers": devices["M1A"]["fingers"], "dummies": True},
         {"D1": "XA", "D2": "XB", "G1": "INP", "G2": "INN", "S": "T", "B": "VSS"}),
        ("sinks", diffpair, "n", devices["MSA"], {"fingers": devices["MSA"]["fingers"], "dummies": False},
         {"D1": "OUTP", "D2": "OUTN", "G1": "IBIAS", "G2": "IBIAS", "S": "VSS", "B": "VSS"}),
        ("bias", mirror, "n", devices["MR"], {"ratio": (1, 1, 1), "fingers": 2, "order": (1, 0, 2), "dummies": False},
         {"DR": "IBIAS", "D1": "T", "D2": "TC", "G": "IBIAS", "S": "VSS", "B": "VSS"}),
        ("cmfb", diffpair, "n", devices["MQA"], {"fingers": devices["MQA"]["fingers"], "dummies": False},
         {"D1": "NC", "D2": "VDD", "G1": "CM", "G2": "VCM", "S": "TC", "B": "VSS"}),
        ("stage2", diffpair, "p", devices["MPA"], {"fingers": devices["MPA"]["fingers"], "dummies": False},
         {"D1": "OUTP", "D2": "OUTN", "G1": "XA", "G2": "XB", "S": "VDD", "B": "VDD"}),
        ("loads", mirror, "p", devices["MLA"], {"ratio": (1, 1, 1), "fingers": 2, "order": (1, 0, 2), "dummies": False},
         {"DR": "NC", "D1": "XA", "D2": "XB", "G": "NC", "S": "VDD", "B": "VDD"}),
    ]


def capacitors(ota):
    return [("A", ota["miller_units"]), ("B", ota["miller_units"])]


CAP_NETS = {"TOP_A": "XA", "TOP_B": "XB", "BOT_A": "ZA", "BOT_B": "ZB", "B": "VSS"}
RES_NETS = {**{net: net for net in ("ZA", "ZB", "OUTP", "OUTN", "CM")}, "B": "VSS"}


def resistors(ota):
    """Sense resistors from each output to CM, in units of the modulator's resistor."""
    sense = ota["sense_units"]
    return [("RSA", sense, "OUTP", "CM"), ("RSB", sense, "OUTN", "CM")]


def zero_resistors(ota):
    """Nulling resistors from each compensation plate to its output, one strip each of the zero length."""
    return [("RZA", 1, "ZA", "OUTP"), ("RZB", 1, "ZB", "OUTN")]


def instances(kit, name, ota, unit_length):
    """The OTA's primitive instances for the floorplanner."""
    found = []
    for row, module, kind, size, options, nets in rows(ota):
        w, l = nm(size["w_um"]), nm(size["l_um"])
        child = module.generate(kit, kind=kind, w=w, l=l, name=f"{name}_{row}", **options)
        mark = None
        if options.get("dummies"):
            # Mark the matched row for the layout check
            fingers = len(module.finger_plan(options["fingers"], True)[0]) if module is diffpair else None
            mark = (kit.mos_geometry(kind, w, l, fingers)["length"] // 2, w // 2)
        found.append(block.Instance(row, f"{name}_{row}", [("R0", child, "R0")], nets, row=True,
                                    well=nets["B"] if kind == "p" else None, mark=mark))
    found.append(block.Instance("zero", f"{name}_zero", [("R0", res_array.generate(
        kit, zero_resistors(ota), nm(ota["zero_length_um"]), name=f"{name}_zero"), "R0")], RES_NETS))
    found.append(block.Instance("res", f"{name}_res", [("R0", res_array.generate(
        kit, resistors(ota), unit_length, name=f"{name}_res"), "R0")], RES_NETS))
    # Any other shape of the Miller array adds dummy units, so only the primitive's own is offered. The outer
    # join line on each side leaves the array sideways, the inner ones through slots above it.
    comp = cap_array.generate(kit, capacitors(ota), nm(ota["miller_side_um"]), name=f"{name}_comp")
    found.append(block.Instance("comp", f"{name}_comp", [("R0", comp, "R0")], CAP_NETS, opaque=True,
                                up={"TOP_A": True, "BOT_A": True}, reach={"TOP_B": "left", "BOT_B": "right"}))
    return found


@functools.lru_cache(maxsize=None)
def _layout(kit, name, text, unit_length):
    return block.assemble(kit, name, instances(kit, name, json.loads(text), unit_length), PORTS)


def generate(kit, name, ota, unit_length):
    return _layout(kit, name, json.dumps(ota, sort_keys=True), unit_length)


def children(kit, name, ota, unit_length):
    """Each primitive instance as (instance, cell, schematic, port to net)."""
    found = []
    for row, module, kind, size, options, nets in rows(ota):
        circuit = module.schematic(kit, kind=kind, w=nm(size["w_um"]), l=nm(size["l_um"]), **options)
        found.append((f"X{row}", f"{name}_{row}", circuit, nets))
    caps = cap_array.schematic(kit, capacitors(ota), nm(ota["miller_side_um"]))
    found.append(("Xcomp", f"{name}_comp", caps, CAP_NETS))
    found.append(("Xres", f"{name}_res", res_array.schematic(kit, resistors(ota), unit_length), RES_NETS))
    found.append(("Xzero", f"{name}_zero", res_array.schematic(kit, zero_resistors(ota), nm(ota["zero_length_um"])),
                  RES_NETS))
    return found


def schematic(kit, name, ota, unit_length, cdl=False):
    """Netlist text: a subcircuit of each primitive instance, then the OTA of their instances."""
    parts = []
    lines = []
    for instance, cell, circuit, nets in children(kit, name, ota, unit_length):
        parts.append(render(cell, kit, circuit, cdl=cdl).rstrip("\n"))
        lines.append((instance, *(nets[port] for port in circuit["ports"]), cell))
    block_text = render(name, kit, {"ports": PORTS, "children": lines})
    return "\n".join(parts) + "\n" + block_text

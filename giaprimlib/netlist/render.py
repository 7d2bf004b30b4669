# Schematic rendering

from jinja2 import Environment, PackageLoader, StrictUndefined

from giaprimlib import DesignError

ENVIRONMENT = Environment(loader=PackageLoader("giaprimlib", "netlist/templates"), undefined=StrictUndefined,
                          keep_trailing_newline=True)


def render(name, kit, circuit, template="primitive.spice.j2", cdl=False):
    """The ngspice schematic of a cell, or with cdl its CDL view, where each device is a primitive element."""
    values = {"devices": [], "children": [], "model": "", "w": 0, "l": 0, "sizes": {}}
    values.update(circuit)
    if "size" not in values:
        values["size"] = f"W={values['w'] / 1000:g}{kit.size_unit} L={values['l'] / 1000:g}{kit.size_unit}"
    if cdl:
        # The kit's extractor reports no device whose terminals all share one net, so a shorted dummy is left out
        kept = [device for device in values["devices"] if len(set(terminals(kit, device))) > 1]
        values["devices"] = [cdl_device(kit, device, values["model"]) for device in kept]
        values["sizes"] = {new[0]: values["sizes"][old[0]] for old, new in zip(kept, values["devices"])
                           if old[0] in values["sizes"]}
    return ENVIRONMENT.get_template(template).render(name=name, kit=kit.name, unit=kit.size_unit, **values)


def cdl_device(kit, device, model):
    """A device line's name with the element letter of its model in place of the subcircuit call."""
    elements = getattr(kit, "cdl_elements", None)
    if not elements:
        raise DesignError(f"{kit.name} has no CDL view")
    models = [token for token in (*device[1:], model) if token in elements]
    if not models:
        raise DesignError(f"device {device[0]} has no model that the {kit.name} CDL view knows")
    return (elements[models[0]] + device[0][1:], *device[1:])


def terminals(kit, device):
    """The nets of a device line, the tokens ahead of its model and size."""
    nets = []
    for token in device[1:]:
        if token in getattr(kit, "cdl_elements", {}) or "=" in token or not token:
            break
        nets.append(token)
    return nets

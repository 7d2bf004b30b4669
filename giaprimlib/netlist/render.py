# Schematic rendering

from jinja2 import Environment, PackageLoader, StrictUndefined

ENVIRONMENT = Environment(loader=PackageLoader("giaprimlib", "netlist/templates"), undefined=StrictUndefined,
                          keep_trailing_newline=True)


def render(name, kit, circuit, template="primitive.spice.j2"):
    values = {"devices": [], "children": [], "model": "", "w": 0, "l": 0}
    values.update(circuit)
    if "size" not in values:
        values["size"] = f"W={values['w'] / 1000:g}{kit.size_unit} L={values['l'] / 1000:g}{kit.size_unit}"
    return ENVIRONMENT.get_template(template).render(name=name, kit=kit.name, unit=kit.size_unit, **values)

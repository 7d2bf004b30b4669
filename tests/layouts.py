# Written cells for the layout tests

import klayout.db as kdb

from giaprimlib.cells import catalogue
from giaprimlib.layout.export import write_gds


def written(tmp_path, kit, name):
    """The cell written to GDS by the exporter and read back."""
    layout, _ = catalogue(kit)[name]
    path = tmp_path / f"{kit.name}_{name}.gds"
    write_gds(layout(kit), kit, path, cellname=name)
    result = kdb.Layout()
    result.read(str(path))
    return result


def merged(layout, kit, layer):
    """Merged shapes of one drawing layer of the top cell."""
    return kdb.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(*kit.layer(layer)))).merged()

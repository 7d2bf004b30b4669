# OTAs placed by the block floorplanner

import pytest

from giaprimlib.blocks import ota
from giaprimlib.blocks.block import Router
from giaprimlib.blocks.floorplan import violations
from giaprimlib.cells import RES_LENGTHS, block_sizing
from giaprimlib.kits import KITS, load_kit


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("cell", ["ota1", "ota2"])
def test_built_plan_is_legal_with_ports_at_the_ring(kit_name, cell):
    kit = load_kit(kit_name)
    found = ota.generate(kit, cell, block_sizing(kit)[cell], RES_LENGTHS[kit_name]).floorplan
    print(f"{kit_name} {cell}: utilization {found.utilization:.3f}, ports " +
          ", ".join(f"{net} to the {found.edges[net]}" for net in ota.PORTS))
    assert violations(found, Router(kit).rules) == []
    for net in ota.PORTS:
        _, low, high = found.trunks[net]
        assert low == found.ring[1] if found.edges[net] == "bottom" else high == found.ring[3]
    assert found.edges["VSS"] == "bottom"

    # The matched input pair runs its rails straight in, and no other part's branch crosses it
    pair = found.placements["pair"]
    assert pair.direct and pair.part.matched

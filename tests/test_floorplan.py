# Block floorplanner on rectangles

import dataclasses
import random

import pytest

from giaprimlib import DesignError
from giaprimlib.blocks.floorplan import LEFT, RIGHT, Part, Pin, Planner, Rules, Shape, plan, violations

# Round numbers in nm, so that the hand figures below are easy to follow
RULES = Rules(grid=10, gap=1000, well_gap=2000, well_split=3000, clearance=500, slot_pitch=1000, slot_margin=500,
              trunk_pitch=1000, trunk_least=100, channel_margin=1000, span_margin=1000, escape_pitch=1000,
              escape_margin=100, bar_clear=500, bar_pad=200, bar_space=200)


def row(name, width, height, nets, well=None, pins=None):
    """A MOS row with one rail a net near its bottom, or the given pins."""
    pins = pins or tuple(Pin(net, (0, 200 + 300 * index, width, 300 + 300 * index)) for index, net in enumerate(nets))
    return Part(name, (Shape(width, height, tuple(pins), "R0"),), row=True, well=well)


def array(name, width, height, nets, turned=False):
    """A transparent array with a line a net along its bottom, and its turned shape when asked."""
    def pins(w):
        step = w // max(len(nets), 1)
        return tuple(Pin(net, (index * step, 0, (index + 1) * step, 100)) for index, net in enumerate(nets))
    shapes = [Shape(width, height, pins(width), "R0")]
    if turned:
        shapes.append(Shape(height, width, pins(height), "R90"))
    return Part(name, tuple(shapes))


def test_two_rectangles_against_the_hand_figure():
    # The row sits left of the channel with its rail running straight in, and the array right of it.
    # Width: 500 clearance, 10000 row, 2000 channel (two margins round one trunk), 4000 array, 500 clearance.
    # Height: the array's branch is at 500, one slot margin over its floor at 0, so the ring runs from
    # -500 to 3000 + 500. Area 17000 x 4000 nm, of which 10000 x 2000 + 4000 x 3000 is placed.
    found = plan([row("M", 10000, 2000, ["A"]), array("C", 4000, 3000, ["A"])], ["A"], RULES)
    print(f"ring {found.ring}, utilization {found.utilization:.4f}")
    assert found.placements["M"].side == LEFT and found.placements["M"].direct
    assert found.placements["C"].side == RIGHT
    assert found.ring == (-10500, -500, 6500, 3500)
    assert found.area == 17000 * 4000
    assert found.utilization == pytest.approx(32 / 68)


def test_side_by_side_beats_one_column_above_the_rows():
    # Stacked over the row the array would make a ring 13000 x 7000; beside it, 17000 x 4000
    found = plan([row("M", 10000, 2000, ["A"]), array("C", 4000, 3000, ["A"])], ["A"], RULES)
    stacked = 13000 * 7000
    print(f"side by side {found.area / 1e6:.0f} um2 against {stacked / 1e6:.0f} um2 in one column")
    assert found.placements["C"].y < found.placements["M"].y + 2000
    assert found.area < stacked


@pytest.mark.parametrize("order", [("short", "tall"), ("tall", "short")])
def test_unequal_heights_in_either_order(order):
    # Both arrays share the lowest shelf, the short one nearest the channel so that the tall one's branch
    # can pass over it one slot pitch higher, and the row rests one gap over the tall one. Width: 500, the
    # tall array 4000, a gap, the short one 4000, the 2000 channel and 500. Height: -500 up to the row's
    # top at 12000 and 500 more.
    parts = {"short": array("short", 4000, 3000, ["A"]), "tall": array("tall", 4000, 9000, ["A"])}
    found = plan([row("M", 10000, 2000, ["A"])] + [parts[name] for name in order], ["A"], RULES)
    print(f"{' then '.join(order)}: {found.area / 1e6:.0f} um2, " +
          ", ".join(f"{name} at {found.placements[name].box}" for name in ("short", "tall", "M")))
    assert found.area == 13000 * 13000
    assert found.placements["short"].box == (-4000, 0, 0, 3000)
    assert found.placements["tall"].box == (-9000, 0, -5000, 9000)
    assert found.placements["M"].box == (-10000, 10000, 0, 12000)


def test_array_taller_than_the_rows():
    # Beside two wide rows the array sets the ring's height; stacked under them it would add 20000 to it
    found = plan([row("M1", 20000, 2000, ["A"]), row("M2", 20000, 2000, ["A"]), array("C", 3000, 20000, ["A"])],
                 ["A"], RULES)
    print(f"ring {found.ring}")
    assert all(found.placements[name].direct for name in ("M1", "M2"))
    assert found.placements["C"].side == RIGHT
    assert found.ring[3] - found.ring[1] == 20000 + 2 * 500


def test_best_shape_is_the_turned_one():
    rows = [row(f"M{index}", 3000, 2000, ["A"]) for index in range(3)]
    turned = plan(rows + [array("C", 20000, 3000, ["A"], turned=True)], ["A"], RULES)
    upright = plan(rows + [array("C", 20000, 3000, ["A"])], ["A"], RULES)
    print(f"{turned.placements['C'].drawn.label}: {turned.area / 1e6:.0f} um2, upright only: {upright.area / 1e6:.0f} um2")
    assert turned.placements["C"].drawn.label == "R90"
    assert turned.area < upright.area


def test_wider_channel_lowers_the_utilization():
    narrow = plan([row("M", 10000, 2000, ["A"]), array("C", 4000, 3000, ["A"])], ["A"], RULES)
    nets = ["A", "B", "C", "D"]
    wide = plan([row("M", 10000, 2000, nets), array("C", 8000, 12000, nets)], nets, RULES)
    wide_channel = wide.channel[1] - wide.channel[0]
    print(f"channel {narrow.channel[1] - narrow.channel[0]} nm: {narrow.utilization:.3f}; "
          f"{wide_channel} nm: {wide.utilization:.3f}")
    assert wide_channel > narrow.channel[1] - narrow.channel[0]

    # The same parts with the channel held narrow give a higher figure
    same = plan([row("M", 10000, 2000, ["A"] * 4), array("C", 8000, 12000, ["A"] * 4)], ["A"], RULES)
    assert same.used == wide.used
    assert wide.utilization < same.utilization


def test_rows_keep_their_order():
    rows = [row(f"M{index}", 12000 - 3000 * index, 2000, ["A"]) for index in range(4)]
    found = plan(rows + [array("C", 4000, 3000, ["A"])], ["A"], RULES)
    places = [found.placements[f"M{index}"] for index in range(4)]
    print(", ".join(f"{place.part.name} at {place.box}" for place in places))
    assert all(place.side == LEFT for place in places)
    assert [place.y for place in places] == sorted(place.y for place in places)


@pytest.mark.parametrize("parts, message", [
    ([Part("C", (Shape(0, 3000, ()),))], "C has a zero or negative width of 0 nm"),
    ([Part("C", (Shape(3000, -5, ()),))], "C has a zero or negative height of -5 nm"),
    ([None], "instance 0 is missing"),
    ([Part("C", ())], "instance 0 is missing or has no drawn shape"),
    ([], "needs at least one instance"),
    ([Part("C", (Shape(3000, 3000, (Pin("B", (0, 0, 100, 100)),)),))], "brings net B to the channel, which"),
    ([Part("C", (Shape(3000, 3000, (Pin("A", (0, 0, 4000, 100)),)),))], "lies outside its shape"),
])
def test_bad_instances_fail_plainly(parts, message):
    print(f"expecting: {message}")
    with pytest.raises(DesignError, match=message):
        plan(parts, ["A"], RULES)


def test_a_net_that_reaches_nothing_fails():
    with pytest.raises(DesignError, match="net B of the channel reaches no instance"):
        plan([array("C", 4000, 3000, ["A"])], ["A", "B"], RULES)


def opaque(name, width, height):
    """An array that no branch may cross, with a bar at each edge leaving sideways and one leaving upward."""
    pins = (Pin("A", (100, 1000, 300, height - 1000), reach="left"),
            Pin("B", (width - 300, 1000, width - 100, height - 1000), reach="right"),
            Pin("C", (width - 800, 2000, width - 600, height - 2000), up=True))
    return Part(name, (Shape(width, height, pins, "R0"),), opaque=True)


def build(parts, arrangement, ports=()):
    nets = sorted({pin.net for part in parts for shape in part.shapes for pin in shape.pins})
    return Planner(parts, nets, RULES, ports=ports).build(arrangement)


def test_a_branch_never_crosses_an_opaque_part():
    parts = [opaque("K", 8000, 6000), array("T", 6000, 6000, ["D"])]

    # Outward of the opaque part the array's branch has no way in, so the arrangement is refused
    assert build(parts, ([[[(0, 0)], [(1, 0)]]], [])) is None

    # Inward of it, on the right, the opaque part's sideways bar crosses the array
    found = build(parts, ([], [[[(1, 0)], [(0, 0)]]]))
    print(f"right side: {[(link.part, link.pin.net, link.y) for link in found.links]}")
    assert violations(found, RULES) == []
    assert {link.pin.net for link in found.links if link.part == "K"} == {"A", "B", "C"}


def test_legs_in_the_two_halves_stay_apart():
    # Two gate rails either side of the middle, each too short for two legs
    pins = (Pin("A", (0, 100, 6000, 330)), Pin("B", (1000, 1770, 3000, 2000)), Pin("C", (1000, 2070, 3000, 2300)),
            Pin("D", (0, 3670, 6000, 3900)))
    parts = [row("M0", 10000, 4000, ["A"]), row("M1", 6000, 4000, [], pins=pins)]
    found = build(parts, ([[[(0, 0)], [(1, 0)]]], []))
    legs = {link.pin.net: link.x for link in found.links if link.part == "M1"}
    print(f"legs of M1: {legs}")
    assert violations(found, RULES) == []
    assert abs(legs["B"] - legs["C"]) >= RULES.escape_pitch


@pytest.mark.parametrize("net, need", [("VDD", RULES.well_gap), ("VX", RULES.well_split)])
def test_wells_keep_their_spacing_over_the_skyline(net, need):
    parts = [row("N1", 5000, 2000, ["A"]), row("P1", 4000, 10000, ["A"], well="VDD"),
             row("N2", 5000, 2000, ["A"]), row("P2", 5000, 3000, ["A"], well=net)]
    found = build(parts, ([[[(0, 0)], [(1, 0)]], [[(2, 0), (3, 0)]]], []))
    first, second = found.placements["P1"].box, found.placements["P2"].box
    gap = max(first[0] - second[2], second[0] - first[2], first[1] - second[3], second[1] - first[3])
    print(f"P1 at {first}, P2 at {second}: {gap} nm apart against {need}")
    assert gap >= need
    assert violations(found, RULES) == []


def test_ports_run_to_the_ring():
    parts = [row("M", 10000, 2000, ["A", "B"]), array("C", 4000, 6000, ["A", "B"])]
    found = plan(parts, ["A", "B"], RULES, ports=["A", "B"])
    for net in ("A", "B"):
        x, low, high = found.trunks[net]
        print(f"{net}: trunk {low} to {high}, ring {found.ring[1]} to {found.ring[3]}, {found.edges[net]}")
        assert (low, found.edges[net]) == (found.ring[1], "bottom") or (high, found.edges[net]) == (found.ring[3], "top")


def planted(fault):
    """A legal plan with one fault planted in it."""
    parts = [row("M", 10000, 2000, ["A"]), array("T1", 4000, 8000, ["A", "B"]), array("T2", 4000, 8000, ["A", "B"])]
    found = build(parts, ([[[(0, 0)]]], [[[(1, 0)], [(2, 0)]]]))
    assert violations(found, RULES) == []
    links = [link for link in found.links if link.part == "T2"]
    if fault == "overlap":
        found.placements["T2"].x = found.placements["T1"].x + 1000
    elif fault == "ring":
        found.placements["T2"].y = found.ring[1]
    elif fault == "channel":
        found.placements["T1"].x = found.channel[1] - 100
    elif fault == "branches":
        links[0].y = links[1].y + 10
    elif fault == "crossing":
        found.placements["T1"].part = dataclasses.replace(found.placements["T1"].part, opaque=True)
    elif fault == "legs":
        links[0].x = links[1].x
        links[0].y = links[1].y + RULES.slot_pitch
    elif fault == "track":
        found.trunks["B"] = (found.trunks["A"][0], *found.trunks["B"][1:])
    elif fault == "missing":
        found.links.remove(links[0])
    elif fault == "corridor":
        found.placements["T1"].side = LEFT
        found.placements["T1"].x, found.placements["T1"].y = -3000, 0
    return found


@pytest.mark.parametrize("fault, says", [
    ("overlap", "T1 and T2 are closer than 1000 nm"),
    ("ring", "T2 is closer to the ring than 500 nm"),
    ("channel", "T1 reaches into the channel"),
    ("branches", "closer than 1000 nm"),
    ("crossing", "crosses T1"),
    ("legs", "the legs of T2"),
    ("track", "the trunks of A and B share a track without room"),
    ("missing", "of T2 has 0 links"),
    ("corridor", "T1 stands between the rails of M and the channel"),
])
def test_planted_faults_are_found(fault, says):
    faults = violations(planted(fault), RULES)
    print(f"{fault}: {faults}")
    assert any(says in text for text in faults)


def test_random_parts_give_legal_plans():
    rng = random.Random(7)
    built = 0
    for number in range(40):
        nets = ["A", "B", "C", "D", "E"][:rng.randint(2, 5)]
        parts = []
        for index in range(rng.randint(1, 3)):
            width, height = rng.randrange(2000, 20000, 10), rng.randrange(2000, 6000, 10)
            parts.append(row(f"M{index}", width, height, rng.sample(nets, rng.randint(1, min(3, len(nets))))))
        for index in range(rng.randint(1, 4)):
            width, height = rng.randrange(3000, 30000, 10), rng.randrange(3000, 30000, 10)
            parts.append(array(f"C{index}", width, height, rng.sample(nets, rng.randint(1, min(3, len(nets))))))
        used = sorted({pin.net for part in parts for pin in part.shapes[0].pins})
        try:
            found = plan(parts, used, RULES, ports=used[:1], restarts=2, steps=150, seed=number)
        except DesignError as error:
            assert "no arrangement" in str(error) or "has no shape with room" in str(error)
            continue
        assert violations(found, RULES) == []
        built += 1
    print(f"{built} of 40 random sets placed, every one legal")
    assert built >= 30


def test_escapes_that_fit_no_shape_fail_plainly():
    crowded = Part("C", (Shape(4000, 4000, tuple(Pin("A", (0, 0, 4000, 100 + 10 * index)) for index in range(8))),))
    with pytest.raises(DesignError, match="instance C has no shape with room for the escapes of its pins"):
        plan([crowded], ["A"], RULES)


def test_a_sideways_pin_behind_another_fails_plainly():
    pins = (Pin("A", (1000, 1000, 1200, 3000), reach="left"), Pin("B", (100, 1500, 300, 2500)))
    with pytest.raises(DesignError, match="pin A of instance K cannot reach its left edge past pin B"):
        plan([Part("K", (Shape(4000, 4000, pins),), opaque=True)], ["A", "B"], RULES)

# Cuts between metals

import math

from giaprimlib.kits.base import rect, snap_up


def cut_pad(kit, layer, size, enclosure):
    """Half the square pad that a cut of a size puts on a metal with its enclosure, its width and its area."""
    width, _, area = kit.metal_rules(layer)
    return max(size // 2 + enclosure, width // 2, snap_up(math.ceil(math.sqrt(area) / 2), kit.mfg_grid))


def via_cut(kit, first, second, x, y, shapes, pads=True, bare=None):
    """A cut between two metals centred at (x, y), with square pads on both but the bare one."""
    stack = kit.metal_stack
    lower, upper = sorted((first, second), key=stack.index)
    cut, size, _, below, above = kit.cut_rules(lower, upper)
    half = size // 2
    shapes.append(rect(cut, x - half, y - half, x + half, y + half))
    if pads:
        for layer, enclosure in ((lower, below), (upper, above)):
            if layer == bare:
                continue
            reach = cut_pad(kit, layer, size, enclosure)
            shapes.append(rect(layer, x - reach, y - reach, x + reach, y + reach))


def stack_reach(kit, top, bottom):
    """Half the widest pad of a via stack between two metals."""
    stack = kit.metal_stack
    low, high = sorted((stack.index(top), stack.index(bottom)))
    reach = 0
    for index in range(low, high):
        _, size, _, below, above = kit.cut_rules(stack[index], stack[index + 1])
        for layer, enclosure in ((stack[index], below), (stack[index + 1], above)):
            reach = max(reach, cut_pad(kit, layer, size, enclosure))
    return reach


def pad(kit, layer):
    """Half the widest square pad that any cut puts on a metal."""
    stack = kit.metal_stack
    reach = cut_pad(kit, layer, 0, 0)
    for lower, upper in zip(stack, stack[1:]):
        if layer in (lower, upper):
            _, size, _, below, above = kit.cut_rules(lower, upper)
            reach = max(reach, cut_pad(kit, layer, size, below if layer == lower else above))
    return reach


def via_stack(kit, top, bottom, x, y, shapes, bare=None):
    """Cuts with their pads from one metal down to another at (x, y); the bare metal gets no pad."""
    stack = kit.metal_stack
    low, high = sorted((stack.index(top), stack.index(bottom)))
    for index in range(low, high):
        via_cut(kit, stack[index], stack[index + 1], x, y, shapes, bare=bare)

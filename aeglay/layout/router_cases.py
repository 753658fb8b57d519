"""Generated routing cases."""

import random

import klayout.db as db

from aeglay import kit
from aeglay.layout import pcell, router

SEEDS = tuple(range(101, 121))
AREA = (40.0, 30.0)          # um
PIN_SIZES = {"Metal1": (800, 800), "Metal2": (1200, 600)}
CLEARANCE = 1500             # between pins and blockages, database units


def snap(value):
    step = kit.grid_dbu()
    return value // step * step


def case(layout, seed):
    """Draw one case in a new cell and return it with its nets, its mirrored pair and its blockages.

    Each case holds 3 to 8 nets of 2 to 5 pins on Metal1 or Metal2, two to four drawn blockages on
    Metal2 or Metal3 and one keep-out box on Metal3 that is not drawn. The first two nets are a
    mirrored pair about the middle of the area: the pins of the second are those of the first
    mirrored.
    """
    draw = random.Random(seed)
    cell = layout.create_cell(f"route_case_{seed}")
    width, height = (kit.dbu(value) for value in AREA)
    area = db.Box(0, 0, width, height)
    axis = snap(width // 2)
    taken = []

    def free(box):
        grown = box.enlarged(CLEARANCE, CLEARANCE)
        return area.enlarged(-CLEARANCE, -CLEARANCE).contains(box.p1) and \
            area.enlarged(-CLEARANCE, -CLEARANCE).contains(box.p2) and not any(grown.overlaps(other) for other in taken)

    def place(layer, left_half=False):
        # A pin of the mirrored pair must find room at its mirror position too
        size = PIN_SIZES[layer]
        for _ in range(200):
            right = axis - CLEARANCE - size[0] if left_half else width - size[0]
            x = snap(draw.randrange(0, max(right, 1)))
            y = snap(draw.randrange(0, height - size[1]))
            box = db.Box(x, y, x + size[0], y + size[1])
            image = db.Box(2 * axis - box.right, box.bottom, 2 * axis - box.left, box.top)
            if free(box) and (not left_half or free(image)):
                taken.append(box)
                if left_half:
                    taken.append(image)
                return box
        raise router.RouteError(f"case {seed}: no room left for a pin")

    # Blockages drawn as metal, and one keep-out box
    drawn = []
    for _ in range(draw.randint(2, 4)):
        layer = draw.choice(["Metal2", "Metal3"])
        long_side, short_side = kit.dbu(draw.choice([3.0, 5.0, 8.0])), kit.dbu(0.6)
        size = (long_side, short_side) if layer == "Metal2" else (short_side, long_side)
        for _ in range(200):
            x = snap(draw.randrange(0, width - size[0]))
            y = snap(draw.randrange(0, height - size[1]))
            box = db.Box(x, y, x + size[0], y + size[1])
            if free(box) and not box.overlaps(db.Box(axis - CLEARANCE, 0, axis + CLEARANCE, height)):
                taken.append(box)
                drawn.append((layer, box))
                break
    keep_out = []
    for _ in range(200):
        x, y = snap(draw.randrange(0, width - 2000)), snap(draw.randrange(0, height - 2000))
        box = db.Box(x, y, x + 2000, y + 2000)
        if free(box) and not box.overlaps(db.Box(axis - CLEARANCE, 0, axis + CLEARANCE, height)):
            taken.append(box)
            keep_out.append(("Metal3", box))
            break

    # Nets, the mirrored pair first
    count = draw.randint(3, 8)
    nets = []
    first_pins = [router.Pin(draw.choice(["Metal1", "Metal2"]), None) for _ in range(draw.randint(2, 5))]
    for pin in first_pins:
        pin.box = place(pin.layer, left_half=True)
    mirrored = [router.Pin(pin.layer, db.Box(2 * axis - pin.box.right, pin.box.bottom, 2 * axis - pin.box.left,
                                             pin.box.top)) for pin in first_pins]
    nets.append(router.Net("A", first_pins))
    nets.append(router.Net("B", mirrored))
    for index in range(count - 2):
        pins = []
        for _ in range(draw.randint(2, 5)):
            layer = draw.choice(["Metal1", "Metal2"])
            pins.append(router.Pin(layer, place(layer)))
        nets.append(router.Net(f"N{index + 1}", pins))

    # Pins and blockages in the cell
    for net in nets:
        for pin in net.pins:
            pcell.rectangle(cell, pin.layer, pin.box)
    for layer, box in drawn:
        pcell.rectangle(cell, layer, box)
    return cell, area, axis, nets, [("A", "B")], keep_out


def route_case(layout, seed):
    """Route one case and return its cell and nets; RouteError when it cannot be routed."""
    cell, area, axis, nets, pairs, keep_out = case(layout, seed)
    router.Router(cell, area, blockages=keep_out, axis=axis).route(nets, pairs)
    return cell, nets

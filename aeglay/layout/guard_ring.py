"""Substrate guard ring."""

from dataclasses import dataclass

import klayout.db as db

from aeglay import kit
from aeglay.layout import pcell


@dataclass
class Ring:
    outer: db.Box
    inner: db.Box
    width: int
    pin: db.Box


def ring_width():
    # Size the Activ so that one contact row sits inside it with room on both sides
    return max(kit.snap_up(0.5), kit.rule_dbu("Cnt_a") + 2 * kit.rule_dbu("Cnt_c") + 2 * kit.snap_up(0.1))


def clearance():
    return kit.snap_up(0.6)


def frame(cell, name, outer, width):
    """Draw a closed rectangular frame of one layer as four boxes."""
    inner = outer.enlarged(-width, -width)
    pcell.rectangle(cell, name, db.Box(outer.left, outer.bottom, outer.right, inner.bottom))
    pcell.rectangle(cell, name, db.Box(outer.left, inner.top, outer.right, outer.top))
    pcell.rectangle(cell, name, db.Box(outer.left, inner.bottom, inner.left, inner.top))
    pcell.rectangle(cell, name, db.Box(inner.right, inner.bottom, outer.right, inner.top))


def contact_row(cell, start, stop, across, horizontal):
    """Place contacts along one side of the ring, centred on the line 'across'."""
    size = kit.rule_dbu("Cnt_a")
    pitch = size + kit.rule_dbu("Cnt_b") + kit.grid_dbu()
    count = (stop - start - size) // pitch + 1
    first = start + (stop - start - size - (count - 1) * pitch) // 2 // kit.grid_dbu() * kit.grid_dbu()
    low = across - size // 2
    for index in range(count):
        along = first + index * pitch
        if horizontal:
            box = db.Box(along, low, along + size, low + size)
        else:
            box = db.Box(low, along, low + size, along + size)
        pcell.rectangle(cell, "Cont", box)


def surround(cell, net="VSS", content=None, tie="p"):
    """Draw a closed Activ ring with contacts and Metal1 around a cell's content, labelled with its net.

    A p tie is pSD Activ, a substrate tie. An n tie is Activ without pSD, an NWell tie, and the
    caller draws the NWell around it.
    """
    if tie not in ("p", "n"):
        raise kit.KitError(f"a guard ring ties p or n, not {tie}")
    if content is None:
        content = cell.bbox()
    if content.empty():
        raise kit.KitError(f"cell {cell.name} is empty, so there is nothing to surround")
    step = kit.grid_dbu()
    width = ring_width()
    gap = clearance()

    # Outline on the grid
    outer = content.enlarged(gap + width, gap + width)
    outer = db.Box(outer.left // step * step, outer.bottom // step * step,
                   -(-outer.right // step) * step, -(-outer.top // step) * step)
    inner = outer.enlarged(-width, -width)

    # Diffusion, implant and metal
    frame(cell, "Activ", outer, width)
    if tie == "p":
        implant = kit.snap_up(0.1)
        frame(cell, "pSD", outer.enlarged(implant, implant), width + 2 * implant)
    frame(cell, "Metal1", outer, width)

    # Contacts along each side
    size = kit.rule_dbu("Cnt_a")
    inset = (width - size) // 2 // step * step
    side = size + kit.rule_dbu("Cnt_b")
    centre = inset + size // 2
    contact_row(cell, outer.left + inset, outer.right - inset, outer.bottom + centre, True)
    contact_row(cell, outer.left + inset, outer.right - inset, outer.top - centre, True)
    contact_row(cell, outer.bottom + inset + side, outer.top - inset - side, outer.left + centre, False)
    contact_row(cell, outer.bottom + inset + side, outer.top - inset - side, outer.right - centre, False)

    # Label the bottom side
    label = db.Box(outer.left + width, outer.bottom, outer.right - width, outer.bottom + width)
    pcell.rectangle(cell, "Metal1.pin", label)
    middle = label.center()
    cell.shapes(pcell.layer_index(cell.layout(), "Metal1.text")).insert(
        db.Text(net, db.Trans(middle.x // step * step, middle.y // step * step)))
    return Ring(outer=outer, inner=inner, width=width, pin=label)

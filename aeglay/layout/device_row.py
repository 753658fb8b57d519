"""A row of single hv MOS devices."""

import klayout.db as db

from aeglay import kit
from aeglay.layout import guard_ring, pcell
from aeglay.layout.mos_mirror import PCELLS, box_um, unit_box, unit_metal
from aeglay.record import Device, Pin, Primitive


def build(layout, size):
    """Draw the devices in a row on one baseline, each gate on a contacted pad above its channel.

    A source on the ring's net is strapped down to the ring. Every other terminal is a pin of the
    record, named DEVICE.D, DEVICE.G or DEVICE.S, for the router.
    """
    size.validate()
    top = layout.create_cell(size.cell)
    step = kit.grid_dbu()
    gap = kit.dbu(size.gap)
    placed = []
    x = 0
    for device in size.devices:
        unit = pcell.pcell(layout, PCELLS[size.kind], w=f"{device.width}u", l=f"{device.length}u", ng="1")
        frame = unit.bbox()
        origin = (x - frame.left) // step * step
        pcell.place(top, unit, origin, 0)
        placed.append((device, unit, db.Trans(origin, 0)))
        x = origin + frame.right + gap

    # Gate pads above each channel, one contact row on the poly carried up past the Activ
    pins = []
    gate_tops = []
    for device, unit, trans in placed:
        activ = unit_box(unit, "Activ").transformed(trans)
        poly = unit_box(unit, "GatPoly").transformed(trans)
        enclosure = kit.rule_dbu("Cnt_c")
        contact = kit.rule_dbu("Cnt_a")
        pad_bottom = activ.top + kit.snap_up(0.4)
        pad_height = contact + 2 * kit.snap_up(0.07)
        pad = db.Box(poly.left, pad_bottom, poly.right, pad_bottom + pad_height)
        if pad.width() < contact + 2 * enclosure:
            raise ValueError(f"{size.cell}: {device.name} has a gate too short for a contact")
        pcell.rectangle(top, "GatPoly", db.Box(poly.left, poly.top, poly.right, pad.top))
        pcell.via_array(top, "Cont", pad, margin=enclosure)
        metal = pad.enlarged(0, kit.snap_up(kit.rule("M1_c1")))
        metal = db.Box(metal.left, metal.bottom, metal.right, max(metal.top, metal.bottom + kit.rule_dbu("M1_a")))
        pcell.rectangle(top, "Metal1", metal)
        pins.append((f"{device.name}.G", device.gate, metal))
        gate_tops.append(metal.top)

    # The ring, then each source on its net strapped to the ring and every other strip a pin
    ring = guard_ring.surround(top, size.tie_net, tie="p" if size.kind == "nmos" else "n")
    if size.kind == "pmos":
        well = ring.outer.enlarged(kit.snap_up(kit.rule("NW_c1")), kit.snap_up(kit.rule("NW_c1")))
        pcell.rectangle(top, "NWell", well)
    for device, unit, trans in placed:
        strips = sorted(unit_metal(unit), key=lambda box: box.left)
        if len(strips) != 2:
            raise ValueError(f"{unit.name}: expected two Metal1 strips, found {len(strips)}")
        source, drain = (strip.transformed(trans) for strip in strips)
        pins.append((f"{device.name}.D", device.drain, drain))
        if device.source == size.tie_net:
            pcell.rectangle(top, "Metal1", db.Box(source.left, ring.inner.bottom - ring.width // 2, source.right,
                                                  source.top))
        else:
            pins.append((f"{device.name}.S", device.source, source))

    record = Primitive(cell=top.name, parameters={"kind": size.kind, "nets": {name: net for name, net, _ in pins}})
    for name, _, box in pins:
        record.pins.append(Pin(name, "Metal1", box_um(box)))
    record.pins.append(Pin(size.tie_net, "Metal1", box_um(ring.pin)))
    for device, _, _ in placed:
        record.devices[device.name] = Device(size.kind, 1, {"D": device.drain, "G": device.gate, "S": device.source})
    return top, record


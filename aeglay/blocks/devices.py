"""Schematic device helpers."""

from aeglay.cells import NPN_EMITTER_LENGTH, NPN_EMITTER_WIDTH


def micrometres(value):
    return f"{value:g}u"


def npn(circuit, name, collector, base, emitter):
    circuit.add(name, "npn13G2", [collector, base, emitter, "VSS"], Nx=1, le=NPN_EMITTER_LENGTH,
                we=NPN_EMITTER_WIDTH)


def units(circuit, name, count, add):
    """Repeat one device 'count' times, named name_1, name_2 and so on."""
    for index in range(1, count + 1):
        add(f"{name}_{index}")


def mirror_unit(size):
    """The w, l and ng of one hv NMOS mirror unit, from a size with mos_width and mos_length."""
    return {"w": micrometres(size.mos_width), "l": micrometres(size.mos_length), "ng": 1}

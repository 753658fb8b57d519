"""Fill of the relaxation clock tile.

The kit's fill macros (sg13g2_filler_ActGatP, _Metal and _TopMetal) fill only inside the holes of an
EdgeSeal ring, and filler.py finds them through $PDK. The tile has no seal ring, so the fill runs on a
scratch copy that carries a temporary EdgeSeal frame at the tile's boundary and the keep-outs as
nofill shapes. Only the fill shapes (datatype 22) come back, into a fill cell of the tile. Where the
kit's squares leave a layer near or under its density minimum, a second pass draws rectangles of
the kit's filler rules into the space they leave.

The nofill shapes stay in the scratch copy, because the kit's Magic technology reads them as
obstructions that hide the devices under them from signoff's extraction.

Run inside KLayout, with the drawn tile as the layout of the view:

    PDK=ihp-sg13g2 klayout -zz build/drawn/relaxation_clock.gds -r aeglay/layout/fill.py \\
        -rd output=build/gds/relaxation_clock.gds
"""

import json
import os
import sys
from pathlib import Path

import klayout.db as db

if __name__ == "__main__":
    sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from aeglay import kit  # noqa: E402

MACROS = ("ActGatP", "Metal", "TopMetal")
FILLED = ("Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")

# Nets that fill keeps its distance from, since signoff's extraction keeps no capacitance to fill
TIMING_NETS = ("E1", "E2", "B1", "B2", "T1", "T2", "L1", "L2", "C1", "C2")
DISTANCE = 2.0               # um from a timing net's shapes
# Layers from the substrate up. Fill keeps the distance from a timing net on its own layer and on every
# layer above it, unless drawn metal between the two covers the net, because signoff's extraction
# (Magic) takes fill as a conductor: fill under a net trades the net's capacitance to the substrate
# for one to the floating fill, which the extraction does not keep. Fill above a net keeps the
# distance only from layers less than the distance below it (kit's sg13g2_typ.itf).
LEVELS = ("Activ", "GatPoly") + METALS

# Nofill next to the C_T plates and the npn devices
CAPACITOR_NOFILL = ("Metal4", "Metal5", "TopMetal1", "TopMetal2")
NPN_NOFILL = ("Activ", "GatPoly", "Metal1", "Metal2")
NOFILL_MARGIN = 2.0          # um around the MIM of C_T and around each npn's TRANS

# Pieces of the second pass: least and most width and the space between them, in um
PIECES = {"metal": (1.0, 4.4, 0.42), "top": (5.0, 10.0, 3.05)}
MARGIN = 0.02                # fraction above a minimum that the second pass aims for

FILL_CELL = "relaxation_clock_fill"


class FillError(RuntimeError):
    """The fill cannot run, so the tile is not filled."""


# Kit

def macros(environment=None):
    """The kit's three fill macros, refusing a $PDK that names another kit."""
    environment = os.environ if environment is None else environment
    named = environment.get("PDK", "")
    if named != kit.KIT:
        raise FillError(f"PDK={named or '(unset)'}: the kit's fill macros are found through $PDK, "
                        f"so the fill runs only with PDK={kit.KIT}")
    root = environment.get("PDK_ROOT", "")
    if not root:
        raise FillError("PDK_ROOT is not set, so the kit's fill macros cannot be found")
    folder = Path(root) / named / "libs.tech" / "klayout" / "tech" / "macros"
    paths = [folder / f"sg13g2_filler_{area}.lym" for area in MACROS]
    missing = [path.name for path in paths if not path.is_file()]
    if missing:
        raise FillError(f"the kit's fill macros {', '.join(missing)} are not in {folder}")
    return paths


def density_limits():
    """Each filled layer's global density bounds, as fractions, from the density deck's own tables."""
    folder = kit.klayout_path()
    paths = [folder / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json",
             folder / "python" / "sg13g2_pycell_lib" / "sg13g2_tech_mod.json"]
    values = {}
    for path in paths:
        try:
            values.update(json.loads(path.read_text())["drc_rules"])
        except (OSError, ValueError, KeyError) as error:
            raise FillError(f"cannot read the density rules in {path}: {error}") from error
    names = {"Activ": ("AFil_g", "AFil_g1"), "GatPoly": ("GFil_g", None), "Metal1": ("M1_j", "M1_k"),
             "TopMetal1": ("TM1_c", "TM1_d"), "TopMetal2": ("TM2_c", "TM2_d")}
    names.update({f"Metal{number}": ("Mn_j", "Mn_k") for number in range(2, 6)})
    limits = {}
    for layer, (least, most) in names.items():
        try:
            limits[layer] = (float(values[least]), float(values[most]) if most else 1.0)
        except (KeyError, ValueError) as error:
            raise FillError(f"the density rules give no value {error} for {layer}") from error
    return limits


# Shapes

def region(layout, cell, name):
    """The merged shapes of one kit layer under a cell; an absent layer gives an empty region."""
    index = layout.find_layer(*kit.layer(name))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def densities(layout, cell, frame):
    """Each filled layer's density over a frame as the kit's density deck counts it.

    That is drawing and fill together, with Activ's mask purpose too, and less the slits of a metal.
    """
    area = frame.area()
    figures = {}
    for name in FILLED:
        shapes = region(layout, cell, name) + region(layout, cell, name + ".filler")
        if name == "Activ":
            shapes += region(layout, cell, "Activ.mask")
        if name in METALS:
            shapes -= region(layout, cell, name + ".slit")
        figures[name] = (shapes.merged() & db.Region(frame)).area() / area
    return figures


def net_shapes(layout, cell, nets):
    """The shapes of each named net on the metals and the gate poly, refusing a net that is absent."""
    from aeglay.checks import matching
    extracted, regions = matching.connectivity(layout, cell)
    circuit = extracted.netlist().circuit_by_name(cell.name)
    if circuit is None:
        raise FillError(f"no circuit {cell.name} in the extracted nets of the tile")
    shapes = {}
    for name in nets:
        net = circuit.net_by_name(name)
        if net is None:
            raise FillError(f"the tile has no net labelled {name}, so fill cannot keep its distance from it")
        shapes[name] = {layer: extracted.shapes_of_net(net, regions[layer], True).merged()
                        for layer in METALS + ("GatPoly",)}
    return shapes


def shielded(name, other, drawn):
    """The drawn metal on the layers strictly between two layers, which hides one from the other."""
    low, high = sorted((LEVELS.index(name), LEVELS.index(other)))
    shield = db.Region()
    for between in LEVELS[low + 1:high]:
        shield += drawn.get(between, db.Region())
    return shield.merged()


def binding(name, other, distance=DISTANCE):
    """Whether fill on one layer keeps the distance from a net on another layer."""
    if LEVELS.index(name) <= LEVELS.index(other):
        return True
    layers = kit.stack()
    gap = layers[name][0] - layers[other][1]
    return gap < distance


def zones(shapes, drawn, distance=DISTANCE):
    """Each fill layer's zone around each timing net's shapes on a layer that binds it.

    Yields the fill layer, the net, the net's layer and the region within the distance of that
    net's shapes there, less what drawn metal between the two layers hides.
    """
    reach = kit.dbu(distance)
    for name in FILLED:
        for other in LEVELS:
            if not binding(name, other, distance):
                continue
            shield = shielded(name, other, drawn)
            for net, by_layer in shapes.items():
                here = by_layer.get(other)
                if here is not None and not here.is_empty():
                    yield name, net, other, (here - shield).sized(reach)


def keepouts(shapes, drawn, distance=DISTANCE):
    """Per filled layer, the region within the distance of a timing net that binds it and no drawn metal hides."""
    found = {name: db.Region() for name in FILLED}
    for name, _, _, zone in zones(shapes, drawn, distance):
        found[name] += zone
    return {name: region_.merged() for name, region_ in found.items()}


def drawn_metals(layout, cell):
    """The drawn shapes of each metal under a cell."""
    return {name: region(layout, cell, name) for name in METALS}


def nofill(layout, cell, capacitor_frame):
    """The nofill zones of each filled layer: around C_T's MIM and each npn's TRANS."""
    reach = kit.dbu(NOFILL_MARGIN)
    plates = (region(layout, cell, "MIM") & db.Region(capacitor_frame)).merged().sized(reach)
    devices = region(layout, cell, "TRANS").sized(reach)
    shapes = {name: db.Region() for name in FILLED}
    for name in CAPACITOR_NOFILL:
        shapes[name] += plates
    for name in NPN_NOFILL:
        shapes[name] += devices
    return {name: found.merged() for name, found in shapes.items()}


# Kit fill on a scratch copy

def prepare_scratch(layout, cell, frame, keepout):
    """Flatten the copy, frame it with EdgeSeal and draw the keep-outs as nofill."""
    cell.flatten(-1, True)
    ring = db.Region(frame.enlarged(kit.dbu(5.0), kit.dbu(5.0))) - db.Region(frame)
    cell.shapes(layout.layer(*kit.layer("EdgeSeal"))).insert(ring)
    for name, shapes in keepout.items():
        cell.shapes(layout.layer(*kit.layer(name + ".nofill"))).insert(shapes)


def run_macros(paths):
    """Run the kit's fill macros on the layout of the current view."""
    import pya
    for path in paths:
        print(f"fill: running {path.name}", flush=True)
        macro = pya.Macro(str(path))
        macro.run()


def fill_shapes(layout, cell):
    """The fill shapes on each filled layer under a cell."""
    return {name: region(layout, cell, name + ".filler") for name in FILLED}


# Second pass

def free_space(name, frame, drawn, filled, blocked, keepout_here, transistors):
    """Where a piece of the second pass may stand on one layer."""
    top = name.startswith("TopMetal")
    prefix = "TM1" if name == "TopMetal1" else "TM2" if name == "TopMetal2" else f"M{name[-1]}"
    to_metal = kit.snap_up(3.0) if top else kit.snap_up(0.42)
    to_fill = max(kit.deck_rule_dbu(f"{prefix}Fil.b"), kit.dbu(PIECES["top" if top else "metal"][2]))
    to_devices = kit.deck_rule_dbu(f"{prefix}Fil.d")
    space = db.Region(frame)
    space -= drawn.sized(to_metal)
    space -= filled.sized(to_fill)
    space -= transistors.sized(to_devices)
    space -= blocked
    space -= keepout_here
    return space.merged()


def opened(shapes, width):
    """The parts of a region at least a width wide."""
    half = width // 2
    return shapes.sized(-half).sized(half).merged()


def grid_lines(frame, pitch, gap, offset=0):
    """Lines a gap wide at a pitch across a frame in both directions, shifted by an offset."""
    lines = db.Region()
    x = frame.left + offset - gap
    while x < frame.right:
        lines.insert(db.Box(x, frame.bottom, x + gap, frame.top))
        x += pitch
    y = frame.bottom + offset - gap
    while y < frame.top:
        lines.insert(db.Box(frame.left, y, frame.right, y + gap))
        y += pitch
    return lines.merged()


def largest_rectangle(polygon, least):
    """The largest box inside a Manhattan polygon with both sides at least the given width, or None."""
    if polygon.is_box():
        box = polygon.bbox()
        return box if min(box.width(), box.height()) >= least else None
    points = list(polygon.each_point_hull())
    xs = sorted({point.x for point in points})
    ys = sorted({point.y for point in points})
    outline = db.Region(polygon)
    best = None
    for i, left in enumerate(xs):
        for right in xs[i + 1:]:
            if right - left < least:
                continue
            for j, bottom in enumerate(ys):
                for top in ys[j + 1:]:
                    if top - bottom < least:
                        continue
                    box = db.Box(left, bottom, right, top)
                    if best is not None and box.area() <= best.area():
                        continue
                    if (db.Region(box) - outline).is_empty():
                        best = box
    return best


def second_pass(space, frame, least, most, gap, target_area):
    """Boxes in the space, a gap apart, each side between the least and the most width.

    A grid of lines a gap wide cuts the space into parts no wider than the most, and each part
    gives the largest box inside it. Each round shifts the grid by a quarter pitch and cuts what
    the rounds before left, until the boxes reach the target area or a round finds nothing.
    """
    pitch = most + gap
    step = kit.grid_dbu()
    added = db.Region()
    for quarter in range(4):
        space = opened(space, least)
        if space.is_empty() or added.area() >= target_area:
            break
        offset = quarter * pitch // 4 // step * step
        boxes = db.Region()
        for part in opened(space - grid_lines(frame, pitch, gap, offset), least).each():
            # Two parts that the opening split apart at a narrow neck may still stand closer than the gap
            room = opened(db.Region(part) - boxes.sized(gap), least)
            for piece in room.each():
                box = largest_rectangle(piece, least)
                if box is not None:
                    boxes.insert(box)
                    break
        added += boxes
        space = (space - boxes.sized(gap)).merged()
    return added.merged()


# Whole fill

def fill(product, top, capacitor_frame, scratch, scratch_top, paths):
    """Fill the tile in place: the kit's macros on the scratch copy, then the second pass.

    The scratch copy is the layout of the current view, which the kit's macros read and fill.
    Returns the fill shapes of each layer and the density of each layer drawn, with the kit's fill
    alone, and filled.
    """
    frame = top.bbox()
    limits = density_limits()
    before = densities(product, top, frame)
    print(f"fill: keeping {DISTANCE} um from {', '.join(TIMING_NETS)}", flush=True)
    keepout = keepouts(net_shapes(product, top, TIMING_NETS), drawn_metals(product, top))
    print(f"fill: no fill within {NOFILL_MARGIN} um of C_T's MIM on {', '.join(CAPACITOR_NOFILL)} and of the "
          f"npn devices on {', '.join(NPN_NOFILL)}", flush=True)
    zones = nofill(product, top, capacitor_frame)
    keepout = {name: (keepout[name] + zones[name]).merged() for name in FILLED}
    prepare_scratch(scratch, scratch_top, frame, keepout)
    run_macros(paths)
    shapes = fill_shapes(scratch, scratch_top)

    # Fill cell of the tile, first with the kit's fill
    holder = product.create_cell(FILL_CELL)
    for name, found in shapes.items():
        holder.shapes(product.layer(*kit.layer(name + ".filler"))).insert(found)
    top.insert(db.CellInstArray(holder.cell_index(), db.Trans()))
    macros_only = densities(product, top, frame)

    # Second pass on each metal that the kit's squares leave short
    transistors = region(product, top, "TRANS")
    blocked = region(product, top, "NoMetFiller")
    for name in METALS:
        short = (limits[name][0] + MARGIN - macros_only[name]) * frame.area()
        if short <= 0:
            continue
        drawn = region(product, top, name)
        space = free_space(name, frame, drawn, shapes[name], blocked + region(product, top, name + ".slit"),
                           keepout[name], transistors)
        least, most, gap = PIECES["top" if name.startswith("TopMetal") else "metal"]
        added = second_pass(space, frame, kit.dbu(least), kit.dbu(most), kit.dbu(gap), short)
        print(f"fill: {name} second pass, {added.count()} pieces, {added.area() * 1e-6:.0f} um2", flush=True)
        holder.shapes(product.layer(*kit.layer(name + ".filler"))).insert(added)
        shapes[name] = (shapes[name] + added).merged()

    # Mark the tile for the fill of the chip around it, so that it leaves the keep-outs alone
    holder.shapes(product.layer(*kit.layer("NoMetFiller"))).insert(frame)
    after = densities(product, top, frame)
    for name in FILLED:
        least, most = limits[name]
        verdict = "meets" if least <= after[name] <= most else "MISSES"
        print(f"fill: {name:10s} {100 * before[name]:5.1f} % drawn, {100 * macros_only[name]:5.1f} % with the "
              f"kit's macros, {100 * after[name]:5.1f} % filled, {verdict} {100 * least:.0f} to {100 * most:.0f} %",
              flush=True)
    return shapes, before, macros_only, after


def record_frame(gds_path, name):
    """The frame of a placed cell, from the tile's record beside its GDS."""
    path = Path(gds_path).with_suffix(".json")
    try:
        frames = json.loads(path.read_text())["parameters"]["frames"]
        return db.Box(*frames[name])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise FillError(f"the record {path} gives no frame of {name}: {error}") from error


def main():
    """Fill the drawn tile of the current view and write the filled tile."""
    import pya
    output = globals().get("output", "")
    try:
        if not output:
            raise FillError("no output given; pass -rd output=PATH")
        paths = macros()
        view = pya.CellView.active()
        if view is None or not view.is_valid():
            raise FillError("no layout in the view; give the drawn tile on the command line")
        source = view.filename()
        scratch = view.layout()
        product = db.Layout()
        product.read(source)
        top = product.top_cell()
        capacitor_frame = record_frame(source, "timing_cap")
        print(f"fill: filling {top.name} of {source}", flush=True)
        fill(product, top, capacitor_frame, scratch, scratch.cell(top.name), paths)
    except (FillError, kit.KitError) as error:
        print(f"fill: ERROR {error}", flush=True)
        sys.exit(2)
    product.write(output)
    print(f"fill: wrote {output}", flush=True)


if __name__ == "__main__":
    main()

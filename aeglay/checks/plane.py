"""VSS plane under the timing capacitor."""

import argparse
import json
import os
import sys

import klayout.db as db

from aeglay import kit
from aeglay.checks import matching

PLANE_NET = "VSS"
STACK_NETS = ("E1", "E2")
CAPACITOR = "timing_cap"


class PlaneError(ValueError):
    """A tile or record from which the plane cannot be checked."""


def footprint(record_path, layout, top):
    """The box of C_T's MIM in the tile, from the frame that the tile's record gives it."""
    if not os.path.isfile(record_path):
        raise PlaneError(f"no record at {record_path}")
    try:
        frames = json.loads(open(record_path).read())["parameters"]["frames"]
        frame = db.Box(*frames[CAPACITOR])
    except (ValueError, KeyError, TypeError) as error:
        raise PlaneError(f"{record_path} gives no frame of {CAPACITOR}: {error}") from error
    mim = matching.region(layout, top, "MIM") & db.Region(frame)
    if mim.is_empty():
        raise PlaneError(f"no MIM inside the frame of {CAPACITOR}")
    return mim.bbox()


def inner_point(polygon):
    """A point inside a polygon, the centre of its first trapezoid."""
    piece = next(db.Region(polygon).decompose_trapezoids_to_region().each())
    return piece.bbox().center()


def is_stack(polygon, vias):
    """Whether a Metal4 shape is a via stack's pad: it lands a Via3 and a Via4 and is no larger than a few vias."""
    limit = kit.dbu(2.0) ** 2
    return all(not (via & db.Region(polygon)).is_empty() for via in vias) and polygon.area() <= limit


def open_tile(gds_path, record_path, cell):
    """The tile's layout and top cell, the box of C_T's MIM in it, and its nets."""
    record_path = record_path or os.path.splitext(str(gds_path))[0] + ".json"
    try:
        layout, top = matching.load(str(gds_path), cell)
    except matching.MatchingError as error:
        raise PlaneError(str(error)) from error
    area = footprint(record_path, layout, top)
    netlist, regions = matching.connectivity(layout, top)
    return layout, top, area, netlist, regions


def check(gds_path, record_path=None, cell="relaxation_clock"):
    """Return the faults of the plane: another net on Metal4 under C_T, or an opening with no via stack in it."""
    layout, top, area, netlist, regions = open_tile(gds_path, record_path, cell)

    # Metal4 under C_T, net by net
    metal = matching.region(layout, top, "Metal4") & db.Region(area)
    vias = [matching.region(layout, top, name) & db.Region(area) for name in ("Via3", "Via4")]
    problems, stacks, plane = [], db.Region(), db.Region()
    for polygon in metal.each():
        point = inner_point(polygon)
        net = matching.net_at(netlist, regions, "Metal4", point)
        where = f"({point.x * kit.DBU_UM:.3f}, {point.y * kit.DBU_UM:.3f})"
        if net == PLANE_NET:
            plane.insert(polygon)
        elif net in STACK_NETS and is_stack(polygon, vias):
            stacks.insert(polygon)
        else:
            problems.append(f"{net or 'no net'} runs on Metal4 under C_T at {where}")
    if plane.is_empty():
        raise PlaneError(f"no {PLANE_NET} Metal4 lies under C_T, so there is no plane to check")

    # Openings of the plane, each of which must hold a via stack of E1 or E2
    for opening in (db.Region(area) - plane).merged().each():
        if db.Region(opening).interacting(stacks).is_empty():
            point = inner_point(opening)
            problems.append(f"the plane leaves {opening.area() * kit.DBU_UM ** 2:.2f} um2 open at "
                            f"({point.x * kit.DBU_UM:.3f}, {point.y * kit.DBU_UM:.3f}) with no via stack of "
                            f"{' or '.join(STACK_NETS)}")
    figures = {"area_um2": area.area() * kit.DBU_UM ** 2, "plane_um2": plane.area() * kit.DBU_UM ** 2,
               "stacks": stacks.count()}
    return problems, figures


# Hand figure of the plane

RULES = {"plane_area": ("defaultoverlap", "allm5 metal5 allm4 metal4"),
         "plane_edge": ("defaultsideoverlap", "allm5 metal5 allm4 metal4"),
         "substrate_area": ("defaultareacap", "allm5 metal5"),
         "substrate_edge": ("defaultperimeter", "allm5 metal5")}
TOLERANCE = 0.3          # of the hand figure, either way


def magic_rules(path=None):
    """Metal5's capacitance to Metal4 and to the substrate, aF/um2 and aF/um, from the kit's Magic extraction rules.

    The first extraction style of the file is read, as Magic takes it when none is named.
    """
    path = path or os.path.join(kit.pdk_root(), kit.KIT, "libs.tech", "magic", f"{kit.KIT}-extract.tech")
    if not os.path.isfile(path):
        raise PlaneError(f"no Magic extraction rules at {path}")
    found, styles = {}, 0
    for line in open(path, errors="replace"):
        words = line.split()
        if words[:1] == ["style"]:
            styles += 1
            if styles > 1:
                break
        for name, (keyword, layers) in RULES.items():
            if name in found or words[:1] != [keyword]:
                continue
            if " ".join(words[1:-1]) == layers:
                try:
                    found[name] = float(words[-1])
                except ValueError as error:
                    raise PlaneError(f"{path}: cannot read '{line.strip()}'") from error
    missing = sorted(set(RULES) - set(found))
    if missing:
        raise PlaneError(f"{path} gives no {', '.join(missing)} for Metal5")
    return found


def bottom_plates(gds_path, record_path=None, cell="relaxation_clock"):
    """The area (um2) and edge length (um) of the Metal5 of E1 and of E2 under C_T's MIM and its gaps."""
    layout, top, area, netlist, regions = open_tile(gds_path, record_path, cell)
    plates = {net: db.Region() for net in STACK_NETS}
    reach = kit.dbu(1.0)
    for polygon in (matching.region(layout, top, "Metal5") & db.Region(area.enlarged(reach, reach))).each():
        net = matching.net_at(netlist, regions, "Metal5", inner_point(polygon))
        if net in plates:
            plates[net].insert(polygon)
    for net, region_ in plates.items():
        if region_.is_empty():
            raise PlaneError(f"no Metal5 of {net} lies under C_T")
    merged = {net: region_.merged() for net, region_ in plates.items()}
    return {net: (region_.area() * kit.DBU_UM ** 2, region_.perimeter() * kit.DBU_UM) for net, region_ in merged.items()}


def hand_figures(plates, rules):
    """Each net's capacitance to the plane, to the substrate without it, and the difference, in fF."""
    figures = {}
    for net, (area, edge) in plates.items():
        plane = (area * rules["plane_area"] + edge * rules["plane_edge"]) / 1000
        substrate = (area * rules["substrate_area"] + edge * rules["substrate_edge"]) / 1000
        figures[net] = {"plane": plane, "substrate": substrate, "added": plane - substrate}
    return figures


def compare(extracted, hand, tolerance=TOLERANCE):
    """Problems where an extracted figure lies beyond the tolerance of its hand figure, both in fF by net."""
    problems = []
    for net in STACK_NETS:
        if net not in extracted or net not in hand:
            raise PlaneError(f"no figure of {net} to compare")
        if hand[net] <= 0:
            raise PlaneError(f"the hand figure of {net} is {hand[net]} fF")
        ratio = extracted[net] / hand[net]
        if abs(ratio - 1) > tolerance:
            problems.append(f"{net}: the plane adds {extracted[net]:.1f} fF in extraction against {hand[net]:.1f} fF "
                            f"by hand, a ratio of {ratio:.3f}")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="Only VSS lies on Metal4 under C_T, as one plane.")
    parser.add_argument("gds")
    parser.add_argument("--record")
    parser.add_argument("--cell", default="relaxation_clock")
    arguments = parser.parse_args(argv)
    print(f"plane check: reading {arguments.gds}", flush=True)
    try:
        problems, figures = check(arguments.gds, arguments.record, arguments.cell)
    except (PlaneError, kit.KitError) as error:
        print(f"plane check: ERROR {error}", flush=True)
        return 2
    for problem in problems:
        print(f"plane check: FAIL {problem}", flush=True)
    if problems:
        return 1
    print(f"plane check: PASS {figures['plane_um2']:.0f} um2 of {PLANE_NET} under {figures['area_um2']:.0f} um2 "
          f"of MIM, {figures['stacks']} via stack openings", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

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


def is_stack(polygon, layout, top):
    """Whether a Metal4 shape is a via stack's pad: it lands a Via3 and a Via4 and is no larger than a few vias."""
    vias = [matching.region(layout, top, name) & db.Region(polygon) for name in ("Via3", "Via4")]
    limit = kit.dbu(2.0) ** 2
    return all(not via.is_empty() for via in vias) and polygon.area() <= limit


def check(gds_path, record_path=None, cell="relaxation_clock"):
    """Return the faults of the plane: another net on Metal4 under C_T, or an opening with no via stack in it."""
    record_path = record_path or os.path.splitext(str(gds_path))[0] + ".json"
    try:
        layout, top = matching.load(str(gds_path), cell)
    except matching.MatchingError as error:
        raise PlaneError(str(error)) from error
    area = footprint(record_path, layout, top)
    netlist, regions = matching.connectivity(layout, top)

    # Metal4 under C_T, net by net
    metal = matching.region(layout, top, "Metal4") & db.Region(area)
    problems, stacks, plane = [], db.Region(), db.Region()
    for polygon in metal.each():
        point = inner_point(polygon)
        net = matching.net_at(netlist, regions, "Metal4", point)
        where = f"({point.x * kit.DBU_UM:.3f}, {point.y * kit.DBU_UM:.3f})"
        if net == PLANE_NET:
            plane.insert(polygon)
        elif net in STACK_NETS and is_stack(polygon, layout, top):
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

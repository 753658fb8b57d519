"""Distance of fill from the timing nets."""

import argparse
import sys

from aeglay import kit
from aeglay.checks import matching
from aeglay.layout import fill


def check(gds_path, cell="relaxation_clock", nets=fill.TIMING_NETS, distance=fill.DISTANCE):
    """Return the fill shapes within the distance of a net on a layer that binds them, where no drawn metal lies between.

    A layout without fill, or without one of the nets, cannot be checked and raises.
    """
    try:
        layout, top = matching.load(str(gds_path), cell)
    except matching.MatchingError as error:
        raise fill.FillError(str(error)) from error
    fillers = {name: fill.region(layout, top, name + ".filler") for name in fill.FILLED}
    if all(shapes.is_empty() for shapes in fillers.values()):
        raise fill.FillError(f"{gds_path} holds no fill shapes, so nothing was checked")
    problems = []
    shapes = fill.net_shapes(layout, top, nets)
    for name, net, other, zone in fill.zones(shapes, fill.drawn_metals(layout, top), distance):
        # Count overlap only, so that a shape exactly at the distance passes
        for shape in fillers[name].overlapping(zone).each():
            centre = shape.bbox().center()
            problems.append(f"{name} fill at ({centre.x * kit.DBU_UM:.3f}, {centre.y * kit.DBU_UM:.3f}) "
                            f"lies within {distance} um of {net} on {other}")
    return problems, {name: shapes.count() for name, shapes in fillers.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="No fill shape lies within the distance of a timing net.")
    parser.add_argument("gds")
    parser.add_argument("--cell", default="relaxation_clock")
    arguments = parser.parse_args(argv)
    print(f"fill check: reading {arguments.gds}", flush=True)
    try:
        problems, counts = check(arguments.gds, arguments.cell)
    except (fill.FillError, kit.KitError) as error:
        print(f"fill check: ERROR {error}", flush=True)
        return 2
    for problem in problems:
        print(f"fill check: FAIL {problem}", flush=True)
    if problems:
        return 1
    print(f"fill check: PASS {sum(counts.values())} fill shapes on {len(counts)} layers, none within "
          f"{fill.DISTANCE} um of {', '.join(fill.TIMING_NETS)}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

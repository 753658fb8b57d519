"""Opens and shorts of a routed cell."""

import argparse
import json
import os
import sys

import klayout.db as db

from aeglay import kit

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]


class RoutingError(RuntimeError):
    """The layout or its net list cannot be read, so nothing was checked."""


def connectivity(layout, top):
    """Extract the conductors of the metal stack and the vias between them."""
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    regions = {}
    for name in METALS + VIAS:
        regions[name] = netlist.make_layer(layout.layer(*kit.layer(name)), name)
    for name in METALS + VIAS:
        netlist.connect(regions[name])
    for lower, via, upper in zip(METALS, VIAS, METALS[1:]):
        netlist.connect(regions[lower], regions[via])
        netlist.connect(regions[via], regions[upper])
    netlist.extract_netlist()
    return netlist, regions


def read_nets(path):
    """A net list as written by write_nets: {net: [[layer, left, bottom, right, top], ...]} in database units."""
    try:
        with open(path) as handle:
            data = json.load(handle)
    except OSError as error:
        raise RoutingError(f"cannot read the nets {path}: {error.strerror}") from error
    except ValueError as error:
        raise RoutingError(f"the nets {path} are not JSON: {error}") from error
    nets = {}
    if not isinstance(data, dict) or not data:
        raise RoutingError(f"{path} holds no net")
    for name, pins in data.items():
        if not isinstance(pins, list) or not pins:
            raise RoutingError(f"{path}: net {name} has no pin")
        nets[name] = []
        for pin in pins:
            if (not isinstance(pin, list) or len(pin) != 5 or pin[0] not in METALS
                    or not all(isinstance(value, int) for value in pin[1:])):
                raise RoutingError(f"{path}: net {name} has a pin that is not [layer, left, bottom, right, top]: {pin}")
            nets[name].append((pin[0], db.Box(*pin[1:])))
    return nets


def write_nets(path, nets):
    with open(path, "w") as handle:
        json.dump({name: [[layer, box.left, box.bottom, box.right, box.top] for layer, box in pins]
                   for name, pins in nets.items()}, handle, indent=1)
        handle.write("\n")


def check(layout, top, nets):
    """Return the opens and shorts of a cell against its nets: {net: [(layer, box), ...]}."""
    netlist, regions = connectivity(layout, top)
    owner = {}
    problems = []
    for name, pins in nets.items():
        clusters = []
        for layer, box in pins:
            found = netlist.probe_net(regions[layer], box.center())
            if found is None:
                problems.append(f"open: net {name} has no metal at its pin on {layer} at {text(box)}")
                continue
            clusters.append((found.cluster_id, layer, box))
        if not clusters:
            continue
        counts = {}
        for cluster, _, _ in clusters:
            counts[cluster] = counts.get(cluster, 0) + 1
        # The cluster that most pins reach is the net; the lowest id of equals keeps the choice fixed
        main = min(counts, key=lambda cluster: (-counts[cluster], cluster))
        for cluster, layer, box in clusters:
            if cluster != main:
                problems.append(f"open: net {name} has its pin on {layer} at {text(box)} apart from the rest")
        for cluster in counts:
            owner.setdefault(cluster, []).append(name)
    for cluster, names in sorted(owner.items()):
        if len(names) > 1:
            problems.append(f"short: nets {', '.join(sorted(names))} are joined")
    return problems


def text(box):
    return f"{box.left * kit.DBU_UM:.3f}, {box.bottom * kit.DBU_UM:.3f} um"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Opens and shorts of a routed cell against its nets.")
    parser.add_argument("gds")
    parser.add_argument("nets", help="the nets and their pins, as JSON")
    parser.add_argument("--cell", help="the routed cell (default: the layout's top cell)")
    arguments = parser.parse_args(argv)
    print(f"routing: checking {arguments.gds}", flush=True)
    try:
        if not os.path.isfile(arguments.gds):
            raise RoutingError(f"no layout at {arguments.gds}")
        layout = db.Layout()
        try:
            layout.read(arguments.gds)
        except RuntimeError as error:
            raise RoutingError(f"cannot read {arguments.gds}: {error}") from error
        top = layout.cell(arguments.cell) if arguments.cell else layout.top_cell()
        if top is None:
            raise RoutingError(f"{arguments.gds} has no cell {arguments.cell}")
        nets = read_nets(arguments.nets)
        problems = check(layout, top, nets)
    except (RoutingError, kit.KitError) as error:
        print(f"routing: ERROR {error}", flush=True)
        return 2
    for problem in problems:
        print(f"routing: FAIL {problem}", flush=True)
    if problems:
        return 1
    print(f"routing: PASS {len(nets)} nets, no open and no short", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

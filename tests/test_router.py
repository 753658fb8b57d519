# Manhattan router and its opens and shorts
import json

import klayout.db as db
import pytest

from aeglay import kit, record
from aeglay.checks import routing
from aeglay.layout import pcell, router, router_cases
from conftest import progress

# Cases of router_cases.SEEDS that do not route clean, each with what goes wrong; none at present
MISSES = {}


def pins_of(nets):
    return {net.name: [(pin.layer, pin.box) for pin in net.pins] for net in nets}


def routed_case(seed):
    layout = pcell.new_layout()
    cell, nets = router_cases.route_case(layout, seed)
    return layout, cell, nets


@pytest.mark.parametrize("seed", router_cases.SEEDS)
def test_case_routes_clean(seed):
    try:
        layout, cell, nets = routed_case(seed)
    except router.RouteError as error:
        assert seed in MISSES, f"case {seed}: {error}"
        progress(f"case {seed}: listed miss, {MISSES[seed]}")
        return
    problems = routing.check(layout, cell, pins_of(nets))
    progress(f"case {seed}: {len(nets)} nets, {sum(len(net.pins) for net in nets)} pins, {len(problems)} problems")
    if seed in MISSES:
        assert problems, f"case {seed} is listed as a miss but routes clean"
    else:
        assert problems == []


def shapes_of(cell, layer):
    return list(cell.shapes(pcell.layer_index(cell.layout(), layer)).each())


def test_deleted_via_is_an_open():
    layout, cell, nets = routed_case(router_cases.SEEDS[0])
    net = next(net for net in nets if net.name == "N1")
    progress("case 101 with one Via2 of N1 deleted")
    # Find a Via2 that the router drew for N1: one that lies on N1's extracted metal
    netlist, regions = routing.connectivity(layout, cell)
    target = netlist.probe_net(regions[net.pins[0].layer], net.pins[0].box.center()).cluster_id
    for shape in shapes_of(cell, "Via2"):
        found = netlist.probe_net(regions["Via2"], shape.bbox().center())
        if found is not None and found.cluster_id == target:
            shape.delete()
            break
    else:
        pytest.fail("N1 has no Via2")
    problems = routing.check(layout, cell, pins_of(nets))
    assert any(problem.startswith("open: net N1") for problem in problems), problems


def test_wire_on_another_net_is_a_short():
    layout, cell, nets = routed_case(router_cases.SEEDS[0])
    netlist, regions = routing.connectivity(layout, cell)
    owner = {}
    for net in nets:
        found = netlist.probe_net(regions[net.pins[0].layer], net.pins[0].box.center())
        owner[found.cluster_id] = net.name
    wires = {}
    for shape in shapes_of(cell, "Metal2"):
        found = netlist.probe_net(regions["Metal2"], shape.bbox().center())
        if found is not None and found.cluster_id in owner and shape.bbox().width() > 3000:
            wires.setdefault(owner[found.cluster_id], shape)
    first, second = sorted(wires)[:2]
    stretched, onto = wires[first], wires[second]
    progress(f"a Metal2 wire of {first} stretched onto a wire of {second}")
    # Keep the wire on its own net's metal and carry it over the other net's track
    stretched.box = stretched.bbox() + onto.bbox()
    problems = routing.check(layout, cell, pins_of(nets))
    shorts = [problem for problem in problems if problem.startswith("short:")]
    assert any(first in problem and second in problem for problem in shorts), problems


def small_pair(blocked_mirror):
    """Nets A and B mirrored about x = 10 um, with a wall on the B side across the only way between B's pins."""
    layout = pcell.new_layout()
    cell = layout.create_cell("pair")
    area = db.Box(0, 0, 20000, 10000)
    a_pins = [router.Pin("Metal2", db.Box(2000, 2000, 3200, 2600)), router.Pin("Metal2", db.Box(2000, 7000, 3200, 7600))]
    b_pins = [router.Pin("Metal2", db.Box(16800, 2000, 18000, 2600)), router.Pin("Metal2", db.Box(16800, 7000, 18000, 7600))]
    for pin in a_pins + b_pins:
        pcell.rectangle(cell, pin.layer, pin.box)
    blockages = []
    if blocked_mirror:
        # A wall on both routing layers from the B pins out to the area's right edge and the axis
        for layer in ("Metal2", "Metal3"):
            blockages.append((layer, db.Box(10800, 4500, 20000, 5000)))
    nets = [router.Net("A", a_pins), router.Net("B", b_pins)]
    return router.Router(cell, area, blockages=blockages, axis=10000), nets


def test_mirrored_pair_routes_alike():
    route, nets = small_pair(False)
    progress("A and B mirrored, nothing in the way")
    routed = route.route(nets, [("A", "B")])
    mirrored = sorted((layer, 20000 - box.right, box.bottom, 20000 - box.left, box.top)
                      for layer, box in routed["A"].shapes)
    drawn = sorted((layer, box.left, box.bottom, box.right, box.top) for layer, box in routed["B"].shapes)
    assert mirrored == drawn


def test_mirrored_pair_with_its_mirror_blocked_fails():
    route, nets = small_pair(True)
    progress("A and B mirrored, B's side walled off")
    with pytest.raises(router.RouteError, match="nets A and B"):
        route.route(nets, [("A", "B")])


def test_pin_on_an_unknown_layer_fails():
    progress("a pin on Metal9")
    with pytest.raises(router.RouteError, match="Metal9"):
        router.Pin("Metal9", db.Box(0, 0, 1000, 1000))


def test_net_with_one_pin_fails():
    route, nets = small_pair(False)
    progress("net A with one pin")
    with pytest.raises(router.RouteError, match="net A has 1 pin"):
        route.route([router.Net("A", nets[0].pins[:1])])


@pytest.mark.parametrize("box", [[1.0, 2.0, 3.0], [1.0, 2.0, "3.0", 4.0], [1.0, 2.0, 1.0, 4.0], [1.0, 2.0, 3.0001, 4.0]])
def test_garbled_pin_record_fails(box):
    progress(f"record pin with box {box}")
    with pytest.raises(router.RouteError, match="pin E1"):
        router.pin_from_record(record.Pin("E1", "Metal2", box))


def test_pin_record_is_read():
    pin = router.pin_from_record(record.Pin("E1", "Metal2", [1.0, 2.0, 3.5, 4.25]), offset=(1000, -500))
    progress(f"record pin read as {pin.layer} {pin.box}")
    assert (pin.layer, pin.box) == ("Metal2", db.Box(2000, 1500, 4500, 3750))


def test_garbled_net_list_fails(tmp_path):
    path = tmp_path / "nets.json"
    path.write_text(json.dumps({"A": [["Metal2", 0, 0, 1000]]}))
    progress("net list with a pin of three numbers")
    with pytest.raises(routing.RoutingError, match="net A"):
        routing.read_nets(path)
    path.write_text("{")
    with pytest.raises(routing.RoutingError, match="not JSON"):
        routing.read_nets(path)


@pytest.mark.parametrize("name,rule", [("width", "Mn_a"), ("space", "Mn_b")])
def test_rules_under_the_kit_minimum_are_refused(name, rule):
    least = kit.rule_dbu(rule)
    progress(f"{name} of {least} nm accepted and {least - kit.grid_dbu()} nm refused")
    router.Rules(**{name: least})
    with pytest.raises(router.RouteError, match=rule.replace("_", ".")):
        router.Rules(**{name: least - kit.grid_dbu()})


def test_router_demo_is_routed_clean(cell_layouts):
    gds = cell_layouts["router_demo"]
    layout = db.Layout()
    layout.read(str(gds))
    nets = {name: [(pin[0], db.Box(*pin[1:])) for pin in pins]
            for name, pins in json.loads(gds.with_suffix(".json").read_text())["parameters"]["nets"].items()}
    progress(f"router_demo: {len(nets)} nets, {sum(len(pins) for pins in nets.values())} pins")
    assert routing.check(layout, layout.top_cell(), nets) == []


def side_by_side(keepout_um):
    """Nets A and B with pins one above the other, B's a little to the right of A's, so that their
    straight routes run side by side; B keeps the keep-out from A."""
    layout = pcell.new_layout()
    cell = layout.create_cell("side_by_side")
    area = db.Box(0, 0, 20000, 12000)
    a_pins = [router.Pin("Metal2", db.Box(4000, 1000, 5200, 1600)), router.Pin("Metal2", db.Box(4000, 10000, 5200, 10600))]
    b_pins = [router.Pin("Metal2", db.Box(5800, 2000, 7000, 2600)), router.Pin("Metal2", db.Box(5800, 9000, 7000, 9600))]
    for pin in a_pins + b_pins:
        pcell.rectangle(cell, pin.layer, pin.box)
    nets = [router.Net("A", a_pins), router.Net("B", b_pins, avoid=frozenset({"A"}), keepout=kit.dbu(keepout_um))]
    route = router.Router(cell, area)
    return route, route.route(nets)


def closest(routed, first, second):
    """The least distance between the Metal2 and Metal3 wires of two routed nets, layer by layer."""
    least = None
    for layer in (router.HORIZONTAL, router.VERTICAL):
        one = db.Region([box for shape_layer, box in routed[first].shapes if shape_layer == layer])
        other = db.Region([box for shape_layer, box in routed[second].shapes if shape_layer == layer])
        if one.is_empty() or other.is_empty():
            continue
        for pair in one.separation_check(other, 100000).each():
            distance = pair.distance()
            least = distance if least is None else min(least, distance)
    return least


def test_keepout_holds_wires_apart():
    space = router.Rules().space
    progress("B beside A without a keep-out, then with 2 um")
    _, routed = side_by_side(0.0)
    near = closest(routed, "A", "B")
    assert near is not None and near < space + kit.dbu(2.0), near
    _, routed = side_by_side(2.0)
    far = closest(routed, "A", "B")
    progress(f"least distance {near} nm without, {far} nm with the keep-out")
    assert far is None or far >= space + kit.dbu(2.0), far


def test_negative_keepout_fails():
    progress("a keep-out of -0.5 um")
    with pytest.raises(router.RouteError, match="negative"):
        side_by_side(-0.5)


def corner_router(other_box=None):
    """A router holding the two VSS boxes of the tile whose corners stood 20 nm apart on Metal3."""
    layout = pcell.new_layout()
    cell = layout.create_cell("corners")
    route = router.Router(cell, db.Box(-2000, -2000, 4000, 4000))
    if other_box is not None:
        route.obstacles["Metal3"].append(("B", other_box))
    return route, router.Net("VSS", [router.Pin("Metal3", db.Box(450, 45, 1050, 645))])


def test_diagonal_corners_are_patched():
    progress("two VSS boxes whose corners stand 20 nm apart, as on the tile of commit 0660b10")
    route, net = corner_router()
    boxes = [db.Box(450, 45, 1050, 645), db.Box(-170, 665, 430, 2825)]
    metal = db.Region(boxes).merged()
    assert metal.space_check(route.space("Metal3")).count() > 0
    space = route.space("Metal3")
    patches = route.corner_patches("Metal3", boxes, metal, net)
    assert patches == [db.Box(430 - space, 645 - space, 450 + space, 665 + space)]
    closed = (metal + db.Region(patches)).merged()
    assert (closed.space_check(space).count(), closed.notch_check(space).count(), closed.width_check(space).count()) \
        == (0, 0, 0)


@pytest.mark.parametrize("gap", [0, None])
def test_corners_at_a_touch_or_the_space_are_left(gap):
    route, net = corner_router()
    gap = route.space("Metal3") if gap is None else gap
    progress(f"corners {gap} nm apart both ways")
    boxes = [db.Box(450, 45, 1050, 645), db.Box(-170, 645 + gap, 450 - gap, 2825)]
    assert route.corner_patches("Metal3", boxes, db.Region(boxes).merged(), net) == []


def test_corner_patch_near_another_net_fails():
    progress("the patch would come within the space of net B")
    route, net = corner_router(other_box=db.Box(700, 700, 1200, 1200))
    boxes = [db.Box(450, 45, 1050, 645), db.Box(-170, 665, 430, 2825)]
    with pytest.raises(router.RouteError, match="diagonally"):
        route.corner_patches("Metal3", boxes, db.Region(boxes).merged(), net)


def test_corners_a_grid_step_inside_the_space_are_patched():
    route, net = corner_router()
    gap = route.space("Metal3") - kit.grid_dbu()
    progress(f"corners {gap} nm apart both ways")
    boxes = [db.Box(450, 45, 1050, 645), db.Box(-170, 645 + gap, 450 - gap, 2825)]
    assert len(route.corner_patches("Metal3", boxes, db.Region(boxes).merged(), net)) == 1

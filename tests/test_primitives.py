# Mirror and npn group cells and their matching checks
import json
import shutil

import klayout.db as db
import pytest

from aeglay import cells, kit
from aeglay.blocks import relaxation_clock as block
from aeglay.checks import matching
from aeglay.layout import mos_mirror
from aeglay.record import RecordError
from conftest import CELLS, edit_layout, progress

UNIT_CELLS = ("npn13G2", "nmosHV", "pmosHV", "rppd", "cmim")
MIRRORS = ("tail_mirror", "bias_mirror")


def run(gds):
    return matching.check(str(gds), str(gds.with_suffix(".json")))


def rows_of_units(top):
    """The unit instances of a cell, row by row from the top, each row left to right."""
    found = [instance for instance in top.each_inst() if instance.cell.name.startswith(UNIT_CELLS)]
    rows = {}
    for instance in found:
        rows.setdefault(instance.trans.disp.y, []).append(instance)
    return [sorted(row, key=lambda instance: instance.trans.disp.x) for _, row in sorted(rows.items(), reverse=True)]


def order_of(gds):
    """Device names of each row from the record, as the generator placed them."""
    parameters = json.loads(gds.with_suffix(".json").read_text())["parameters"]
    return parameters["order"] if "order" in parameters else [parameters["pattern"]]


def units_of(top, gds, device):
    names = order_of(gds)
    return [instance for row, roles in zip(rows_of_units(top), names) for instance, role in zip(row, roles)
            if role == device]


def move_column(layout, top, instance, dx):
    """Move a unit of the first row and every top-cell shape of its column above the next row, its straps."""
    frame = instance.bbox()
    rows = rows_of_units(top)
    floor = rows[1][0].bbox().top if len(rows) > 1 else None
    for index in layout.layer_indexes():
        shapes = top.shapes(index)
        for shape in list(shapes.each()):
            box = shape.bbox()
            if box.left >= frame.left and box.right <= frame.right and (floor is None or box.bottom >= floor):
                shape.transform(db.Trans(dx, 0))
    instance.transform(db.Trans(dx, 0))


# Generated cells

@pytest.mark.parametrize("name", CELLS)
def test_generated_cell_passes(cell_layouts, name):
    gds = cell_layouts[name]
    notes = []
    progress(f"{name}: matching check as drawn")
    assert matching.check(str(gds), str(gds.with_suffix(".json")), notes) == []
    for note in notes:
        progress(note)


def test_npn_pair_keeps_its_layout(cell_layouts):
    gds = cell_layouts["npn_pair"]
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().bbox()
    progress(f"npn_pair: {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um")
    # Check the height by hand: 13.35 um with six buses, and three free tracks at a 0.64 um pitch
    # (0.40 um bus, 0.24 um space) add 1.92 um
    assert (box.width(), box.height()) == (42600, 15270)


# Dummies

@pytest.mark.parametrize("name", CELLS)
@pytest.mark.parametrize("end", ["left", "right"])
def test_dummy_deleted_fails(cell_layouts, tmp_path, name, end):
    gds = cell_layouts[name]

    def delete(layout, top):
        row = rows_of_units(top)[0]
        (row[0] if end == "left" else row[-1]).delete()

    progress(f"{name}: first row without its {end} dummy")
    problems = run(edit_layout(gds, tmp_path / gds.name, delete))
    assert any(f"no dummy at the {end} end" in problem for problem in problems), problems


@pytest.mark.parametrize("name", ["tail_mirror", "bias_mirror", "follower_clamps", "load_strings", "timing_cap"])
@pytest.mark.parametrize("first", ["left", "right"])
def test_both_dummies_deleted_in_either_order(cell_layouts, tmp_path, name, first):
    gds = cell_layouts[name]

    def delete(layout, top):
        # Take the last row that ends in one dummy at each end; a short row padded with a second dummy
        # keeps a dummy at that end after the first goes
        names = order_of(gds)
        index = max(number for number, row in enumerate(names) if row[1] != cells.DUMMY and row[-2] != cells.DUMMY)
        row = rows_of_units(top)[index]
        for instance in ([row[0], row[-1]] if first == "left" else [row[-1], row[0]]):
            instance.delete()

    progress(f"{name}: last row without both dummies, {first} first")
    problems = run(edit_layout(gds, tmp_path / gds.name, delete))
    assert sum("no dummy" in problem for problem in problems) == 2, problems


@pytest.mark.parametrize("name", CELLS)
def test_dummy_off_the_pitch_fails(cell_layouts, tmp_path, name):
    gds = cell_layouts[name]

    def move(layout, top):
        move_column(layout, top, rows_of_units(top)[0][0], -500)

    progress(f"{name}: left dummy and its straps moved 0.5 um out")
    problems = run(edit_layout(gds, tmp_path / gds.name, move))
    assert any("dummy at x=" in problem and "off the row's spacing" in problem for problem in problems), problems
    assert not any("no dummy" in problem for problem in problems), problems


# Centroids, counts and mirror images

@pytest.mark.parametrize("device", ["MT1", "MT2"])
@pytest.mark.parametrize("which", [0, -1])
def test_tail_unit_one_grid_step_off_fails(cell_layouts, tmp_path, device, which):
    gds = cell_layouts["tail_mirror"]
    step = kit.grid_dbu()

    def shift(layout, top):
        units_of(top, gds, device)[which].transform(db.Trans(step, 0))

    progress(f"tail_mirror: unit {which} of {device} moved by {step} nm")
    problems = run(edit_layout(gds, tmp_path / gds.name, shift))
    assert any(f"centroid of {device}" in problem or "differs from" in problem for problem in problems), problems


def test_centre_unit_one_grid_step_off_fails(cell_layouts, tmp_path):
    gds = cell_layouts["tail_mirror"]

    def shift(layout, top):
        units_of(top, gds, "MR")[0].transform(db.Trans(kit.grid_dbu(), 0))

    progress("tail_mirror: MR moved by one grid step")
    problems = run(edit_layout(gds, tmp_path / gds.name, shift))
    assert any("MR at" in problem and "not at the common centroid" in problem for problem in problems), problems


@pytest.mark.parametrize("name,fewer,other", [("npn_pair", "Q1", "Q2"), ("npn_pair", "Q2", "Q1"),
                                              ("tail_mirror", "MT1", "MT2"), ("tail_mirror", "MT2", "MT1"),
                                              ("bias_mirror", "MP0", "MPO"), ("bias_mirror", "MPO", "MP0")])
def test_unequal_unit_counts_fail(cell_layouts, tmp_path, name, fewer, other):
    gds = cell_layouts[name]

    def delete(layout, top):
        units_of(top, gds, fewer)[0].delete()

    progress(f"{name}: one unit of {fewer} deleted")
    problems = run(edit_layout(gds, tmp_path / gds.name, delete))
    counts = [problem for problem in problems if " units and " in problem and "in its record" not in problem]
    assert counts, problems
    assert fewer in counts[0] and other in counts[0], counts
    assert any(problem.startswith(f"{fewer} has ") and "in its record" in problem for problem in problems), problems


@pytest.mark.parametrize("device", ["Q3", "D2"])
def test_follower_clamp_off_its_mirror_position_fails(cell_layouts, tmp_path, device):
    gds = cell_layouts["follower_clamps"]

    def shift(layout, top):
        units_of(top, gds, device)[0].transform(db.Trans(kit.grid_dbu(), 0))

    progress(f"follower_clamps: {device} moved by one grid step")
    problems = run(edit_layout(gds, tmp_path / gds.name, shift))
    assert any(device in problem and "not mirror images" in problem for problem in problems), problems


def test_single_unit_in_a_common_centroid_group_is_refused(cell_layouts, tmp_path):
    gds = cell_layouts["follower_clamps"]
    data = json.loads(gds.with_suffix(".json").read_text())
    data["groups"][0]["kind"] = "npn_common_centroid"
    data["groups"][0]["pairs"] = []
    record = tmp_path / "follower_clamps.json"
    record.write_text(json.dumps(data))
    progress("follower_clamps recorded as a common-centroid group of single units")
    with pytest.raises(RecordError, match="Q3, a single unit, as part of its common centroid"):
        matching.check(str(gds), str(record))


def test_record_without_devices_fails(cell_layouts, tmp_path):
    gds = cell_layouts["tail_mirror"]
    data = json.loads(gds.with_suffix(".json").read_text())
    data["devices"] = {}
    data["groups"][0]["centre"] = ""
    record = tmp_path / "tail_mirror.json"
    record.write_text(json.dumps(data))
    progress("tail_mirror record without its table of devices")
    with pytest.raises(matching.MatchingError, match="no table of devices"):
        matching.check(str(gds), str(record))


def test_garbled_mirror_layout_fails(cell_layouts, tmp_path):
    gds = cell_layouts["bias_mirror"]
    garbled = tmp_path / "bias_mirror.gds"
    garbled.write_bytes(gds.read_bytes()[: gds.stat().st_size // 3])
    shutil.copy(gds.with_suffix(".json"), garbled.with_suffix(".json"))
    progress("bias_mirror GDS cut to a third")
    with pytest.raises(matching.MatchingError):
        run(garbled)


# Latch-up ties

def delete_ties(layout, top):
    # The top cell's only Activ is the ring of ties; the units' Activ lies in their PCells
    top.shapes(layout.layer(*kit.layer("Activ"))).clear()


@pytest.mark.parametrize("name,what", [("tail_mirror", "substrate tie"), ("bias_mirror", "NWell tie")])
def test_missing_ties_fail(cell_layouts, tmp_path, name, what):
    gds = cell_layouts[name]
    progress(f"{name} without its ring of ties")
    problems = run(edit_layout(gds, tmp_path / gds.name, delete_ties))
    assert any(f"no {what}" in problem for problem in problems), problems


@pytest.mark.parametrize("excess,fails", [(5, True), (-5, False)])
def test_tie_row_at_the_latch_up_distance(cell_layouts, tmp_path, excess, fails):
    gds = cell_layouts["tail_mirror"]
    limit = matching.tie_distance("nmos")

    def replace(layout, top):
        # One tie row above the units, its lower edge the limit and a little from the units' lowest Activ
        delete_ties(layout, top)
        low = min(instance.bbox().left for instance in rows_of_units(top)[0]) - 2000
        high = max(instance.bbox().right for instance in rows_of_units(top)[0]) + 2000
        bottom = limit + excess
        tie = db.Box(low, bottom, high, bottom + 1000)
        top.shapes(layout.layer(*kit.layer("Activ"))).insert(tie)
        top.shapes(layout.layer(*kit.layer("pSD"))).insert(tie.enlarged(200, 200))
        top.shapes(layout.layer(*kit.layer("Cont"))).insert(db.Box(low + 500, bottom + 420, low + 660, bottom + 580))

    progress(f"tail_mirror with one tie row {excess:+d} nm from the {limit / 1000:g} um limit of its top row")
    copy = edit_layout(gds, tmp_path / gds.name, replace)
    problems = run(copy)
    # The lower rows lie beyond the limit of a tie above the top row whatever the excess, so only the top
    # row's units are judged
    layout, top = matching.load(str(copy), "tail_mirror")
    netlist, regions = matching.connectivity(layout, top)
    height = max(unit.y for unit in matching.find_mos_units(layout, top, netlist, regions))
    far = [problem for problem in problems if "(LU_b)" in problem and f", {matching.um(height)} um has" in problem]
    if fails:
        assert len(far) == len(order_of(gds)[0]), problems
    else:
        assert far == [], problems


# Placement order

@pytest.mark.parametrize("size", [block.tail_mirror_size(), block.bias_mirror_size()], ids=MIRRORS)
def test_order_puts_every_centroid_on_the_centre(size):
    rows = mos_mirror.order(size)
    progress(f"{size.cell}: " + " / ".join(" ".join(row) for row in rows))
    assert all(row[0] == row[-1] == cells.DUMMY and len(row) == len(rows[0]) for row in rows)
    sums = {}
    for y, row in enumerate(rows):
        for x, name in enumerate(row):
            count, sx, sy = sums.get(name, (0, 0, 0))
            sums[name] = (count + 1, sx + x, sy + y)
    centre = None
    for name in size.matched:
        count, sx, sy = sums[name]
        centroid = (sx / count, sy / count)
        assert centre is None or centroid == centre, (name, centroid, centre)
        centre = centroid
    if size.centre:
        assert sums[size.centre][1:] == centre


def test_unequal_matched_counts_are_refused():
    size = block.tail_mirror_size()
    devices = tuple(cells.MirrorDevice(device.name, 4 if device.name == "MT2" else device.units, device.drain)
                    for device in size.devices)
    progress("tail mirror with MT1 of 5 units and MT2 of 4")
    with pytest.raises(cells.MirrorError, match="equal counts"):
        mos_mirror.order(cells.MirrorSize(size.cell, size.kind, size.width, size.length, size.gate, size.source,
                                          devices, size.matched, size.centre, size.rows))


def test_centre_in_two_rows_is_refused():
    size = block.tail_mirror_size()
    progress("tail mirror folded into two rows around its centre unit")
    with pytest.raises(cells.MirrorError, match="odd number of rows"):
        mos_mirror.order(cells.MirrorSize(size.cell, size.kind, size.width, size.length, size.gate, size.source,
                                          size.devices, size.matched, size.centre, 2))


def test_mirror_pair_off_its_positions_is_refused():
    size = block.follower_clamps_size()
    pattern = (cells.DUMMY, "Q3", "D1", "Q4", "D2", cells.DUMMY)
    progress("follower_clamps with Q4 and D2 swapped")
    with pytest.raises(cells.CircuitError, match="mirror positions"):
        cells.NpnGroupSize(size.cell, size.nx, pattern, size.devices, size.groups, size.ports).validate()


@pytest.mark.parametrize("order", [{"above": ("C1", "E1", "E1", "C2")}, {"above": ("C1", "E1", "C2")},
                                   {"above": ("C1", "E1", "E2", "C2", "B1")}, {"below": ("B1",)},
                                   {"beside": ("B1", "B2")}],
                         ids=["net_twice", "net_missing", "base_above", "base_missing", "unknown_side"])
def test_garbled_bus_order_is_refused(order):
    size = cells.npn_pair_group()
    progress(f"npn_pair with the bus order {order}")
    with pytest.raises(cells.CircuitError, match="bus order"):
        cells.NpnGroupSize(size.cell, size.nx, size.pattern, size.devices, size.groups, size.ports,
                           bus_order=order).validate()


def test_pair_buses_keep_the_sides_apart(cell_layouts):
    gds = cell_layouts["npn_pair"]
    record = json.loads(gds.with_suffix(".json").read_text())
    pins = {pin["name"]: pin["box"] for pin in record["pins"]}
    progress("npn_pair bus heights from its record: " + ", ".join(f"{net} {pins[net][1]:.3f}" for net in sorted(pins)))
    # Order the buses above the row by height, C1 lowest, and find a free track between unlike sides
    above = sorted(("C1", "E1", "E2", "C2"), key=lambda net: pins[net][1])
    assert above == ["C1", "E1", "E2", "C2"]
    pitch = pins["E2"][1] - pins["E1"][1]
    assert pins["E1"][1] - pins["C1"][1] == pytest.approx(2 * pitch)
    assert pins["C2"][1] - pins["E2"][1] == pytest.approx(2 * pitch)
    assert pins["B1"][1] - pins["B2"][1] == pytest.approx(2 * pitch)


@pytest.mark.parametrize("size", [block.tail_mirror_size(), block.bias_mirror_size()], ids=MIRRORS)
def test_mirror_schematic_leaves_out_the_dummies(size):
    circuit = cells.mos_mirror(size)
    progress(f"{size.cell}: {len(circuit.devices)} devices, ports {' '.join(circuit.ports)}")
    assert len(circuit.devices) == sum(device.units for device in size.devices)
    assert circuit.ports[0] == size.gate and circuit.ports[-1] == size.source


# Track assignment

@pytest.mark.parametrize("gap,shared", [(600, True), (595, False)])
def test_tracks_share_only_a_full_space_apart(gap, shared):
    from aeglay.layout import pcell
    intervals = {"A": (0, 1000), "B": (1000 + gap, 3000)}
    progress(f"two buses {gap} nm apart against a 600 nm space")
    for order in (intervals, dict(reversed(list(intervals.items())))):
        chosen, count = pcell.tracks(order, 600)
        if list(order)[0] == "A":
            assert (count == 1) == shared and (chosen["A"] == chosen["B"]) == shared, chosen
        else:
            # Given right to left, the second bus never fits behind the first, so it takes a track of its own
            assert count == 2 and chosen["A"] != chosen["B"], chosen

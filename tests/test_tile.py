# Relaxation clock tile tests
import json
from collections import Counter

import klayout.db as db
import pytest

from aeglay import kit
from aeglay.blocks import relaxation_clock as block
from aeglay.checks import labels, matching
from aeglay.layout import pcell
from aeglay.layout import relaxation_clock as tile
from conftest import ROOT, draw, edit_layout, progress

DECKS = sorted((ROOT / "benches").glob("*.sp")) + [ROOT / "tests" / "cases" / "anchor.sp"]
UNKNOWN_NET = ROOT / "tests" / "cases" / "labels_unknown_net.sp"
# Nets that the block guide names as probed or held, each of which must carry a label
NAMED = ("E1", "E2", "B1", "B2", "C1", "C2", "L1", "L2", "T1", "T2", "VCAS", "NG", "P", "Y", "X", "W")


@pytest.fixture(scope="session")
def tile_layout(tmp_path_factory):
    """The tile, taken once as conftest.draw finds it."""
    return draw("relaxation_clock", tmp_path_factory.mktemp("tile"), tmp_path_factory, timeout=600)


# Labels of probed nets

def test_every_probed_net_is_labelled(tile_layout):
    problems, nets = labels.check(str(tile_layout), "relaxation_clock", DECKS)
    progress(f"{len(DECKS)} decks probe {len(nets)} nets: {' '.join(nets)}")
    assert problems == []
    assert set(NAMED) <= set(nets)


def test_deck_naming_a_net_the_tile_lacks_fails(tile_layout):
    progress(f"{UNKNOWN_NET.name} probes ZQ")
    problems, _ = labels.check(str(tile_layout), "relaxation_clock", DECKS + [UNKNOWN_NET])
    assert len(problems) == 1 and problems[0].startswith("ZQ, probed by labels_unknown_net.sp"), problems


def edit_label(source, target, name, change):
    def edit(layout, top):
        for metal in labels.METALS:
            layer = layout.find_layer(*kit.layer(metal + ".text"))
            if layer is None:
                continue
            for shape in list(top.shapes(layer).each()):
                if shape.is_text() and shape.text_string == name:
                    change(shape)
    return edit_layout(source, target, edit)


def test_deleted_label_fails(tile_layout, tmp_path):
    progress("tile with the label W deleted")
    copy = edit_label(tile_layout, tmp_path / "relaxation_clock.gds", "W", lambda shape: shape.delete())
    problems, _ = labels.check(str(copy), "relaxation_clock", DECKS)
    assert len(problems) == 1 and problems[0].startswith("W, probed by"), problems


def test_label_off_its_metal_fails(tile_layout, tmp_path):
    def move(shape):
        # Move the label outside the tile, where no metal lies
        text = shape.text
        text.trans = db.Trans(-50000, -50000)
        shape.text = text

    progress("tile with the label X moved off its wire")
    copy = edit_label(tile_layout, tmp_path / "relaxation_clock.gds", "X", move)
    problems, _ = labels.check(str(copy), "relaxation_clock", DECKS)
    assert problems == ["the label X lies on no shape of its metal (Metal2)"] or \
        problems == ["the label X lies on no shape of its metal (Metal3)"], problems


def test_label_check_refuses_missing_or_unread_input(tile_layout, tmp_path):
    progress("missing layout, garbled layout and decks that place no tile")
    with pytest.raises(labels.LabelError, match="no layout"):
        labels.check(str(tmp_path / "absent.gds"), "relaxation_clock", DECKS)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(labels.LabelError, match="cannot read"):
        labels.check(str(garbled), "relaxation_clock", DECKS)
    with pytest.raises(labels.LabelError, match="no deck places"):
        labels.check(str(tile_layout), "relaxation_clock", [ROOT / "benches" / "core_oscillation.sp"])
    with pytest.raises(labels.LabelError, match="cannot read deck"):
        labels.check(str(tile_layout), "relaxation_clock", [tmp_path / "absent.sp"])
    assert labels.main([str(tmp_path / "absent.gds")] + [str(deck) for deck in DECKS]) == 2


def test_ports_stand_on_the_edge(tile_layout):
    layout = db.Layout()
    layout.read(str(tile_layout))
    top = layout.top_cell()
    frame = top.bbox()
    found = {}
    for shape in top.shapes(layout.find_layer(*kit.layer("Metal2.pin"))).each():
        box = shape.bbox()
        found[box] = box.left == frame.left or box.right == frame.right
    progress(f"{len(found)} port pins on Metal2, frame {frame}")
    assert len(found) == len(tile.PORTS) and all(found.values())


# Floorplan

SIZES = {"first": (10000, 8000), "second": (6000, 6000), "cover": (4000, 4000)}


def test_floorplan_that_fits_is_placed():
    boxes = tile.place({"first": (0.0, 0.0), "second": (10.0, 0.0), "cover": (1.0, 1.0)}, SIZES,
                       {"cover": "first"})
    progress(f"placed {sorted(boxes)}")
    assert boxes["second"] == db.Box(10000, 0, 16000, 6000)


def test_overlapping_cells_are_refused():
    progress("second placed 5 nm into first")
    with pytest.raises(tile.TileError, match="first and second overlap"):
        tile.place({"first": (0.0, 0.0), "second": (9.995, 0.0)}, SIZES)


def test_cell_off_the_grid_is_refused():
    progress("second placed 2 nm off the 5 nm grid")
    with pytest.raises(tile.TileError, match="off the"):
        tile.place({"first": (0.0, 0.0), "second": (10.002, 0.0)}, SIZES)


def test_stacked_cell_may_reach_beyond_its_base_but_not_over_another():
    progress("cover reaching 5 nm beyond the cell it lies over, into free space")
    boxes = tile.place({"first": (0.0, 0.0), "cover": (6.005, 1.0)}, SIZES, {"cover": "first"})
    assert boxes["cover"].right == 10005
    progress("cover reaching 5 nm over second")
    with pytest.raises(tile.TileError, match="cover and second overlap"):
        tile.place({"first": (0.0, 0.0), "second": (10.0, 0.0), "cover": (6.005, 1.0)}, SIZES, {"cover": "first"})
    progress("cover stacked over a cell it does not touch")
    with pytest.raises(tile.TileError, match="does not lie over it"):
        tile.place({"first": (0.0, 0.0), "cover": (10.0, 1.0)}, SIZES, {"cover": "first"})
    progress("cover stacked over nothing it may cover")
    with pytest.raises(tile.TileError, match="cover and first overlap"):
        tile.place({"first": (0.0, 0.0), "cover": (1.0, 1.0)}, SIZES)


def test_block_floorplan_places_every_schematic_device_once():
    placed = Counter(name for names in block.tile_cells().values() for name in names)
    schematic = Counter()
    for device in block.relaxation_clock().devices:
        schematic[device.name] += 1
    progress(f"{sum(placed.values())} placed devices against {sum(schematic.values())} in the schematic")
    assert sum(placed.values()) == sum(schematic.values())
    assert set(block.FLOORPLAN) | set(block.STACKED) == set(tile.BUILDERS)


# Matching on the tile

def test_tile_matching_passes(tile_layout):
    notes = []
    problems = matching.check(str(tile_layout), str(tile_layout.with_suffix(".json")), notes)
    progress(f"{sum('units in its frame' in note for note in notes)} primitives checked in the tile")
    assert problems == []


@pytest.mark.parametrize("end", ["left", "right"])
def test_tail_mirror_dummy_deleted_in_the_tile_fails(tile_layout, tmp_path, end):
    def delete(layout, top):
        mirror = layout.cell("tail_mirror")
        units = [instance for instance in mirror.each_inst() if instance.cell.name.startswith("nmosHV")]
        row = max(instance.trans.disp.y for instance in units)
        ends = sorted((instance for instance in units if instance.trans.disp.y == row),
                      key=lambda instance: instance.trans.disp.x)
        (ends[0] if end == "left" else ends[-1]).delete()

    progress(f"tile with the {end} dummy of the tail mirror's top row deleted")
    copy = edit_layout(tile_layout, tmp_path / "relaxation_clock.gds", delete)
    problems = matching.check(str(copy), str(copy.with_suffix(".json")))
    assert any(problem.startswith("tail_mirror:") and f"no dummy at the {end} end" in problem
               for problem in problems), problems


@pytest.mark.parametrize("which", [0, -1])
def test_tail_unit_moved_under_timing_cap_fails(tile_layout, tmp_path, which):
    order = json.loads(tile_layout.with_suffix(".json").read_text())["parameters"]["primitives"]["tail_mirror"]
    roles = order["parameters"]["order"][0]

    def shift(layout, top):
        mirror = layout.cell("tail_mirror")
        units = sorted((instance for instance in mirror.each_inst() if instance.cell.name.startswith("nmosHV")),
                       key=lambda instance: instance.trans.disp.x)
        mine = [instance for instance, role in zip(units, roles) if role == "MT1"]
        mine[which].transform(db.Trans(kit.grid_dbu(), 0))

    progress(f"tile with unit {which} of MT1 under C_T moved by one grid step")
    copy = edit_layout(tile_layout, tmp_path / "relaxation_clock.gds", shift)
    problems = matching.check(str(copy), str(copy.with_suffix(".json")))
    assert any(problem.startswith("tail_mirror:") and ("centroid of MT1" in problem or "differs from" in problem)
               for problem in problems), problems


def test_tail_mirror_row_lies_under_timing_cap(tile_layout):
    record = json.loads(tile_layout.with_suffix(".json").read_text())["parameters"]
    progress(f"stacked cells {record['stacked']}")
    assert record["stacked"] == {"timing_cap": "tail_mirror"}
    assert record["primitives"]["tail_mirror"]["parameters"]["rows"] == 1


def test_units_beyond_the_cover_are_refused():
    layout = pcell.new_layout()
    unit = layout.create_cell("unit")
    unit.shapes(pcell.layer_index(layout, "Activ")).insert(db.Box(0, 0, 9000, 16000))
    lower = layout.create_cell("lower")
    for column in range(3):
        lower.insert(db.CellInstArray(unit.cell_index(), db.Trans(column * 9220, 0)))
    upper = layout.create_cell("upper")
    upper.shapes(pcell.layer_index(layout, "MIM")).insert(db.Box(0, -1000, 27440, 17000))
    progress("three units under a MIM that spans them")
    assert tile.covered(upper, (0, 0), lower, (0, 0)).right == 27440
    progress("the cover 5 nm short of the last unit")
    with pytest.raises(tile.TileError, match="beyond the MIM"):
        tile.covered(upper, (5, 0), lower, (0, 0))
    progress("a lower cell with no units")
    with pytest.raises(tile.TileError, match="beyond the MIM"):
        tile.covered(upper, (0, 0), layout.create_cell("empty"), (0, 0))

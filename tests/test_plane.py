# VSS plane check tests
import json
import shutil

import klayout.db as db
import pytest

from aeglay import kit
from aeglay.checks import plane
from conftest import draw, progress


@pytest.fixture(scope="module")
def filled_tile(tmp_path_factory):
    return draw("relaxation_clock", tmp_path_factory.mktemp("plane"), tmp_path_factory, timeout=600)


def plane_copy(source, target, hole=None, wire=None):
    """Copy the tile with a hole cut in the plane and, inside it, a Metal4 wire of a labelled net."""
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    metal4 = layout.layer(*kit.layer("Metal4"))
    if hole is not None:
        cut = db.Region(hole)
        shapes = top.shapes(metal4)
        kept = db.Region(shapes) - cut
        shapes.clear()
        shapes.insert(kept)
    if wire is not None:
        net, box, stacked = wire
        top.shapes(metal4).insert(box)
        top.shapes(layout.layer(*kit.layer("Metal4.text"))).insert(db.Text(net, db.Trans(box.center())))
        if stacked:
            for name in ("Via3", "Via4"):
                centre = box.center()
                top.shapes(layout.layer(*kit.layer(name))).insert(
                    db.Box(centre.x - 95, centre.y - 95, centre.x + 95, centre.y + 95))
    layout.write(str(target))
    shutil.copy(source.with_suffix(".json"), target.with_suffix(".json"))
    return target


def cap_area(tile):
    layout = db.Layout()
    layout.read(str(tile))
    return plane.footprint(str(tile.with_suffix(".json")), layout, layout.top_cell())


def test_tile_plane_passes(filled_tile):
    problems, figures = plane.check(filled_tile)
    progress(f"plane of {figures['plane_um2']:.0f} um2 under {figures['area_um2']:.0f} um2 of MIM")
    assert problems == []


def test_signal_wire_under_the_capacitor_fails(filled_tile, tmp_path):
    area = cap_area(filled_tile)
    centre = area.center()
    hole = db.Box(centre.x - 3000, centre.y - 1000, centre.x + 3000, centre.y + 1000)
    wire = db.Box(centre.x - 2000, centre.y - 150, centre.x + 2000, centre.y + 150)
    progress("plane cut 6 x 2 um and an NG wire in the cut")
    problems, _ = plane.check(plane_copy(filled_tile, tmp_path / "relaxation_clock.gds", hole, ("NG", wire, False)))
    assert any("NG runs on Metal4 under C_T" in problem for problem in problems), problems


def test_opening_without_a_stack_fails(filled_tile, tmp_path):
    centre = cap_area(filled_tile).center()
    hole = db.Box(centre.x - 1000, centre.y - 1000, centre.x + 1000, centre.y + 1000)
    progress("plane with an empty 2 x 2 um opening")
    problems, _ = plane.check(plane_copy(filled_tile, tmp_path / "relaxation_clock.gds", hole))
    assert any("with no via stack" in problem for problem in problems), problems


@pytest.mark.parametrize("height,passes", [(2000, True), (2005, False)])
def test_stack_pad_size_limit(filled_tile, tmp_path, height, passes):
    centre = cap_area(filled_tile).center()
    hole = db.Box(centre.x - 2000, centre.y - 2000, centre.x + 2000, centre.y + 2005)
    pad = db.Box(centre.x - 1000, centre.y - 1000, centre.x + 1000, centre.y - 1000 + height)
    progress(f"E1 via stack pad 2 x {height / 1000} um in an opening of the plane")
    problems, figures = plane.check(plane_copy(filled_tile, tmp_path / "relaxation_clock.gds", hole,
                                               ("E1", pad, True)))
    if passes:
        assert problems == [] and figures["stacks"] == 1, problems
    else:
        assert any("E1 runs on Metal4 under C_T" in problem for problem in problems), problems


def test_missing_tile_fails(tmp_path):
    progress("no tile GDS")
    with pytest.raises(plane.PlaneError, match="no layout"):
        plane.check(tmp_path / "relaxation_clock.gds")


def test_garbled_record_fails(filled_tile, tmp_path):
    copy = tmp_path / "relaxation_clock.gds"
    shutil.copy(filled_tile, copy)
    copy.with_suffix(".json").write_text(filled_tile.with_suffix(".json").read_text()[:300])
    progress("tile record cut short")
    with pytest.raises(plane.PlaneError, match="gives no frame"):
        plane.check(copy)


def test_record_without_the_capacitor_fails(filled_tile, tmp_path):
    copy = tmp_path / "relaxation_clock.gds"
    shutil.copy(filled_tile, copy)
    record = json.loads(filled_tile.with_suffix(".json").read_text())
    del record["parameters"]["frames"]["timing_cap"]
    copy.with_suffix(".json").write_text(json.dumps(record))
    progress("tile record without the frame of timing_cap")
    with pytest.raises(plane.PlaneError, match="gives no frame"):
        plane.check(copy)


def test_command_line_exit_codes(filled_tile, tmp_path):
    progress("plane check command on the tile and on a missing file")
    assert plane.main([str(filled_tile)]) == 0
    assert plane.main([str(tmp_path / "missing.gds")]) == 2

# VSS plane check tests
import csv
import json
import shutil

import klayout.db as db
import pytest

from aeglay import kit
from aeglay.checks import plane
from conftest import ROOT, draw, progress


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
        _, before = plane.check(filled_tile)
        assert problems == [] and figures["stacks"] == before["stacks"] + 1, problems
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


# Plane against its hand figure

PLANE_CASES = ROOT / "tests" / "cases" / "plane_capacitance.csv"


def extracted_added():
    """What the plane adds to E1 and E2 to VSS in signoff's extraction, from the committed table."""
    rows = [line for line in PLANE_CASES.read_text().splitlines() if not line.startswith("#")]
    return {row["net"]: float(row["with_plane_ff"]) - float(row["without_plane_ff"]) for row in csv.DictReader(rows)}


def test_plane_hand_figure_matches_extraction(filled_tile):
    hand = plane.hand_figures(plane.bottom_plates(filled_tile), plane.magic_rules())
    added = extracted_added()
    for net in plane.STACK_NETS:
        progress(f"{net}: {added[net]:.1f} fF added in extraction, {hand[net]['added']:.1f} fF by hand "
                 f"({hand[net]['plane']:.1f} fF to the plane less {hand[net]['substrate']:.1f} fF to the substrate)")
    assert plane.compare(added, {net: figures["added"] for net, figures in hand.items()}) == []


@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_plane_figure_off_by_a_factor_of_two_fails(filled_tile, scale):
    hand = plane.hand_figures(plane.bottom_plates(filled_tile), plane.magic_rules())
    added = {net: value * scale for net, value in extracted_added().items()}
    progress(f"extracted figures times {scale}")
    problems = plane.compare(added, {net: figures["added"] for net, figures in hand.items()})
    assert len(problems) == 2, problems


@pytest.mark.parametrize("ratio,passes", [(1.299, True), (1.301, False), (0.701, True), (0.699, False)])
def test_plane_comparison_limits(ratio, passes):
    hand = {"E1": 70.0, "E2": 71.0}
    progress(f"E2 at {ratio} of its hand figure")
    problems = plane.compare({"E1": 70.0, "E2": 71.0 * ratio}, hand)
    assert (problems == []) == passes, problems


def test_plane_comparison_without_a_net_fails():
    progress("no extracted figure of E2")
    with pytest.raises(plane.PlaneError, match="no figure of E2"):
        plane.compare({"E1": 70.0}, {"E1": 70.0, "E2": 71.0})


def test_magic_rules_missing_or_garbled_fail(tmp_path):
    progress("no rules file")
    with pytest.raises(plane.PlaneError, match="no Magic extraction rules"):
        plane.magic_rules(str(tmp_path / "missing.tech"))
    rules = tmp_path / "short.tech"
    rules.write_text("style typical\n defaultoverlap allm5 metal5 allm4 metal4 67.225\n")
    progress("rules file without Metal5's fringe and substrate figures")
    with pytest.raises(plane.PlaneError, match="gives no plane_edge, substrate_area, substrate_edge"):
        plane.magic_rules(str(rules))
    rules.write_text("style typical\n defaultoverlap allm5 metal5 allm4 metal4 six\n")
    progress("rules file with a word for a number")
    with pytest.raises(plane.PlaneError, match="cannot read"):
        plane.magic_rules(str(rules))


def test_magic_rules_take_the_first_style(tmp_path):
    rules = tmp_path / "styles.tech"
    first = "".join(f" {keyword} {layers} {index + 1}.0\n" for index, (keyword, layers) in enumerate(plane.RULES.values()))
    rules.write_text("style typical\n" + first + "style other\n" + first.replace(".0", "5.0"))
    progress("two styles, the second with other figures")
    assert plane.magic_rules(str(rules)) == {name: index + 1.0 for index, name in enumerate(plane.RULES)}


def test_analysis_takes_the_plane_hand_figure():
    from aeglay.analysis import relaxation
    rows = [line for line in PLANE_CASES.read_text().splitlines() if not line.startswith("#")]
    figures = [float(row["hand_plane_ff"]) for row in csv.DictReader(rows)]
    progress(f"analysis plane {relaxation.PLANE_CAPACITANCE * 1e15:.1f} fF, hand figures {figures}")
    assert all(abs(relaxation.PLANE_CAPACITANCE * 1e15 - figure) < 0.5 for figure in figures)

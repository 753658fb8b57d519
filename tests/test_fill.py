# Fill of the relaxation clock tile
import importlib.util
import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from aeglay import kit
from aeglay.checks import fill as fill_check
from aeglay.layout import fill
from conftest import ROOT, draw, progress

MACRO_FOLDER = ("libs.tech", "klayout", "tech", "macros")
NECK = ROOT / "tests" / "cases" / "fill_neck.txt"
UNMENDED = ROOT / "tests" / "faults" / "fill_neck_unmended.patch"
# Values on each line of a second-pass case
CASE_KEYS = {"unit": 1, "frame": 4, "least": 1, "most": 1, "gap": 1, "point": 2}


def um(value):
    return kit.dbu(value)


def box(left, bottom, right, top):
    return db.Box(um(left), um(bottom), um(right), um(top))


@pytest.fixture(scope="session")
def filled_tile(tmp_path_factory):
    """The filled tile, taken once as conftest.draw finds it."""
    return draw("relaxation_clock", tmp_path_factory.mktemp("filled"), tmp_path_factory, timeout=600)


# Refusals of the fill step

def test_fill_refuses_another_kit():
    progress("PDK=nokit")
    with pytest.raises(fill.FillError, match="PDK=nokit"):
        fill.macros({"PDK": "nokit", "PDK_ROOT": str(kit.pdk_root())})


def test_fill_refuses_an_unset_kit():
    with pytest.raises(fill.FillError, match=r"PDK=\(unset\)"):
        fill.macros({"PDK_ROOT": str(kit.pdk_root())})


def test_fill_refuses_missing_macros(tmp_path):
    folder = tmp_path.joinpath(kit.KIT, *MACRO_FOLDER)
    folder.mkdir(parents=True)
    # Copy two of the three macros, so that the Metal one is missing
    source = kit.pdk_root().joinpath(kit.KIT, *MACRO_FOLDER)
    for area in ("ActGatP", "TopMetal"):
        shutil.copy(source / f"sg13g2_filler_{area}.lym", folder)
    progress(f"macros folder with {len(list(folder.iterdir()))} of 3 macros")
    with pytest.raises(fill.FillError, match="sg13g2_filler_Metal.lym are not in"):
        fill.macros({"PDK": kit.KIT, "PDK_ROOT": str(tmp_path)})


def test_kit_macros_are_found():
    paths = fill.macros({"PDK": kit.KIT, "PDK_ROOT": str(kit.pdk_root())})
    assert [path.name for path in paths] == [f"sg13g2_filler_{area}.lym" for area in fill.MACROS]


def test_fill_step_in_klayout_stops_on_another_kit(tmp_path):
    """The command that make runs stops with the message, and writes nothing."""
    layout = db.Layout()
    layout.create_cell("relaxation_clock").shapes(layout.layer(8, 0)).insert(box(0, 0, 10, 10))
    source = tmp_path / "relaxation_clock.gds"
    layout.write(str(source))
    output = tmp_path / "filled.gds"
    environment = dict(os.environ, PDK="nokit", TMPDIR=str(tmp_path))
    progress("klayout -zz with PDK=nokit")
    result = subprocess.run([shutil.which("klayout") or "klayout", "-zz", str(source), "-r",
                             str(ROOT / "aeglay" / "layout" / "fill.py"), "-rd", f"output={output}"],
                            env=environment, cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "fill: ERROR PDK=nokit" in result.stdout
    assert not output.exists()


# Density as the kit's density deck counts it

def test_density_by_hand():
    """Metal1 25 um2 drawn, 4 um2 fill and a 1 um2 slit in a 10 x 10 um frame give 28 %."""
    layout = db.Layout()
    top = layout.create_cell("relaxation_clock")
    top.shapes(layout.layer(*kit.layer("Metal1"))).insert(box(0, 0, 5, 5))
    top.shapes(layout.layer(*kit.layer("Metal1.filler"))).insert(box(6, 6, 8, 8))
    top.shapes(layout.layer(*kit.layer("Metal1.slit"))).insert(box(1, 1, 2, 2))
    # Activ counts its mask purpose, once where the two overlap: 9 + 1 - 0.5 = 9.5 um2
    top.shapes(layout.layer(*kit.layer("Activ"))).insert(box(0, 0, 3, 3))
    top.shapes(layout.layer(*kit.layer("Activ.mask"))).insert(box(2.5, 0, 3.5, 1))
    figures = fill.densities(layout, top, box(0, 0, 10, 10))
    assert figures["Metal1"] == pytest.approx(0.28)
    assert figures["Activ"] == pytest.approx(0.095)
    assert figures["TopMetal2"] == 0.0


def test_density_agrees_with_the_kit_deck(filled_tile, tmp_path):
    """The figures the fill step prints are those of the kit's density deck on the filled tile."""
    layout = db.Layout()
    layout.read(str(filled_tile))
    top = layout.top_cell()
    figures = fill.densities(layout, top, top.bbox())
    log = tmp_path / "density.log"
    deck = kit.klayout_path() / "tech" / "drc" / "rule_decks" / "density.drc"
    progress("kit's density deck on the filled tile")
    subprocess.run([shutil.which("klayout") or "klayout", "-b", "-r", str(deck), "-rd", f"input={filled_tile}",
                    "-rd", f"report={tmp_path / 'density.lyrdb'}", "-rd", "topcell=relaxation_clock",
                    "-rd", f"log={log}", "-rd", "threads=1"], check=True, cwd=tmp_path, timeout=300,
                   capture_output=True)
    found = dict(re.findall(r"(\w+)\s+Density % =\s*([0-9.]+)%", log.read_text()))
    assert set(fill.FILLED) <= set(found), found
    for name in fill.FILLED:
        progress(f"{name}: {100 * figures[name]:.2f} % here, {found[name]} % in the deck")
        assert 100 * figures[name] == pytest.approx(float(found[name]), abs=0.01)


def test_density_limits_come_from_the_kit():
    limits = fill.density_limits()
    assert limits["Metal1"] == (0.35, 0.6)
    assert limits["TopMetal2"] == (0.25, 0.7)
    assert set(limits) == set(fill.FILLED)


# Layer stack and the layers that bind a fill shape

def test_stack_from_the_kit():
    layers = kit.stack()
    progress(f"Metal1 {layers['Metal1']}, TopMetal2 {layers['TopMetal2']}")
    # Metal1 sits on 1.48 um of oxide (0.4 trench, 0.4 field, 0.04 nitride, 0.64 oxide), 0.42 um thick
    assert layers["Metal1"] == pytest.approx((1.48, 1.90))
    assert layers["Metal2"][0] - layers["Metal1"][1] == pytest.approx(0.50)
    assert layers["TopMetal2"][0] - layers["TopMetal1"][1] == pytest.approx(2.80)


def test_garbled_stack_is_refused():
    text = "DIELECTRIC ox1 {THICKNESS=0.92 ER=4.1}\nCONDUCTOR Metal1 {THICKNESS=zero}\n"
    with pytest.raises(kit.KitError, match="no height of"):
        kit.parse_stack(text, "garbled.itf")


def test_fill_below_a_net_always_binds():
    assert fill.binding("Metal1", "TopMetal1")
    assert fill.binding("Activ", "Metal5")
    assert fill.binding("Metal3", "Metal3")


@pytest.mark.parametrize("name, other, gap", [("Metal3", "Metal1", 1.53), ("Metal4", "Metal1", 2.56),
                                              ("TopMetal1", "Metal4", 1.88), ("TopMetal2", "TopMetal1", 2.80)])
def test_fill_above_binds_within_the_distance(name, other, gap):
    """A fill shape above a net binds when the oxide between is under the distance, either side of it."""
    assert fill.binding(name, other, gap + 0.01)
    assert not fill.binding(name, other, gap - 0.01)


def test_drawn_metal_between_shields():
    drawn = {"Metal2": db.Region(box(0, 0, 10, 10)), "Metal4": db.Region(box(20, 0, 30, 10))}
    assert fill.shielded("Metal1", "Metal3", drawn).area() == um(10) * um(10)
    assert fill.shielded("Metal3", "Metal1", drawn).area() == um(10) * um(10)
    assert fill.shielded("Metal1", "Metal2", drawn).is_empty()
    assert fill.shielded("Metal1", "Metal5", drawn).area() == 2 * um(10) * um(10)


# Second pass

def test_largest_rectangle_of_an_l_shape():
    shape = db.Polygon([db.Point(0, 0), db.Point(um(4), 0), db.Point(um(4), um(1)), db.Point(um(1), um(1)),
                        db.Point(um(1), um(5)), db.Point(0, um(5))])
    assert fill.largest_rectangle(shape, um(1)) == box(0, 0, 1, 5)
    assert fill.largest_rectangle(shape, um(1.5)) is None


def test_second_pass_keeps_the_filler_rules():
    space = db.Region(box(0, 0, 20, 12)) - db.Region(box(8, 3, 9, 20))
    pieces = fill.second_pass(space, box(0, 0, 20, 12), um(1.0), um(4.4), um(0.6), um(1000) * um(1000))
    progress(f"{pieces.count()} pieces, {pieces.area() / 1e6:.1f} um2 in {space.area() / 1e6:.1f} um2")
    assert pieces.count() > 0
    assert (pieces - space).is_empty()
    for piece in pieces.each():
        assert piece.is_box()
        assert um(1.0) <= min(piece.bbox().width(), piece.bbox().height())
        assert max(piece.bbox().width(), piece.bbox().height()) <= um(4.4)
    assert pieces.space_check(um(0.6)).is_empty()


def test_second_pass_stops_at_its_target():
    space = db.Region(box(0, 0, 40, 40))
    pieces = fill.second_pass(space, box(0, 0, 40, 40), um(1.0), um(4.4), um(0.6), 1)
    everything = fill.second_pass(space, box(0, 0, 40, 40), um(1.0), um(4.4), um(0.6), um(1000) * um(1000))
    assert 0 < pieces.area() <= everything.area()


# Second pass across a narrow neck

def read_case(path):
    """A second-pass case: the free space as a region, then the frame, least, most and gap in dbu."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"cannot read the fill case {path}: {error}") from error
    found, points = {}, []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        key, values = words[0], words[1:]
        if CASE_KEYS.get(key) != len(values) or (key in found and key != "point"):
            raise ValueError(f"{path}:{number}: cannot read '{line.strip()}'")
        if key == "unit":
            if values != ["um"]:
                raise ValueError(f"{path}:{number}: lengths must be in um, not {values[0]}")
            found[key] = values
            continue
        try:
            lengths = [um(float(value)) for value in values]
        except (ValueError, kit.KitError) as error:
            raise ValueError(f"{path}:{number}: {error}") from error
        if key == "point":
            points.append(db.Point(*lengths))
        else:
            found[key] = lengths
    missing = [key for key in CASE_KEYS if key != "point" and key not in found]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    polygon = db.Polygon(points)
    if len(points) < 4 or not polygon.is_rectilinear():
        raise ValueError(f"{path}: the points give no Manhattan polygon")
    return db.Region(polygon), db.Box(*found["frame"]), found["least"][0], found["most"][0], found["gap"][0]


def unmended_fill(folder):
    """The fill module with the pre-mend second pass, patched and imported from a copy in a folder."""
    copy = folder / "aeglay" / "layout" / "fill.py"
    copy.parent.mkdir(parents=True)
    shutil.copy(ROOT / "aeglay" / "layout" / "fill.py", copy)
    subprocess.run(["patch", "-p1", "--fuzz=0", "-i", str(UNMENDED)], cwd=folder, check=True, capture_output=True)
    spec = importlib.util.spec_from_file_location("fill_neck_unmended", copy)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_second_pass_keeps_the_gap_across_a_neck():
    space, frame, least, most, gap = read_case(NECK)
    pieces = fill.second_pass(space, frame, least, most, gap, frame.area())
    progress(f"{pieces.count()} pieces in the neck case, gap {gap / 1000:.2f} um")
    assert pieces.count() >= 2
    assert (pieces - space).is_empty()
    for piece in pieces.each():
        assert piece.is_box()
        assert least <= min(piece.bbox().width(), piece.bbox().height())
        assert max(piece.bbox().width(), piece.bbox().height()) <= most
    assert pieces.space_check(gap).is_empty()


def test_neck_case_catches_the_unmended_second_pass(tmp_path):
    space, frame, least, most, gap = read_case(NECK)
    unmended = unmended_fill(tmp_path)
    progress(f"{UNMENDED.name} applied to a copy of fill.py")
    pieces = unmended.second_pass(space, frame, least, most, gap, frame.area())
    faults = pieces.space_check(gap)
    for pair in faults.each():
        progress(f"boxes {pair.distance() / 1000:.3f} um apart at {pair.bbox()}")
    assert not faults.is_empty()


GARBLED = {"gap_not_a_number": ("gap 0.420", "gap wide", r"fill_neck.txt:\d+: could not convert"),
           "gap_missing": ("gap 0.420\n", "", "no gap"),
           "unit_nm": ("unit um", "unit nm", "must be in um"),
           "extra_value": ("least 1.000", "least 1.000 2.000", "cannot read 'least"),
           "point_off_grid": ("point 22.370 72.185", "point 22.372 72.185", "not on the"),
           "point_missing": ("point 25.180 72.185\n", "", "no Manhattan polygon")}


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_neck_case_is_refused(tmp_path, name):
    original, replacement, message = GARBLED[name]
    text = NECK.read_text()
    assert original in text
    garbled = tmp_path / NECK.name
    garbled.write_text(text.replace(original, replacement))
    progress(f"{name}: '{original.strip()}' made '{replacement.strip()}'")
    with pytest.raises(ValueError, match=message):
        read_case(garbled)


def test_missing_neck_case_is_refused(tmp_path):
    with pytest.raises(ValueError, match="cannot read the fill case"):
        read_case(tmp_path / NECK.name)


# Keep-out check on small cases

def keepout_case(tmp_path, fill_layer, fill_box, shields=()):
    """A cell with an E1 wire on Metal2 from 0 to 10 um and one fill shape."""
    layout = db.Layout()
    top = layout.create_cell("relaxation_clock")
    top.shapes(layout.layer(*kit.layer("Metal2"))).insert(box(0, 0, 10, 1))
    top.shapes(layout.layer(*kit.layer("Metal2.text"))).insert(db.Text("E1", db.Trans(um(5), um(0.5))))
    top.shapes(layout.layer(*kit.layer(fill_layer + ".filler"))).insert(fill_box)
    for layer, shield in shields:
        top.shapes(layout.layer(*kit.layer(layer))).insert(shield)
    path = tmp_path / "case.gds"
    layout.write(str(path))
    return fill_check.check(path, nets=("E1",))[0]


def test_fill_just_inside_the_distance_fails(tmp_path):
    assert len(keepout_case(tmp_path, "Metal2", box(11.995, 0, 12.995, 1))) == 1


def test_fill_at_the_distance_passes(tmp_path):
    assert keepout_case(tmp_path, "Metal2", box(12.0, 0, 13.0, 1)) == []


def test_fill_under_the_net_fails(tmp_path):
    assert len(keepout_case(tmp_path, "Metal1", box(4, 0, 5, 1))) == 1


def test_fill_under_the_net_behind_drawn_metal_passes(tmp_path):
    """Metal1 fill under an E1 wire on Metal3 fails, and passes once a drawn Metal2 plate lies between."""
    layout = db.Layout()
    top = layout.create_cell("relaxation_clock")
    top.shapes(layout.layer(*kit.layer("Metal3"))).insert(box(0, 0, 10, 1))
    top.shapes(layout.layer(*kit.layer("Metal3.text"))).insert(db.Text("E1", db.Trans(um(5), um(0.5))))
    top.shapes(layout.layer(*kit.layer("Metal1.filler"))).insert(box(4, 0, 5, 1))
    path = tmp_path / "open.gds"
    layout.write(str(path))
    assert len(fill_check.check(path, nets=("E1",))[0]) == 1
    top.shapes(layout.layer(*kit.layer("Metal2"))).insert(box(-3, -3, 13, 4))
    layout.write(str(path))
    assert fill_check.check(path, nets=("E1",))[0] == []


def test_fill_far_above_the_net_passes(tmp_path):
    # Metal5 lies 2.60 um over Metal2
    assert keepout_case(tmp_path, "Metal5", box(4, 0, 5, 1)) == []


def test_fill_just_above_the_net_fails(tmp_path):
    # Metal3 lies 0.54 um over Metal2
    assert len(keepout_case(tmp_path, "Metal3", box(4, 0, 5, 1))) == 1


def test_keepout_check_refuses_missing_or_unread_input(tmp_path):
    with pytest.raises(fill.FillError, match="no layout"):
        fill_check.check(tmp_path / "absent.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(fill.FillError, match="cannot read"):
        fill_check.check(garbled)


def test_keepout_check_refuses_a_layout_without_fill(tmp_path):
    layout = db.Layout()
    layout.create_cell("relaxation_clock").shapes(layout.layer(*kit.layer("Metal2"))).insert(box(0, 0, 1, 1))
    path = tmp_path / "bare.gds"
    layout.write(str(path))
    with pytest.raises(fill.FillError, match="no fill shapes"):
        fill_check.check(path)


def test_keepout_check_refuses_a_missing_net(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("relaxation_clock")
    top.shapes(layout.layer(*kit.layer("Metal2.filler"))).insert(box(0, 0, 1, 1))
    top.shapes(layout.layer(*kit.layer("Metal2"))).insert(box(5, 0, 10, 1))
    top.shapes(layout.layer(*kit.layer("Metal2.text"))).insert(db.Text("VSS", db.Trans(um(7), um(0.5))))
    path = tmp_path / "no_net.gds"
    layout.write(str(path))
    with pytest.raises(fill.FillError, match="no net labelled E1"):
        fill_check.check(path, nets=("E1",))


# Keep-out check on the filled tile

def test_filled_tile_keeps_out(filled_tile):
    problems, counts = fill_check.check(filled_tile)
    progress(f"{sum(counts.values())} fill shapes: {counts}")
    assert problems == []
    assert all(counts[name] > 0 for name in fill.FILLED)


def test_fill_shape_moved_onto_a_timing_net_fails(filled_tile, tmp_path):
    layout = db.Layout()
    layout.read(str(filled_tile))
    top = layout.top_cell()
    wire = fill.net_shapes(layout, top, ("E1",))["E1"]["Metal3"]
    target = max(wire.each(), key=lambda polygon: polygon.area()).bbox().center()
    holder = layout.cell(fill.FILL_CELL)
    layer = layout.layer(*kit.layer("Metal3.filler"))
    shape = next(iter(holder.shapes(layer).each()))
    start = shape.bbox().center()
    shape.transform(db.Trans(target.x - start.x, target.y - start.y))
    copy = tmp_path / "relaxation_clock.gds"
    layout.write(str(copy))
    progress(f"one Metal3 fill shape moved onto E1 at ({target.x / 1000:.2f}, {target.y / 1000:.2f})")
    problems, _ = fill_check.check(copy)
    place = f"({target.x / 1000:.3f}, {target.y / 1000:.3f})"
    assert problems and all(place in problem for problem in problems), problems
    assert any(problem.endswith("of E1 on Metal3") for problem in problems), problems


def test_filled_tile_meets_each_density_minimum(filled_tile):
    layout = db.Layout()
    layout.read(str(filled_tile))
    top = layout.top_cell()
    figures = fill.densities(layout, top, top.bbox())
    limits = fill.density_limits()
    for name in fill.FILLED:
        progress(f"{name} {100 * figures[name]:.1f} %")
        assert limits[name][0] <= figures[name] <= limits[name][1]


def test_filled_tile_carries_no_nofill(filled_tile):
    """The nofill purposes stand only in the scratch copy, because Magic reads them as obstructions."""
    layout = db.Layout()
    layout.read(str(filled_tile))
    top = layout.top_cell()
    for name in fill.FILLED:
        assert fill.region(layout, top, name + ".nofill").is_empty(), name


def test_keepout_command_exit_codes(filled_tile, tmp_path):
    assert fill_check.main([str(filled_tile)]) == 0
    assert fill_check.main([str(tmp_path / "absent.gds")]) == 2

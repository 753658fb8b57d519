# Matching check tests
import klayout.db as db
import pytest

from aeglay import kit
from aeglay.checks import matching
from aeglay.record import RecordError
from conftest import edit_layout, progress, units_by_x


def run(gds):
    return matching.check(str(gds), str(gds.with_suffix(".json")))


def test_generated_pair_passes(pair_layout):
    gds, _ = pair_layout
    progress(f"checking {gds.name} as drawn")
    assert run(gds) == []


def test_command_line_passes_and_fails(pair_layout, tmp_path):
    gds, _ = pair_layout
    progress("command line on the drawn pair")
    assert matching.main([str(gds)]) == 0
    progress("command line on a missing file")
    assert matching.main([str(tmp_path / "absent.gds"), "--record", str(gds.with_suffix(".json"))]) == 2


def delete_ring(layout, top):
    # Remove the ring's diffusion, implant and contacts, which only the top cell draws
    for name in ("Activ", "pSD", "Cont"):
        top.shapes(layout.layer(*kit.layer(name))).clear()


def test_ring_deleted_fails(pair_layout, tmp_path):
    gds, _ = pair_layout
    progress("pair with its guard ring deleted")
    problems = run(edit_layout(gds, tmp_path / "npn_pair.gds", delete_ring))
    assert any("no guard ring" in problem for problem in problems), problems


def test_open_ring_fails(pair_layout, tmp_path):
    gds, _ = pair_layout

    def cut(layout, top):
        # Cut a gap through the left side of the ring
        box = top.bbox()
        gap = db.Region(db.Box(box.left - 10, box.center().y - 500, box.left + 2000, box.center().y + 500))
        for name in ("Activ", "pSD"):
            shapes = top.shapes(layout.layer(*kit.layer(name)))
            remaining = db.Region(shapes) - gap
            shapes.clear()
            shapes.insert(remaining)

    progress("pair with a gap cut through its guard ring")
    problems = run(edit_layout(gds, tmp_path / "npn_pair.gds", cut))
    assert any("no guard ring" in problem for problem in problems), problems


@pytest.mark.parametrize("end", ["left", "right"])
def test_dummy_deleted_fails(pair_layout, tmp_path, end):
    gds, _ = pair_layout

    def delete(layout, top):
        units = units_by_x(top)
        (units[0] if end == "left" else units[-1]).delete()

    progress(f"pair with the {end} dummy deleted")
    problems = run(edit_layout(gds, tmp_path / "npn_pair.gds", delete))
    assert any(f"no dummy at the {end} end" in problem for problem in problems), problems
    assert len(problems) == 1, problems


@pytest.mark.parametrize("first", ["left", "right"])
def test_both_dummies_deleted_in_either_order(pair_layout, tmp_path, first):
    gds, _ = pair_layout

    def delete(layout, top):
        units = units_by_x(top)
        order = [units[0], units[-1]] if first == "left" else [units[-1], units[0]]
        for instance in order:
            instance.delete()

    progress(f"pair with both dummies deleted, {first} first")
    problems = run(edit_layout(gds, tmp_path / "npn_pair.gds", delete))
    assert sum("no dummy" in problem for problem in problems) == 2, problems


def reverse_instances(layout, top):
    # Insert the units again in the opposite order
    units = units_by_x(top)
    arrays = [(instance.cell_index, instance.trans) for instance in units]
    for instance in units:
        instance.delete()
    for index, trans in reversed(arrays):
        top.insert(db.CellInstArray(index, trans))


def test_reversed_instance_order_passes(pair_layout, tmp_path):
    gds, _ = pair_layout
    progress("pair with its units stored right to left")
    assert run(edit_layout(gds, tmp_path / "npn_pair.gds", reverse_instances)) == []


def test_reversed_order_with_dummy_deleted_fails(pair_layout, tmp_path):
    gds, _ = pair_layout

    def edit(layout, top):
        reverse_instances(layout, top)
        units_by_x(top)[-1].delete()

    progress("units stored right to left, right dummy deleted")
    problems = run(edit_layout(gds, tmp_path / "npn_pair.gds", edit))
    assert any("no dummy at the right end" in problem for problem in problems), problems


@pytest.mark.parametrize("device,positions", [("Q1", [1]), ("Q2", [2]), ("Q1", [4]), ("Q2", [3]),
                                              ("Q1", [1, 4]), ("Q2", [2, 3])])
def test_centroid_one_grid_step_off_fails(pair_layout, tmp_path, device, positions):
    gds, _ = pair_layout
    step = kit.grid_dbu()

    def shift(layout, top):
        # Move units right by one grid step; their straps still overlap their pins
        units = units_by_x(top)
        for position in positions:
            units[position].transform(db.Trans(step, 0))

    progress(f"units {positions} of {device} moved by {step} nm")
    problems = run(edit_layout(gds, tmp_path / "npn_pair.gds", shift))
    assert any("centroid" in problem for problem in problems), problems


def test_missing_layout_fails(pair_layout, tmp_path):
    _, record = pair_layout
    progress("record without a layout")
    with pytest.raises(matching.MatchingError, match="no layout"):
        matching.check(str(tmp_path / "npn_pair.gds"), str(record))


def test_garbled_layout_fails(pair_layout, tmp_path):
    _, record = pair_layout
    garbled = tmp_path / "npn_pair.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is not a stream file" * 20)
    progress("garbled GDS")
    with pytest.raises(matching.MatchingError, match="cannot read"):
        matching.check(str(garbled), str(record))
    assert matching.main([str(garbled), "--record", str(record)]) == 2


def test_truncated_layout_fails(pair_layout, tmp_path):
    gds, record = pair_layout
    truncated = tmp_path / "npn_pair.gds"
    truncated.write_bytes(gds.read_bytes()[: gds.stat().st_size // 2])
    progress("GDS cut in half")
    with pytest.raises(matching.MatchingError):
        matching.check(str(truncated), str(record))


def test_missing_or_garbled_record_fails(pair_layout, tmp_path):
    gds, _ = pair_layout
    progress("layout without a record")
    with pytest.raises(RecordError, match="cannot read"):
        matching.check(str(gds), str(tmp_path / "absent.json"))
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"cell": "npn_pair", "pins": [')
    progress("garbled record")
    with pytest.raises(RecordError, match="not JSON"):
        matching.check(str(gds), str(garbled))


# Guard ring contacts and metal

def ring_frame(layout, top):
    """Return the outer and inner boxes of the drawn ring, from the top cell's Activ."""
    activ = db.Region(top.shapes(layout.layer(*kit.layer("Activ")))).merged()
    polygon = next(activ.each())
    return polygon.bbox(), db.Polygon(list(polygon.each_point_hole(0))).bbox()


def side_band(layout, top, side):
    outer, inner = ring_frame(layout, top)
    return {
        "bottom": db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        "top": db.Box(outer.left, inner.top, outer.right, outer.top),
        "left": db.Box(outer.left, outer.bottom, inner.left, outer.top),
        "right": db.Box(inner.right, outer.bottom, outer.right, outer.top),
    }[side]


def side_contacts(layout, top, side):
    """Return the contact shapes of one ring side in the top cell, ordered along the side."""
    band = side_band(layout, top, side)
    shapes = top.shapes(layout.layer(*kit.layer("Cont")))
    found = [shape for shape in shapes.each() if band.contains(shape.box.center())]
    horizontal = side in ("bottom", "top")
    return sorted(found, key=lambda shape: shape.box.left if horizontal else shape.box.bottom)


def gap_between(first, second, horizontal):
    return second.box.left - first.box.right if horizontal else second.box.bottom - first.box.top


def open_gap(layout, top, side, index, length):
    """Remove contacts after the one at 'index' and move the next one so that the gap is 'length'."""
    horizontal = side in ("bottom", "top")
    contacts = side_contacts(layout, top, side)
    following = index + 1
    while gap_between(contacts[index], contacts[following], horizontal) < length:
        following += 1
    shift = gap_between(contacts[index], contacts[following], horizontal) - length
    moved = contacts[following].box.moved(-shift, 0) if horizontal else contacts[following].box.moved(0, -shift)
    contacts[following].box = moved
    for shape in contacts[index + 1:following]:
        shape.delete()


def test_drawn_ring_gaps_match_a_hand_count(pair_layout):
    gds, _ = pair_layout
    # Bottom side by hand: 42.40 um long, contacts 0.16 um at a 0.345 um pitch from 0.17 um in from each
    # end, so 122 fit in 42.06 um and leave 0.155 um, of which 0.075 um goes before the first one.
    # The right end is then 0.170 + 0.155 - 0.075 = 0.250 um clear, the largest gap of the side.
    # Left side: the column starts 0.51 um up and is 14.05 um long with the pair's six bus tracks, so it
    # fits 41 contacts in 13.96 um with 0.090 um left, 0.045 um before the first. The gap above the
    # corner contact is 0.51 + 0.045 - 0.33 = 0.225 um. The side counts the two corner contacts too,
    # 43 in all.
    notes = []
    progress("ring contact gaps of the drawn pair")
    assert matching.check(str(gds), str(gds.with_suffix(".json")), notes) == []
    assert "bottom side: 122 contacts, largest gap 0.250 um (limit 6.000 um)" in notes, notes
    assert "left side: 43 contacts, largest gap 0.225 um (limit 6.000 um)" in notes, notes


@pytest.mark.parametrize("side", ["bottom", "top", "left", "right"])
def test_side_without_contacts_fails(pair_layout, tmp_path, side):
    gds, _ = pair_layout

    def strip(layout, top):
        for shape in side_contacts(layout, top, side):
            shape.delete()

    progress(f"ring with the contacts of its {side} side removed")
    problems = run(edit_layout(gds, tmp_path / "npn_pair.gds", strip))
    assert problems == [f"pair: the {side} side of the guard ring has no contact under Metal1"], problems


@pytest.mark.parametrize("side", ["bottom", "top", "left", "right"])
def test_ring_metal_cut_fails(pair_layout, tmp_path, side):
    gds, _ = pair_layout

    def cut(layout, top):
        # Cut a 0.5 um gap across one side of the ring's Metal1, a quarter along, clear of the VSS label
        band = side_band(layout, top, side)
        if side in ("bottom", "top"):
            x = band.left + band.width() // 4
            gap = db.Box(x - 250, band.bottom - 10, x + 250, band.top + 10)
        else:
            y = band.bottom + band.height() // 4
            gap = db.Box(band.left - 10, y - 250, band.right + 10, y + 250)
        shapes = top.shapes(layout.layer(*kit.layer("Metal1")))
        remaining = db.Region(shapes) - db.Region(gap)
        shapes.clear()
        shapes.insert(remaining)

    progress(f"ring with its Metal1 cut on the {side} side")
    problems = run(edit_layout(gds, tmp_path / "npn_pair.gds", cut))
    assert problems == ["pair: the guard ring's Metal1 is not one closed shape around the pair"], problems


@pytest.mark.parametrize("side", ["bottom", "left"])
@pytest.mark.parametrize("excess,fails", [(5, True), (-5, False)])
def test_contact_gap_at_the_limit(pair_layout, tmp_path, side, excess, fails):
    gds, _ = pair_layout
    limit = matching.contact_gap_limit()

    def widen(layout, top):
        open_gap(layout, top, side, 10, limit + excess)

    progress(f"{side} side with a contact gap {excess:+d} nm from the limit")
    problems = run(edit_layout(gds, tmp_path / "npn_pair.gds", widen))
    if fails:
        expected = (f"pair: the {side} side of the guard ring has a {(limit + excess) / 1000:.3f} um stretch "
                    f"without a contact, over the {limit / 1000:.3f} um limit")
        assert problems == [expected], problems
    else:
        assert problems == [], problems


@pytest.mark.parametrize("larger", ["first", "second"])
def test_largest_of_two_gaps_is_reported(pair_layout, tmp_path, larger):
    gds, _ = pair_layout
    lengths = [7000, 8000] if larger == "second" else [8000, 7000]

    def widen(layout, top):
        # Open the gap further along the side first, so that the indices before it stay put
        open_gap(layout, top, "bottom", 60, lengths[1])
        open_gap(layout, top, "bottom", 10, lengths[0])

    progress(f"bottom side with gaps of {lengths[0]} and {lengths[1]} nm")
    problems = run(edit_layout(gds, tmp_path / "npn_pair.gds", widen))
    assert len(problems) == 1 and "has a 8.000 um stretch" in problems[0], problems


def test_ring_that_is_no_rectangle_fails(pair_layout, tmp_path):
    gds, _ = pair_layout

    def bump(layout, top):
        # Grow a tab of diffusion and implant out of the bottom side
        outer, _ = ring_frame(layout, top)
        tab = db.Box(outer.center().x - 500, outer.bottom - 500, outer.center().x + 500, outer.bottom + 10)
        for name in ("Activ", "pSD"):
            top.shapes(layout.layer(*kit.layer(name))).insert(tab)

    progress("ring with a tab on its bottom side")
    problems = run(edit_layout(gds, tmp_path / "npn_pair.gds", bump))
    assert problems == ["pair: the guard ring is not a rectangular frame, so its sides cannot be checked"], problems


# Flattened layouts: the units are found from their drawn shapes, so a flat copy is judged as the cell

def flatten(layout, top):
    top.flatten(-1, True)


@pytest.mark.parametrize("name", ["follower_clamps", "npn_pair"])
def test_flattened_cell_passes(cell_layouts, tmp_path, name):
    gds = cell_layouts[name]
    progress(f"{name} flattened into its top cell")
    flat = edit_layout(gds, tmp_path / gds.name, flatten)
    layout = db.Layout()
    layout.read(str(flat))
    assert not any(True for _ in layout.top_cell().each_inst())
    assert run(flat) == run(gds) == []


def edit_flat_unit(position, change):
    """Flatten the top cell, then let 'change' act on every shape that lay in one npn13G2 instance's outline."""
    def edit(layout, top):
        outline = units_by_x(top)[position].bbox()
        flatten(layout, top)
        for index in layout.layer_indexes():
            for shape in list(top.shapes(index).each()):
                if shape.bbox().inside(outline):
                    change(shape)
    return edit


@pytest.mark.parametrize("end,position", [("left", 0), ("right", -1)])
def test_flattened_dummy_deleted_fails(cell_layouts, tmp_path, end, position):
    gds = cell_layouts["follower_clamps"]
    progress(f"flattened follower_clamps with the shapes of its {end} dummy deleted")
    problems = run(edit_layout(gds, tmp_path / gds.name, edit_flat_unit(position, lambda shape: shape.delete())))
    assert any(f"no dummy at the {end} end" in problem for problem in problems), problems


def test_flattened_unit_moved_fails(cell_layouts, tmp_path):
    gds = cell_layouts["follower_clamps"]
    step = kit.grid_dbu()
    progress(f"flattened follower_clamps with the shapes of Q3 moved by {step} nm")
    problems = run(edit_layout(gds, tmp_path / gds.name,
                               edit_flat_unit(1, lambda shape: shape.transform(db.Trans(step, 0)))))
    assert any("Q3 at x=" in problem and "are not mirror images" in problem for problem in problems), problems

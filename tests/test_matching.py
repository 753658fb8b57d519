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

# Resistor arrays, the timing capacitor and their wiring
import importlib.util
import json
import shutil
import sys

import klayout.db as db
import pytest

from aeglay import cells, kit
from aeglay.blocks import relaxation_clock as block
from aeglay.checks import matching
from aeglay.layout import guard_ring, pcell
from conftest import ROOT, edit_layout, progress

sys.path.insert(0, str(ROOT / "scripts"))
SPEC = importlib.util.spec_from_file_location("net_capacitance", ROOT / "scripts" / "net_capacitance.py")
net_capacitance = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(net_capacitance)
NETLIST = ROOT / "tests" / "cases" / "net_capacitance.spice"


def run(gds):
    return matching.check(str(gds), str(gds.with_suffix(".json")))


def unit_cells(layout, name):
    """The PCell variants of one device in a layout, narrowest first."""
    return sorted((cell for cell in layout.each_cell() if cell.name.startswith(name)),
                  key=lambda cell: cell.bbox().width())


def label(top, layer, text, point):
    top.shapes(top.layout().layer(*kit.layer(layer))).insert(db.Text(text, db.Trans(point.x, point.y)))


def instances(top, name):
    return sorted((instance for instance in top.each_inst() if instance.cell.name.startswith(name)),
                  key=lambda instance: (-instance.trans.disp.y, instance.trans.disp.x))


# Resistor arrays

def labelled_strings(source, target, order):
    """load_strings rebuilt with its units in another order, each pin named by a label, not by wiring."""
    layout = db.Layout()
    layout.read(str(source))
    unit = unit_cells(layout, "rppd")[0]
    row = sorted(instance.trans.disp.x for instance in instances(layout.top_cell(), "rppd"))
    pitch = row[1] - row[0]
    old = layout.top_cell()
    top = layout.create_cell("rebuilt")
    size = block.load_strings_size()
    ends = {}
    for string, start in size.entries().items():
        nodes = size.string(string).nodes()
        at_top = start == "top"
        for number in range(1, size.string(string).units + 1):
            pair = (nodes[number - 1], nodes[number])
            ends[f"{string}_{number}"] = pair if at_top else pair[::-1]
            at_top = not at_top
    pins = sorted((polygon.bbox() for polygon in
                   db.Region(unit.shapes(layout.layer(*kit.layer("Metal1.pin")))).merged().each()),
                  key=lambda box: box.bottom)
    for index, name in enumerate(order):
        top.insert(db.CellInstArray(unit.cell_index(), db.Trans(index * pitch, 0)))
        upper, lower = ("VSS", "VSS") if name == cells.DUMMY else ends[name]
        label(top, "Metal1.text", upper, pins[1].moved(index * pitch, 0).center())
        label(top, "Metal1.text", lower, pins[0].moved(index * pitch, 0).center())
    guard_ring.surround(top, "VSS")
    old.delete()
    top.name = "load_strings"
    layout.write(str(target))
    shutil.copy(source.with_suffix(".json"), target.with_suffix(".json"))
    return target


def test_labelled_strings_pass(cell_layouts, tmp_path):
    gds = cell_layouts["load_strings"]
    progress("load_strings rebuilt from labels in its own order")
    assert run(labelled_strings(gds, tmp_path / "load_strings.gds", block.load_strings_size().order)) == []


@pytest.mark.parametrize("end", ["left", "right"])
def test_sides_swapped_at_a_row_end_fail(cell_layouts, tmp_path, end):
    gds = cell_layouts["load_strings"]
    order = list(block.load_strings_size().order)
    # Swap the outermost unit of one side with its neighbour of the other side
    first, second = (1, 2) if end == "left" else (len(order) - 3, len(order) - 2)
    order[first], order[second] = order[second], order[first]
    progress(f"load_strings with {order[second]} and {order[first]} swapped at the {end} end")
    problems = run(labelled_strings(gds, tmp_path / "load_strings.gds", order))
    assert any("centroid" in problem for problem in problems), problems


@pytest.mark.parametrize("name,string", [("reference_resistor", "RREF"), ("load_strings", "RB1")])
def test_string_with_a_unit_missing_fails(cell_layouts, tmp_path, name, string):
    gds = cell_layouts[name]
    order = json.loads(gds.with_suffix(".json").read_text())["parameters"]["order"][0]

    def delete(layout, top):
        row = sorted(instances(top, "rppd"), key=lambda instance: instance.trans.disp.x)
        row[order.index(f"{string}_2")].delete()

    progress(f"{name} without unit 2 of {string}")
    problems = run(edit_layout(gds, tmp_path / gds.name, delete))
    assert any(problem.startswith(f"{string} has ") and "in its record" in problem for problem in problems), problems


def test_string_order_is_refused_when_a_unit_is_missing():
    size = block.load_strings_size()
    order = tuple(name for name in size.order if name != "RA2_2")
    progress("load_strings size whose row lacks RA2_2")
    with pytest.raises(cells.CircuitError, match="not the units"):
        cells.ResistorArraySize(size.cell, size.width, size.length, size.strings, order, size.groups,
                                size.ports).validate()


def test_load_strings_order_centres_every_string():
    size = block.load_strings_size()
    middle = (len(size.order) - 1) / 2
    progress("load_strings: offsets of each string's units from the row's centre")
    for string in size.strings:
        offsets = [index - middle for index, name in enumerate(size.order) if name.startswith(string.name + "_")]
        assert len(offsets) == string.units and sum(offsets) == 0, (string.name, offsets)


# Timing capacitor

def labelled_caps(source, target, top_nets):
    """timing_cap rebuilt with its plates named by labels in the arrangement given, rows from the bottom."""
    layout = db.Layout()
    layout.read(str(source))
    dummy, unit = unit_cells(layout, "cmim")
    old = layout.top_cell()
    placed = instances(old, "cmim")
    rows = {}
    for instance in placed:
        rows.setdefault(instance.trans.disp.y, []).append(instance)
    top = layout.create_cell("rebuilt")
    mim = db.Region(unit.shapes(layout.layer(*kit.layer("MIM")))).bbox()
    for row_index, (_, row) in enumerate(sorted(rows.items())):
        row.sort(key=lambda instance: instance.trans.disp.x)
        for column, instance in enumerate(row):
            top.insert(db.CellInstArray(instance.cell_index, instance.trans))
            if instance.cell_index == dummy.cell_index():
                nets = ("VSS", "VSS")
                centre = db.Region(dummy.shapes(layout.layer(*kit.layer("MIM")))).bbox().center()
            else:
                net = top_nets[row_index][column - 1]
                nets = (net, "E2" if net == "E1" else "E1")
                centre = mim.center()
            point = instance.trans * centre
            label(top, "TopMetal1.text", nets[0], point)
            label(top, "Metal5.text", nets[1], point)
    old.delete()
    top.name = "timing_cap"
    layout.write(str(target))
    shutil.copy(source.with_suffix(".json"), target.with_suffix(".json"))
    return target


def test_labelled_caps_pass(cell_layouts, tmp_path):
    gds = cell_layouts["timing_cap"]
    progress("timing_cap rebuilt from labels, E1 on one diagonal")
    assert run(labelled_caps(gds, tmp_path / "timing_cap.gds", block.timing_cap_size().top_nets)) == []


def test_each_orientation_side_by_side_fails(cell_layouts, tmp_path):
    gds = cell_layouts["timing_cap"]
    progress("timing_cap in the order E1, E1, E2, E2")
    problems = run(labelled_caps(gds, tmp_path / "timing_cap.gds", (("E1", "E1", "E2", "E2"),)))
    assert any("centroid" in problem for problem in problems), problems


def test_timing_cap_is_one_abba_row(cell_layouts):
    order = json.loads(cell_layouts["timing_cap"].with_suffix(".json").read_text())["parameters"]["order"]
    progress(f"timing_cap order {order}")
    assert order == [["dummy", "CT_E1", "CT_E2", "CT_E2", "CT_E1", "dummy"]]


@pytest.mark.parametrize("end", ["left", "right"])
def test_cap_dummy_deleted_at_either_end_fails(cell_layouts, tmp_path, end):
    gds = cell_layouts["timing_cap"]

    def delete(layout, top):
        dummy, _ = unit_cells(layout, "cmim")
        ends = sorted((instance for instance in instances(top, "cmim") if instance.cell_index == dummy.cell_index()),
                      key=lambda instance: instance.trans.disp.x)
        (ends[0] if end == "left" else ends[-1]).delete()

    progress(f"timing_cap with its {end} dummy deleted")
    problems = run(edit_layout(gds, tmp_path / gds.name, delete))
    assert any(f"no dummy at the {end} end" in problem for problem in problems), problems


@pytest.mark.parametrize("device", ["CT_E1", "CT_E2"])
def test_cap_unit_one_grid_step_off_fails(cell_layouts, tmp_path, device):
    gds = cell_layouts["timing_cap"]
    order = json.loads(gds.with_suffix(".json").read_text())["parameters"]["order"]

    def shift(layout, top):
        rows = {}
        for instance in instances(top, "cmim"):
            rows.setdefault(instance.trans.disp.y, []).append(instance)
        for row, names in zip(sorted(rows, reverse=True), order):
            for instance, name in zip(sorted(rows[row], key=lambda each: each.trans.disp.x), names):
                if name == device:
                    instance.transform(db.Trans(kit.grid_dbu(), 0))
                    return

    progress(f"timing_cap with one unit of {device} moved by one grid step")
    problems = run(edit_layout(gds, tmp_path / gds.name, shift))
    assert any("centroid" in problem for problem in problems), problems


def test_cap_arrangement_with_like_neighbours_is_refused():
    size = block.timing_cap_size()
    progress("two-row cap array with E1 over E1")
    with pytest.raises(cells.CircuitError, match="column"):
        cells.CapArraySize(size.cell, size.side, size.dummy_width, (("E1", "E2"), ("E1", "E2"))).validate()
    progress("two-row cap array with E1 beside E1")
    with pytest.raises(cells.CircuitError, match="two-row"):
        cells.CapArraySize(size.cell, size.side, size.dummy_width, (("E1", "E1"), ("E2", "E2"))).validate()


def test_timing_cap_row_keeps_its_span(cell_layouts):
    record = json.loads(cell_layouts["timing_cap"].with_suffix(".json").read_text())
    parameters = record["parameters"]
    span = 4 * parameters["side"] + 2 * parameters["dummy_width"] + 5 * parameters["gap_um"]
    progress(f"timing_cap: side {parameters['side']} um, dummies {parameters['dummy_width']} um, "
             f"gaps {parameters['gap_um']} um, row {span:.3f} um against {block.TIMING_CAP_SPAN} um")
    assert block.TIMING_CAP_SPAN - kit.grid_um() - 1e-9 <= span <= block.TIMING_CAP_SPAN + 1e-9


def test_cap_row_too_short_for_its_units_is_refused():
    size = block.timing_cap_size()
    progress("timing_cap asked for a row no longer than its units and nominal dummies")
    with pytest.raises(cells.CircuitError, match="does not hold"):
        cells.CapArraySize(size.cell, size.side, size.dummy_width, size.top_nets,
                           span=4 * size.side + 2 * size.dummy_width).validate()


def test_garbled_cap_record_fails(cell_layouts, tmp_path):
    gds = cell_layouts["timing_cap"]
    record = tmp_path / "timing_cap.json"
    record.write_text(gds.with_suffix(".json").read_text()[:200])
    progress("timing_cap record cut short")
    with pytest.raises(matching.records.RecordError, match="not JSON"):
        matching.check(str(gds), str(record))


# Wiring capacitance

def test_net_capacitance_by_hand():
    progress(f"{NETLIST.name}: E1 and E2 against a sum by hand")
    result = net_capacitance.summary(NETLIST, ["E1", "E2"])
    # E1: 5.5 fF to VSS and 12.2 fF to the substrate; E2: 6.1 fF and 11.5 fF; 13.6159 fF between them
    assert result["E1"]["ground"] == pytest.approx(17.7e-15, rel=1e-9)
    assert result["E2"]["ground"] == pytest.approx(17.6e-15, rel=1e-9)
    assert result["E1"]["E2"] == result["E2"]["E1"] == pytest.approx(13.6159e-15, rel=1e-9)
    # 0.1 fF over a mean of 17.65 fF
    assert net_capacitance.difference_pct(17.7, 17.6) == pytest.approx(0.56657, abs=1e-5)


@pytest.mark.parametrize("limit,code", [(0.56, 1), (0.57, 0)])
@pytest.mark.parametrize("nets", [["E1", "E2"], ["E2", "E1"]])
def test_net_capacitance_limit(limit, code, nets, capsys):
    progress(f"{' and '.join(nets)} against a limit of {limit} %")
    assert net_capacitance.main([str(NETLIST), *nets, "--limit", str(limit)]) == code
    assert ("FAIL" if code else "PASS") in capsys.readouterr().out


def test_net_capacitance_of_a_missing_net_fails(capsys):
    progress("a net that the netlist does not hold")
    assert net_capacitance.main([str(NETLIST), "E1", "E3"]) == 2
    assert "no capacitor on E3" in capsys.readouterr().out


@pytest.mark.parametrize("line", ["Cw9 E1 VSS 1.2.3f", "Cw9 E1 VSS", "Cw9 E1 VSS 2q"])
def test_net_capacitance_of_a_garbled_line_fails(tmp_path, line):
    netlist = tmp_path / "garbled.spice"
    netlist.write_text(NETLIST.read_text().replace(".ends", line + "\n.ends"))
    progress(f"netlist with the line '{line}'")
    with pytest.raises(net_capacitance.CapacitanceError):
        net_capacitance.summary(netlist, ["E1", "E2"])


def test_net_capacitance_of_a_missing_netlist_fails(tmp_path):
    progress("no netlist")
    with pytest.raises(net_capacitance.CapacitanceError, match="no netlist"):
        net_capacitance.summary(tmp_path / "absent.spice", ["E1", "E2"])


# Folded resistor

def test_folded_resistor_keeps_the_schematic_length(cell_layouts):
    gds = cell_layouts["cascode_resistor"]
    layout = db.Layout()
    layout.read(str(gds))
    size = block.cascode_resistor_size()
    body = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*kit.layer("PolyRes")))).merged()
    area = sum(polygon.area() for polygon in body.each())
    record = json.loads(gds.with_suffix(".json").read_text())
    progress(f"cascode_resistor: {record['parameters']['stripe_um']} um stripes, {size.bends} bends, "
             f"PolyRes {area / 1e6:.3f} um2")
    # 4 stripes of 37.865 um and 3 bends: area over the 0.5 um width is the schematic's 155 um
    assert area == kit.dbu(size.width) * kit.dbu(size.length)
    assert record["parameters"]["stripe_um"] * (size.bends + 1) < size.length

# klayout-pex driver, test structures and reduction
import os
import subprocess
import sys

import pytest

from aeglay.extract import klayout_pex as kpex
from aeglay.extract import compare, reduce, resimulate, structures
from conftest import ROOT, progress

CASES = ROOT / "tests" / "cases"
FF = 1e-15

# Hand figures from the kit's nominal Magic rules (libs.tech/magic/ihp-sg13g2-extract.tech)
# Metal1 over substrate: areacap 35.015 aF/um2, perimeter 39.585 aF/um
# Metal2 over Metal1: overlap 67.225 aF/um2, sideoverlap of Metal2 onto Metal1 49.543 aF/um
# Metal1 under Metal2: sideoverlap of Metal1 onto Metal2 31.073 aF/um
# Sheet resistance: Metal1 110 mohm/sq, Metal2 88 mohm/sq
HAND = {
    "PLATE5": 25 * 35.015e-3 + 20 * 39.585e-3,              # 1.667075 fF
    "PLATE20": 400 * 35.015e-3 + 80 * 39.585e-3,            # 17.173 fF
    "PLATE50": 2500 * 35.015e-3 + 200 * 39.585e-3,          # 95.4545 fF
    "LINE20": 20 * 67.225e-3 + 42 * 49.543e-3,              # 3.425306 fF
    "LINE50": 50 * 67.225e-3 + 102 * 49.543e-3,             # 8.414636 fF
    "LINE100": 100 * 67.225e-3 + 202 * 49.543e-3,           # 16.730186 fF
    "SWAPPED100": 100 * 67.225e-3 + 202 * 31.073e-3,        # 12.999246 fF
    "RES1": 0.110 * 99,                                      # 10.89 ohm
    "RES2": 0.088 * 99,                                      # 8.712 ohm
}


def in_base_units(name, value):
    return value if name.startswith("RES") else value * FF


# Hand figures read from the kit

def test_hand_figures_come_from_the_kit_tables():
    found = {structure.name: structure.hand for structure in structures.structures(structures.kit_tables())}
    progress(", ".join(f"{name} {value:.4g}" for name, value in found.items()))
    assert set(found) == set(HAND)
    for name, value in HAND.items():
        assert found[name] == pytest.approx(in_base_units(name, value), rel=1e-9), name


def test_kit_tables_fail_on_a_missing_file_or_entry(tmp_path):
    progress("no rule file, then a file without Metal1's area capacitance")
    with pytest.raises(structures.StructureError, match="no extraction rule file"):
        structures.kit_tables(tmp_path / "none.tech")
    rules = tmp_path / "rules.tech"
    rules.write_text("variants ()\n defaultperimeter allm1 metal1 39.585\n")
    with pytest.raises(structures.StructureError, match="no areacap allm1"):
        structures.plate_hand(5.0, structures.kit_tables(rules))


def test_kit_tables_fail_on_a_twice_given_entry(tmp_path):
    progress("the same nominal entry twice")
    rules = tmp_path / "rules.tech"
    rules.write_text("variants ()\n defaultareacap allm1 metal1 35.015\n defaultareacap allm1 metal1 36.0\n")
    with pytest.raises(structures.StructureError, match="given twice"):
        structures.kit_tables(rules)


def test_kit_tables_take_the_nominal_variant(tmp_path):
    progress("a corner variant after the nominal one is left out")
    rules = tmp_path / "rules.tech"
    rules.write_text("variants (),(lvs)\n resist (allm2)/metal2 88\nvariants (hrhc)\n resist (allm2)/metal2 103\n")
    assert structures.kit_tables(rules)[("resist", "allm2")] == 88.0


# Tolerance

@pytest.mark.parametrize("ratio,passes", [(1.1001, False), (1.0999, True), (0.8999, False), (0.9001, True),
                                          (2.0, False), (0.5, False)])
def test_tolerance_edges(ratio, passes):
    progress(f"ratio {ratio} against 10 %")
    assert structures.within(ratio * 17.173, 17.173)[0] is passes


def test_tolerance_needs_a_positive_hand_figure():
    with pytest.raises(structures.StructureError, match="not positive"):
        structures.within(1.0, 0.0)


# Structures against klayout-pex

@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """Extract both structure layouts once with klayout-pex."""
    folder = tmp_path_factory.mktemp("structures")
    found = {}
    for kind, mode in (("capacitance", "CC"), ("resistance", "RC")):
        progress(f"klayout-pex on the {kind} structures ({mode})")
        gds = structures.draw(folder / f"{kind}.gds", kind)
        table, _ = kpex.extract(gds, folder / kind, mode=mode)
        found[kind] = kpex.read_table(table)
    return found


def figure(extracted, name):
    structure = next(item for item in structures.structures(structures.kit_tables()) if item.name == name)
    kind = "resistance" if structure.kind == "resistor" else "capacitance"
    return structures.extracted(structure, extracted[kind])


@pytest.mark.parametrize("name", list(HAND))
def test_structure_within_tolerance(extracted, name):
    value = figure(extracted, name)
    passed, ratio = structures.within(value, in_base_units(name, HAND[name]))
    progress(f"{name}: klayout-pex over hand {ratio:.4f}")
    assert passed


def test_swapped_plate_is_caught(extracted):
    line, swapped = figure(extracted, "LINE100"), figure(extracted, "SWAPPED100")
    progress(f"Metal2 line over Metal1 {line / FF:.3f} fF, Metal1 line under Metal2 {swapped / FF:.3f} fF")
    assert not structures.within(swapped, HAND["LINE100"] * FF)[0]
    assert not structures.within(line, HAND["SWAPPED100"] * FF)[0]


def test_factor_of_two_is_caught(extracted):
    value = figure(extracted, "PLATE20")
    progress("twice and half the plate's capacitance")
    assert not structures.within(2 * value, HAND["PLATE20"] * FF)[0]
    assert not structures.within(value / 2, HAND["PLATE20"] * FF)[0]


# Driver

@pytest.mark.parametrize("python,message", [("", "none was found"), (sys.executable, "is not Python 3.12")])
def test_make_needs_python_312(python, message):
    progress(f"make kpex-venv with KPEX_PYTHON='{python}'")
    # Both checks stop the recipe before the environment is touched
    result = subprocess.run(["make", "-B", "--no-print-directory", f"KPEX_PYTHON={python}", "build/kpex-venv/installed"],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert message in result.stderr


def test_driver_fails_on_a_missing_layout(tmp_path):
    progress("no GDS")
    with pytest.raises(kpex.ExtractionError, match="no layout"):
        kpex.extract(tmp_path / "none.gds", tmp_path / "out")


def test_driver_fails_without_klayout_pex(tmp_path, monkeypatch):
    progress("KPEX pointing at nothing")
    gds = structures.draw(tmp_path / "capacitance.gds", "capacitance")
    monkeypatch.setenv("KPEX", str(tmp_path / "bin" / "kpex"))
    with pytest.raises(kpex.ExtractionError, match="not installed"):
        kpex.extract(gds, tmp_path / "out")


def test_driver_fails_when_klayout_pex_fails(tmp_path, monkeypatch):
    progress("a kpex that exits with 3")
    command = tmp_path / "kpex"
    command.write_text("#!/bin/sh\necho broken\nexit 3\n")
    command.chmod(0o755)
    gds = structures.draw(tmp_path / "capacitance.gds", "capacitance")
    monkeypatch.setenv("KPEX", str(command))
    with pytest.raises(kpex.ExtractionError, match="exited with 3"):
        kpex.extract(gds, tmp_path / "out")


def test_driver_fails_when_klayout_pex_writes_nothing(tmp_path, monkeypatch):
    progress("a kpex that exits with 0 and writes no netlist")
    command = tmp_path / "kpex"
    command.write_text("#!/bin/sh\nexit 0\n")
    command.chmod(0o755)
    gds = structures.draw(tmp_path / "capacitance.gds", "capacitance")
    monkeypatch.setenv("KPEX", str(command))
    with pytest.raises(kpex.ExtractionError, match="not one of each"):
        kpex.extract(gds, tmp_path / "out")


def test_block_netlist_without_clk_fails():
    progress("kpex_no_clk.spice")
    with pytest.raises(kpex.ExtractionError, match="no port CLK"):
        kpex.block_netlist(CASES / "kpex_no_clk.spice", "relaxation_clock")


def test_block_netlist_without_a_bench_net_fails(tmp_path):
    progress("no net VCAS")
    path = tmp_path / "cut.spice"
    path.write_text((CASES / "kpex_block.spice").read_text().replace(" VCAS ", " "))
    with pytest.raises(kpex.ExtractionError, match="no net VCAS"):
        kpex.block_netlist(path, "relaxation_clock")


def test_block_netlist_garbled_fails(tmp_path):
    progress("a capacitor without a value, a stray element, no .ENDS")
    text = (CASES / "kpex_block.spice").read_text()
    for broken, message in ((text.replace("Cext_5 NG P 0.5f", "Cext_5 NG P"), "cannot read"),
                            (text.replace("Cext_5 NG P 0.5f", "L1 NG P 1n"), "not a capacitor"),
                            (text.replace("Cext_5 NG P 0.5f", "Cext_5 NG P half"), "not a capacitance"),
                            (text.replace(".ENDS relaxation_clock", ""), "no .ENDS"),
                            (text.replace(".SUBCKT relaxation_clock", ".SUBCKT other"), "0 subcircuits")):
        path = tmp_path / "broken.spice"
        path.write_text(broken)
        with pytest.raises(kpex.ExtractionError, match=message):
            kpex.block_netlist(path, "relaxation_clock")


def test_block_netlist_wraps_and_renames():
    progress("kpex_block.spice into the block's port order")
    text = kpex.block_netlist(CASES / "kpex_block.spice", "relaxation_clock")
    lines = text.splitlines()
    assert ".subckt relaxation_clock VDD VSS EN CLK" in lines
    assert any(line.startswith("Xkpex E1 E2 NG P Y X VCAS VDD EN CLK VSS RA1_N1 ") for line in lines)
    assert "X3 VDD RA1_N1 VSS rppd w=1e-06 l=1.52e-05 ps=0 b=0 m=1" in lines
    assert "X2 CLK EN VSS VSS sg13_hv_nmos w=3e-06 l=4.5e-07 as=1.02e-12 ad=1.02e-12 ps=6.68e-06 pd=6.68e-06" in lines
    capacitors = {tuple(line.split()[1:3]): float(line.split()[3]) for line in lines if line.startswith("C")}
    # Two 2 fF in series through the floating net, and the substrate on VSS
    assert capacitors[("E1", "VSS")] == pytest.approx(1.0 * FF)
    assert capacitors[("E2", "VSS")] == pytest.approx(1.0 * FF)
    assert capacitors[("E1", "E2")] == pytest.approx(24.2 * FF)
    assert "$" not in text.replace("*", "")


def test_block_netlist_runs_in_ngspice(tmp_path):
    progress("the wrapped case in an ngspice operating point")
    (tmp_path / "block.spice").write_text(kpex.block_netlist(CASES / "kpex_block.spice", "relaxation_clock"))
    (tmp_path / ".spiceinit").write_text(resimulate.kit.spiceinit().read_text() + "\nset num_threads=1\n")
    (tmp_path / "run.sp").write_text("wrapped case\n.lib cornerMOShv.lib mos_tt\n.lib cornerRES.lib res_typ\n"
                                     ".lib cornerCAP.lib cap_typ\n.include block.spice\nvdd VDD 0 2.5\n"
                                     "ven EN 0 2.5\nxdut VDD 0 EN CLK relaxation_clock\n.options rshunt=1e12\n"
                                     ".control\nop\nprint v(xdut.RA1_N1)\n.endc\n.end\n")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, env=environment, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "v(xdut.ra1_n1)" in result.stdout.lower()


# Table of klayout-pex

def test_table_totals_and_pairs():
    elements = kpex.read_table(CASES / "kpex_table.csv")
    totals = kpex.net_totals(elements, ("E1", "E2", "B1"))
    progress(", ".join(f"{net} {value / FF:.2f} fF" for net, value in totals.items()))
    assert totals["E1"] == pytest.approx(25.7 * FF)
    assert totals["E2"] == pytest.approx(27.45 * FF)
    assert totals["B1"] == pytest.approx(0.75 * FF)
    assert kpex.capacitance_between(elements, "E2", "E1") == pytest.approx(24.2 * FF)
    assert structures.resistance_between(elements, "RES2A", "RES2B") == pytest.approx(8.712)


def test_table_without_a_net_fails():
    with pytest.raises(kpex.ExtractionError, match="no capacitor on B2"):
        kpex.net_totals(kpex.read_table(CASES / "kpex_table.csv"), ("E1", "B2"))


@pytest.mark.parametrize("text,message", [
    ("", "header"),
    ("Device,Net1,Net2,Capacitance [fF],Resistance [Ω]\nC1,A,B,1,\n", "header"),
    ("Device;Net1;Net2;Capacitance [fF];Resistance [Ω]\n", "no element"),
    ("Device;Net1;Net2;Capacitance [fF];Resistance [Ω]\nC1;A;B;1\n", "cannot read"),
    ("Device;Net1;Net2;Capacitance [fF];Resistance [Ω]\nC1;A;B;1;2\n", "capacitance or a resistance"),
    ("Device;Net1;Net2;Capacitance [fF];Resistance [Ω]\nC1;A;B;one;\n", "not a number"),
])
def test_garbled_table_fails(tmp_path, text, message):
    path = tmp_path / "table.csv"
    path.write_text(text)
    with pytest.raises(kpex.ExtractionError, match=message):
        kpex.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(kpex.ExtractionError, match="no table"):
        kpex.read_table(tmp_path / "none.csv")


@pytest.mark.parametrize("raw,name", [("\\$13.RA1_N1", "RA1_N1"), ("$I1874", "kpex_I1874"), ("sub!", "VSS"),
                                      ("VSUBS", "VSS"), ("E1", "E1")])
def test_node_names(raw, name):
    assert kpex.node_name(raw) == name


def test_unreadable_node_name_fails():
    with pytest.raises(kpex.ExtractionError, match="no name that ngspice can read"):
        kpex.node_name("A|B")


# Reduction of floating nets

def test_star_reduction_by_hand():
    progress("floating F with 1, 2 and 3 fF to A, B and VSS")
    reduced, count = reduce.eliminate([("A", "F", 1 * FF), ("B", "F", 2 * FF), ("F", "VSS", 3 * FF)],
                                      {"A", "B", "VSS"})
    found = {(first, second): value for first, second, value in reduced}
    # Star to mesh: c_ij = c_i c_j / (c_A + c_B + c_VSS)
    assert count == 1
    assert found[("A", "B")] == pytest.approx(2 / 6 * FF)
    assert found[("A", "VSS")] == pytest.approx(3 / 6 * FF)
    assert found[("B", "VSS")] == pytest.approx(6 / 6 * FF)


def test_chain_reduction_by_hand():
    progress("A, 2 fF, F1, 2 fF, F2, 2 fF, VSS, and 1 fF direct from A to VSS")
    reduced, count = reduce.eliminate([("A", "F1", 2 * FF), ("F1", "F2", 2 * FF), ("F2", "VSS", 2 * FF),
                                       ("A", "VSS", 1 * FF)], {"A", "VSS"})
    assert count == 2
    assert reduced == [("A", "VSS", pytest.approx((1 + 2 / 3) * FF))]


def test_island_without_kept_net_is_dropped():
    reduced, count = reduce.eliminate([("F1", "F2", 1 * FF), ("A", "VSS", 1 * FF)], {"A", "VSS"})
    assert count == 2 and reduced == [("A", "VSS", pytest.approx(1 * FF))]


def test_negative_capacitor_fails():
    with pytest.raises(reduce.ReductionError, match="has"):
        reduce.eliminate([("A", "F", -1 * FF)], {"A"})


# Re-simulation and comparison

@pytest.mark.parametrize("frequency,passes", [(7.999, False), (8.001, True), (11.999, True), (12.001, False)])
def test_frequency_row_edges(frequency, passes):
    row = resimulate.frequency_row()
    assert row == (8.0, 12.0)
    if passes:
        resimulate.judge(frequency, row)
    else:
        with pytest.raises(resimulate.ResimulationError, match="outside the frequency row"):
            resimulate.judge(frequency, row)


def test_signoff_figures(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nfrequency,tt temp=27,9.67065,MHz,layout\n"
                      "frequency,slow temp=27,8.07323,MHz,layout\nfrequency,tt temp=85,9.6,MHz,layout\n")
    assert resimulate.signoff_figures(values, ["tt", "slow"], 27.0) == {"tt": 9.67065, "slow": 8.07323}
    with pytest.raises(resimulate.ResimulationError, match="no frequency figure at fast"):
        resimulate.signoff_figures(values, ["tt", "fast"], 27.0)
    with pytest.raises(resimulate.ResimulationError, match="no .*values"):
        resimulate.signoff_figures(tmp_path / "none" / "values.csv", ["tt"], 27.0)
    values.write_text("row,where,value,unit,netlist\nfrequency,tt at 27,9.67065,MHz,layout\n")
    with pytest.raises(resimulate.ResimulationError, match="cannot read the point"):
        resimulate.signoff_figures(values, ["tt"], 27.0)


@pytest.mark.parametrize("value,reference,expected", [(10.1, 10.0, 1.0), (10.0, 10.1, -0.990099)])
def test_difference_sign(value, reference, expected):
    assert compare.difference_pct(value, reference) == pytest.approx(expected, rel=1e-5)


def test_net_table_against_magic(tmp_path):
    progress("kpex_block.spice beside a small Magic netlist")
    magic = tmp_path / "magic.spice"
    magic.write_text("* Magic\nC1 E1 VSS 10f\nC2 E2 VSS 12.5f\nC3 B1 VSS 1f\nC4 B2 VSS 2f\n")
    block = tmp_path / "block.spice"
    block.write_text(kpex.block_netlist(CASES / "kpex_block.spice", "relaxation_clock") + "C90 B1 VSS 0.5f\nC91 B2 VSS 3f\n")
    table = tmp_path / "table.csv"
    table.write_text((CASES / "kpex_table.csv").read_text() + "C9;B2;VSS;3;\n")
    rows = {row["net"]: row for row in compare.net_table(magic, table, block)}
    # E1 sees 24.2 fF to E2 and 2 fF in series with 2 fF to VSS once the floating net goes
    assert rows["E1"]["kpex_reduced"] == pytest.approx(25.2)
    assert rows["E1"]["kpex"] == pytest.approx(25.7)
    assert rows["E1"]["difference_pct"] == pytest.approx(152.0)
    assert rows["B2"]["difference_pct"] == pytest.approx(50.0)
    magic.write_text("* Magic\nC1 E1 VSS 10f\nC2 E2 VSS 12.5f\nC3 B1 VSS 1f\n")
    with pytest.raises(compare.ComparisonError, match="B2"):
        compare.net_table(magic, table, block)


def test_window_follows_the_signoff_bench():
    arguments = resimulate.window()
    progress(f"until {arguments.until}, start {arguments.start}, periods {arguments.periods}")
    assert (arguments.until, arguments.start, arguments.periods, arguments.hand) == (1.8e-6, 1.1e-6, 4, False)


@pytest.mark.parametrize("text,message", [
    ("[[bench]]\nname = \"line\"\npost = \"python3 -m aeglay.measure line\"\n", "no single oscillation bench"),
    ("[[bench]]\nname = \"oscillation\"\npost = \"python3 -m other oscillation\"\n", "is not aeglay.measure"),
    ("[[bench]]\nname = \"oscillation\"\npost = \"python3 -m aeglay.measure oscillation --periods four\"\n",
     "cannot read"),
    ("[[bench]\n", "cannot read"),
])
def test_window_fails_on_a_bad_configuration(tmp_path, text, message):
    config = tmp_path / "clock.toml"
    config.write_text(text)
    with pytest.raises(resimulate.ResimulationError, match=message):
        resimulate.window(config)


def test_window_fails_without_a_configuration(tmp_path):
    with pytest.raises(resimulate.ResimulationError, match="cannot read"):
        resimulate.window(tmp_path / "none.toml")

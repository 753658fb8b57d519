# Per-net wiring of an extracted netlist
import importlib.util

import pytest

from aeglay import wiring
from aeglay.analysis import relaxation
from aeglay.blocks.relaxation_clock import relaxation_clock
from conftest import ROOT, progress

CASE = ROOT / "tests" / "cases" / "core_wiring.spice"
EXTRACTED = ROOT / "tests" / "cases" / "tile_wiring.spice"

SPEC = importlib.util.spec_from_file_location("net_capacitance", ROOT / "scripts" / "net_capacitance.py")
net_capacitance = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(net_capacitance)

# By hand from tests/cases/core_wiring.spice, in fF: to ground (VSS, 0, untied_substrate), to the same net
# of the other side, and every capacitor on the net
HAND = {
    "E1": (80 + 15, 30, 30 + 80 + 15 + 5),
    "E2": (90 + 6.5, 30, 30 + 90 + 6.5),
    "B1": (10, 2.5, 2.5 + 10 + 0.4),
    "B2": (12, 2.5, 2.5 + 12 + 1.5),
    "C1": (6, 3, 3 + 8 + 6),
    "C2": (6.2, 3, 3 + 8.5 + 6.2),
    "L1": (5, 1, 8 + 1 + 5),
    "L2": (4, 1, 8.5 + 1 + 4),
    "T1": (2, 0.8, 0.8 + 2),
    "T2": (3, 0.8, 0.8 + 3 + 0.4),
}


def netlist(path, lines):
    path.write_text("\n".join([".subckt pair VSS"] + lines + [".ends pair"]) + "\n")
    return path


def swapped_sides(text):
    """The netlist with the two sides of every core net exchanged."""
    for first, second in wiring.CORE_PAIRS:
        for name in (first, first.lower()):
            other = second if name == first else second.lower()
            text = text.replace(f" {name} ", " @@ ").replace(f" {other} ", f" {name} ").replace(" @@ ", f" {other} ")
    return text


# Sums by hand

def test_core_wiring_by_hand():
    progress(f"{CASE.name}: ten nets against sums by hand")
    result = wiring.core_wiring(CASE)
    for net, (ground, other_side, total) in HAND.items():
        assert result[net].ground == pytest.approx(ground * 1e-15, rel=1e-9), net
        assert result[net].other_side == pytest.approx(other_side * 1e-15, rel=1e-9), net
        assert result[net].total == pytest.approx(total * 1e-15, rel=1e-9), net


def test_switching_capacitance_by_hand():
    # By hand: total plus the other side's coupling once more, over B, C, L and T of both sides,
    # 15.4 + 18.5 + 20.0 + 20.7 + 15.0 + 14.5 + 3.6 + 5.0 = 112.7 fF
    result = wiring.core_wiring(CASE)
    progress(f"C_sw of {CASE.name}: {relaxation.switching_capacitance(result) * 1e15:.2f} fF")
    assert relaxation.switching_capacitance(result) == pytest.approx(112.7e-15, rel=1e-9)


def test_names_compare_without_case():
    progress("E1 asked as E1 and as e1, B2 written both ways")
    upper = wiring.summary(CASE, ["E1", "E2"])
    lower = wiring.summary(CASE, ["e1", "e2"])
    assert upper["E1"]["ground"] == lower["e1"]["ground"] == pytest.approx(95e-15, rel=1e-9)
    assert upper["E1"]["E2"] == lower["e1"]["e2"] == pytest.approx(30e-15, rel=1e-9)
    assert wiring.summary(CASE, ["B2"])["B2"]["total"] == pytest.approx(16e-15, rel=1e-9)


def test_extracted_tile_holds_the_ten_nets():
    result = wiring.core_wiring(EXTRACTED)
    progress(f"{EXTRACTED.name}: E1 {result['E1'].ground * 1e15:.1f} fF to ground, "
             f"C_sw {relaxation.switching_capacitance(result) * 1e15:.1f} fF")
    assert set(result) == set(wiring.CORE_NETS)
    assert all(result[net].total > result[net].ground + result[net].other_side for net in result)


# Balance of two nets

@pytest.mark.parametrize("order", ["smaller first", "larger first"])
def test_balance_just_past_the_limit(order):
    # By hand: 94.99 and 105.01 fF differ by 10.02 fF over a mean of 100 fF, 95.01 and 104.99 by 9.98 fF
    pairs = {"past": (94.99e-15, 105.01e-15), "inside": (95.01e-15, 104.99e-15)}
    if order == "larger first":
        pairs = {name: pair[::-1] for name, pair in pairs.items()}
    within, difference = wiring.balanced(*pairs["past"])
    progress(f"{order}: {difference:.3f} % against 10 %")
    assert not within and difference == pytest.approx(10.02, abs=1e-9)
    within, difference = wiring.balanced(*pairs["inside"])
    assert within and difference == pytest.approx(9.98, abs=1e-9)


@pytest.mark.parametrize("nets", [["A", "B"], ["B", "A"]])
@pytest.mark.parametrize("larger,code", [("105.01f", 1), ("104.99f", 0)])
def test_balance_from_the_command_line(tmp_path, capsys, nets, larger, code):
    smaller = "94.99f" if code else "95.01f"
    path = netlist(tmp_path / "pair.spice", [f"Cw0 a VSS {smaller}", f"Cw1 b VSS {larger}", "Cw2 a b 1f"])
    progress(f"{' then '.join(nets)}: {smaller} and {larger} to VSS")
    assert net_capacitance.main([str(path), *nets]) == code
    assert ("FAIL" if code else "PASS") in capsys.readouterr().out


def test_sides_in_both_orders(tmp_path):
    text = CASE.read_text()
    mirrored = tmp_path / "mirrored.spice"
    mirrored.write_text(swapped_sides(text))
    original, swapped = wiring.core_wiring(CASE), wiring.core_wiring(mirrored)
    progress("core wiring with the two sides exchanged")
    figures = {name: {net: (value.ground, value.other_side, value.total) for net, value in result.items()}
               for name, result in (("original", original), ("swapped", swapped))}
    for first, second in wiring.CORE_PAIRS:
        assert figures["swapped"][first] == pytest.approx(figures["original"][second], rel=1e-12)
        assert figures["swapped"][second] == pytest.approx(figures["original"][first], rel=1e-12)
    typical = relaxation.corner("tt")
    assert relaxation.block(typical, 27.0, wiring=swapped).frequency_mhz \
        == pytest.approx(relaxation.block(typical, 27.0, wiring=original).frequency_mhz, rel=1e-12)


# Schematic, missing and garbled netlists

def test_schematic_has_no_wiring(tmp_path):
    path = tmp_path / "relaxation_clock.spice"
    relaxation_clock().write(str(path))
    progress("schematic of the block as make netlist writes it")
    assert wiring.core_wiring(path) is None


def test_missing_netlist_fails(tmp_path):
    progress("no netlist")
    with pytest.raises(wiring.CapacitanceError, match="no netlist"):
        wiring.core_wiring(tmp_path / "absent.spice")


@pytest.mark.parametrize("line", ["Cw99 e1 VSS 1.2.3f", "Cw99 e1 VSS", "Cw99 e1 VSS 2q", "Cw99 e1 VSS c=2f"])
def test_garbled_capacitor_fails(tmp_path, line):
    path = tmp_path / "garbled.spice"
    path.write_text(CASE.read_text().replace(".ends", line + "\n.ends"))
    progress(f"netlist with the line '{line}'")
    with pytest.raises(wiring.CapacitanceError, match="garbled.spice:"):
        wiring.core_wiring(path)


@pytest.mark.parametrize("kept", [0, 4])
def test_cut_netlist_fails(tmp_path, kept):
    path = tmp_path / "cut.spice"
    path.write_text("".join(CASE.read_text().splitlines(keepends=True)[:kept]))
    progress(f"netlist cut after {kept} lines")
    with pytest.raises(wiring.CapacitanceError, match="neither an extraction nor the schematic"):
        wiring.core_wiring(path)


def test_extraction_without_a_net_fails(tmp_path):
    path = tmp_path / "no_t2.spice"
    path.write_text("".join(line for line in CASE.read_text().splitlines(keepends=True) if " t2 " not in line))
    progress("extraction without a capacitor on T2")
    with pytest.raises(wiring.CapacitanceError, match="no capacitor on T2"):
        wiring.core_wiring(path)


# Lumped wiring file

def test_lumped_file_keeps_the_figures(tmp_path):
    out = tmp_path / "lumped.spice"
    progress(f"lump {CASE.name} and read both")
    assert net_capacitance.main([str(CASE), "--lumped", str(out)]) == 0
    before, after = wiring.core_wiring(CASE), wiring.core_wiring(out)
    for net in wiring.CORE_NETS:
        for figure in ("ground", "other_side", "total"):
            assert getattr(after[net], figure) == pytest.approx(getattr(before[net], figure), rel=1e-5), (net, figure)


def test_lumping_a_schematic_fails(tmp_path):
    schematic = tmp_path / "schematic.spice"
    relaxation_clock().write(str(schematic))
    progress("lump the schematic, which holds no capacitor")
    assert net_capacitance.main([str(schematic), "--lumped", str(tmp_path / "lumped.spice")]) == 2
    assert not (tmp_path / "lumped.spice").exists()

# Relaxation clock hand analysis tests
import csv
import math
import shutil
from dataclasses import replace

import pytest

from aeglay import kit
from aeglay.analysis import relaxation
from aeglay.blocks.relaxation_core import CoreSize
from conftest import ROOT, progress

CASES = ROOT / "tests" / "cases"


def table(name):
    """Read a table of tests/cases, skipping its comment lines."""
    lines = [line for line in (CASES / name).read_text().splitlines() if not line.startswith("#")]
    return list(csv.DictReader(lines))


def point(row):
    return relaxation.corner(row["corner"]), float(row["temp"])


# Devices against their own simulations

def test_vbe_matches_simulation():
    rows = table("npn_vbe.csv")
    progress(f"V_BE of npn13G2 at {len(rows)} corners and temperatures, five currents each")
    worst = 0.0
    for row in rows:
        point_corner, temp = point(row)
        device = relaxation.Npn(point_corner.hbt)
        for name, current in (("2ua", 2e-6), ("5ua", 5e-6), ("12p5ua", 12.5e-6), ("25ua", 25e-6), ("50ua", 50e-6)):
            error = device.vbe(current, temp) - float(row[f"vbe_{name}"])
            worst = max(worst, abs(error))
            assert abs(error) < 1e-3, (row["corner"], temp, name, error)
    progress(f"largest V_BE error {worst * 1e3:.2f} mV")


def test_rppd_matches_simulation():
    rows = table("rppd_resistance.csv")
    progress(f"rppd resistance at {len(rows)} corners and temperatures")
    for row in rows:
        point_corner, temp = point(row)
        sheet = relaxation.kit_values(point_corner.res, point_corner.cap, point_corner.hbt)["rsh_rppd"]
        for name, width, length in (("r_narrow", 0.5, 100.0), ("r_unit", 1.0, 15.2), ("r_wide", 2.0, 10.0)):
            simulated = float(row[name])
            assert relaxation.rppd(width, length, temp, sheet) == pytest.approx(simulated, rel=2e-3), (row, name)


def test_cmim_matches_simulation():
    rows = table("cmim_capacitance.csv")
    progress(f"cap_cmim capacitance at {len(rows)} corners and temperatures")
    for row in rows:
        point_corner, temp = point(row)
        area = relaxation.kit_values(point_corner.res, point_corner.cap, point_corner.hbt)["cap_carea"]
        for name, side in (("c_small_ff", 10.0), ("c_large_ff", 22.51)):
            simulated = float(row[name]) * 1e-15
            assert relaxation.cmim(side, side, temp, area) == pytest.approx(simulated, rel=2e-3), (row, name)


# Core against its own simulation

def test_fit_reproduces_the_constants():
    rows = table("core_fit.csv")
    size = CoreSize(capacitor_side=float(rows[0]["capacitor_side"]), capacitor_units=int(rows[0]["capacitor_units"]))
    smaller = replace(size, capacitor_units=int(rows[1]["capacitor_units"]))
    progress("turn-on factor, switch delay and sag from the two tt 27 C runs")
    turn_on, delay, sag = relaxation.fit(size, smaller, relaxation.corner("tt"), 27.0, float(rows[0]["iref"]),
                                         (float(rows[0]["freq_mhz"]), float(rows[1]["freq_mhz"])),
                                         float(rows[0]["emitter_min_v"]))
    assert turn_on == pytest.approx(relaxation.TURN_ON_FACTOR, abs=1e-3)
    assert delay == pytest.approx(relaxation.SWITCH_DELAY, abs=1e-12)
    assert sag == pytest.approx(relaxation.SAG_FACTOR, abs=1e-3)


def test_points_belong_to_the_committed_design():
    progress("reference current and C_T of every simulated point")
    for row in table("core_points.csv"):
        point_corner, temp = point(row)
        current = relaxation.reference_current(relaxation.Reference(), point_corner, temp)
        assert current == pytest.approx(float(row["iref"]), rel=1e-4), row
        assert float(row["capacitor_side"]) == CoreSize().capacitor_side


def test_core_frequency_within_5_percent():
    size, reference = CoreSize(), relaxation.Reference()
    for row in table("core_points.csv"):
        point_corner, temp = point(row)
        ratio = relaxation.hand_ratio(float(row["freq_mhz"]), size, reference, point_corner, temp)
        progress(f"{row['corner']} {row['temp']} C: simulated over analysed frequency {ratio:.4f}")
        assert abs(ratio - 1) < 0.05, row


@pytest.mark.parametrize("figure,attribute", [("swing_v", "swing_v"), ("emitter_min_v", "emitter_min_v"),
                                              ("vce_max_v", "vce_max_v")])
def test_core_levels_within_10_percent(figure, attribute):
    size, reference = CoreSize(), relaxation.Reference()
    for row in table("core_points.csv"):
        point_corner, temp = point(row)
        analysed = getattr(relaxation.clock(size, reference, point_corner, temp), attribute)
        assert analysed == pytest.approx(float(row[figure]), rel=0.10), (row, figure, analysed)
    progress(f"{figure} within 10 % at every point")


def test_line_sensitivity_matches_simulation():
    rows = {float(row["vdd"]): float(row["freq_mhz"]) for row in table("core_line.csv")}
    nominal = next(float(row["freq_mhz"]) for row in table("core_points.csv")
                   if row["corner"] == "tt" and float(row["temp"]) == 27.0)
    simulated = 100 * (rows[2.75] - rows[2.25]) / nominal / 0.5
    analysed = relaxation.line_sensitivity(CoreSize(), relaxation.Reference(), relaxation.corner("tt"), 27.0)
    progress(f"line sensitivity at tt 27 C: analysis {analysed:.3f} %/V, simulation {simulated:.3f} %/V")
    assert analysed == pytest.approx(simulated, rel=0.3)


def test_committed_design_is_flat_and_centred():
    size, reference = CoreSize(), relaxation.Reference()
    typical = relaxation.corner("tt")
    progress("committed c, R_REF and C_T against the design functions")
    chosen = relaxation.flat_reference(size)
    assert chosen == reference
    assert relaxation.centred_size(size, reference).capacitor_side == size.capacitor_side
    centre = relaxation.clock(size, reference, typical, 27.0).frequency_mhz
    assert centre == pytest.approx(relaxation.TARGET_MHZ, abs=0.005)


# Hand calculations

def test_passive_spread_is_the_corner_values_alone():
    # By hand: f goes as 1 / (R C), so the slow passives give (286 / 260) (1.1 / 1.0) and the fast ones
    # (234 / 260) (0.9 / 1.0), a spread of (286 / 234) (1.1 / 0.9) = 1.4938. The rppd heads and the
    # cap_cmim perimeter do not follow the corners, which takes about 0.15 % off.
    size = replace(CoreSize(), capacitor_side=22.51)
    reference = relaxation.Reference()
    typical = relaxation.corner("tt")
    ideal = {"emitter_capacitance": 0.0, "switch_delay": 0.0}

    def frequency(res, cap):
        point_corner = relaxation.with_kit(typical, res=res, cap=cap)
        current = relaxation.reference_current(reference, point_corner, 27.0)
        return relaxation.core(size, point_corner, 27.0, current, **ideal).frequency_mhz

    spread = frequency("bcs", "bcs") / frequency("wcs", "wcs")
    progress(f"passive spread without C_E and the switch delay: {spread:.4f}")
    assert spread == pytest.approx((286 / 234) * (1.1 / 0.9), rel=3e-3)


def test_turn_on_step_by_hand():
    # By hand at tt, 27 C, I_REF = 5 uA: I_T = 25.07 uA, R_A = 2 x 3975 ohm, V_T = 25.865 mV, so
    # m = 2 I_T R_A / (0.437 V_T) = 0.3986 / 0.01130 = 35.3 and delta = V_T ln m = 92.2 mV.
    point = relaxation.core(CoreSize(), relaxation.corner("tt"), 27.0, 5e-6)
    progress(f"delta {point.delta_v * 1e3:.1f} mV, tail {point.tail_ua:.2f} uA")
    assert point.delta_v == pytest.approx(0.0922, abs=0.0005)


# Duty

def test_duty_of_unequal_tails_matches_simulation():
    row = table("core_duty.csv")[0]
    analysed = relaxation.duty_error(CoreSize(), relaxation.Reference(), relaxation.corner("tt"), 27.0,
                                     extra_first_a=2.5e-6)
    progress(f"tails of about 27.5 and 25 uA: analysis {analysed:+.3f} pp, simulation {float(row['duty_error_pp']):+.3f} pp")
    assert analysed == pytest.approx(float(row["duty_error_pp"]), abs=0.3)
    assert float(row["duty_error_pp"]) > 0


def test_duty_terms_by_hand():
    # By hand: 1 % more current in the first tail gives 1.01 / 2.01 - 0.5 = +0.249 pp, less the switch
    # delay's share, and 1 ns of skew at 9.7 MHz gives +0.97 pp. The sign follows the larger tail.
    size, reference, typical = CoreSize(), relaxation.Reference(), relaxation.corner("tt")
    mismatch = relaxation.duty_error(size, reference, typical, 27.0, first_ratio=1.01)
    reverse = relaxation.duty_error(size, reference, typical, 27.0, first_ratio=1 / 1.01)
    skew = relaxation.duty_error(size, reference, typical, 27.0, skew_s=1e-9)
    progress(f"1 % tail mismatch {mismatch:+.3f} pp, reversed {reverse:+.3f} pp, 1 ns skew {skew:+.3f} pp")
    assert mismatch == pytest.approx(0.249 * (1 - 0.043), abs=0.01)
    assert reverse == pytest.approx(-mismatch, abs=0.005)
    assert skew == pytest.approx(0.97, abs=0.01)


# Hand ratio

def test_slow_run_against_fast_passives_fails_the_bound():
    size, reference = CoreSize(), relaxation.Reference()
    slow = next(row for row in table("core_points.csv") if row["corner"] == "slow" and float(row["temp"]) == 27.0)
    swapped = relaxation.with_kit(relaxation.corner("slow"), res="bcs", cap="bcs")
    ratio = relaxation.hand_ratio(float(slow["freq_mhz"]), size, reference, swapped, 27.0)
    progress(f"slow 27 C run against the fast passives: hand ratio {ratio:.3f}")
    assert not relaxation.within_bounds(ratio)
    own = relaxation.hand_ratio(float(slow["freq_mhz"]), size, reference, relaxation.corner("slow"), 27.0)
    assert relaxation.within_bounds(own)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_factor_of_two_fails_the_bound(factor):
    size, reference = CoreSize(), relaxation.Reference()
    typical = relaxation.corner("tt")
    simulated = relaxation.clock(size, reference, typical, 27.0).frequency_mhz * factor
    progress(f"simulated frequency {factor} times the analysis")
    assert not relaxation.within_bounds(relaxation.hand_ratio(simulated, size, reference, typical, 27.0))


@pytest.mark.parametrize("ratio", [0.8999, 1.1001])
def test_ratio_just_past_each_bound_fails(ratio):
    progress(f"hand ratio {ratio}")
    assert not relaxation.within_bounds(ratio)
    assert relaxation.within_bounds(0.9001) and relaxation.within_bounds(1.0999)


@pytest.mark.parametrize("order", ["low first", "high first"])
def test_worst_ratio_either_order(order):
    ratios = {"a": 0.95, "b": 1.04} if order == "low first" else {"b": 1.04, "a": 0.95}
    progress(f"worst of 0.95 and 1.04, {order}")
    assert relaxation.worst_hand_ratio(ratios) == ("a", 0.95)
    ratios = {"a": 0.97, "b": 1.06} if order == "low first" else {"b": 1.06, "a": 0.97}
    assert relaxation.worst_hand_ratio(ratios) == ("b", 1.06)


def test_bad_hand_ratio_inputs_fail():
    progress("no ratios, and a stopped clock")
    with pytest.raises(relaxation.AnalysisError, match="no hand ratio"):
        relaxation.worst_hand_ratio({})
    with pytest.raises(relaxation.AnalysisError, match="0 MHz"):
        relaxation.hand_ratio(0, CoreSize(), relaxation.Reference(), relaxation.corner("tt"), 27.0)


# Missing and garbled inputs

def test_unknown_corner_fails():
    progress("corner 'typical'")
    with pytest.raises(relaxation.AnalysisError, match="no corner 'typical'"):
        relaxation.corner("typical")


def test_unknown_kit_section_fails():
    progress("rppd corner res_nokit")
    with pytest.raises(kit.KitError, match="no section res_nokit"):
        kit.library_parameters("cornerRES.lib", "res_nokit")


def copied_models(tmp_path, monkeypatch):
    """Copy the kit's ngspice model folder and point aeglay.kit at the copy."""
    models = tmp_path / "models"
    shutil.copytree(kit.model_directory(), models)
    monkeypatch.setattr(kit, "model_directory", lambda name=kit.KIT: models)
    for cached in (kit.library_parameters, kit.parsed_card, relaxation.kit_values, relaxation.rppd_constants,
                   relaxation.cmim_constants):
        cached.cache_clear()
    return models


@pytest.fixture
def clear_caches():
    yield
    for cached in (kit.library_parameters, kit.parsed_card, relaxation.kit_values, relaxation.rppd_constants,
                   relaxation.cmim_constants):
        cached.cache_clear()


def test_missing_model_file_fails(tmp_path, monkeypatch, clear_caches):
    models = copied_models(tmp_path, monkeypatch)
    (models / "cornerCAP.lib").unlink()
    progress("kit copy without cornerCAP.lib")
    with pytest.raises(kit.KitError, match="cornerCAP.lib is not in"):
        relaxation.kit_values("typ", "typ", "typ")


@pytest.mark.parametrize("garbled", ["260.0.0", "260 *", "fast_sheet"])
def test_garbled_model_value_fails(tmp_path, monkeypatch, clear_caches, garbled):
    models = copied_models(tmp_path, monkeypatch)
    path = models / "cornerRES.lib"
    text = path.read_text()
    assert "  .param rsh_rppd  = 260.0\n" in text
    path.write_text(text.replace("  .param rsh_rppd  = 260.0\n", f"  .param rsh_rppd  = {garbled}\n", 1))
    progress(f"rsh_rppd written as '{garbled}'")
    with pytest.raises(kit.KitError, match="res_typ"):
        relaxation.kit_values("typ", "typ", "typ")


def test_missing_or_garbled_limits_fail(tmp_path):
    progress("limits file absent, then garbled")
    with pytest.raises(relaxation.AnalysisError, match="cannot read"):
        relaxation.corners(tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]]\nname = \"tt\"\nvdd = \n")
    with pytest.raises(relaxation.AnalysisError, match="not TOML"):
        relaxation.corners(garbled)
    partial = tmp_path / "partial.toml"
    partial.write_text("[[corner]]\nname = \"tt\"\nvdd = 2.5\n")
    with pytest.raises(relaxation.AnalysisError, match="lacks a field"):
        relaxation.corners(partial)


def test_clamp_that_cannot_conduct_fails():
    # Shrink the load string to one tenth, so that 2 I_T (R_A + R_B) is under V_D
    size = replace(CoreSize(), resistor_length=1.5)
    progress("load string of one tenth the length")
    with pytest.raises(relaxation.AnalysisError, match="clamp does not conduct"):
        relaxation.core(size, relaxation.corner("tt"), 27.0, 5e-6)


# Whole block

def test_block_reference_is_the_law_with_c_from_density():
    # By hand: the V_BE/R npn13G2 runs at I_REF / 8 in 32 unit areas, 1/256 of the density of one unit
    # at I_REF, so its V_BE is that unit's less NF V_T ln 256, which is c = 1.018 x 5.545 = 5.645.
    # NF's temperature term and the Early factor at the lower density leave up to 0.7 % at 85 C.
    from aeglay.blocks.relaxation_clock import ClockSize
    bias = ClockSize().bias
    block = relaxation.block_reference(bias)
    law = relaxation.Reference(c=1.018 * math.log(256), resistor_width=bias.resistor_width,
                               resistor_length=bias.resistor_length, resistor_units=bias.resistor_units)
    typical = relaxation.corner("tt")
    for temp in relaxation.TEMPERATURES:
        ours = relaxation.reference_current(block, typical, temp)
        plain = relaxation.reference_current(law, typical, temp)
        progress(f"{temp:g} C: V_BE/R cell {ours * 1e6:.4f} uA, law with c = 5.645 {plain * 1e6:.4f} uA")
        assert ours == pytest.approx(plain, rel=1e-2)


def test_block_hand_ratio_of_a_stopped_clock_fails():
    progress("block hand ratio at 0 MHz")
    with pytest.raises(relaxation.AnalysisError, match="0 MHz"):
        relaxation.block_hand_ratio(0.0, relaxation.corner("tt"), 27.0)


# Whole block on its extracted wiring

def extracted_wiring():
    from aeglay import wiring
    return wiring.core_wiring(CASES / "tile_wiring.spice")


def test_block_without_wiring_keeps_the_schematic_figures():
    # The block's frequencies at commit 0660b10, before the analysis read any wiring
    before = {"tt": (10.245660342271385, 10.243423108663356, 10.15695775556112),
              "slow": (8.5533986583078, 8.551968650949982, 8.4798058152121),
              "fast": (12.4813063958257, 12.47794817735498, 12.37248624248361)}
    for name, frequencies in before.items():
        progress(f"{name}: block without wiring at -40, 27 and 85 C")
        for temp, frequency in zip(relaxation.TEMPERATURES, frequencies):
            assert relaxation.block(relaxation.corner(name), temp).frequency_mhz == pytest.approx(frequency, rel=1e-12)


def test_wiring_fit_reproduces_the_constant():
    row = next(row for row in table("block_points.csv") if row["corner"] == "tt" and float(row["temp"]) == 27.0)
    voltage = relaxation.fit_wiring_voltage(float(row["freq_mhz"]), relaxation.corner("tt"), 27.0, extracted_wiring())
    progress(f"V_W from the tt 27 C run on the extracted tile: {voltage:.4f} V")
    assert voltage == pytest.approx(relaxation.WIRING_VOLTAGE, abs=5e-4)


def test_block_on_its_wiring_within_5_percent():
    nets = extracted_wiring()
    for row in table("block_points.csv"):
        point_corner, temp = point(row)
        ratio = relaxation.block_hand_ratio(float(row["freq_mhz"]), point_corner, temp, float(row["vdd"]), wiring=nets)
        progress(f"{row['corner']} {row['temp']} C: simulated on the extraction over analysed frequency {ratio:.4f}")
        assert relaxation.within_bounds(ratio) and abs(ratio - 1) < 0.05, row


def test_wiring_terms_by_hand():
    # By hand from tests/cases/core_wiring.spice: C_T gains the 30 fF between E1 and E2, C_E is 20 fF and the
    # mean of 95 and 96.5 fF to ground, and t_s grows by C_sw V_W / I_T with C_sw = 112.7 fF
    from aeglay import wiring
    from aeglay.blocks.relaxation_clock import ClockSize
    nets = wiring.core_wiring(CASES / "core_wiring.spice")
    typical = relaxation.corner("tt")
    bare = relaxation.block(typical, 27.0)
    wired = relaxation.block(typical, 27.0, wiring=nets)
    progress(f"t_s {wired.switch_delay_ns:.3f} ns at I_T {wired.tail_ua:.2f} uA, C_T {wired.capacitance_pf:.4f} pF")
    assert wired.capacitance_pf == pytest.approx(bare.capacitance_pf + 0.030, rel=1e-12)
    delay = relaxation.SWITCH_DELAY + 112.7e-15 * relaxation.WIRING_VOLTAGE / (wired.tail_ua * 1e-6)
    assert wired.switch_delay_ns == pytest.approx(delay * 1e9, rel=1e-9)
    plain = relaxation.core(ClockSize().core, typical, 27.0, wired.reference_ua * 1e-6, replica=True, coupling=30e-15,
                            emitter_capacitance=(20 + (95 + 96.5) / 2) * 1e-15, switch_delay=delay)
    assert wired.frequency_mhz == pytest.approx(plain.frequency_mhz, rel=1e-9)


def test_block_wiring_without_a_net_fails():
    nets = dict(extracted_wiring())
    del nets["T2"]
    progress("block wiring without T2")
    with pytest.raises(relaxation.AnalysisError, match="lacks T2"):
        relaxation.block(relaxation.corner("tt"), 27.0, wiring=nets)

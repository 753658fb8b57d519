# Transient noise sized from .noise
import math
import re

import pytest

from aeglay import measure, noise
from aeglay.blocks.relaxation_core import CoreSize, relaxation_core
from conftest import ROOT, progress

CASES = ROOT / "tests" / "cases"
KT = 1.380649e-23 * (27 + 273.15)


def run_case(folder, deck, parameters, wanted, header=""):
    """Run a case deck in folder behind an optional header file, and return ngspice's log."""
    includes = []
    if header:
        (folder / "header.spice").write_text(header)
        includes.append(folder / "header.spice")
    path = noise.write_run(folder, deck, "run.sp", includes, parameters)
    return noise.simulate(folder, path, "run.log", wanted)


# Bench decks

def test_jitter_deck_follows_the_bench_rules():
    lines = noise.JITTER_DECK.read_text().splitlines()
    progress(f"{noise.JITTER_DECK.relative_to(ROOT)}")
    assert lines[0].strip() and not lines[0].startswith(("*", ".")), "the first line must be a title"
    body = [line.strip() for line in lines[1:] if line.strip() and not line.startswith("*")]
    assert "xdut VDD 0 EN CLK relaxation_clock" in body
    assert any(line.startswith("vdd VDD 0 {") for line in body)
    assert [line for line in body if line[0].lower() == "c"] == ["cload CLK 0 100f"]
    assert [line.split()[-1] for line in body if line.lower().startswith(".tran")] == ["0.1n"]
    # Start pre-charged, C_T and the bias nodes held by one .ic over two lines
    text = "\n".join(body).replace("\n+", "")
    assert ".ic v(xdut.E1)={vdd-0.9} v(xdut.E2)={vdd-1.1} v(xdut.NG)=0.78" in text
    assert "ven EN 0 pwl(0 0 0.1n {vdd})" in body
    assert "wrdata waveform.txt v(CLK)" in body
    # Every source of noise redraws from the seed that signoff sets, which trnoise ignores
    assert "trnoise" not in "\n".join(body).lower()
    assert sum("trrandom(2 {noise_step} 0 {noise_" in line for line in body) == 6
    # A trrandom voltage source would hold every trrandom current source at its first draw
    assert not [line for line in body if line[0].lower() == "v" and "trrandom" in line.lower()]
    # Shape the rise source by 1 ohm beside an inductor, one network for each base
    for side in ("1", "2"):
        assert f"irise{side} 0 SHELF{side} dc 0 trrandom(2 {{noise_step}} 0 {{noise_rise}} 0)" in body
        assert f"rrise{side} SHELF{side} 0 1" in body
        assert f"lrise{side} SHELF{side} 0 {{rise_tau}}" in body
        assert f"grise{side} xdut.B{side} 0 SHELF{side} 0 1" in body


def rise_network():
    """The rise sources of the bench deck, each line as benches/jitter.sp holds it."""
    lines = [line.strip() for line in noise.JITTER_DECK.read_text().splitlines()]
    network = [line for line in lines if re.match(r"[irlg]rise[12] ", line)]
    if len(network) != 8:
        raise AssertionError(f"{noise.JITTER_DECK} holds {len(network)} lines of the rise network, not 8")
    return network


def with_rise_network(folder):
    """A copy of the core case in folder, with the bench's rise sources placed before its .tran line."""
    lines = (CASES / "noise_core.sp").read_text().splitlines()
    at = next(index for index, line in enumerate(lines) if line.startswith(".tran"))
    path = folder / "noise_core_rise.sp"
    path.write_text("\n".join(lines[:at] + rise_network() + lines[at:]) + "\n")
    return path


# RC network

@pytest.fixture(scope="module")
def rc(tmp_path_factory):
    folder = tmp_path_factory.mktemp("noise_rc")
    progress("RC network in .noise")
    run_case(folder, CASES / "noise_rc.sp", {"transient": 0, "stop": "1u", "noise_step": "0.5n",
                                             "noise_amplitude": 0}, ["noise_out.txt"], ".temp 27\n")
    spectrum = noise.read_spectrum(folder / "noise_out.txt")
    density = noise.least_squares(spectrum.density, {"resistor": spectrum.gain})["resistor"]
    return folder, spectrum, density


def rc_transient(folder, spectrum, density, factor):
    step, stop, start = 0.5e-9, 20e-6, 0.1e-6
    run_case(folder, CASES / "noise_rc.sp", {"transient": 1, "stop": "20u", "noise_step": "0.5n",
                                             "noise_amplitude": f"{factor * noise.amplitude(density, step):.6g}"},
             ["waveform.txt"], ".temp 27\n")
    waveform = measure.read(folder / "waveform.txt", stop)
    measured = noise.transient_variance(waveform["time"], waveform["v(out)"], start, stop)
    expected = noise.expected_variance(spectrum, step, 1 / (stop - start), spectrum.frequency[-1])
    return measured, expected


def test_rc_noise_integrates_to_kt_over_c(rc):
    _, spectrum, density = rc
    total = noise.integrate(spectrum.frequency, spectrum.density, spectrum.frequency[0], spectrum.frequency[-1])
    progress(f".noise integrates to {total:.4e} V^2 against kT/C = {KT / 1e-12:.4e} V^2")
    assert total == pytest.approx(KT / 1e-12, rel=0.01)
    assert density == pytest.approx(4 * KT / 10e3, rel=0.01)


def test_rc_transient_matches_noise(rc):
    folder, spectrum, density = rc
    measured, expected = rc_transient(folder, spectrum, density, 1.0)
    ratio = noise.agree(measured, expected)
    progress(f"transient variance {measured:.4e} V^2, .noise {expected:.4e} V^2, ratio {ratio:.3f}")


@pytest.mark.parametrize("factor,mistake", [(math.sqrt(2), "a two-sided density taken as one-sided"),
                                            (math.sqrt(0.5), "a one-sided density halved")])
def test_rc_density_off_by_two_fails(rc, factor, mistake):
    folder, spectrum, density = rc
    measured, expected = rc_transient(folder, spectrum, density, factor)
    progress(f"{mistake}: ratio {measured / expected:.3f}")
    with pytest.raises(noise.NoiseError, match="outside"):
        noise.agree(measured, expected)


@pytest.mark.parametrize("ratio,passes", [(0.81, True), (1.19, True), (0.79, False), (1.21, False)])
def test_agreement_just_inside_and_outside_twenty_percent(ratio, passes):
    progress(f"transient variance {ratio} times the .noise one")
    if passes:
        assert noise.agree(ratio * 2e-9, 2e-9) == pytest.approx(ratio)
    else:
        with pytest.raises(noise.NoiseError, match="outside"):
            noise.agree(ratio * 2e-9, 2e-9)


def test_nothing_to_compare_fails():
    for measured, expected in ((1e-9, 0.0), (math.nan, 1e-9), (-1e-9, 1e-9)):
        progress(f"variance {measured} against {expected}")
        with pytest.raises(noise.NoiseError, match="cannot be compared"):
            noise.agree(measured, expected)


# Core held in one state

@pytest.fixture(scope="module")
def core(tmp_path_factory):
    folder = tmp_path_factory.mktemp("noise_core")
    relaxation_core(CoreSize()).write(folder / "relaxation_core.spice")
    header = "\n".join([".lib cornerMOShv.lib mos_tt", ".lib cornerHBT.lib hbt_typ", ".lib cornerRES.lib res_typ",
                        ".lib cornerCAP.lib cap_typ", ".temp 27", ".param vdd=2.5 iref=5u",
                        f'.include "{folder / "relaxation_core.spice"}"']) + "\n"
    progress("relaxation_core held with E1 - E2 at -0.1 V, six .noise sweeps")
    parameters = {"transient": 0, "stop": "1u", "noise_step": "1n", "noise_ramp": 0, "noise_bias": 0,
                  "noise_threshold": 0}
    run_case(folder, CASES / "noise_core.sp", parameters, [f"noise_{name}.txt" for name in noise.SPECTRA], header)
    sizing = noise.size(folder)
    progress(f"ramp {math.sqrt(sizing.ramp) * 1e12:.3f}, bias {math.sqrt(sizing.bias) * 1e12:.3f}, "
             f"threshold {math.sqrt(sizing.threshold) * 1e12:.3f}, rise {math.sqrt(sizing.rise) * 1e12:.3f} "
             f"pA/sqrt(Hz), fit within {sizing.fit_error:.0%}")
    return folder, header, sizing


def core_transient(core, step, stop, amplitudes=None):
    folder, header, sizing = core
    amplitudes = amplitudes or sizing.amplitudes(step)
    parameters = {"transient": 1, "stop": f"{stop:.6g}", "noise_step": f"{step:.6g}",
                  "rise_tau": f"{noise.rise_tau():.6g}",
                  **{f"noise_{name}": f"{value:.6g}" for name, value in amplitudes.items()}}
    run_case(folder, with_rise_network(folder), parameters, ["waveform.txt"], header)
    return measure.read(folder / "waveform.txt", stop)


def test_core_threshold_nodes_match_noise(core):
    # Both bases get the mean of the two sides' densities, so their sum is what must match
    step, start, stop = 1e-9, 0.1e-6, 1.6e-6
    waveform = core_transient(core, step, stop)
    measured = sum(noise.transient_variance(waveform["time"], waveform[f"v(xdut.{side})"], start, stop)
                   for side in ("b1", "b2"))
    expected = sum(noise.expected_variance(noise.read_spectrum(core[0] / f"noise_{side}_{side}.txt"), step,
                                           1 / (stop - start), 1e10) for side in ("b1", "b2"))
    ratio = noise.agree(measured, expected)
    progress(f"B1 and B2 over 1.5 us: {measured:.4e} V^2 against {expected:.4e} V^2 from .noise, ratio {ratio:.3f}")


RISE_DENSITY = 4e-24   # A^2/Hz above the corner


def rise_transient(core, factor, step=1e-9, start=0.1e-6, stop=1.6e-6):
    """Variance of B1 and B2 with only the rise sources, factor times their amplitude, and its expected value."""
    amplitudes = dict.fromkeys(noise.SOURCES, 0.0) | {"rise": factor * noise.amplitude(RISE_DENSITY, step)}
    waveform = core_transient(core, step, stop, amplitudes)
    measured = sum(noise.transient_variance(waveform["time"], waveform[f"v(xdut.{side})"], start, stop)
                   for side in ("b1", "b2"))

    # Weigh each base's transimpedance by the high-pass and the hold of one draw
    expected = 0.0
    for side in ("b1", "b2"):
        spectrum = noise.read_spectrum(core[0] / f"noise_{side}_{side}.txt")
        weighed = [RISE_DENSITY * gain * noise.shelf(frequency) * noise.hold_weight(frequency, step)
                   for frequency, gain in zip(spectrum.frequency, spectrum.gain)]
        expected += noise.integrate(spectrum.frequency, weighed, 1 / (stop - start), spectrum.frequency[-1])
    return measured, expected


def test_core_rise_source_matches_its_density(core):
    measured, expected = rise_transient(core, 1.0)
    ratio = noise.agree(measured, expected)
    progress(f"rise sources alone, {RISE_DENSITY:g} A^2/Hz above {noise.RISE_CORNER / 1e6:.0f} MHz: "
             f"{measured:.4e} V^2 against {expected:.4e} V^2, ratio {ratio:.3f}")


@pytest.mark.parametrize("factor,mistake", [(math.sqrt(2), "a two-sided density taken as one-sided"),
                                            (math.sqrt(0.5), "a one-sided density halved")])
def test_core_rise_source_off_by_two_fails(core, factor, mistake):
    measured, expected = rise_transient(core, factor)
    progress(f"rise source, {mistake}: ratio {measured / expected:.3f}")
    with pytest.raises(noise.NoiseError, match="outside"):
        noise.agree(measured, expected)


def test_core_ramp_charge_matches_noise(core):
    # Compare the ramp current averaged over 50 ns, about one ramp, where the bias loop's noise counts
    step, start, stop, window = 5e-9, 0.1e-6, 12.1e-6, 50e-9
    waveform = core_transient(core, step, stop)
    measured = noise.window_variance(waveform["time"], waveform["v(ramp)"], start, stop, window)
    expected = noise.expected_variance(noise.read_spectrum(core[0] / "noise_ramp_ramp.txt"), step,
                                       1 / (stop - start), 1e10, window)
    ratio = noise.agree(measured, expected)
    progress(f"ramp current over 50 ns windows: {measured:.4e} against {expected:.4e} A^2, ratio {ratio:.3f}")


# Sizing arithmetic

def test_amplitude_by_hand():
    # 2e-24 A^2/Hz drawn every 1 ns: sqrt(2e-24 / 2e-9) = 31.62 nA per draw
    progress("2e-24 A^2/Hz every 1 ns")
    assert noise.amplitude(2e-24, 1e-9) == pytest.approx(31.623e-9, rel=1e-4)
    with pytest.raises(noise.NoiseError):
        noise.amplitude(-1e-24, 1e-9)


def test_unknown_source_fails():
    sizing = noise.Sizing(2e-24, 4e-24, 6e-24, (5e-24, 7e-24), 0.1)
    progress("sources ramp and tail, of which tail does not exist")
    with pytest.raises(noise.NoiseError, match="no noise source tail"):
        sizing.amplitudes(sources=["ramp", "tail"])
    assert sizing.amplitudes(sources=["ramp"])["threshold"] == 0.0


def test_shelf_and_rise_network_by_hand():
    # A first-order high-pass passes half its power at the corner, and 1 ohm with 1.061 nH has its corner at 150 MHz
    progress(f"high-pass with its corner at {noise.RISE_CORNER / 1e6:.0f} MHz")
    assert noise.shelf(noise.RISE_CORNER) == pytest.approx(0.5)
    assert noise.shelf(noise.RISE_CORNER / 10) == pytest.approx(1 / 101)
    assert noise.shelf(noise.RISE_CORNER * 10) == pytest.approx(100 / 101)
    assert noise.rise_tau(150e6) == pytest.approx(1.0610e-9, rel=1e-4)


def test_ramp_jitter_by_hand():
    # 4e-24 A^2/Hz over 100 ns: charge rms sqrt(4e-24 * 100e-9 / 2) = 4.47e-16 C, over 25 uA is 17.9 ps
    progress("4e-24 A^2/Hz across C_T, 25 uA ramp, 100 ns period")
    assert noise.ramp_jitter_pct(4e-24, 25e-6, 100e-9) == pytest.approx(0.017889, rel=1e-4)


@pytest.mark.parametrize("order", ["ramp first", "bias first"])
def test_least_squares_in_either_order(order):
    frequency = [1e5 * 10 ** (index / 10) for index in range(25)]
    flat = [1.0] * len(frequency)
    loop = [1 / (1 + (f / 2e6) ** 2) for f in frequency]
    target = [3e-24 * a + 5e-24 * b for a, b in zip(flat, loop)]
    gains = {"ramp": flat, "bias": loop} if order == "ramp first" else {"bias": loop, "ramp": flat}
    progress(f"3e-24 white and 5e-24 through a 2 MHz pole, {order}")
    found = noise.least_squares(target, gains)
    assert found["ramp"] == pytest.approx(3e-24, rel=1e-6) and found["bias"] == pytest.approx(5e-24, rel=1e-6)


def test_least_squares_keeps_densities_positive():
    # A target below the fixed share would ask for a negative density, which reads zero instead
    progress("target below the fixed bias share")
    found = noise.least_squares([1e-24] * 5, {"ramp": [1.0] * 5}, {"bias": (2e-24, [1.0] * 5)})
    assert found["ramp"] == 0.0


# Tables that cannot be used

def good_table(path):
    lines = ["frequency onoise_spectrum inoise_spectrum"]
    lines += [f"{1e3 * 10 ** (index / 20):.6e} 1.0e-08 1.0e-12" for index in range(141)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_missing_empty_and_garbled_tables_fail(tmp_path):
    path = tmp_path / "noise_ramp_ramp.txt"
    progress("no table")
    with pytest.raises(noise.NoiseError, match="there is no noise table"):
        noise.read_spectrum(path)
    text = good_table(path).read_text()
    assert len(noise.read_spectrum(path).frequency) == 141
    lines = text.splitlines()
    frequency = lines[51].split()[0]
    cases = {
        "empty": ("", "is empty"),
        "without its header": ("\n".join(lines[1:]), "header"),
        "with a garbled number": ("\n".join(lines[:51] + [f"{frequency} 1.0e-0x8 1.0e-12"] + lines[52:]), "not a number"),
        "with a short line": ("\n".join(lines[:51] + [f"{frequency} 1.0e-08"] + lines[52:]), "values"),
        "with nan": ("\n".join(lines[:51] + [f"{frequency} nan 1.0e-12"] + lines[52:]), "not finite"),
        "whose frequency falls": ("\n".join(lines[:50] + [lines[52]] + lines[51:]), "does not rise"),
        "with a zero input density": ("\n".join(lines[:51] + [f"{frequency} 1.0e-08 0"] + lines[52:]), "not positive"),
        "of one row": ("\n".join(lines[:2]), "fewer than two"),
    }
    for name, (content, message) in cases.items():
        progress(f"table {name}")
        path.write_text(content + "\n")
        with pytest.raises(noise.NoiseError, match=message):
            noise.read_spectrum(path)


def test_band_outside_the_table_fails(tmp_path):
    spectrum = noise.read_spectrum(good_table(tmp_path / "table.txt"))
    progress("band reaching above the table")
    with pytest.raises(noise.NoiseError, match="leaves the table"):
        noise.integrate(spectrum.frequency, spectrum.density, 1e6, 1e11)


def test_sizing_with_a_table_missing_or_from_another_circuit_fails(core, tmp_path):
    folder = core[0]
    for name in noise.SPECTRA:
        (tmp_path / f"noise_{name}.txt").write_text((folder / f"noise_{name}.txt").read_text())
    (tmp_path / "noise_b2_bias.txt").unlink()
    progress("sizing without noise_b2_bias.txt")
    with pytest.raises(noise.NoiseError, match="there is no noise table"):
        noise.size(tmp_path)

    # A table of B1 in place of one of B2 disagrees with the other sweep of B2
    (tmp_path / "noise_b2_bias.txt").write_text((folder / "noise_b1_bias.txt").read_text())
    progress("noise_b2_bias.txt holding the sweep of B1")
    with pytest.raises(noise.NoiseError, match="disagree"):
        noise.size(tmp_path)


def test_density_that_the_sources_cannot_give_fails(core, tmp_path):
    folder = core[0]
    for name in noise.SPECTRA:
        (tmp_path / f"noise_{name}.txt").write_text((folder / f"noise_{name}.txt").read_text())

    # Raise the ramp output by a factor of 3 between 2 and 3 MHz in both of its sweeps
    for name in ("ramp_ramp", "ramp_bias"):
        path = tmp_path / f"noise_{name}.txt"
        lines = path.read_text().splitlines()
        for index, line in enumerate(lines[1:], start=1):
            frequency, output, referred = (float(field) for field in line.split())
            if 2e6 <= frequency <= 3e6:
                lines[index] = f"{frequency:.8e} {output * math.sqrt(3):.8e} {referred * math.sqrt(3):.8e}"
        path.write_text("\n".join(lines) + "\n")
    progress("ramp density with a bump of 3 near 2.5 MHz")
    with pytest.raises(noise.NoiseError, match="miss the .noise density"):
        noise.size(tmp_path)


# Sizing on tables that the sources give exactly

FREQUENCY = [1e3 * 10 ** (index / 20) for index in range(141)]
RAMP, BIAS = 2e-24, 4e-24                                  # A^2/Hz
THRESHOLD = {"b1": (5e-24, 2e-24), "b2": (3e-24, 6e-24)}   # white and rise, A^2/Hz


def bias_loop(frequency, dc):
    return dc / (1 + (frequency / 1e6) ** 2)


def base(frequency):
    return 1e8 / (1 + (frequency / 5e8) ** 2)


def write_table(path, outputs, gains, factors):
    lines = ["frequency onoise_spectrum inoise_spectrum"]
    for frequency, output, gain, factor in zip(FREQUENCY, outputs, gains, factors):
        density = output * factor
        lines.append(f"{frequency:.8e} {math.sqrt(density):.8e} {math.sqrt(density / gain):.8e}")
    path.write_text("\n".join(lines) + "\n")


def exact_tables(folder, factors=None):
    """The six tables of four sources of known density, each output scaled by factors[output] at some points."""
    factors = factors or {}
    scale = {output: [factors.get(output, {}).get(index, 1.0) for index in range(len(FREQUENCY))]
             for output in ("ramp", "b1", "b2")}
    ramp_bias = [bias_loop(frequency, 25.0) for frequency in FREQUENCY]
    outputs = [RAMP + BIAS * gain for gain in ramp_bias]
    write_table(folder / "noise_ramp_ramp.txt", outputs, [1.0] * len(FREQUENCY), scale["ramp"])
    write_table(folder / "noise_ramp_bias.txt", outputs, ramp_bias, scale["ramp"])
    for side, (white, rise) in THRESHOLD.items():
        own = [base(frequency) for frequency in FREQUENCY]
        through_bias = [bias_loop(frequency, 4e6) for frequency in FREQUENCY]
        outputs = [gain * (white + rise * noise.shelf(frequency)) + BIAS * other
                   for frequency, gain, other in zip(FREQUENCY, own, through_bias)]
        write_table(folder / f"noise_{side}_{side}.txt", outputs, own, scale[side])
        write_table(folder / f"noise_{side}_bias.txt", outputs, through_bias, scale[side])
    return folder


def nearest(frequency):
    return min(range(len(FREQUENCY)), key=lambda index: abs(FREQUENCY[index] - frequency))


def test_sizing_finds_the_densities_by_hand(tmp_path):
    progress("tables from white ramp, bias, threshold and rise sources of known density")
    sizing = noise.size(exact_tables(tmp_path))
    assert sizing.ramp == pytest.approx(RAMP, rel=1e-5) and sizing.bias == pytest.approx(BIAS, rel=1e-5)
    assert sizing.threshold_sides == pytest.approx((5e-24, 3e-24), rel=1e-5)
    assert sizing.rise_sides == pytest.approx((2e-24, 6e-24), rel=1e-5)
    assert sizing.threshold == pytest.approx(4e-24, rel=1e-5) and sizing.rise == pytest.approx(4e-24, rel=1e-5)
    assert sizing.fit_error < 1e-5


@pytest.mark.parametrize("factor", [2.0, 0.5])
@pytest.mark.parametrize("output,frequency", [("b1", 2.5e8), ("b2", 2.5e8), ("ramp", 2e7)])
def test_density_off_by_two_at_one_frequency_fails(tmp_path, output, frequency, factor):
    progress(f"{output} density {factor:g} times the sources' at {frequency / 1e6:g} MHz")
    with pytest.raises(noise.NoiseError, match="miss the .noise density"):
        noise.size(exact_tables(tmp_path, {output: {nearest(frequency): factor}}))


# Raise one point by 1.45 or 1.5, which the fit then misses by 28.7 to 29.6 % or 31 to 32 %
@pytest.mark.parametrize("factor,passes", [(1.45, True), (1.5, False)])
@pytest.mark.parametrize("output", ["b1", "b2", "ramp"])
def test_fit_just_inside_and_just_past_the_limit(tmp_path, output, factor, passes):
    frequency = 2e7 if output == "ramp" else 2.5e8
    factors = {output: {nearest(frequency): factor}}
    if passes:
        sizing = noise.size(exact_tables(tmp_path, factors))
        progress(f"{output} density {factor:g} times the sources' at {frequency / 1e6:g} MHz: fit within "
                 f"{sizing.fit_error:.2%}")
        assert 0.28 < sizing.fit_error <= noise.FIT_LIMIT
    else:
        progress(f"{output} density {factor:g} times the sources' at {frequency / 1e6:g} MHz")
        with pytest.raises(noise.NoiseError, match=r"by 3[0-2]%"):
            noise.size(exact_tables(tmp_path, factors))


@pytest.mark.parametrize("first,second", [(1.5, 1.2), (1.2, 1.5)])
def test_worst_side_fails_in_either_order(tmp_path, first, second):
    progress(f"B1 {first:g} and B2 {second:g} times the sources' density at 250 MHz")
    at = nearest(2.5e8)
    with pytest.raises(noise.NoiseError, match=r"by 3[0-2]%"):
        noise.size(exact_tables(tmp_path, {"b1": {at: first}, "b2": {at: second}}))


def test_threshold_table_missing_garbled_or_short_fails(tmp_path):
    progress("sizing without noise_b1_b1.txt")
    exact_tables(tmp_path)
    (tmp_path / "noise_b1_b1.txt").unlink()
    with pytest.raises(noise.NoiseError, match="there is no noise table"):
        noise.size(tmp_path)

    progress("noise_b2_b2.txt with a garbled density at 250 MHz")
    exact_tables(tmp_path)
    path = tmp_path / "noise_b2_b2.txt"
    lines = path.read_text().splitlines()
    row = nearest(2.5e8) + 1
    lines[row] = lines[row].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(noise.NoiseError, match="not a number"):
        noise.size(tmp_path)

    # Both sweeps of B2 end at 500 kHz, below the threshold band
    progress("sweeps of B2 that end below the threshold band")
    exact_tables(tmp_path)
    for name in ("b2_b2", "b2_bias"):
        path = tmp_path / f"noise_{name}.txt"
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines[:1 + nearest(5e5)]) + "\n")
    with pytest.raises(noise.NoiseError, match="fewer than three frequencies"):
        noise.size(tmp_path)


# Relaxation core schematic tests
from collections import Counter

import pytest

from aeglay.blocks.relaxation_core import CoreSize, relaxation_core
from aeglay.circuit import CircuitError, read_spice
from conftest import progress


def models(circuit):
    return Counter(device.model for device in circuit.devices)


def tails(circuit):
    return Counter(device.nets[0] for device in circuit.devices if device.name.startswith("MT"))


def test_default_core_reads_back(tmp_path):
    size = CoreSize()
    path = tmp_path / "relaxation_core.spice"
    relaxation_core(size).write(path)
    progress(f"wrote {path.name}, reading it back")
    text = path.read_text()
    core = read_spice(text)["relaxation_core"]
    assert core.ports == ["VDD", "VSS", "IREF"]
    assert "m=" not in text.lower()

    # Count devices by model
    assert models(core) == {
        "npn13G2": 4 * size.pair_units + 2 * size.follower_units + 2 * size.clamp_units,
        "rppd": 2 * (size.upper_units + size.lower_units) + 1,
        "cap_cmim": size.capacitor_units,
        "sg13_hv_nmos": 2 * size.tail_units + 2 * size.follower_source_units + size.cascode_source_units
        + size.reference_units,
    }


def test_core_is_symmetric():
    progress("tails and C_T of the default core")
    core = relaxation_core()
    assert tails(core) == {"E1": CoreSize().tail_units, "E2": CoreSize().tail_units}
    half = CoreSize().capacitor_units // 2
    plates = Counter(tuple(device.nets) for device in core.devices if device.model == "cap_cmim")
    assert plates == {("E1", "E2"): half, ("E2", "E1"): half}


def test_tap_ratio():
    progress("tap ratio of the default load string")
    assert CoreSize().k == pytest.approx(0.4)


@pytest.mark.parametrize("fields, message", [
    ({"capacitor_units": 3}, "even number"),
    ({"tail_units": 0}, "tail_units"),
    ({"tail_units": True}, "tail_units"),
])
def test_bad_size_fails(fields, message):
    progress(f"core with {fields}")
    with pytest.raises(CircuitError, match=message):
        relaxation_core(CoreSize(**fields))


def test_other_tail_size():
    progress("core with six tail units")
    assert tails(relaxation_core(CoreSize(tail_units=6))) == {"E1": 6, "E2": 6}

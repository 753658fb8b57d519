# Netlist writer tests
import pytest

from aeglay import cells, kit
from aeglay.circuit import Circuit, CircuitError, read_spice
from conftest import progress


def test_pair_reads_back_with_the_same_devices(tmp_path):
    circuit = cells.npn_pair()
    path = tmp_path / "npn_pair.spice"
    circuit.write(path)
    progress(f"wrote {path.name}, reading it back")
    again = read_spice(path.read_text())["npn_pair"]
    assert again.ports == circuit.ports
    written = sorted((device.name, device.model, device.nets, device.parameters) for device in circuit.devices)
    read = sorted((device.name, device.model, device.nets, device.parameters) for device in again.devices)
    assert written == read
    assert len(read) == 4
    assert all(parameters == {"Nx": "1", "le": "0.9u", "we": "0.07u"} for *_, parameters in read)


def test_larger_pair_sizes_read_back(tmp_path):
    circuit = cells.npn_pair(cells.NpnPairSize(units=4, nx=2))
    progress("four units of Nx=2 per device")
    again = read_spice(circuit.spice())["npn_pair"]
    assert len(again.devices) == 8
    assert {device.parameters["Nx"] for device in again.devices} == {"2"}


def test_own_subcircuit_call_reads_back():
    inner = Circuit("unit", ["A", "B"])
    inner.add("R1", "rppd", ["A", "B", "VSS"], w="0.5u", l="2u")
    outer = Circuit("outer", ["P", "N"])
    outer.call("U1", inner, ["P", "M"])
    outer.call("U2", inner, ["M", "N"])
    progress("two calls of an own subcircuit")
    circuits = read_spice(outer.spice())
    assert [instance.circuit.name for instance in circuits["outer"].instances] == ["unit", "unit"]
    assert "m=" not in outer.spice()


def test_unknown_device_model_fails():
    circuit = Circuit("bad", ["A", "B"])
    circuit.add("Q1", "npn99", ["A", "B", "A", "B"])
    progress("device model npn99")
    with pytest.raises(kit.KitError, match="npn99"):
        circuit.spice()


def test_missing_kit_fails():
    circuit = Circuit("bad", ["A", "B", "VSS"], kit="nokit")
    circuit.add("Q1", "npn13G2", ["A", "B", "VSS", "VSS"])
    progress("kit nokit")
    with pytest.raises(kit.KitError, match="nokit"):
        circuit.spice()


def test_wrong_terminal_count_fails():
    circuit = Circuit("bad", ["A", "B"])
    circuit.add("Q1", "npn13G2", ["A", "B", "A"])
    progress("npn13G2 with three nets")
    with pytest.raises(CircuitError, match="3 nets"):
        circuit.spice()


def test_multiplier_is_refused():
    circuit = Circuit("bad", ["C", "B", "E", "VSS"])
    circuit.add("Q1", "npn13G2", ["C", "B", "E", "VSS"], Nx=1, m=2)
    progress("npn13G2 with m=2")
    with pytest.raises(CircuitError, match="repeat the instance"):
        circuit.spice()


def test_odd_unit_count_is_refused():
    progress("npn_pair with three units")
    with pytest.raises(CircuitError, match="even"):
        cells.npn_pair(cells.NpnPairSize(units=3))


@pytest.mark.parametrize("text,message", [
    ("", "no subcircuit"),
    (".subckt a X\nXQ1 X npn13G2\n", "no .ends"),
    (".subckt a X\nXQ1\n.ends a\n", "no model"),
    (".subckt a X\nR1 X 0 1k\n.ends a\n", "cannot read"),
    (".ends a\n", "outside"),
])
def test_garbled_netlist_fails(text, message):
    progress(f"garbled netlist, expecting '{message}'")
    with pytest.raises(CircuitError, match=message):
        read_spice(text)

"""Primitive cell sizes and schematics."""

from dataclasses import dataclass

from aeglay.circuit import Circuit, CircuitError

# The kit's rule npn13G2.a allows exactly one emitter length, so the emitter area is set by Nx.
NPN_EMITTER_LENGTH = "0.9u"
NPN_EMITTER_WIDTH = "0.07u"


@dataclass(frozen=True)
class NpnPairSize:
    """Units per device and emitters per unit of the common-centroid pair.

    Two units of one emitter each carry 25 uA apiece when a pair transistor takes both tail currents
    (2 x 25 uA), the current density at which the V_BE figures of the plan were taken.
    """
    units: int = 2
    nx: int = 1

    def validate(self):
        if self.units < 2 or self.units % 2:
            raise CircuitError(f"npn_pair needs an even number of units per device, not {self.units}")
        if not 1 <= self.nx <= 10:
            raise CircuitError(f"npn13G2 takes Nx from 1 to 10, not {self.nx}")


NPN_PAIR_PORTS = ["C1", "B1", "E1", "C2", "B2", "E2", "VSS"]
NPN_PAIR_DEVICES = {
    "Q1": {"C": "C1", "B": "B1", "E": "E1"},
    "Q2": {"C": "C2", "B": "B2", "E": "E2"},
}


def npn_pair_pattern(units):
    """Return the row of device names, dummies included, in the ABBA order."""
    row = []
    for _ in range(units // 2):
        row += ["Q1", "Q2", "Q2", "Q1"]
    return ["dummy"] + row + ["dummy"]


def npn_pair(size=NpnPairSize()):
    """Schematic of the pair; the shorted dummies are left out, as LVS drops them."""
    size.validate()
    circuit = Circuit("npn_pair", NPN_PAIR_PORTS)
    for device, nets in NPN_PAIR_DEVICES.items():
        for unit in range(1, size.units + 1):
            circuit.add(f"{device}_{unit}", "npn13G2", [nets["C"], nets["B"], nets["E"], "VSS"],
                        Nx=size.nx, le=NPN_EMITTER_LENGTH, we=NPN_EMITTER_WIDTH)
    return circuit

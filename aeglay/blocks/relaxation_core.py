"""Relaxation clock core."""

from dataclasses import dataclass

from aeglay.blocks.devices import micrometres, mirror_unit, npn, units
from aeglay.circuit import Circuit, CircuitError

CORE_PORTS = ["VDD", "VSS", "IREF"]


@dataclass(frozen=True)
class CoreSize:
    """Device sizes of the oscillator core, lengths in um.

    The values are chosen in doc/analysis.md with aeglay.analysis.relaxation. Every mirror output is a
    repeat of the reference unit, so the ratios are whole numbers and no m= is needed.
    """
    pair_units: int = 2                 # npn13G2 units of each pair transistor and each cascode
    follower_units: int = 1
    clamp_units: int = 1
    resistor_width: float = 1.0         # rppd unit of the load strings
    resistor_length: float = 15.2
    upper_units: int = 2                # R_A, from VDD to the tap
    lower_units: int = 3                # R_B, from the tap to the clamp node
    capacitor_units: int = 4            # cap_cmim units of C_T, half of them in each direction
    capacitor_side: float = 22.515
    cascode_resistor_width: float = 0.5
    cascode_resistor_length: float = 155.0
    mos_width: float = 16.0             # sg13_hv_nmos unit of the mirror
    mos_length: float = 8.0
    tail_units: int = 5
    follower_source_units: int = 1
    cascode_source_units: int = 1
    reference_units: int = 1

    def validate(self):
        counts = {name: getattr(self, name) for name in (
            "pair_units", "follower_units", "clamp_units", "upper_units", "lower_units", "capacitor_units",
            "tail_units", "follower_source_units", "cascode_source_units", "reference_units")}
        for name, count in counts.items():
            if isinstance(count, bool) or not isinstance(count, int) or count < 1:
                raise CircuitError(f"relaxation_core: {name} must be a whole number of units, not {count}")
        if self.capacitor_units % 2:
            raise CircuitError(f"relaxation_core: C_T needs an even number of units, not {self.capacitor_units}")
        for name in ("resistor_width", "resistor_length", "capacitor_side", "cascode_resistor_width",
                     "cascode_resistor_length", "mos_width", "mos_length"):
            if getattr(self, name) <= 0:
                raise CircuitError(f"relaxation_core: {name} must be positive")

    @property
    def k(self):
        """Tap ratio R_A / (R_A + R_B) of the load string."""
        return self.upper_units / (self.upper_units + self.lower_units)


def string(circuit, name, top, bottom, count, size):
    """Draw 'count' equal rppd units in series from top to bottom."""
    nodes = [top] + [f"{name}_N{index}" for index in range(1, count)] + [bottom]
    for index in range(count):
        circuit.add(f"{name}_{index + 1}", "rppd", [nodes[index], nodes[index + 1], "VSS"],
                    w=micrometres(size.resistor_width), l=micrometres(size.resistor_length))


def add_core(circuit, size, gate):
    """Add the cross-coupled core with its loads, clamps, C_T, VCAS and mirror outputs on the gate line."""
    size.validate()
    mos = mirror_unit(size)

    for side, other in (("1", "2"), ("2", "1")):
        # Pair transistor and its cascode
        units(circuit, f"Q{side}", size.pair_units, lambda name: npn(circuit, name, f"C{side}", f"B{side}", f"E{side}"))
        cascode = "Q5" if side == "1" else "Q6"
        units(circuit, cascode, size.pair_units, lambda name: npn(circuit, name, f"L{side}", "VCAS", f"C{side}"))

        # Load string, clamp diode and follower
        string(circuit, f"RA{side}", "VDD", f"T{side}", size.upper_units, size)
        string(circuit, f"RB{side}", f"T{side}", f"L{side}", size.lower_units, size)
        units(circuit, f"D{side}", size.clamp_units, lambda name: npn(circuit, name, "VDD", "VDD", f"L{side}"))
        follower = "Q3" if side == "1" else "Q4"
        units(circuit, follower, size.follower_units, lambda name: npn(circuit, name, "VDD", f"T{side}", f"B{other}"))

        # Tail and follower sources
        units(circuit, f"MT{side}", size.tail_units,
              lambda name: circuit.add(name, "sg13_hv_nmos", [f"E{side}", gate, "VSS", "VSS"], **mos))
        units(circuit, f"MF{side}", size.follower_source_units,
              lambda name: circuit.add(name, "sg13_hv_nmos", [f"B{side}", gate, "VSS", "VSS"], **mos))

    # Timing capacitor, half of the units each way round so that both plates see E1 and E2 alike
    plate = micrometres(size.capacitor_side)
    for index in range(1, size.capacitor_units + 1):
        plates = ["E1", "E2"] if index % 2 else ["E2", "E1"]
        circuit.add(f"CT_{index}", "cap_cmim", plates, w=plate, l=plate)

    # Cascode bias, one rppd and one mirror unit
    circuit.add("RCAS", "rppd", ["VDD", "VCAS", "VSS"], w=micrometres(size.cascode_resistor_width),
                l=micrometres(size.cascode_resistor_length))
    units(circuit, "MC", size.cascode_source_units,
          lambda name: circuit.add(name, "sg13_hv_nmos", ["VCAS", gate, "VSS", "VSS"], **mos))


def relaxation_core(size=CoreSize()):
    """Schematic of the core alone, its mirror referenced to a diode-connected unit at IREF."""
    circuit = Circuit("relaxation_core", CORE_PORTS)
    add_core(circuit, size, "IREF")
    units(circuit, "MR", size.reference_units,
          lambda name: circuit.add(name, "sg13_hv_nmos", ["IREF", "IREF", "VSS", "VSS"], **mirror_unit(size)))
    return circuit

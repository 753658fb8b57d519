"""Primitive cell sizes and schematics."""

from dataclasses import dataclass

from aeglay import record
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


# Buses of the pair from the row outward. The emitters part the collectors, a free track parts each
# collector from its emitter and another parts the bases. Buses at the least space coupled about 8 fF
# each, and between the two sides a switching edge sees that twice (doc/relaxation_clock.md, Extraction).
NPN_PAIR_BUS_ORDER = {"above": ("C1", None, "E1", "E2", None, "C2"), "below": ("B1", None, "B2")}


def npn_pair_group(size=NpnPairSize()):
    """The pair as a row of the npn group generator."""
    size.validate()
    return NpnGroupSize("npn_pair", size.nx, tuple(npn_pair_pattern(size.units)), NPN_PAIR_DEVICES,
                        ({"name": "pair", "kind": record.COMMON_CENTROID[0], "devices": ("Q1", "Q2")},),
                        ports=tuple(NPN_PAIR_PORTS), bus_order=NPN_PAIR_BUS_ORDER)


# Rows of npn13G2 units

DUMMY = "dummy"
NPN_MIRROR = record.MIRROR


@dataclass(frozen=True)
class NpnGroupSize:
    """One row of npn13G2 units of one Nx in a guard ring, dummies at both ends."""
    cell: str
    nx: int
    pattern: tuple            # device names and dummies, left to right
    devices: dict             # device name to {C, B, E: net}
    groups: tuple             # {name, kind, devices, and pairs for a mirror group}
    ports: tuple
    ring_net: str = "VSS"
    # Bus order of a side from the row outward, as {"above": nets, "below": nets}, None for a free track.
    # A side left out takes the nets in the order the row meets them.
    bus_order: dict = None

    @property
    def kind(self):
        kinds = {group["kind"] for group in self.groups}
        return NPN_MIRROR if NPN_MIRROR in kinds else ""

    def matched_devices(self):
        return [group["devices"] for group in self.groups if group["kind"] in record.COMMON_CENTROID]

    def validate(self):
        if not 1 <= self.nx <= 10:
            raise CircuitError(f"{self.cell}: npn13G2 takes Nx from 1 to 10, not {self.nx}")
        # A row without its end dummies is drawn as asked, because the matching check must catch it
        if not self.pattern:
            raise CircuitError(f"{self.cell}: the row holds no unit")
        unknown = sorted({name for name in self.pattern if name != DUMMY} - set(self.devices))
        if unknown:
            raise CircuitError(f"{self.cell}: the row holds {', '.join(unknown)}, which are no devices of the cell")
        missing = sorted(set(self.devices) - set(self.pattern))
        if missing:
            raise CircuitError(f"{self.cell}: {', '.join(missing)} have no unit in the row")
        for name, nets in self.devices.items():
            if sorted(nets) != ["B", "C", "E"]:
                raise CircuitError(f"{self.cell}: {name} needs nets for C, B and E")
        for group in self.groups:
            if group["kind"] == NPN_MIRROR:
                # Check that each pair sits at mirror positions about the row's centre
                for first, second in group["pairs"]:
                    at = [self.pattern.index(first), self.pattern.index(second)]
                    if self.pattern.count(first) != 1 or self.pattern.count(second) != 1 \
                            or at[0] + at[1] != len(self.pattern) - 1:
                        raise CircuitError(f"{self.cell}: {first} and {second} are not one unit each at mirror "
                                           f"positions of the row")
        # Buses above the row carry collectors and emitters, those below the bases of all but diodes
        wanted = {"above": {nets[terminal] for nets in self.devices.values() for terminal in ("C", "E")},
                  "below": {nets["B"] for nets in self.devices.values() if nets["B"] != nets["C"]}}
        for side, order in (self.bus_order or {}).items():
            listed = [net for net in order if net is not None]
            if side not in wanted or len(listed) != len(set(listed)) or set(listed) != wanted[side]:
                raise CircuitError(f"{self.cell}: the bus order {side} the row is not the nets "
                                   f"{', '.join(sorted(wanted.get(side, ())))} once each")
        nets = {net for nets in self.devices.values() for net in nets.values()} | {self.ring_net}
        if set(self.ports) != nets:
            raise CircuitError(f"{self.cell}: the ports {', '.join(self.ports)} are not the nets "
                               f"{', '.join(sorted(nets))}")


def npn_group(size):
    """Schematic of a row of npn13G2 units; the shorted dummies are left out, as LVS drops them."""
    size.validate()
    circuit = Circuit(size.cell, list(size.ports))
    for name, nets in size.devices.items():
        for unit in range(1, size.pattern.count(name) + 1):
            circuit.add(f"{name}_{unit}", "npn13G2", [nets["C"], nets["B"], nets["E"], "VSS"],
                        Nx=size.nx, le=NPN_EMITTER_LENGTH, we=NPN_EMITTER_WIDTH)
    return circuit


# Interdigitated hv MOS mirrors

MOS_MODELS = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}


class MirrorError(CircuitError):
    """A mirror that cannot be drawn as asked."""


@dataclass(frozen=True)
class MirrorDevice:
    name: str
    units: int
    drain: str


@dataclass(frozen=True)
class MirrorSize:
    """One mirror cell: a unit size, the devices on one gate line and their placement."""
    cell: str
    kind: str                 # nmos or pmos
    width: float              # unit w and l, um
    length: float
    gate: str
    source: str
    devices: tuple            # MirrorDevice
    matched: tuple = ()       # devices that share a centroid
    centre: str = ""          # a single unit at that centroid
    rows: int = 1

    def validate(self):
        if self.kind not in MOS_MODELS:
            raise MirrorError(f"{self.cell}: kind {self.kind} is neither nmos nor pmos")
        if self.rows < 1:
            raise MirrorError(f"{self.cell}: {self.rows} rows")
        names = [device.name for device in self.devices]
        if len(set(names)) != len(names) or DUMMY in names:
            raise MirrorError(f"{self.cell}: a device is named twice or named {DUMMY}")
        units = {device.name: device.units for device in self.devices}
        if any(count < 1 for count in units.values()):
            raise MirrorError(f"{self.cell}: every device needs one unit or more")
        for name in self.matched + ((self.centre,) if self.centre else ()):
            if name not in units:
                raise MirrorError(f"{self.cell}: {name} is matched but is no device of the mirror")
        counts = [units[name] for name in self.matched]
        if self.matched and (len(self.matched) < 2 or len(set(counts)) != 1 or min(counts) < 2):
            raise MirrorError(f"{self.cell}: the matched devices {', '.join(self.matched)} need equal counts of two "
                              f"units or more, not {', '.join(map(str, counts))}")
        if self.centre and units[self.centre] != 1:
            raise MirrorError(f"{self.cell}: the centre {self.centre} must be one unit")
        if self.centre and self.rows % 2 == 0:
            raise MirrorError(f"{self.cell}: a centre unit needs an odd number of rows")
        if self.gate == self.source:
            raise MirrorError(f"{self.cell}: the gate and the source are both {self.gate}")

    def ports(self):
        nets = [self.gate] + [device.drain for device in self.devices] + [self.source]
        return list(dict.fromkeys(nets))


def mos_mirror(size):
    """Schematic of a mirror cell; the shorted dummies are left out, as LVS drops them."""
    size.validate()
    circuit = Circuit(size.cell, size.ports())
    for device in size.devices:
        for unit in range(1, device.units + 1):
            circuit.add(f"{device.name}_{unit}", MOS_MODELS[size.kind],
                        [device.drain, size.gate, size.source, size.source],
                        w=f"{size.width:g}u", l=f"{size.length:g}u", ng=1)
    return circuit


# Arrays of rppd units

@dataclass(frozen=True)
class ResistorString:
    """Equal rppd units in series from the net top to the net bottom."""
    name: str
    units: int
    top: str
    bottom: str

    def nodes(self):
        return [self.top] + [f"{self.name}_N{index}" for index in range(1, self.units)] + [self.bottom]


@dataclass(frozen=True)
class ResistorArraySize:
    """One row of equal rppd units, named STRING_NUMBER or dummy, with the strings they make."""
    cell: str
    width: float              # unit w and l, um
    length: float
    strings: tuple            # ResistorString
    order: tuple              # unit names and dummies, left to right
    groups: tuple             # {name, kind, devices}
    ports: tuple
    ring_net: str = "VSS"

    def string(self, name):
        for string in self.strings:
            if string.name == name:
                return string
        raise CircuitError(f"{self.cell}: no string {name}")

    def entries(self):
        """The end, top or bottom, at which each string enters its first unit.

        A string that begins where another ends enters at the end where that one leaves, so that the
        two meet on one track.
        """
        leaves, entries = {}, {}
        for string in self.strings:
            entry = leaves.get(string.top, "top")
            entries[string.name] = entry
            flipped = "bottom" if entry == "top" else "top"
            leaves[string.bottom] = entry if string.units % 2 == 0 else flipped
        return entries

    def validate(self):
        names = [string.name for string in self.strings]
        if len(set(names)) != len(names) or DUMMY in names:
            raise CircuitError(f"{self.cell}: a string is named twice or named {DUMMY}")
        wanted = sorted(f"{string.name}_{number}" for string in self.strings for number in range(1, string.units + 1))
        placed = sorted(name for name in self.order if name != DUMMY)
        if placed != wanted:
            raise CircuitError(f"{self.cell}: the row holds {', '.join(placed)}, not the units {', '.join(wanted)}")
        for group in self.groups:
            for name in group["devices"]:
                self.string(name)
        nets = {string.top for string in self.strings} | {string.bottom for string in self.strings}
        nets |= {self.ring_net}
        if set(self.ports) != nets:
            raise CircuitError(f"{self.cell}: the ports {', '.join(self.ports)} are not the strings' ends and "
                               f"{self.ring_net}, {', '.join(sorted(nets))}")


def resistor_array(size):
    """Schematic of an rppd array; the shorted dummies are left out, as LVS drops them."""
    size.validate()
    circuit = Circuit(size.cell, list(size.ports))
    for string in size.strings:
        nodes = string.nodes()
        for number in range(1, string.units + 1):
            circuit.add(f"{string.name}_{number}", "rppd", [nodes[number - 1], nodes[number], size.ring_net],
                        w=f"{size.width:g}u", l=f"{size.length:g}u")
    return circuit


# Arrays of cap_cmim units

@dataclass(frozen=True)
class CapArraySize:
    """cap_cmim units of one size in rows, the net of each top plate given, the bottom plate on the other net."""
    cell: str
    side: float               # unit w and l, um
    dummy_width: float        # narrow dummy at each end of a row, um, as long as a unit
    top_nets: tuple           # rows from the bottom, each the top-plate net of its units from the left
    nets: tuple = ("E1", "E2")
    dummy_net: str = "VSS"
    span: float = 0.0         # MIM width of each row, um, met by widening the dummies; 0 keeps dummy_width

    def other(self, net):
        first, second = self.nets
        return second if net == first else first

    def validate(self):
        if len(self.nets) != 2 or self.dummy_net in self.nets:
            raise CircuitError(f"{self.cell}: a cap array joins two nets, not {', '.join(self.nets)}")
        widths = {len(row) for row in self.top_nets}
        if not self.top_nets or len(widths) != 1 or min(widths) < 1:
            raise CircuitError(f"{self.cell}: the rows of top-plate nets are not of one length")
        for row in self.top_nets:
            if any(net not in self.nets for net in row):
                raise CircuitError(f"{self.cell}: a top plate is on none of {', '.join(self.nets)}")
            # Neighbours of like top plates are bridged plate to plate, which only a single row leaves room for
            if len(self.top_nets) > 1 and any(first == second for first, second in zip(row, row[1:])):
                raise CircuitError(f"{self.cell}: neighbours in a row of a two-row array have their top plates on "
                                   f"one net")
        for lower, upper in zip(self.top_nets, self.top_nets[1:]):
            if any(first == second for first, second in zip(lower, upper)):
                raise CircuitError(f"{self.cell}: neighbours in a column have their top plates on one net")
        if not 0 < self.dummy_width < self.side:
            raise CircuitError(f"{self.cell}: the dummy must be narrower than a unit")
        if self.span and self.span <= len(self.top_nets[0]) * self.side + 2 * self.dummy_width:
            raise CircuitError(f"{self.cell}: a row of {self.span:g} um does not hold its units, dummies and gaps")

    def ports(self):
        return list(self.nets) + [self.dummy_net]


def cap_array(size):
    """Schematic of a cap_cmim array, top plate first; the shorted dummies are left out, as LVS drops them."""
    size.validate()
    circuit = Circuit(size.cell, size.ports())
    number = 0
    for row in size.top_nets:
        for net in row:
            number += 1
            circuit.add(f"CT_{number}", "cap_cmim", [net, size.other(net)], w=f"{size.side:g}u", l=f"{size.side:g}u")
    return circuit


@dataclass(frozen=True)
class FoldedResistorSize:
    """One rppd folded by the PCell's bends, whose length over the bends is that of the schematic."""
    cell: str
    name: str
    width: float
    length: float             # PolyRes area over width, what LVS and extraction give the device
    bends: int
    top_net: str
    bottom_net: str
    ring_net: str = "VSS"

    def ports(self):
        return [self.top_net, self.bottom_net, self.ring_net]


def folded_resistor(size):
    """Schematic of a folded rppd, written as the straight resistor of the same length."""
    circuit = Circuit(size.cell, size.ports())
    circuit.add(size.name, "rppd", [size.top_net, size.bottom_net, size.ring_net], w=f"{size.width:g}u",
                l=f"{size.length:g}u")
    return circuit


# Rows of single hv MOS devices

@dataclass(frozen=True)
class RowDevice:
    """One device of a row: its nets, drain, gate and source, and its size in um."""
    name: str
    drain: str
    gate: str
    source: str
    width: float
    length: float


@dataclass(frozen=True)
class DeviceRowSize:
    cell: str
    kind: str                  # nmos or pmos
    devices: tuple             # RowDevice, left to right
    tie_net: str               # the ring's net, the body of every device
    gap: float = 1.5           # between the devices' frames, um, room for the router's bridges to their strips

    def validate(self):
        if self.kind not in MOS_MODELS:
            raise CircuitError(f"{self.cell}: kind {self.kind} is neither nmos nor pmos")
        names = [device.name for device in self.devices]
        if not names or len(set(names)) != len(names):
            raise CircuitError(f"{self.cell}: the devices must be named once each")

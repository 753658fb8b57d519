"""Relaxation clock block."""

from dataclasses import dataclass, field

from aeglay.blocks.devices import micrometres, mirror_unit, npn, units
from aeglay.blocks.relaxation_core import CoreSize, add_core
from aeglay.cells import (DUMMY, CapArraySize, DeviceRowSize, FoldedResistorSize, MirrorDevice, MirrorSize,
                          NpnGroupSize, ResistorArraySize, ResistorString, RowDevice)
from aeglay.record import ARRAY, COMMON_CENTROID, MIRROR, RESISTOR_ARRAY
from aeglay.circuit import Circuit


@dataclass(frozen=True)
class Port:
    """A port of the block, as the symbol, the LEF, the Verilog model and the datasheet state it."""
    name: str
    direction: str              # supply, input or output
    function: str
    use: str = "signal"         # power or ground for a supply


# Ports in the subcircuit's order
PORT_TABLE = (
    Port("VDD", "supply", "2.5 V, 2.25 to 2.75 V", use="power"),
    Port("VSS", "supply", "ground and substrate", use="ground"),
    Port("EN", "input", "CMOS level; high enables the clock, low removes every bias current and holds CLK low"),
    Port("CLK", "output", "CMOS clock, 0 to VDD, high while Q1 conducts once the clock runs, and high from EN "
         "rising until the core runs; budgeted to drive 100 fF"),
)
CLOCK_PORTS = [port.name for port in PORT_TABLE]


@dataclass(frozen=True)
class BiasSize:
    """Reference cell, start-up and replica-biased mirror, lengths in um.

    The reference is a V_BE/R cell whose npn13G2 runs at a low current density, so that its V_BE is
    the V_BE of a unit at I_REF less c V_T with c = NF ln(area ratio / current ratio).
    """
    reference_npn_nx: int = 4           # Nx of each npn13G2 of the V_BE/R device
    reference_npn_count: int = 8
    resistor_width: float = 1.0         # R_REF, equal rppd units in series
    resistor_length: float = 54.67
    resistor_units: int = 8
    pmos_width: float = 4.0             # sg13_hv_pmos unit of the reference's mirror
    pmos_length: float = 4.0
    pmos_reference_units: int = 8       # diode of the mirror, carrying I_REF
    pmos_output_units: int = 8          # I_REF into the replica
    pmos_start_units: int = 4           # start-up sense
    follower_width: float = 8.0         # hv NMOS from the V_BE/R collector node to R_REF
    follower_length: float = 2.0
    cascode_width: float = 8.0          # hv NMOS cascode of the V_BE/R npn13G2
    cascode_length: float = 2.0
    return_pmos_width: float = 8.0      # sg13_hv_pmos mirror that returns the replica's current
    return_pmos_length: float = 4.0
    sense_width: float = 0.3            # weak hv NMOS pull-down of the start-up sense node
    sense_length: float = 80.0
    kick_width: float = 0.5             # hv PMOS that lifts Y to start the cell
    kick_length: float = 2.0
    loop_capacitor_side: float = 8.0    # cap_cmim on the V_BE/R collector node


@dataclass(frozen=True)
class OutputSize:
    """Comparator on B1 and B2, and the CMOS buffer to CLK, lengths in um."""
    input_width: float = 8.0
    input_length: float = 1.0
    load_width: float = 4.0             # sg13_hv_pmos loads and mirrors of the comparator
    load_length: float = 1.0
    sink_width: float = 4.0             # hv NMOS mirror that turns one side round to the output
    sink_length: float = 1.0
    tail_units: int = 2                 # units of the core's mirror in the comparator tail
    logic_length: float = 0.45
    logic_nmos_width: float = 1.0
    logic_pmos_width: float = 2.0
    first_pmos_width: float = 3.0       # sets the first inverter's threshold near the middle of CO
    driver_nmos_width: float = 3.0      # last inverter, which drives the 100 fF on CLK
    driver_pmos_width: float = 8.0


@dataclass(frozen=True)
class ClockSize:
    # C_T is chosen from the extracted tile's frequency at tt, 27 C, for equal margins at both ends of the
    # frequency row (doc/analysis.md, Frequency window, attempt 5)
    core: CoreSize = field(default_factory=lambda: CoreSize(capacitor_side=21.615))
    bias: BiasSize = field(default_factory=BiasSize)
    output: OutputSize = field(default_factory=OutputSize)


def mos(circuit, name, kind, drain, gate, source, width, length):
    body = "VDD" if kind == "pmos" else "VSS"
    circuit.add(name, f"sg13_hv_{kind}", [drain, gate, source, body], w=micrometres(width),
                l=micrometres(length), ng=1)


def inverter(circuit, name, input_net, output, width_n, width_p, length):
    mos(circuit, f"{name}_N", "nmos", output, input_net, "VSS", width_n, length)
    mos(circuit, f"{name}_P", "pmos", output, input_net, "VDD", width_p, length)


def add_bias(circuit, size, core):
    """Add the V_BE/R reference, its start-up and the replica-biased mirror that drives the gate line NG."""
    unit = mirror_unit(core)

    def pmos_units(name, count, drain):
        units(circuit, name, count, lambda each: mos(circuit, each, "pmos", drain, "P", "VDD",
                                                       size.pmos_width, size.pmos_length))

    # V_BE/R cell: the follower holds R_REF at the V_BE of QREF, whose collector current is set by MPY
    pmos_units("MP0", size.pmos_reference_units, "P")
    mos(circuit, "MNF", "nmos", "P", "Y", "X", size.follower_width, size.follower_length)
    resistor_nodes = ["X"] + [f"RREF_N{index}" for index in range(1, size.resistor_units)] + ["VSS"]
    for index in range(size.resistor_units):
        circuit.add(f"RREF_{index + 1}", "rppd", [resistor_nodes[index], resistor_nodes[index + 1], "VSS"],
                    w=micrometres(size.resistor_width), l=micrometres(size.resistor_length))
    for index in range(1, size.reference_npn_count + 1):
        circuit.add(f"QREF_{index}", "npn13G2", ["QC", "X", "VSS", "VSS"], Nx=size.reference_npn_nx,
                    le="0.9u", we="0.07u")
    # Cascode QREF with an hv NMOS, which stands any voltage that the start-up puts on Y
    pmos_units("MPY", 1, "Y")
    mos(circuit, "MNC", "nmos", "Y", "W", "QC", size.cascode_width, size.cascode_length)
    circuit.add("CY", "cap_cmim", ["Y", "VSS"], w=micrometres(size.loop_capacitor_side),
                l=micrometres(size.loop_capacitor_side))

    # Cascode bias two V_BE above VSS
    pmos_units("MPW", 1, "W")
    npn(circuit, "DW1", "W", "W", "WM")
    npn(circuit, "DW2", "WM", "WM", "VSS")

    # Start-up: S stays low and the kick lifts Y until the cell's own current pulls S up
    pmos_units("MPS", size.pmos_start_units, "S")
    mos(circuit, "MSD", "nmos", "S", "EN", "VSS", size.sense_width, size.sense_length)
    mos(circuit, "MKICK", "pmos", "Y", "S", "VDD", size.kick_width, size.kick_length)

    # Replica-biased mirror: the reference unit MR has its drain held near the emitter level
    # VDD - V_F - V_BE by the NMOS cascode MCAS, whose gate sits at the follower level of a replica
    # follower. Its current returns through two mirrors to sink from the gate line, which I_REF feeds,
    # so the gate line integrates the difference and is the loop's only slow node.
    pmos_units("MPO", size.pmos_output_units, "NG")
    npn(circuit, "QRF", "VDD", "VDD", "BR")
    circuit.add("MFR_1", "sg13_hv_nmos", ["BR", "NG", "VSS", "VSS"], **unit)
    units(circuit, "MR", core.reference_units,
          lambda each: circuit.add(each, "sg13_hv_nmos", ["D", "NG", "VSS", "VSS"], **unit))
    circuit.add("MCAS", "sg13_hv_nmos", ["H", "BR", "D", "VSS"], **unit)
    mos(circuit, "MPH", "pmos", "H", "H", "VDD", size.return_pmos_width, size.return_pmos_length)
    mos(circuit, "MPJ", "pmos", "J", "H", "VDD", size.return_pmos_width, size.return_pmos_length)
    circuit.add("MNJ", "sg13_hv_nmos", ["J", "J", "VSS", "VSS"], **unit)
    circuit.add("MNG", "sg13_hv_nmos", ["NG", "J", "VSS", "VSS"], **unit)

    # Enable: EN low holds the PMOS line and VCAS at VDD, Y and the gate line at VSS, and the kick off
    mos(circuit, "MENP", "pmos", "P", "EN", "VDD", 2.0, 0.45)
    mos(circuit, "MENS", "pmos", "S", "EN", "VDD", 1.0, 0.45)
    mos(circuit, "MENY", "nmos", "Y", "ENB", "VSS", 1.0, 0.45)
    mos(circuit, "MENG", "nmos", "NG", "ENB", "VSS", 2.0, 0.45)
    mos(circuit, "MENV", "pmos", "VCAS", "EN", "VDD", 2.0, 0.45)


def add_output(circuit, size, core):
    """Add the comparator on B1 and B2 and the buffer that gives CLK high while Q1 conducts."""
    unit = mirror_unit(core)

    # Comparator: NMOS pair, PMOS diode loads, both sides mirrored to a push-pull output
    mos(circuit, "MCP1", "nmos", "N1", "B1", "CS", size.input_width, size.input_length)
    mos(circuit, "MCP2", "nmos", "N2", "B2", "CS", size.input_width, size.input_length)
    units(circuit, "MCT", size.tail_units,
          lambda each: circuit.add(each, "sg13_hv_nmos", ["CS", "NG", "VSS", "VSS"], **unit))
    mos(circuit, "MCL1", "pmos", "N1", "N1", "VDD", size.load_width, size.load_length)
    mos(circuit, "MCL2", "pmos", "N2", "N2", "VDD", size.load_width, size.load_length)
    mos(circuit, "MCM1", "pmos", "N3", "N1", "VDD", size.load_width, size.load_length)
    mos(circuit, "MCM2", "pmos", "CO", "N2", "VDD", size.load_width, size.load_length)
    mos(circuit, "MCN3", "nmos", "N3", "N3", "VSS", size.sink_width, size.sink_length)
    mos(circuit, "MCN4", "nmos", "CO", "N3", "VSS", size.sink_width, size.sink_length)
    mos(circuit, "MENC", "nmos", "CO", "ENB", "VSS", 1.0, 0.45)

    # Buffer: CO is high while Q2 conducts, so one inverter, a NAND with EN and the driver follow
    length = size.logic_length
    inverter(circuit, "IB1", "CO", "Q1ON", size.logic_nmos_width, size.first_pmos_width, length)
    mos(circuit, "MNA1", "nmos", "CLKB", "Q1ON", "NA", 2 * size.logic_nmos_width, length)
    mos(circuit, "MNA2", "nmos", "NA", "EN", "VSS", 2 * size.logic_nmos_width, length)
    mos(circuit, "MPA1", "pmos", "CLKB", "Q1ON", "VDD", size.logic_pmos_width, length)
    mos(circuit, "MPA2", "pmos", "CLKB", "EN", "VDD", size.logic_pmos_width, length)
    inverter(circuit, "IDRV", "CLKB", "CLK", size.driver_nmos_width, size.driver_pmos_width, length)


def relaxation_clock(size=ClockSize()):
    """Schematic of the whole relaxation clock, flat, with ports VDD, VSS, EN and CLK."""
    circuit = Circuit("relaxation_clock", CLOCK_PORTS)
    inverter(circuit, "IEN", "EN", "ENB", size.output.logic_nmos_width, size.output.logic_pmos_width,
             size.output.logic_length)
    add_core(circuit, size.core, "NG")
    add_bias(circuit, size.bias, size.core)
    add_output(circuit, size.output, size.core)
    return circuit


# Matched groups of the tile

def tail_mirror_size(size=ClockSize()):
    """The tails on the gate line NG in one row of 16 / 8 um hv NMOS units about the mirror's reference unit.

    MT1 and MT2 have five units each, which no fold into two rows can hold on one centroid, so the
    matched row stays one row that C_T covers. The single units of the same mirror stand in tail_sources.
    """
    core = size.core
    devices = (MirrorDevice("MT1", core.tail_units, "E1"), MirrorDevice("MT2", core.tail_units, "E2"),
               MirrorDevice("MR", core.reference_units, "D"))
    return MirrorSize("tail_mirror", "nmos", core.mos_width, core.mos_length, "NG", "VSS", devices,
                      matched=("MT1", "MT2"), centre="MR", rows=1)


def tail_sources_size(size=ClockSize()):
    """The single units of the tail mirror (follower, VCAS, replica and comparator sources) in a row of their own.

    MCAS, MNJ and MNG are units of the same size, but their gates are BR and J, not NG, so the tile
    places them.
    """
    core = size.core
    devices = (MirrorDevice("MF1", core.follower_source_units, "B1"),
               MirrorDevice("MF2", core.follower_source_units, "B2"),
               MirrorDevice("MC", core.cascode_source_units, "VCAS"), MirrorDevice("MFR", 1, "BR"),
               MirrorDevice("MCT", size.output.tail_units, "CS"))
    return MirrorSize("tail_sources", "nmos", core.mos_width, core.mos_length, "NG", "VSS", devices, rows=1)


def bias_mirror_size(size=ClockSize()):
    """The 4 / 4 um hv PMOS units on the line P, in one NWell, the reference diode matched to I_REF's copy."""
    bias = size.bias
    devices = (MirrorDevice("MP0", bias.pmos_reference_units, "P"), MirrorDevice("MPO", bias.pmos_output_units, "NG"),
               MirrorDevice("MPY", 1, "Y"), MirrorDevice("MPW", 1, "W"), MirrorDevice("MPS", bias.pmos_start_units, "S"))
    return MirrorSize("bias_mirror", "pmos", bias.pmos_width, bias.pmos_length, "P", "VDD", devices,
                      matched=("MP0", "MPO"), rows=2)


def cascode_pair_size(size=ClockSize()):
    """Q5 and Q6, the collector cascodes, in the ABBA order of the pair.

    Each side's collector bus runs beside its own emitter bus, and a free track parts C1 from C2.
    """
    units = size.core.pair_units
    row = []
    for _ in range(units // 2):
        row += ["Q5", "Q6", "Q6", "Q5"]
    devices = {"Q5": {"C": "L1", "B": "VCAS", "E": "C1"}, "Q6": {"C": "L2", "B": "VCAS", "E": "C2"}}
    return NpnGroupSize("cascode_pair", 1, tuple([DUMMY] + row + [DUMMY]), devices,
                        ({"name": "cascode", "kind": COMMON_CENTROID[0], "devices": ("Q5", "Q6")},),
                        ports=("L1", "C1", "L2", "C2", "VCAS", "VSS"),
                        bus_order={"above": ("L1", "C1", None, "C2", "L2")})


def follower_clamps_size(size=ClockSize()):
    """Q3, Q4, D1 and D2, one unit each, side 2 drawn as the mirror image of side 1."""
    devices = {"Q3": {"C": "VDD", "B": "T1", "E": "B2"}, "D1": {"C": "VDD", "B": "VDD", "E": "L1"},
               "D2": {"C": "VDD", "B": "VDD", "E": "L2"}, "Q4": {"C": "VDD", "B": "T2", "E": "B1"}}
    return NpnGroupSize("follower_clamps", 1, (DUMMY, "Q3", "D1", "D2", "Q4", DUMMY), devices,
                        ({"name": "followers_and_clamps", "kind": MIRROR, "devices": ("Q3", "Q4", "D1", "D2"),
                          "pairs": (("Q3", "Q4"), ("D1", "D2"))},),
                        ports=("VDD", "T1", "T2", "B1", "B2", "L1", "L2", "VSS"))


def reference_npn_size(size=ClockSize()):
    """QREF, the V_BE/R device, as one row of npn13G2 of Nx = 4."""
    bias = size.bias
    devices = {"QREF": {"C": "QC", "B": "X", "E": "VSS"}}
    return NpnGroupSize("reference_npn", bias.reference_npn_nx,
                        tuple([DUMMY] + ["QREF"] * bias.reference_npn_count + [DUMMY]), devices,
                        ({"name": "reference", "kind": ARRAY, "devices": ("QREF",)},),
                        ports=("QC", "X", "VSS"))


def bias_npn_size(size=ClockSize()):
    """QRF, the replica follower, and DW1 and DW2, the cascode bias diodes, as unmatched neighbours."""
    devices = {"QRF": {"C": "VDD", "B": "VDD", "E": "BR"}, "DW1": {"C": "W", "B": "W", "E": "WM"},
               "DW2": {"C": "WM", "B": "WM", "E": "VSS"}}
    return NpnGroupSize("bias_npn", 1, (DUMMY, "QRF", "DW1", "DW2", DUMMY), devices,
                        ({"name": "bias", "kind": ARRAY, "devices": ("QRF", "DW1", "DW2")},),
                        ports=("VDD", "BR", "W", "WM", "VSS"))


def load_strings_size(size=ClockSize()):
    """R_A and R_B of both sides in one row, each string's units about the row's centre.

    Five units a side cannot share a centroid in a row of ten, so a dummy holds the centre slot. Each
    string's units sum to zero offset from it. The joins T1 and T2 each span one pitch, and L1 and L2
    leave at mirror positions.
    """
    core = size.core
    if (core.upper_units, core.lower_units) != (2, 3):
        raise ValueError("load_strings places two R_A and three R_B units a side; give it a new order")
    strings = (ResistorString("RA1", core.upper_units, "VDD", "T1"), ResistorString("RB1", core.lower_units, "T1", "L1"),
               ResistorString("RA2", core.upper_units, "VDD", "T2"), ResistorString("RB2", core.lower_units, "T2", "L2"))
    order = (DUMMY, "RB1_3", "RA1_1", "RB2_2", "RB2_1", "RA2_2", DUMMY, "RA2_1", "RB1_2", "RB1_1", "RA1_2", "RB2_3", DUMMY)
    groups = ({"name": "upper", "kind": COMMON_CENTROID[2], "devices": ("RA1", "RA2")},
              {"name": "lower", "kind": COMMON_CENTROID[2], "devices": ("RB1", "RB2")})
    return ResistorArraySize("load_strings", core.resistor_width, core.resistor_length, strings, order, groups,
                             ports=("VDD", "T1", "T2", "L1", "L2", "VSS"))


def reference_resistor_size(size=ClockSize()):
    """R_REF, its units in series from X to VSS, with a dummy at each end."""
    bias = size.bias
    strings = (ResistorString("RREF", bias.resistor_units, "X", "VSS"),)
    order = (DUMMY,) + tuple(f"RREF_{number}" for number in range(1, bias.resistor_units + 1)) + (DUMMY,)
    return ResistorArraySize("reference_resistor", bias.resistor_width, bias.resistor_length, strings, order,
                             ({"name": "reference", "kind": RESISTOR_ARRAY, "devices": ("RREF",)},),
                             ports=("X", "VSS"))


# MIM width of C_T's row, which spans the tail mirror's units: four units of 22.355 um, two dummies
# of 7.7 um and five gaps of 2.925 um
TIMING_CAP_SPAN = 119.445


def timing_cap_size(size=ClockSize()):
    """C_T in one ABBA row, the top plates E1, E2, E2, E1, so that it lies over the tail mirror's row.

    The dummies take up what the units lose against the row's span, so that C_T keeps covering the
    tail mirror's units whatever side the re-centring chooses.
    """
    core = size.core
    if core.capacitor_units != 4:
        raise ValueError("timing_cap draws C_T as four units in one ABBA row; give it a new arrangement")
    return CapArraySize("timing_cap", core.capacitor_side, 7.7, (("E1", "E2", "E2", "E1"),), span=TIMING_CAP_SPAN)


def cascode_resistor_size(size=ClockSize()):
    """R_CAS folded by three of the PCell's bends into four stripes, about a quarter of its length tall."""
    core = size.core
    return FoldedResistorSize("cascode_resistor", "RCAS", core.cascode_resistor_width, core.cascode_resistor_length,
                              3, "VDD", "VCAS")


# Devices of no matched group, in rows of their own kind

# Rows by function, so that the comparator sits beside the core, the logic beside the comparator, and the
# bias devices away from both
DEVICE_ROWS = {
    "comparator_nmos": ("nmos", ("MCN3", "MCP1", "MCP2", "MCN4", "MENC")),
    "comparator_pmos": ("pmos", ("MCL1", "MCM1", "MCM2", "MCL2")),
    "nmos_logic": ("nmos", ("IB1_N", "MNA1", "MNA2", "IEN_N", "IDRV_N")),
    "pmos_logic": ("pmos", ("IB1_P", "MPA1", "MPA2", "IEN_P", "IDRV_P")),
    "nmos_bias": ("nmos", ("MENY", "MNF", "MNC", "MCAS", "MNJ", "MNG", "MENG")),
    "pmos_bias": ("pmos", ("MENP", "MPH", "MPJ", "MKICK", "MENS", "MENV")),
    "sense_device": ("nmos", ("MSD",)),
}
TIE_NETS = {"nmos": "VSS", "pmos": "VDD"}


def device_row_size(cell, size=ClockSize()):
    """A row of single devices, each with the nets and size that the block's schematic gives it."""
    kind, names = DEVICE_ROWS[cell]
    tie_net = TIE_NETS[kind]
    devices = {device.name: device for device in relaxation_clock(size).devices}
    row = []
    for name in names:
        device = devices[name]
        drain, gate, source, body = device.nets
        if body != tie_net:
            raise ValueError(f"{cell}: {name} has its body on {body}, not on the row's ties {tie_net}")
        row.append(RowDevice(name, drain, gate, source, float(device.parameters["w"].rstrip("u")),
                             float(device.parameters["l"].rstrip("u"))))
    return DeviceRowSize(cell, kind, tuple(row), tie_net)


# Floorplan of the tile, lower left corner of each cell's frame in um
#
# The tail mirror's row runs along the bottom with C_T over it, so that the tails' drains rise to the
# plates, and R_REF stands at its right end. The core (npn rows, load strings and comparator) stands
# over the left end of C_T, where E1 and E2 leave it. The mirror's single units, with CY over them, and
# the bias rows fill the right, the logic sits by the right edge, and QREF, the widest row, closes the top.

FLOORPLAN = {
    "tail_mirror": (0.0, 0.0),
    "reference_resistor": (124.1, 0.0),
    "npn_pair": (0.0, 25.0),
    "cascode_pair": (0.0, 40.75),
    "follower_clamps": (0.0, 54.66),
    "load_strings": (0.0, 67.29),
    "comparator_nmos": (21.65, 67.29),
    "comparator_pmos": (21.65, 80.16),
    "pmos_bias": (0.0, 92.27),
    "tail_sources": (44.1, 26.2),
    "bias_mirror": (42.8, 49.5),
    "cascode_resistor": (134.7, 62.85),
    "sense_device": (44.1, 73.7),
    "nmos_bias": (44.1, 79.2),
    "pmos_logic": (94.5, 79.2),
    "nmos_logic": (117.3, 79.2),
    "bias_npn": (94.5, 93.2),
    "reference_npn": (0.0, 106.28),
}
# C_T lies over the tail mirror's row, with a VSS plane on Metal4 between them (architecture, The tile). The
# tile centres its MIM over the mirror's units, so it has no corner of its own.
STACKED = {"timing_cap": "tail_mirror"}
# Lower left corner of the routing area, um, where the router's grid starts. C_T's frame reached to
# -0.115 um at a unit side of 22.355 um, and the tile keeps that corner for a smaller C_T, so that the
# tracks fall on the cells' pins as before (a C_T of 21 um left the VCAS pin of R_CAS without a track).
ROUTING_CORNER = (-1.73, -1.515)
LOOP_CAPACITOR = (100.0, 35.1)         # CY, lower left corner of its MIM, um
LOOP_CAPACITOR_OVER = "tail_sources"   # the cell that CY lies over
# Ports on the tile's edge, each at a height in um from the floorplan's origin
PORT_PLACES = {"VDD": ("left", 50.0), "VSS": ("left", 30.0), "EN": ("right", 112.0), "CLK": ("right", 108.0)}


def tile_cells():
    """Every cell of the floorplan with the schematic devices it draws, dummies left out."""
    size = ClockSize()
    from aeglay import cells as primitive
    circuits = {
        "tail_mirror": primitive.mos_mirror(tail_mirror_size(size)),
        "tail_sources": primitive.mos_mirror(tail_sources_size(size)),
        "bias_mirror": primitive.mos_mirror(bias_mirror_size(size)),
        "npn_pair": primitive.npn_pair(),
        "cascode_pair": primitive.npn_group(cascode_pair_size(size)),
        "follower_clamps": primitive.npn_group(follower_clamps_size(size)),
        "reference_npn": primitive.npn_group(reference_npn_size(size)),
        "bias_npn": primitive.npn_group(bias_npn_size(size)),
        "load_strings": primitive.resistor_array(load_strings_size(size)),
        "reference_resistor": primitive.resistor_array(reference_resistor_size(size)),
        "cascode_resistor": primitive.folded_resistor(cascode_resistor_size(size)),
        "timing_cap": primitive.cap_array(timing_cap_size(size)),
    }
    placed = {name: [device.name.split("_")[0] if name not in ("load_strings", "reference_resistor") else
                     device.name for device in circuit.devices] for name, circuit in circuits.items()}
    for cell, (_, names) in DEVICE_ROWS.items():
        placed[cell] = list(names)
    placed["loop_capacitor"] = ["CY"]
    return placed

"""Relaxation clock hand analysis."""

import math
import tomllib
from dataclasses import dataclass, replace
from functools import lru_cache
from pathlib import Path

from aeglay import kit
from aeglay.blocks.relaxation_core import CoreSize

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "relaxation_clock.limits.toml"
TEMPERATURES = (-40.0, 27.0, 85.0)
NOMINAL = 27.0
TARGET_MHZ = 9.70
HAND_RATIO_BOUNDS = (0.9, 1.1)

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15

# Fitted once to simulation and then held fixed. doc/analysis.md names the run behind each value.
TURN_ON_FACTOR = 0.438          # epsilon of the turn-on current epsilon V_T / R_A
SWITCH_DELAY = 2.228e-9         # t_s, the time each switch adds to a half period, s
SAG_FACTOR = 1.099              # sigma of the sag sigma V_T of the conducting emitter before a switch
EMITTER_CAPACITANCE = 20e-15    # C_E of each emitter node to ground, F, from the slope of the ramp
# The VSS plane under C_T on the tile adds its bottom plates' capacitance to each emitter, the hand figure
# of aeglay.checks.plane from the kit's Magic rules (tests/cases/plane_capacitance.csv)
PLANE_CAPACITANCE = 84.5e-15
WIRING_VOLTAGE = 0.349          # V_W, the charge C_sw V_W that the tail current moves in each switch, V
MIRROR_LAMBDA = 0.0123          # relative change of a mirror output per volt of drain voltage
MIRROR_VGS = 0.8025             # gate voltage of the mirror unit at its reference current, 27 C, tt
MIRROR_VGS_SLOPE = -0.576e-3    # V/K
TAIL_KNEE = 0.30                # lowest tail drain voltage that keeps the tail current within 1.5 %

# Nets of the extracted tile that the block analysis reads
EMITTER_NETS = ("E1", "E2")
SWITCHING_NETS = ("B1", "B2", "C1", "C2", "L1", "L2", "T1", "T2")


class AnalysisError(ValueError):
    """A corner, a kit value or a design input that the analysis cannot use."""


def thermal_voltage(temp):
    return BOLTZMANN * (temp + ZERO_CELSIUS) / CHARGE


# Corners and kit values

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str
    hbt: str


def corners(path=LIMITS):
    """Read the corners of the specification from its limits file."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise AnalysisError(f"cannot read the limits file {path}: {error.strerror}") from error
    except tomllib.TOMLDecodeError as error:
        raise AnalysisError(f"the limits file {path} is not TOML: {error}") from error
    table = {}
    for entry in data.get("corner", []):
        try:
            table[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                          float(entry["temp"]), entry["res"], entry["cap"], entry["hbt"])
        except (KeyError, TypeError, ValueError) as error:
            raise AnalysisError(f"corner {entry.get('name', '?')} in {path} lacks a field: {error}") from error
    if not table:
        raise AnalysisError(f"{path} defines no corner")
    return table


def corner(name, path=LIMITS):
    table = corners(path)
    if name not in table:
        raise AnalysisError(f"there is no corner '{name}' in {path}, only {', '.join(table)}")
    return table[name]


@lru_cache(maxsize=None)
def kit_values(res, cap, hbt):
    """Read the corner values that the analysis needs from the kit's model files."""
    resistor = kit.library_parameters("cornerRES.lib", f"res_{res}")
    capacitor = kit.library_parameters("cornerCAP.lib", f"cap_{cap}")
    transistor = kit.library_parameters("cornerHBT.lib", f"hbt_{hbt}")
    values = {}
    for name, table in (("rsh_rppd", resistor), ("cap_carea", capacitor), ("vbic_is", transistor),
                        ("vbic_re", transistor)):
        if name not in table:
            raise AnalysisError(f"the kit's corner section for {res}, {cap}, {hbt} gives no {name}")
        values[name] = table[name]
    return values


# Devices

class Npn:
    """V_BE of one npn13G2 unit (Nx = 1) from the VBIC parameters of the kit's model card."""

    WANTED = ["is", "nf", "ea", "xis", "ver", "vef", "re", "tnf", "tnom", "xre"]

    def __init__(self, hbt="typ"):
        names = dict(kit.library_parameters("cornerHBT.lib", f"hbt_{hbt}"), Nx=1, selft=1, sw_nqs=0)
        self.card = kit.card_values("sg13g2_hbt_mod.lib", ".model", "npn13G2_NX_vbic", self.WANTED, names)

    def vbe(self, current, temp, vbc=0.0):
        """Return V_BE at a collector current, from IS(T), NF(T), the Early factor and the emitter resistance."""
        if current <= 0:
            raise AnalysisError(f"an npn13G2 unit cannot carry {current * 1e6:.3f} uA")
        card = self.card
        kelvin = temp + ZERO_CELSIUS
        nominal = card["tnom"] + ZERO_CELSIUS
        thermal = thermal_voltage(temp)
        # The saturation current scales with NF at TNOM, while the exponent takes NF at T
        saturation = card["is"] * ((kelvin / nominal) ** card["xis"]
                                   * math.exp(-card["ea"] * (1 - kelvin / nominal) / thermal)) ** (1 / card["nf"])
        emission = card["nf"] * (1 + card["tnf"] * (kelvin - nominal))
        voltage = emission * thermal * math.log(current / saturation)
        early = 1 - voltage / card["ver"] - vbc / card["vef"]
        voltage += emission * thermal * math.log(1 / early)
        return voltage + current * card["re"] * (kelvin / nominal) ** card["xre"]


@lru_cache(maxsize=None)
def rppd_constants():
    subcircuit = kit.card("resistors_mod.lib", ".subckt", "rppd")
    model = kit.card_values("resistors_mod.lib", ".model", "res_rppd", ["tc1", "tc2", "tc1rc", "xw"])
    width_offset = kit.evaluate(subcircuit["weff"], {"w": 0.0}, "rppd weff") * 1e6
    end = kit.evaluate(subcircuit["rzspec"], {}, "rppd rzspec") * 1e6
    # The model's xw is in um, as a resistance run confirms (tests/cases/rppd_resistance.csv)
    return {"width_offset": width_offset + model["xw"], "end": end, "tc1": model["tc1"], "tc2": model["tc2"],
            "tc1rc": model["tc1rc"]}


def rppd(width, length, temp, rsh):
    """Resistance of a straight rppd of width and length in um: body plus two heads."""
    constants = rppd_constants()
    rise = temp - NOMINAL
    body = rsh * length / (width + constants["width_offset"]) * (1 + constants["tc1"] * rise + constants["tc2"] * rise ** 2)
    heads = 2 * constants["end"] / width * (1 + constants["tc1rc"] * rise)
    return body + heads


@lru_cache(maxsize=None)
def cmim_constants():
    return kit.card_values("capacitors_mod.lib", ".model", "cmim_core", ["TC1", "TC2", "TNOM", "CJSW"],
                           {"cap_carea": 0.0})


def cmim(width, length, temp, carea):
    """Capacitance of one cap_cmim of width and length in um: area, perimeter and temperature."""
    constants = cmim_constants()
    rise = temp - constants["TNOM"]
    plate = carea * width * length + 2 * constants["CJSW"] * (width + length)
    return plate * (1 + constants["TC1"] * rise + constants["TC2"] * rise ** 2)


def mirror_gain(drain, reference_drain):
    """Output over reference current of one mirror unit at two drain voltages."""
    return 1 + MIRROR_LAMBDA * (drain - reference_drain)


def mirror_vgs(temp):
    return MIRROR_VGS + MIRROR_VGS_SLOPE * (temp - NOMINAL)


# Reference current

@dataclass(frozen=True)
class Reference:
    """The planned reference, I_REF = (V_BE,REF - c V_T) / R_REF, with R_REF an rppd of the load's sheet.

    The reference npn13G2 carries device_current_ratio times I_REF in device_units units.
    """
    c: float = 5.651
    resistor_width: float = 1.0
    resistor_length: float = 437.35
    device_units: int = 1
    device_current_ratio: float = 1.0
    resistor_units: int = 1


def reference_current(reference, point_corner, temp):
    """Solve I_REF = (V_BE,REF(I_REF) - c V_T) / R_REF at one corner and temperature."""
    values = kit_values(point_corner.res, point_corner.cap, point_corner.hbt)
    resistance = reference.resistor_units * rppd(reference.resistor_width, reference.resistor_length, temp,
                                                 values["rsh_rppd"])
    device = Npn(point_corner.hbt)
    thermal = thermal_voltage(temp)
    current = 5e-6
    for _ in range(50):
        unit = current * reference.device_current_ratio / reference.device_units
        updated = (device.vbe(unit, temp) - reference.c * thermal) / resistance
        if updated <= 0:
            raise AnalysisError(f"c = {reference.c} leaves no reference current at {point_corner.name}, {temp} C")
        if abs(updated - current) < 1e-15:
            return updated
        current = updated
    raise AnalysisError(f"the reference current does not settle at {point_corner.name}, {temp} C")


def reference_vce(reference, point_corner, temp):
    """V_CE of the planned reference npn13G2, one V_BE under a cascode whose base sits two V_BE above VSS."""
    current = reference_current(reference, point_corner, temp)
    unit = current * reference.device_current_ratio / reference.device_units
    return Npn(point_corner.hbt).vbe(unit, temp)


# Core

@dataclass
class CorePoint:
    corner: str
    temp: float
    vdd: float
    reference_ua: float
    tail_ua: float
    follower_ua: float
    capacitance_pf: float
    k: float
    clamp_v: float
    clamp_ua: float
    delta_v: float
    ramp_v: float
    frequency_mhz: float
    swing_v: float
    emitter_min_v: float
    emitter_on_v: float
    cascode_v: float
    tail_headroom_v: float
    supply_ua: float
    vce: dict
    switch_delay_ns: float

    @property
    def vce_max_v(self):
        return max(self.vce.values())


def core(size, point_corner, temp, reference_current_a, vdd=None, turn_on_factor=TURN_ON_FACTOR,
         switch_delay=SWITCH_DELAY, sag_factor=SAG_FACTOR, emitter_capacitance=EMITTER_CAPACITANCE,
         replica=False, coupling=0.0, switch_charge=0.0):
    """Frequency, swing, headroom and V_CE of the core at one corner, temperature and reference current.

    The off transistor regenerates once it carries I_on = epsilon V_T / R_A, where the loop gain
    through R_A and the follower reaches one, so each ramp stops short of k V_D by delta = V_T ln m
    with m = 2 I_T / I_on. The switch itself takes t_s, in which the internal nodes swing through
    their resistors, and adds it to each half period while the falling emitter goes on falling
    at the ramp's slope. Just before the switch the conducting emitter sags by sigma V_T, which
    shifts the whole emitter waveform down without changing its period.

    With replica set, the mirror's reference unit sits at the replica emitter level VDD - V_F - V_BE
    of the block, and otherwise at its own gate voltage. The wiring between E1 and E2 (coupling, F)
    adds to C_T, and the wiring of the switching nodes adds switch_charge / I_T to t_s.
    """
    size.validate()
    vdd = point_corner.vdd if vdd is None else vdd
    values = kit_values(point_corner.res, point_corner.cap, point_corner.hbt)
    device = Npn(point_corner.hbt)
    thermal = thermal_voltage(temp)

    # Passives at this corner and temperature
    unit = rppd(size.resistor_width, size.resistor_length, temp, values["rsh_rppd"])
    upper = size.upper_units * unit
    string = (size.upper_units + size.lower_units) * unit
    k = upper / string
    capacitance = size.capacitor_units * cmim(size.capacitor_side, size.capacitor_side, temp, values["cap_carea"]) \
        + coupling
    cascode_resistor = rppd(size.cascode_resistor_width, size.cascode_resistor_length, temp, values["rsh_rppd"])
    sag = sag_factor * thermal

    # Settle the tail current against the tail drain voltage it sets
    unit_current = reference_current_a / size.reference_units
    reference_drain = mirror_vgs(temp)
    if replica:
        follower_unit = unit_current * size.follower_source_units / size.follower_units
        reference_drain = vdd - device.vbe(follower_unit, temp) - device.vbe(unit_current, temp)
    tail = size.tail_units * unit_current
    for _ in range(50):
        on = 2 * tail
        vbe_on = device.vbe(on / size.pair_units, temp)
        # Take the follower sources' drains 1 V below VDD, between the two levels of B1 and B2
        follower = size.follower_source_units * unit_current * mirror_gain(vdd - 1.0, reference_drain)
        vbe_follower = device.vbe(follower / size.follower_units, temp)

        # Clamp diode against the string that shunts it
        clamp = device.vbe(on / size.clamp_units / 2, temp)
        for _ in range(50):
            diode = on - clamp / string
            if diode <= 0:
                raise AnalysisError(f"the clamp does not conduct at {point_corner.name}, {temp} C: "
                                    f"2 I_T (R_A + R_B) is {on * string:.3f} V, under V_D")
            clamp = device.vbe(diode / size.clamp_units, temp)

        # Emitter levels over one ramp
        delta = thermal * math.log(2 * tail * upper / (turn_on_factor * thermal))
        emitter_on = vdd - vbe_follower - vbe_on
        ramp = k * clamp - delta
        share = capacitance / (capacitance + emitter_capacitance)
        # The falling emitter goes on at the ramp's slope while the switch takes its time
        delay = switch_delay + switch_charge / tail
        overshoot = tail * delay / (capacitance + emitter_capacitance)
        emitter_min = emitter_on - ramp - overshoot - sag
        emitter_max = emitter_on + ramp * share - sag
        updated = size.tail_units * unit_current * mirror_gain((emitter_min + emitter_max) / 2, reference_drain)
        if abs(updated - tail) < 1e-15:
            break
        tail = updated
    else:
        raise AnalysisError(f"the tail current does not settle at {point_corner.name}, {temp} C")
    if ramp <= 0:
        raise AnalysisError(f"the turn-on step exceeds k V_D at {point_corner.name}, {temp} C")
    half_period = (2 * capacitance + emitter_capacitance) * ramp / tail + delay
    frequency = 1 / (2 * half_period)

    # Cascode bias and collector-emitter voltages, the VCAS source's drain taken at its 0.4 V design drop
    cascode_current = size.cascode_source_units * unit_current * mirror_gain(vdd - 0.4, reference_drain)
    cascode = vdd - cascode_current * cascode_resistor
    vbe_cascode = device.vbe(on / size.pair_units, temp)
    collector_on = cascode - vbe_cascode
    # The off pair transistor peaks as it turns on, with its base at the low level and its current
    # shared with its cascode. The cascode peaks at the same moment, at the current V_T / (R_A + R_B)
    # where the drop across the string and the rise of its own V_BE balance.
    onset = thermal / string
    base_low = vdd - k * clamp - vbe_follower
    vce = {
        "pair, conducting": collector_on - emitter_on,
        "pair, turning on": cascode - base_low,
        "follower": k * clamp + vbe_follower,
        "cascode, conducting": (vdd - clamp) - collector_on,
        "cascode, as its pair turns on": vdd - cascode - thermal + device.vbe(onset / size.pair_units, temp),
        "clamp diode": clamp,
    }
    supply = reference_current_a + 2 * tail + 2 * follower + cascode_current
    return CorePoint(point_corner.name, temp, vdd, reference_current_a * 1e6, tail * 1e6, follower * 1e6,
                     capacitance * 1e12, k, clamp, diode * 1e6, delta, ramp, frequency / 1e6,
                     ramp * (1 + share) + overshoot, emitter_min, emitter_on, cascode, emitter_min - TAIL_KNEE,
                     supply * 1e6, vce, delay * 1e9)


def bisect(function, low, high, steps=100):
    """Find the root of a function that changes sign between low and high."""
    at_low = function(low)
    if at_low * function(high) > 0:
        raise AnalysisError(f"no root between {low:g} and {high:g}")
    for _ in range(steps):
        middle = (low + high) / 2
        value = function(middle)
        if value * at_low > 0:
            low, at_low = middle, value
        else:
            high = middle
    return (low + high) / 2


# Fit and design

def fit(size, smaller, point_corner, temp, reference_current_a, frequencies_mhz, emitter_min_v):
    """Return the turn-on factor, switch delay and sag factor that meet two simulated points.

    The two points differ only in C_T (size and smaller), so the ramp term and the fixed switch
    delay separate. The sag follows from the lowest emitter voltage of the first point.
    """
    def delay(factor):
        # Return the switch delay that meets the first point with this turn-on factor
        point = core(size, point_corner, temp, reference_current_a, turn_on_factor=factor, switch_delay=0.0)
        return 1 / (2 * frequencies_mhz[0] * 1e6) - 1 / (2 * point.frequency_mhz * 1e6)

    def error(factor):
        point = core(smaller, point_corner, temp, reference_current_a, turn_on_factor=factor,
                     switch_delay=delay(factor))
        return point.frequency_mhz - frequencies_mhz[1]

    turn_on = bisect(error, 0.05, 20.0)
    switch_delay = delay(turn_on)
    point = core(size, point_corner, temp, reference_current_a, turn_on_factor=turn_on,
                 switch_delay=switch_delay, sag_factor=0.0)
    sag = (point.emitter_min_v - emitter_min_v) / thermal_voltage(temp)
    return turn_on, switch_delay, sag


def clock(size, reference, point_corner, temp, vdd=None):
    """The core fed by the planned reference at one corner and temperature."""
    return core(size, point_corner, temp, reference_current(reference, point_corner, temp), vdd)


def reference_for(c, current=5e-6, width=1.0):
    """Return the reference whose R_REF gives 'current' at tt and 27 C for a given c."""
    typical = corner("tt")

    def error(length):
        return reference_current(Reference(c, width, length), typical, NOMINAL) - current

    length = bisect(error, 1.0, 5000.0)
    return Reference(c, width, round(length, 2))


def flat_reference(size, current=5e-6):
    """Choose c so that the typical frequency is equal at -40 and 85 C, R_REF following for 'current'."""
    typical = corner("tt")

    def drift(c):
        reference = reference_for(c, current)
        return clock(size, reference, typical, TEMPERATURES[0]).frequency_mhz \
            - clock(size, reference, typical, TEMPERATURES[-1]).frequency_mhz

    c = round(bisect(drift, 0.0, 9.0, steps=40), 3)
    return reference_for(c, current)


def centred_size(size, reference, target_mhz=TARGET_MHZ):
    """Choose the side of the C_T units, on the 5 nm grid, that puts the typical frequency at the target."""
    typical = corner("tt")

    def error(side):
        return clock(replace(size, capacitor_side=side), reference, typical, NOMINAL).frequency_mhz - target_mhz

    side = bisect(error, 5.0, 75.0, steps=40)
    return replace(size, capacitor_side=round(side / 0.005) * 0.005)


# Whole block

def block_reference(bias):
    """The block's V_BE/R cell as a reference law: c = 0, the npn13G2 at a low current density."""
    return Reference(c=0.0, resistor_width=bias.resistor_width, resistor_length=bias.resistor_length,
                     resistor_units=bias.resistor_units,
                     device_units=bias.reference_npn_nx * bias.reference_npn_count,
                     device_current_ratio=1 / bias.pmos_reference_units)


def switching_capacitance(wiring):
    """C_sw, the wiring of B, C, L and T of both sides, in F.

    Every capacitor on a net loads it, and a coupling to the same net of the other side counts once
    more, because the two nets swing opposite ways.
    """
    return sum(wiring[net].total + wiring[net].other_side for net in SWITCHING_NETS)


def block(point_corner, temp, vdd=None, size=None, wiring=None, wiring_voltage=WIRING_VOLTAGE):
    """The core inside the whole block on its tile: the V_BE/R reference and the replica-biased mirror.

    Without wiring (the schematic) C_E holds the VSS plane under C_T by hand. With the per-net figures of
    an extraction (aeglay.wiring.core_wiring), the E1 to E2 coupling adds to C_T, C_E is the device part
    plus the emitters' wiring to ground, and t_s grows by C_sw V_W / I_T.
    """
    from aeglay.blocks.relaxation_clock import ClockSize
    size = size or ClockSize()
    reference = block_reference(size.bias)
    output = reference_current(reference, point_corner, temp) * size.bias.pmos_output_units \
        / size.bias.pmos_reference_units
    if wiring is None:
        return core(size.core, point_corner, temp, output, vdd, replica=True,
                    emitter_capacitance=EMITTER_CAPACITANCE + PLANE_CAPACITANCE)
    missing = [net for net in EMITTER_NETS + SWITCHING_NETS if net not in wiring]
    if missing:
        raise AnalysisError(f"the wiring lacks {', '.join(missing)}")

    # Each emitter ramps in one half period, so the period takes the mean of the two sides
    coupling = sum(wiring[net].other_side for net in EMITTER_NETS) / 2
    ground = sum(wiring[net].ground for net in EMITTER_NETS) / 2
    return core(size.core, point_corner, temp, output, vdd, replica=True, coupling=coupling,
                emitter_capacitance=EMITTER_CAPACITANCE + ground,
                switch_charge=switching_capacitance(wiring) * wiring_voltage)


def block_hand_ratio(simulated_mhz, point_corner, temp, vdd=None, size=None, wiring=None):
    if not simulated_mhz > 0:
        raise AnalysisError(f"a simulated frequency of {simulated_mhz} MHz has no hand ratio")
    return simulated_mhz / block(point_corner, temp, vdd, size, wiring).frequency_mhz


def fit_wiring_voltage(simulated_mhz, point_corner, temp, wiring, vdd=None, size=None):
    """Return the V_W at which the block with this wiring meets one simulated frequency."""
    def error(voltage):
        return block(point_corner, temp, vdd, size, wiring, voltage).frequency_mhz - simulated_mhz

    return bisect(error, 0.0, 5.0)


# Hand ratio

def hand_ratio(simulated_mhz, size, reference, point_corner, temp, vdd=None):
    """Simulated frequency over the analysis at the same corner, temperature and supply."""
    if not simulated_mhz > 0:
        raise AnalysisError(f"a simulated frequency of {simulated_mhz} MHz has no hand ratio")
    return simulated_mhz / clock(size, reference, point_corner, temp, vdd).frequency_mhz


def worst_hand_ratio(ratios):
    """Return the key and ratio farthest from one, counted as a factor either way."""
    if not ratios:
        raise AnalysisError("there is no hand ratio to judge")
    key = max(ratios, key=lambda name: (abs(math.log(ratios[name])), name))
    return key, ratios[key]


def within_bounds(ratio, bounds=HAND_RATIO_BOUNDS):
    return bounds[0] <= ratio <= bounds[1]


# Duty

def duty_error(size, reference, point_corner, temp, extra_first_a=0.0, first_ratio=1.0, skew_s=0.0):
    """Share of the period in which Q1 conducts, less one half, in pp.

    While Q1 conducts, E2 ramps on the second tail, so that half lasts C (k V_D - delta) / I_T2 + t_s.
    The same pair and followers set both ramps, so V_BE offsets of the pair cancel, and only the
    tails and the skew of the output stage remain.
    """
    point = clock(size, reference, point_corner, temp)
    second = point.tail_ua * 1e-6
    first = second * first_ratio + extra_first_a
    charge = (2 * point.capacitance_pf * 1e-12 + EMITTER_CAPACITANCE) * point.ramp_v
    conducting = charge / second + SWITCH_DELAY
    other = charge / first + SWITCH_DELAY
    share = conducting / (conducting + other) + skew_s / (conducting + other)
    return 100 * (share - 0.5)


# Budgets and the frequency window

def line_sensitivity(size, reference, point_corner, temp, low=2.25, high=2.75):
    """Frequency change per volt of supply, in % of the frequency at the corner's own supply."""
    middle = clock(size, reference, point_corner, temp).frequency_mhz
    change = clock(size, reference, point_corner, temp, high).frequency_mhz \
        - clock(size, reference, point_corner, temp, low).frequency_mhz
    return 100 * change / middle / (high - low)


def with_kit(point_corner, **changes):
    return replace(point_corner, name=f"{point_corner.name} with {changes}", **changes)


def window_study(size, reference):
    """The terms that share the 1.5 span of the frequency row, from the analysis."""
    typical = corner("tt")
    slow, fast = corner("slow"), corner("fast")
    nominal = clock(size, reference, typical, NOMINAL).frequency_mhz

    def at(point_corner, temp=NOMINAL, vdd=None):
        return clock(size, reference, point_corner, temp, vdd).frequency_mhz / nominal

    terms = {
        "passives slow (rppd and cap_cmim wcs)": at(with_kit(typical, res=slow.res, cap=slow.cap)),
        "passives fast (rppd and cap_cmim bcs)": at(with_kit(typical, res=fast.res, cap=fast.cap)),
        "hbt wcs": at(with_kit(typical, hbt=slow.hbt)),
        "hbt bcs": at(with_kit(typical, hbt=fast.hbt)),
        "supply 2.25 V": at(typical, vdd=slow.vdd),
        "supply 2.75 V": at(typical, vdd=fast.vdd),
        "temperature -40 C": at(typical, TEMPERATURES[0]),
        "temperature 85 C": at(typical, TEMPERATURES[-1]),
    }
    constants = rppd_constants()
    terms["rppd tc2 at -40 C"] = 1 / (1 + constants["tc2"] * (TEMPERATURES[0] - NOMINAL) ** 2)
    terms["rppd tc2 at 85 C"] = 1 / (1 + constants["tc2"] * (TEMPERATURES[-1] - NOMINAL) ** 2)

    # Whole corners over temperature
    lowest = min(at(slow, temp) for temp in TEMPERATURES)
    highest = max(at(fast, temp) for temp in TEMPERATURES)
    spread = terms["passives fast (rppd and cap_cmim bcs)"] / terms["passives slow (rppd and cap_cmim wcs)"]
    return {
        "nominal_mhz": nominal,
        "terms": terms,
        "passive_spread": spread,
        "corner_spread": highest / lowest,
        "slow_lowest_mhz": lowest * nominal,
        "fast_highest_mhz": highest * nominal,
        # Centre that leaves equal relative margins at 8 and 12 MHz
        "best_centre_mhz": math.sqrt(8.0 * 12.0 / (lowest * highest)),
        # Line sensitivity that alone would use the margin the passives leave, with 0.25 V each way
        "line_needed_pct_per_v": 100 * (math.sqrt(1.5 / spread) - 1) / 0.25,
        "line_pct_per_v": line_sensitivity(size, reference, typical, NOMINAL),
    }


def supply_budget(size, reference):
    """Supply current of the core at tt, 27 C, and the planned rest of the block, in uA."""
    point = clock(size, reference, corner("tt"), NOMINAL)
    core_current = point.supply_ua
    planned = {"reference cell, V_BE/R and ΔV_BE/R legs": 2 * point.reference_ua,
               "comparator": 20.0, "CLK into 100 fF at 10 MHz": 100e-15 * 2.5 * 10e6 * 1e6}
    return {"core (tails, followers, VCAS, mirror reference)": core_current, **planned}


def device_area(size, reference):
    """Drawn area of the core's devices and R_REF in um2, before routing, rings and spacing."""
    npn_units = 4 * size.pair_units + 2 * size.follower_units + 2 * size.clamp_units
    resistor_units = 2 * (size.upper_units + size.lower_units)
    mos_units = 2 * size.tail_units + 2 * size.follower_source_units + size.cascode_source_units \
        + size.reference_units
    return {
        "C_T (cap_cmim)": size.capacitor_units * size.capacitor_side ** 2,
        "npn13G2 units, 6.7 um pitch": npn_units * 6.7 ** 2,
        "load rppd": resistor_units * size.resistor_width * size.resistor_length,
        "R_CAS and R_REF rppd": size.cascode_resistor_width * size.cascode_resistor_length
                                + reference.resistor_width * reference.resistor_length,
        "hv NMOS mirror": mos_units * size.mos_width * size.mos_length,
    }


def reference_density_ratio(size, reference):
    """Current density of the reference npn13G2 over that of a clamp diode, at tt and 27 C."""
    point = clock(size, reference, corner("tt"), NOMINAL)
    reference_density = point.reference_ua * reference.device_current_ratio / reference.device_units
    return reference_density / (point.clamp_ua / size.clamp_units)


# Report

def read_points(path):
    """Read a table of simulated core points written by scripts/run_bench.py."""
    import csv
    try:
        lines = [line for line in Path(path).read_text().splitlines() if not line.startswith("#")]
    except OSError as error:
        raise AnalysisError(f"cannot read simulated points {path}: {error.strerror}") from error
    rows = list(csv.DictReader(lines))
    wanted = {"corner", "temp", "freq_mhz", "swing_v", "emitter_min_v", "vce_max_v"}
    if not rows or not wanted <= set(rows[0]):
        raise AnalysisError(f"{path} lacks the columns {', '.join(sorted(wanted))}")
    try:
        return [dict(row, temp=float(row["temp"]), **{name: float(row[name]) for name in wanted - {"corner", "temp"}})
                for row in rows]
    except (TypeError, ValueError) as error:
        raise AnalysisError(f"{path} holds a value that is not a number: {error}") from error


def report(points_path=ROOT / "tests" / "cases" / "core_points.csv"):
    """Return the tables of doc/analysis.md as Markdown."""
    size, reference = CoreSize(), Reference()
    lines = ["## Analysis against simulation", "",
             "| corner | temp (C) | f analysis (MHz) | f simulated (MHz) | ratio | swing (V) | lowest E (V) | largest V_CE (V) |",
             "|---|---|---|---|---|---|---|---|"]
    for row in read_points(points_path):
        point = clock(size, reference, corner(row["corner"]), row["temp"])
        lines.append(f"| {row['corner']} | {row['temp']:g} | {point.frequency_mhz:.3f} | {row['freq_mhz']:.3f} "
                     f"| {row['freq_mhz'] / point.frequency_mhz:.4f} "
                     f"| {point.swing_v:.3f} / {row['swing_v']:.3f} | {point.emitter_min_v:.3f} / {row['emitter_min_v']:.3f} "
                     f"| {point.vce_max_v:.3f} / {row['vce_max_v']:.3f} |")

    # Every corner and temperature from the analysis
    lines += ["", "## Operating points", "",
              "| corner | temp (C) | I_REF (uA) | I_T (uA) | clamp (uA) | V_D (V) | delta (mV) | k V_D - delta (V) "
              "| tail headroom (V) | largest V_CE (V), device | planned reference V_CE (V) |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
    for name in corners():
        for temp in TEMPERATURES:
            point = clock(size, reference, corner(name), temp)
            device = max(point.vce, key=point.vce.get)
            lines.append(f"| {name} | {temp:g} | {point.reference_ua:.2f} | {point.tail_ua:.2f} | {point.clamp_ua:.2f} "
                         f"| {point.clamp_v:.3f} | {point.delta_v * 1e3:.1f} | {point.ramp_v:.3f} "
                         f"| {point.tail_headroom_v:.3f} | {point.vce_max_v:.3f}, {device} "
                         f"| {reference_vce(reference, corner(name), temp):.3f} |")

    # Window of the frequency row
    study = window_study(size, reference)
    lines += ["", "## Frequency window", "", "| term | frequency over tt, 27 C, 2.5 V |", "|---|---|"]
    lines += [f"| {name} | {value:.4f} |" for name, value in study["terms"].items()]
    lines += ["", "| figure | value |", "|---|---|"]
    for name in ("nominal_mhz", "passive_spread", "corner_spread", "slow_lowest_mhz", "fast_highest_mhz",
                 "best_centre_mhz", "line_pct_per_v", "line_needed_pct_per_v"):
        lines.append(f"| {name} | {study[name]:.4f} |")

    # Budgets
    lines += ["", "## Budgets", "", "| supply current at tt, 27 C | uA |", "|---|---|"]
    budget = supply_budget(size, reference)
    lines += [f"| {name} | {value:.1f} |" for name, value in budget.items()]
    lines.append(f"| total | {sum(budget.values()):.1f} |")
    lines += ["", "| device area | um2 |", "|---|---|"]
    area = device_area(size, reference)
    lines += [f"| {name} | {value:.0f} |" for name, value in area.items()]
    lines.append(f"| total | {sum(area.values()):.0f} |")
    lines += ["", f"Reference density over clamp density at tt, 27 C: {reference_density_ratio(size, reference):.3f}"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    print(report(), end="")

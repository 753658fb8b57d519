"""Primitive records."""

import json
from dataclasses import asdict, dataclass, field

# Group kinds and what each holds the units of its devices to
COMMON_CENTROID = ("npn_common_centroid", "mos_common_centroid", "rppd_common_centroid", "cmim_common_centroid")
MIRROR = "npn_mirror"
ARRAY = "npn_array"
RESISTOR_ARRAY = "rppd_array"
KINDS = COMMON_CENTROID + (MIRROR, ARRAY, RESISTOR_ARRAY)


class RecordError(ValueError):
    """A record file is missing or does not hold what a check needs."""


@dataclass
class Pin:
    name: str
    layer: str
    box: list          # left, bottom, right, top in um


@dataclass
class Device:
    kind: str          # npn, nmos, pmos, rppd or cmim
    units: int
    nets: dict         # terminal to net: C, B, E; D, G, S; A and B at a string's ends; or T and B, the plates
    nodes: list = field(default_factory=list)   # a string's nets in series, A first


@dataclass
class Group:
    name: str
    kind: str
    devices: dict      # device name to {terminal: net}
    dummy_net: str = ""
    ring_net: str = ""
    centre: str = ""   # a device that must sit at the common centroid
    pairs: list = field(default_factory=list)   # mirror images, [left, right] about the row's centre


@dataclass
class Primitive:
    cell: str
    pins: list = field(default_factory=list)
    groups: list = field(default_factory=list)
    parameters: dict = field(default_factory=dict)
    devices: dict = field(default_factory=dict)    # every device of the cell, matched or not

    def write(self, path):
        validate(self, path)
        with open(path, "w") as handle:
            json.dump(asdict(self), handle, indent=1)
            handle.write("\n")


def validate(primitive, where):
    """Refuse a record whose groups cannot be checked as their kind says."""
    for group in primitive.groups:
        if group.kind not in KINDS:
            raise RecordError(f"record {where}: group {group.name} is of unknown kind {group.kind}")
        known = dict(primitive.devices)
        for name in list(group.devices) + ([group.centre] if group.centre else []):
            if primitive.devices and name not in known:
                raise RecordError(f"record {where}: group {group.name} names {name}, which is no device of the cell")

        # Check that a common centroid is shared by devices that have one
        if group.kind in COMMON_CENTROID:
            if len(group.devices) < 2:
                raise RecordError(f"record {where}: common-centroid group {group.name} needs two devices or more")
            for name in group.devices:
                units = known[name].units if name in known else 2
                if units < 2:
                    raise RecordError(
                        f"record {where}: group {group.name} names {name}, a single unit, as part of its common "
                        f"centroid; a single unit has no centroid to share, so draw it as a mirror image or as a "
                        f"neighbour outside the group")
        if group.kind == MIRROR:
            named = [name for pair in group.pairs for name in pair]
            if not group.pairs or any(len(pair) != 2 for pair in group.pairs) or sorted(named) != sorted(group.devices):
                raise RecordError(f"record {where}: mirror group {group.name} must pair each of its devices with one other")
            for name in named:
                if name in known and known[name].units != 1:
                    raise RecordError(f"record {where}: mirror group {group.name} names {name} of "
                                      f"{known[name].units} units; a mirror image is one unit")
        if group.centre and (group.centre not in known or known[group.centre].units != 1):
            raise RecordError(f"record {where}: the centre {group.centre} of group {group.name} must be one unit")


def read(path):
    try:
        with open(path) as handle:
            data = json.load(handle)
    except OSError as error:
        raise RecordError(f"cannot read record {path}: {error.strerror}") from error
    except ValueError as error:
        raise RecordError(f"record {path} is not JSON: {error}") from error
    try:
        primitive = Primitive(
            cell=data["cell"],
            pins=[Pin(**pin) for pin in data["pins"]],
            groups=[Group(**group) for group in data["groups"]],
            parameters=data.get("parameters", {}),
            devices={name: Device(**device) for name, device in data.get("devices", {}).items()})
    except (KeyError, TypeError, AttributeError) as error:
        raise RecordError(f"record {path} lacks a field: {error}") from error
    validate(primitive, path)
    return primitive

"""Primitive records."""

import json
from dataclasses import asdict, dataclass, field


class RecordError(ValueError):
    """A record file is missing or does not hold what a check needs."""


@dataclass
class Pin:
    name: str
    layer: str
    box: list          # left, bottom, right, top in um


@dataclass
class Group:
    name: str
    kind: str
    devices: dict      # device name to {terminal: net}
    dummy_net: str = ""
    ring_net: str = ""


@dataclass
class Primitive:
    cell: str
    pins: list = field(default_factory=list)
    groups: list = field(default_factory=list)
    parameters: dict = field(default_factory=dict)

    def write(self, path):
        with open(path, "w") as handle:
            json.dump(asdict(self), handle, indent=1)
            handle.write("\n")


def read(path):
    try:
        with open(path) as handle:
            data = json.load(handle)
    except OSError as error:
        raise RecordError(f"cannot read record {path}: {error.strerror}") from error
    except ValueError as error:
        raise RecordError(f"record {path} is not JSON: {error}") from error
    try:
        return Primitive(
            cell=data["cell"],
            pins=[Pin(**pin) for pin in data["pins"]],
            groups=[Group(**group) for group in data["groups"]],
            parameters=data.get("parameters", {}))
    except (KeyError, TypeError) as error:
        raise RecordError(f"record {path} lacks a field: {error}") from error

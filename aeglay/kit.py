"""SG13G2 kit access."""

import json
import math
import os
import re
import xml.etree.ElementTree as ElementTree
from functools import lru_cache
from pathlib import Path

KIT = "ihp-sg13g2"
PCELL_LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"
DBU_UM = 0.001


class KitError(RuntimeError):
    """The kit, or a file or value in it, is missing or unreadable."""


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root)


def kit_root(kit=KIT):
    # Accept only kits that are installed here
    path = pdk_root() / kit
    if not path.is_dir():
        raise KitError(f"kit '{kit}' is not installed under {pdk_root()}")
    if kit != KIT:
        raise KitError(f"kit '{kit}' is not supported, aeglay draws for {KIT} only")
    return path


def klayout_path(kit=KIT):
    return kit_root(kit) / "libs.tech" / "klayout"


def model_directory(kit=KIT):
    return kit_root(kit) / "libs.tech" / "ngspice" / "models"


def spiceinit(kit=KIT):
    return kit_root(kit) / "libs.tech" / "ngspice" / ".spiceinit"


# Layers and rules

@lru_cache(maxsize=None)
def layers(kit=KIT):
    """Map 'Metal1.drawing' and the like to (layer, datatype), from the kit's .lyp file."""
    path = klayout_path(kit) / "tech" / "sg13g2.lyp"
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise KitError(f"cannot read layer properties {path}: {error}") from error
    table = {}
    for entry in tree.iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if not name or not source or "/" not in source:
            continue
        layer, datatype = source.split("@")[0].split("/")
        table[name.strip()] = (int(layer), int(datatype))
    if "Metal1.drawing" not in table:
        raise KitError(f"{path} holds no Metal1.drawing layer")
    return table


def layer(name, kit=KIT):
    """Return (layer, datatype) of a kit layer; a bare name means its drawing purpose."""
    table = layers(kit)
    key = name if "." in name else name + ".drawing"
    if key not in table:
        raise KitError(f"layer '{name}' is not in the kit's layer table")
    return table[key]


@lru_cache(maxsize=None)
def rules(kit=KIT):
    """Return the kit's technology parameters (rule values in um) from sg13g2_tech.json."""
    path = klayout_path(kit) / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
    try:
        with open(path) as handle:
            data = json.load(handle)
    except (OSError, ValueError) as error:
        raise KitError(f"cannot read technology parameters {path}: {error}") from error
    if "techParams" not in data:
        raise KitError(f"{path} holds no techParams")
    return data["techParams"]


def rule(name, kit=KIT):
    table = rules(kit)
    if name not in table:
        raise KitError(f"rule '{name}' is not in the kit's technology parameters")
    value = table[name]
    if not isinstance(value, (int, float)):
        raise KitError(f"rule '{name}' is not a number: {value!r}")
    return float(value)


def grid_um(kit=KIT):
    return rule("grid", kit)


def grid_dbu(kit=KIT):
    return round(grid_um(kit) / DBU_UM)


def dbu(value_um):
    """Convert um to database units, refusing a value off the manufacturing grid."""
    units = round(value_um / DBU_UM)
    step = grid_dbu()
    if abs(units * DBU_UM - value_um) > 1e-9 or units % step:
        raise KitError(f"{value_um} um is not on the {grid_um()} um grid")
    return units


def snap_up(value_um):
    """Round a length up to the grid, in database units."""
    step = grid_dbu()
    units = math.ceil(round(value_um / DBU_UM, 6))
    return math.ceil(units / step) * step


def rule_dbu(name):
    return snap_up(rule(name))


# Device models

@lru_cache(maxsize=None)
def models(kit=KIT):
    """Map each subcircuit in the kit's ngspice model files to its terminal names."""
    directory = model_directory(kit)
    files = sorted(directory.glob("*.lib"))
    if not files:
        raise KitError(f"no model files in {directory}")
    table = {}
    pattern = re.compile(r"^\s*\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE)
    for path in files:
        for line in path.read_text(errors="replace").splitlines():
            match = pattern.match(line)
            if match:
                terminals = [word for word in match.group(2).split() if "=" not in word]
                table.setdefault(match.group(1), terminals)
    return table


def model_terminals(name, kit=KIT):
    table = models(kit)
    if name not in table:
        raise KitError(f"device model '{name}' is not in the {kit} model files")
    return table[name]

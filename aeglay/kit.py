"""SG13G2 kit access."""

import ast
import json
import math
import operator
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


def corner_lines(point_corner, temp):
    """The model, temperature and supply lines of a deck at one corner of the specification."""
    return [
        f".lib cornerMOShv.lib mos_{point_corner.process}",
        f".lib cornerHBT.lib hbt_{point_corner.hbt}",
        f".lib cornerRES.lib res_{point_corner.res}",
        f".lib cornerCAP.lib cap_{point_corner.cap}",
        f".temp {temp:g}",
        f".param vdd={point_corner.vdd:g}",
    ]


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


@lru_cache(maxsize=None)
def deck_rules(kit=KIT):
    """Rule values that only the kit's DRC deck states, from its descriptions such as 'Min. MIM space = 0.60'."""
    path = klayout_path(kit) / "tech" / "drc" / "rule_decks" / "sg13g2_maximal.drc"
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise KitError(f"cannot read the DRC deck {path}: {error.strerror}") from error
    pattern = re.compile(r'output\("([A-Za-z0-9_.]+)",\s*"[^"]*=\s*([0-9.]+)"\)')
    return {name: float(value) for name, value in pattern.findall(text)}


def deck_rule_dbu(name, kit=KIT):
    table = deck_rules(kit)
    if name not in table:
        raise KitError(f"rule '{name}' is not stated in the kit's DRC deck")
    return snap_up(table[name])


def parse_stack(text, where="the layer stack"):
    """Each conductor's bottom and top above the substrate in um, from the text of an ITF stack.

    The ITF lists its layers from the top down. A conductor stands at the bottom of the dielectric
    listed just above it.
    """
    pattern = re.compile(r"^\s*(DIELECTRIC|CONDUCTOR)\s+(\S+)\s*\{[^}]*THICKNESS\s*=\s*([0-9.]+)")
    entries = [match.groups() for match in map(pattern.match, text.splitlines()) if match]
    height, waiting, found = 0.0, [], {}
    for kind, name, thickness in reversed(entries):
        if kind == "CONDUCTOR":
            waiting.append((name, float(thickness)))
            continue
        for conductor, conductor_thickness in waiting:
            found[conductor] = (height, height + conductor_thickness)
        waiting = []
        height += float(thickness)
    missing = [name for name in ("Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1",
                                 "TopMetal2") if name not in found]
    if waiting or missing:
        raise KitError(f"{where} gives no height of {', '.join(missing) or waiting[0][0]}")
    return found


@lru_cache(maxsize=None)
def stack(kit=KIT):
    """Each conductor's bottom and top above the substrate in um, from the kit's typical ITF stack."""
    path = kit_root(kit) / "libs.tech" / "parasitics" / "itf" / "sg13g2_typ.itf"
    try:
        text = path.read_text()
    except OSError as error:
        raise KitError(f"cannot read the layer stack {path}: {error.strerror}") from error
    return parse_stack(text, str(path))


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


# Model file values

def model_file(name, kit=KIT):
    path = model_directory(kit) / name
    if not path.is_file():
        raise KitError(f"model file {name} is not in {model_directory(kit)}")
    return path


OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow}


def evaluate(expression, names=None, where=""):
    """Evaluate a parameter expression of a model file: numbers, names, + - * / ** and parentheses."""
    names = names or {}
    text = expression.strip().strip("'\"{}")
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError as error:
        raise KitError(f"{where}: cannot read value '{expression}'") from error

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in names:
                raise KitError(f"{where}: '{expression}' uses {node.id}, which has no value here")
            return float(names[node.id])
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            operand = value(node.operand)
            return -operand if isinstance(node.op, ast.USub) else operand
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            try:
                return OPERATORS[type(node.op)](value(node.left), value(node.right))
            except (ZeroDivisionError, OverflowError) as error:
                raise KitError(f"{where}: cannot evaluate '{expression}': {error}") from error
        raise KitError(f"{where}: cannot read value '{expression}'")

    return value(tree)


ASSIGNMENT = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)\s*=\s*('[^']*'|\{[^}]*\}|[^\s=]+)")


def assignments(text, strict=True, where=""):
    """Return the name = value pairs of one line of a model file, in order; refuse anything else on it."""
    body = text.split(";")[0]
    if strict and ASSIGNMENT.sub("", body).strip():
        raise KitError(f"{where}: cannot read '{text.strip()}'")
    pairs = []
    for name, value in ASSIGNMENT.findall(body):
        # Drop a closing parenthesis that belongs to a .model card's wrapped parameter list
        while value.count(")") > value.count("("):
            value = value[:-1]
        pairs.append((name, value))
    return pairs


@lru_cache(maxsize=None)
def library_parameters(name, section, kit=KIT):
    """Return the .param values of one .LIB section of a corner file, evaluated in order."""
    path = model_file(name, kit)
    lines = path.read_text(errors="replace").splitlines()
    start = [index for index, line in enumerate(lines)
             if [word.lower() for word in line.split()[:2]] == [".lib", section.lower()]]
    if not start:
        raise KitError(f"{name} has no section {section}")
    values = {}
    for line in lines[start[0] + 1:]:
        words = line.split()
        if words and words[0].lower() == ".endl":
            return values
        if words and words[0].lower() == ".param":
            pairs = assignments(line.strip()[len(words[0]):], where=f"{name} section {section}")
            if not pairs:
                raise KitError(f"{name} section {section}: cannot read '{line.strip()}'")
            for key, expression in pairs:
                values[key] = evaluate(expression, values, f"{name} section {section}")
    raise KitError(f"{name} section {section} has no .ENDL")


def card(name, keyword, title, kit=KIT):
    """Return the raw name = value pairs of a .model or .subckt card, continuation lines included."""
    return dict(parsed_card(name, keyword, title, kit))


@lru_cache(maxsize=None)
def parsed_card(name, keyword, title, kit=KIT):
    path = model_file(name, kit)
    lines = path.read_text(errors="replace").splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == keyword and words[1] == title:
            pairs = {}
            # The title line also holds the ports of a .subckt or the type of a .model
            for key, value in assignments(" ".join(words[2:]), strict=False):
                pairs.setdefault(key, value)
            for following in lines[index + 1:]:
                stripped = following.strip()
                if stripped.startswith("*") or not stripped:
                    continue
                if stripped.startswith("+"):
                    body = stripped[1:]
                elif keyword == ".subckt" and stripped.lower().startswith(".param"):
                    body = stripped[len(".param"):]
                else:
                    break
                for key, value in assignments(body, where=f"{name} {keyword} {title}"):
                    pairs.setdefault(key, value)
            return pairs
    raise KitError(f"{name} has no {keyword} {title}")


def card_values(name, keyword, title, wanted, names=None, kit=KIT):
    """Evaluate the wanted entries of a card, in the given names (corner parameters, instance sizes)."""
    pairs = card(name, keyword, title, kit)
    scope = dict(names or {})
    result = {}
    for key in wanted:
        if key not in pairs:
            raise KitError(f"{name}: {keyword} {title} has no parameter {key}")
        result[key] = evaluate(pairs[key], scope, f"{name} {title}.{key}")
        scope[key] = result[key]
    return result

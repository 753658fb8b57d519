"""klayout-pex driver."""

import argparse
import csv
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from aeglay import wiring
from aeglay.extract import reduce

ROOT = Path(__file__).resolve().parents[2]
VENV = ROOT / "build" / "kpex-venv"
TECHNOLOGY = "ihp_sg13g2"
BLOCK_PORTS = ("VDD", "VSS", "EN", "CLK")

# Nets that the oscillation bench sets with .ic, so the netlist must name them
BENCH_NETS = ("E1", "E2", "NG", "P", "Y", "X", "VCAS")

# Nets of the timing and switching nodes compared with signoff's extraction
COMPARED_NETS = ("E1", "E2", "B1", "B2")

# klayout-pex names the substrate sub! in its netlist and VSUBS in its table
SUBSTRATE = ("sub!", "VSUBS")

LABEL_IN_CELL = re.compile(r"^\$\d+\.(\w+)$")
SAFE_NAME = re.compile(r"^[A-Za-z_][\w!]*$")


class ExtractionError(RuntimeError):
    """A klayout-pex run that could not be made, or an output that cannot be read."""


@dataclass(frozen=True)
class Element:
    """One row of klayout-pex's table: a capacitor in farads or a resistor in ohms."""
    name: str
    first: str
    second: str
    farads: float | None
    ohms: float | None


# klayout-pex runs

def executable():
    """The kpex command of the project's Python 3.12 environment, or $KPEX."""
    path = Path(os.environ.get("KPEX", VENV / "bin" / "kpex"))
    if not path.is_file() or not os.access(path, os.X_OK):
        raise ExtractionError(f"klayout-pex is not installed at {path}; 'make kpex-venv' makes its environment")
    return path


def extract(gds, out, schematic=None, mode="CC", blackbox=True):
    """Run klayout-pex's 2.5D engine on a layout's top cell and return its table and netlist paths.

    blackbox keeps the MIM capacitors as kit devices, so that they follow the cap corners.
    """
    gds = Path(gds)
    if not gds.is_file():
        raise ExtractionError(f"there is no layout {gds}")
    if schematic is not None and not Path(schematic).is_file():
        raise ExtractionError(f"there is no schematic {schematic}")
    command_path = executable()
    out = Path(out).resolve()
    if out.exists():
        shutil.rmtree(out)
    (out / "tmp").mkdir(parents=True)

    # Give KLayout its own TMPDIR, because the kit's library writes modules there under fixed names
    command = [str(command_path), "extract", "--pdk", TECHNOLOGY, "--gds", str(gds.resolve()), "--2.5D",
               "--mode", mode, "--blackbox", str(blackbox), "--threads", "1", "--out-dir", str(out / "kpex")]
    if schematic is not None:
        command += ["--schematic", str(Path(schematic).resolve())]
    environment = dict(os.environ, TMPDIR=str((out / "tmp").resolve()))
    print(f"kpex: extracting {gds} ({mode})", flush=True)
    result = subprocess.run(command, cwd=out, env=environment, capture_output=True, text=True)
    (out / "kpex.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-5:])
        raise ExtractionError(f"klayout-pex exited with {result.returncode} on {gds} "
                              f"(log {out / 'kpex.log'}):\n{tail}")

    # Outputs of the run
    tables = sorted((out / "kpex").glob("*/*_k25d_pex_netlist.csv"))
    netlists = sorted((out / "kpex").glob("*/*_k25d_pex_netlist.spice"))
    if len(tables) != 1 or len(netlists) != 1:
        raise ExtractionError(f"klayout-pex left {len(tables)} tables and {len(netlists)} netlists in {out}, "
                              "not one of each")
    return tables[0], netlists[0]


# Table of elements

def number(text, where):
    try:
        return float(text)
    except ValueError as error:
        raise ExtractionError(f"{where}: '{text}' is not a number") from error


def read_table(path):
    """Elements of klayout-pex's CSV table (Device;Net1;Net2;Capacitance [fF];Resistance [Ω])."""
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"there is no table {path}")
    rows = list(csv.reader(path.read_text(errors="replace").splitlines(), delimiter=";"))
    if not rows or [cell.split(" ")[0] for cell in rows[0][:5]] != ["Device", "Net1", "Net2", "Capacitance",
                                                                       "Resistance"]:
        raise ExtractionError(f"{path} does not start with klayout-pex's header")
    elements = []
    for index, row in enumerate(rows[1:], start=2):
        where = f"{path}:{index}"
        if len(row) != 5:
            raise ExtractionError(f"{where}: cannot read '{';'.join(row)}'")
        name, first, second, farads, ohms = row
        if bool(farads) == bool(ohms):
            raise ExtractionError(f"{where}: an element must hold a capacitance or a resistance")
        elements.append(Element(name, first, second,
                                number(farads, where) * 1e-15 if farads else None,
                                number(ohms, where) if ohms else None))
    if not elements:
        raise ExtractionError(f"{path} holds no element")
    return elements


def net_totals(elements, nets, path="the table"):
    """Total capacitance on each named net in farads, every capacitor on it counted once."""
    table = [(element.first, element.second, element.farads) for element in elements if element.farads is not None]
    try:
        sums = wiring.sums_of(table, path, nets)
    except wiring.CapacitanceError as error:
        raise ExtractionError(str(error)) from error
    return {net: sums[net]["total"] for net in nets}


def capacitance_between(elements, first, second):
    """Sum of the capacitors between two nets in farads, in either order."""
    return sum(element.farads for element in elements if element.farads is not None
               and {element.first, element.second} == {first, second})


# Netlist for the benches

def node_name(raw, ground="VSS"):
    """A name that ngspice reads for one of klayout-pex's nets.

    A label inside a placed cell ($13.RA1_N1) keeps its label, and an unlabelled net ($I1874) becomes
    kpex_I1874. The substrate is the block's ground, which its ties hold it to.
    """
    name = raw.replace("\\", "")
    if name in SUBSTRATE:
        return ground
    match = LABEL_IN_CELL.match(name)
    if match:
        return match.group(1)
    if name.startswith("$"):
        name = "kpex_" + re.sub(r"\W", "_", name[1:])
    if not SAFE_NAME.match(name):
        raise ExtractionError(f"the net '{raw}' has no name that ngspice can read")
    return name


def block_netlist(path, cell, ports=BLOCK_PORTS, nets=BENCH_NETS):
    """klayout-pex's netlist of a cell, wrapped in a subcircuit with the block's port order.

    Every net of klayout-pex's subcircuit becomes a net of the same name inside the wrapper, so the
    benches reach E1, NG and the like as xdut.E1. Nets that only capacitors touch are eliminated
    exactly (aeglay.extract.reduce), because some 3,000 floating fill nets slow the transient many times.
    """
    path = Path(path)
    try:
        lines = [line for _, line in wiring.statements(path)]
    except wiring.CapacitanceError as error:
        raise ExtractionError(str(error)) from error
    starts = [index for index, line in enumerate(lines) if line.split()[:2] and line.split()[0].upper() == ".SUBCKT"
              and line.split()[1] == cell]
    if len(starts) != 1:
        raise ExtractionError(f"{path} holds {len(starts)} subcircuits {cell}, not one")
    start = starts[0]
    ends = [index for index in range(start + 1, len(lines)) if lines[index].split()[:1]
            and lines[index].split()[0].upper() == ".ENDS"]
    if not ends:
        raise ExtractionError(f"the subcircuit {cell} in {path} has no .ENDS")
    inner_ports = lines[start].split()[2:]
    mapped = [node_name(port) for port in inner_ports]

    # Check the ports and the nets the benches reach
    missing = [port for port in ports if port not in mapped]
    if missing:
        raise ExtractionError(f"{path} has no port {', '.join(missing)} of the block {cell}")
    missing = [net for net in nets if net not in mapped]
    if missing:
        raise ExtractionError(f"{path} has no net {', '.join(missing)} that the benches set")
    duplicates = sorted({name for name in mapped if mapped.count(name) > 1} - {"VSS"})
    if duplicates:
        raise ExtractionError(f"{path} names {', '.join(duplicates)} twice once the cell prefixes go")

    # Rename nets and instances of the body
    devices = []
    capacitors = []
    for line in lines[start + 1:ends[0]]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        kind = words[0][0].upper()
        if kind == "C":
            if len(words) != 4:
                raise ExtractionError(f"{path}: cannot read '{line}'")
            try:
                farads = wiring.value(words[3], f"{path}: '{line}'")
            except wiring.CapacitanceError as error:
                raise ExtractionError(str(error)) from error
            capacitors.append((node_name(words[1]), node_name(words[2]), farads))
        elif kind == "X":
            nodes = [word for word in words[1:] if "=" not in word]
            parameters = [word for word in words[1:] if "=" in word]
            if len(nodes) < 2:
                raise ExtractionError(f"{path}: cannot read '{line}'")
            model = nodes.pop()
            name = "X" + re.sub(r"\W", "", words[0][1:])
            devices.append((name, [node_name(node) for node in nodes], model, parameters))
        else:
            raise ExtractionError(f"{path}: the element '{words[0]}' is not a capacitor or a device")

    # Take out the nets that only capacitors touch (fill and other floating metal)
    kept = set(mapped) | {node for _, nodes, _, _ in devices for node in nodes}
    try:
        capacitors, floating = reduce.eliminate(capacitors, kept)
    except reduce.ReductionError as error:
        raise ExtractionError(f"{path}: {error}") from error
    body = [" ".join([name] + nodes + [model] + parameters) for name, nodes, model, parameters in devices]
    body += [f"C{number} {first} {second} {value:.6g}" for number, (first, second, value)
             in enumerate(capacitors, start=1)]

    # Same-named nets of the wrapper are the inner ports, so ports repeat in the instance line
    inner = f"{cell}_kpex"
    text = [f"* {cell} extracted by klayout-pex (2.5D engine, {TECHNOLOGY}), written by aeglay.extract.klayout_pex",
            f"* from {path.name}, {floating} floating nets taken out", "",
            f".subckt {inner} {' '.join(dict.fromkeys(mapped))}"]
    text += body
    text += [f".ends {inner}", "",
             f".subckt {cell} {' '.join(ports)}",
             f"Xkpex {' '.join(dict.fromkeys(mapped))} {inner}",
             f".ends {cell}", ""]
    return "\n".join(text)


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(description="Extract a cell with klayout-pex and write a netlist for the benches.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--schematic", type=Path)
    parser.add_argument("--cell", default="relaxation_clock")
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args(argv)

    table, netlist = extract(arguments.gds, arguments.out, arguments.schematic)
    elements = read_table(table)
    text = block_netlist(netlist, arguments.cell)
    output = arguments.out / f"{arguments.cell}.spice"
    output.write_text(text)
    shutil.copy(table, arguments.out / f"{arguments.cell}.csv")
    totals = net_totals(elements, COMPARED_NETS, table)
    capacitors = sum(1 for element in elements if element.farads is not None)
    print(f"kpex: {capacitors} capacitors; " + ", ".join(f"{net} {farads * 1e15:.1f} fF"
                                                        for net, farads in totals.items()), flush=True)
    print(f"kpex: wrote {output}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ExtractionError as error:
        print(f"kpex: ERROR {error}", flush=True)
        sys.exit(2)

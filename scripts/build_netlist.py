# Netlist build
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from aeglay import cells  # noqa: E402
from aeglay.blocks import relaxation_clock as block  # noqa: E402
from aeglay.blocks.relaxation_clock import relaxation_clock  # noqa: E402
from aeglay.layout import router_demo  # noqa: E402
from aeglay.blocks.relaxation_core import relaxation_core  # noqa: E402

# Schematics by cell name
SCHEMATICS = {
    "npn_pair": cells.npn_pair,
    "tail_mirror": lambda: cells.mos_mirror(block.tail_mirror_size()),
    "tail_sources": lambda: cells.mos_mirror(block.tail_sources_size()),
    "bias_mirror": lambda: cells.mos_mirror(block.bias_mirror_size()),
    "cascode_pair": lambda: cells.npn_group(block.cascode_pair_size()),
    "follower_clamps": lambda: cells.npn_group(block.follower_clamps_size()),
    "reference_npn": lambda: cells.npn_group(block.reference_npn_size()),
    "bias_npn": lambda: cells.npn_group(block.bias_npn_size()),
    "load_strings": lambda: cells.resistor_array(block.load_strings_size()),
    "reference_resistor": lambda: cells.resistor_array(block.reference_resistor_size()),
    "timing_cap": lambda: cells.cap_array(block.timing_cap_size()),
    "cascode_resistor": lambda: cells.folded_resistor(block.cascode_resistor_size()),
    "router_demo": router_demo.schematic,
    "relaxation_clock": relaxation_clock,
    "relaxation_core": relaxation_core,
}

parser = argparse.ArgumentParser(description="Write the SPICE schematic of a cell.")
parser.add_argument("cell", choices=sorted(SCHEMATICS))
parser.add_argument("--output", default="build/netlist")
arguments = parser.parse_args()

# Write the subcircuit
os.makedirs(arguments.output, exist_ok=True)
path = os.path.join(arguments.output, f"{arguments.cell}.spice")
circuit = SCHEMATICS[arguments.cell]()
circuit.write(path)
print(f"build_netlist: wrote {path}, {len(circuit.devices)} devices", flush=True)

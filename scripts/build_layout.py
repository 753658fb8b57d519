# Layout build
#
# Run inside KLayout: klayout -zz -r scripts/build_layout.py -rd cell=npn_pair -rd output=build/gds
import importlib
import os
import sys

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, root)

from aeglay.layout import pcell  # noqa: E402

# Generators by cell name, as module and function
GENERATORS = {
    "npn_pair": "aeglay.layout.npn_pair:build",
    "tail_mirror": "aeglay.layout.tile_cells:tail_mirror",
    "tail_sources": "aeglay.layout.tile_cells:tail_sources",
    "bias_mirror": "aeglay.layout.tile_cells:bias_mirror",
    "cascode_pair": "aeglay.layout.tile_cells:cascode_pair",
    "follower_clamps": "aeglay.layout.tile_cells:follower_clamps",
    "reference_npn": "aeglay.layout.tile_cells:reference_npn",
    "bias_npn": "aeglay.layout.tile_cells:bias_npn",
    "load_strings": "aeglay.layout.tile_cells:load_strings",
    "reference_resistor": "aeglay.layout.tile_cells:reference_resistor",
    "timing_cap": "aeglay.layout.tile_cells:timing_cap",
    "cascode_resistor": "aeglay.layout.tile_cells:cascode_resistor",
    "router_demo": "aeglay.layout.router_demo:build",
    "relaxation_clock": "aeglay.layout.relaxation_clock:build",
}

name = globals().get("cell", "")
folder = globals().get("output", os.path.join(root, "build", "gds"))
if name not in GENERATORS:
    sys.exit(f"build_layout: unknown cell '{name}', known: {', '.join(sorted(GENERATORS))}")

# Draw, then write the GDS and the record beside it
print(f"build_layout: drawing {name}", flush=True)
layout = pcell.new_layout()
module, function = GENERATORS[name].split(":")
top, record = getattr(importlib.import_module(module), function)(layout)
os.makedirs(folder, exist_ok=True)
gds = os.path.join(folder, f"{name}.gds")
layout.write(gds)
record.write(os.path.join(folder, f"{name}.json"))
print(f"build_layout: wrote {gds}, {top.bbox().width() / 1000:.2f} x {top.bbox().height() / 1000:.2f} um", flush=True)

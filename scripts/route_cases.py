"""Route the generated cases and write them for a DRC run."""

import argparse
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from aeglay.checks import routing  # noqa: E402
from aeglay.layout import pcell, router, router_cases  # noqa: E402

CONFIGURATION = '''# Routing cases of aeglay/layout/router_cases.py, written by scripts/route_cases.py for a DRC run
include = "signoff/relaxation_clock.limits.toml"
name = "route_cases"

[library]
cells = [{cells}]
layout = "{folder}/{{cell}}.gds"
schematic = "{folder}/{{cell}}.spice"
'''


def main(argv=None):
    parser = argparse.ArgumentParser(description="Route the generated cases, check them and write them out.")
    parser.add_argument("--out", type=Path, default=Path("build/route_cases"))
    arguments = parser.parse_args(argv)
    arguments.out.mkdir(parents=True, exist_ok=True)
    failures, written = 0, []
    for seed in router_cases.SEEDS:
        layout = pcell.new_layout()
        started = time.process_time()
        try:
            cell, nets = router_cases.route_case(layout, seed)
        except router.RouteError as error:
            print(f"route_cases: case {seed}: MISS {error}", flush=True)
            failures += 1
            continue
        cost = time.process_time() - started
        pins = {net.name: [(pin.layer, pin.box) for pin in net.pins] for net in nets}
        problems = routing.check(layout, cell, pins)
        for problem in problems:
            print(f"route_cases: case {seed}: FAIL {problem}", flush=True)
        failures += bool(problems)
        print(f"route_cases: case {seed}: {len(nets)} nets, {sum(len(net.pins) for net in nets)} pins, "
              f"{len(problems)} opens and shorts, {cost:.2f} CPU s", flush=True)
        gds = arguments.out / f"{cell.name}.gds"
        layout.write(str(gds))
        routing.write_nets(arguments.out / f"{cell.name}.nets.json", pins)
        # Every case needs a schematic line in the configuration, though a DRC run reads none
        (arguments.out / f"{cell.name}.spice").write_text(f".subckt {cell.name}\n.ends\n")
        written.append(cell.name)
    folder = os.path.relpath(arguments.out, Path.cwd())
    (arguments.out / "cases.toml").write_text(CONFIGURATION.format(
        cells=", ".join(f'"{name}"' for name in written), folder=folder))
    print(f"route_cases: wrote {len(written)} cases and {arguments.out / 'cases.toml'}", flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())

"""klayout-pex beside signoff's extraction."""

import argparse
import sys
from pathlib import Path

from aeglay import wiring
from aeglay.analysis import relaxation
from aeglay.extract import klayout_pex as kpex, resimulate

NETS = kpex.COMPARED_NETS
TEMP = 27.0


class ComparisonError(RuntimeError):
    """A figure of either extraction that cannot be read."""


def difference_pct(value, reference):
    if not reference > 0:
        raise ComparisonError(f"the reference figure {reference} is not positive")
    return 100 * (value - reference) / reference


def net_table(magic_netlist, kpex_table, kpex_netlist, nets=NETS):
    """Total capacitance of each net in fF: Magic, klayout-pex as extracted, and with the floating nets taken out."""
    try:
        magic = wiring.summary(magic_netlist, nets)
        reduced = wiring.summary(kpex_netlist, nets)
    except wiring.CapacitanceError as error:
        raise ComparisonError(str(error)) from error
    extracted = kpex.net_totals(kpex.read_table(kpex_table), nets, kpex_table)
    return [{"net": net, "magic": magic[net]["total"] * 1e15, "kpex": extracted[net] * 1e15,
             "kpex_reduced": reduced[net]["total"] * 1e15,
             "difference_pct": difference_pct(reduced[net]["total"], magic[net]["total"])} for net in nets]


def frequency_table(values, runs, corners, temp=TEMP):
    """Frequency of signoff's extracted tile and of klayout-pex's netlist at each corner."""
    magic = resimulate.signoff_figures(values, corners, temp)
    rows = []
    for name in corners:
        folder = Path(runs) / f"{name}_{temp:g}"
        point_corner = relaxation.corner(name)
        ours = resimulate.measured(folder, point_corner)
        rows.append({"corner": name, "magic": magic[name], "kpex": ours["freq_mhz"],
                     "difference_pct": difference_pct(ours["freq_mhz"], magic[name])})
    return rows


def fill_table(filled_netlist, drawn_netlist, filled_runs, drawn_runs, nets=NETS, temp=TEMP):
    """Each net's total and the frequency at tt on klayout-pex's netlists of the drawn and the filled tile."""
    try:
        filled = wiring.summary(filled_netlist, nets)
        drawn = wiring.summary(drawn_netlist, nets)
    except wiring.CapacitanceError as error:
        raise ComparisonError(str(error)) from error
    rows = [{"item": net, "unit": "fF", "drawn": drawn[net]["total"] * 1e15, "filled": filled[net]["total"] * 1e15}
            for net in nets]
    point_corner = relaxation.corner("tt")
    frequencies = [resimulate.measured(Path(folder) / f"tt_{temp:g}", point_corner)["freq_mhz"]
                   for folder in (drawn_runs, filled_runs)]
    rows.append({"item": f"frequency at tt, {temp:g} C", "unit": "MHz", "drawn": frequencies[0],
                 "filled": frequencies[1]})
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Put klayout-pex's figures beside those of a signoff run.")
    parser.add_argument("--signoff", type=Path, default=Path("build/signoff/relaxation_clock"))
    parser.add_argument("--kpex", type=Path, default=Path("build/kpex/relaxation_clock"))
    parser.add_argument("--runs", type=Path, default=Path("build/kpex/oscillation"))
    parser.add_argument("--corners", default="tt,slow,fast")
    parser.add_argument("--drawn", type=Path, help="klayout-pex's folder of the drawn tile, before fill")
    parser.add_argument("--drawn-runs", type=Path, help="the oscillation runs on the drawn tile's netlist")
    arguments = parser.parse_args(argv)

    print("| net | Magic (fF) | klayout-pex, as extracted (fF) | klayout-pex, fill reduced (fF) | difference |")
    print("|---|---|---|---|---|")
    for row in net_table(arguments.signoff / "netlists" / "relaxation_clock.spice",
                         arguments.kpex / "relaxation_clock.csv", arguments.kpex / "relaxation_clock.spice"):
        print(f"| {row['net']} | {row['magic']:.1f} | {row['kpex']:.1f} | {row['kpex_reduced']:.1f} | "
              f"{row['difference_pct']:+.1f} % |")
    print()
    print(f"| corner, {TEMP:g} C | Magic (MHz) | klayout-pex (MHz) | difference |")
    print("|---|---|---|---|")
    corners = [name.strip() for name in arguments.corners.split(",") if name.strip()]
    for row in frequency_table(arguments.signoff / "spec" / "values.csv", arguments.runs, corners):
        print(f"| {row['corner']} | {row['magic']:.3f} | {row['kpex']:.3f} | {row['difference_pct']:+.2f} % |")
    if arguments.drawn:
        if not arguments.drawn_runs:
            raise ComparisonError("--drawn needs --drawn-runs")
        print()
        print("| klayout-pex, fill reduced | drawn tile | filled tile | change |")
        print("|---|---|---|---|")
        for row in fill_table(arguments.kpex / "relaxation_clock.spice", arguments.drawn / "relaxation_clock.spice",
                              arguments.runs, arguments.drawn_runs):
            print(f"| {row['item']} | {row['drawn']:.3f} {row['unit']} | {row['filled']:.3f} {row['unit']} | "
                  f"{row['filled'] - row['drawn']:+.3f} {row['unit']} |")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ComparisonError, kpex.ExtractionError, resimulate.ResimulationError) as error:
        print(f"compare: ERROR {error}", flush=True)
        sys.exit(2)

"""klayout-pex beside signoff's extraction."""

import argparse
import sys
from pathlib import Path

from aeglay import wiring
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
        point_corner = resimulate.relaxation.corner(name)
        ours = resimulate.measured(folder, point_corner)
        rows.append({"corner": name, "magic": magic[name], "kpex": ours["freq_mhz"],
                     "difference_pct": difference_pct(ours["freq_mhz"], magic[name])})
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Put klayout-pex's figures beside those of a signoff run.")
    parser.add_argument("--signoff", type=Path, default=Path("build/signoff/relaxation_clock"))
    parser.add_argument("--kpex", type=Path, default=Path("build/kpex/relaxation_clock"))
    parser.add_argument("--runs", type=Path, default=Path("build/kpex/oscillation"))
    parser.add_argument("--corners", default="tt,slow,fast")
    arguments = parser.parse_args(argv)

    print("| net | Magic (fF) | klayout-pex, fill as drawn (fF) | klayout-pex, fill taken out (fF) | difference |")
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
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ComparisonError, kpex.ExtractionError, resimulate.ResimulationError) as error:
        print(f"compare: ERROR {error}", flush=True)
        sys.exit(2)

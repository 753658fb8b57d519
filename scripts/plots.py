"""Datasheet plots of the relaxation clock."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from aeglay import reports  # noqa: E402
from aeglay.reports import ReportError  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from a signoff run folder.")
    parser.add_argument("folder", type=Path, nargs="?", default=reports.SIGNOFF_RUN)
    parser.add_argument("--samples", type=int, help="Monte Carlo samples of the run (default: the duty_mismatch row's)")
    parser.add_argument("--seed", type=int, default=0, help="signoff's seed of the run's samples")
    parser.add_argument("--output", type=Path, default=reports.DOC)
    arguments = parser.parse_args(argv)

    count = arguments.samples or reports.limits_row(reports.limits(), "duty_mismatch").get("samples")
    if not isinstance(count, int):
        raise ReportError("the duty_mismatch row names no sample count; give --samples")
    print(f"plots: reading {arguments.folder}", flush=True)
    arguments.output.mkdir(parents=True, exist_ok=True)
    reports.frequency_plot(arguments.folder, arguments.output / "frequency_temperature.png", "plots")
    reports.duty_plot(arguments.folder, arguments.output / "duty_samples.png", count, arguments.seed, "plots")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ReportError as error:
        print(f"plots: ERROR {error}", flush=True)
        sys.exit(2)

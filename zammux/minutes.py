"""Minutes of each bench in a signoff run"""

import argparse
import collections
import sys
from pathlib import Path


def run_minutes(folder):
    """Time from the run's netlist to its last log, in minutes."""
    start = folder / "cells.spice"
    logs = [path for path in folder.glob("*.log") if path.is_file()]
    if not start.is_file() or not logs:
        return None
    return (max(path.stat().st_mtime for path in logs) - start.stat().st_mtime) / 60


def bench_minutes(report):
    """Runs, minutes in all and the longest run of each bench, most minutes first."""
    spec = Path(report) / "spec"
    if not spec.is_dir():
        raise FileNotFoundError(f"{spec} does not exist")
    totals, counts, longest = collections.Counter(), collections.Counter(), collections.Counter()
    for folder in sorted(path for path in spec.glob("*/*") if path.is_dir()):
        minutes = run_minutes(folder)
        if minutes is None:
            continue
        bench = folder.parent.name
        totals[bench] += minutes
        counts[bench] += 1
        longest[bench] = max(longest[bench], minutes)
    return [(bench, counts[bench], minutes, longest[bench]) for bench, minutes in totals.most_common()]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m zammux.minutes")
    parser.add_argument("report", nargs="?", default="build/signoff/filterbank", help="a signoff output folder")
    arguments = parser.parse_args(argv)
    try:
        rows = bench_minutes(arguments.report)
    except FileNotFoundError as error:
        print(f"minutes: {error}", file=sys.stderr)
        return 1

    # Print one line per bench, most minutes first
    print(f"{'bench':<14}{'runs':>6}{'minutes':>10}{'longest':>10}")
    for bench, runs, minutes, longest in rows:
        print(f"{bench:<14}{runs:>6}{minutes:>10.1f}{longest:>10.1f}")
    print(f"{'all':<14}{sum(row[1] for row in rows):>6}{sum(row[2] for row in rows):>10.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

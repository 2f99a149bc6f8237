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


def all_minutes(report):
    """The benches' rows, then one row for each bench that a planted fault ran."""
    rows = bench_minutes(report)
    for fault in sorted(path for path in (Path(report) / "faults").glob("*/run") if (path / "spec").is_dir()):
        rows += [(f"{bench} (planted {fault.parent.name})", runs, minutes, longest)
                 for bench, runs, minutes, longest in bench_minutes(fault)]
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m zammux.minutes")
    parser.add_argument("report", nargs="?", default="build/signoff/filterbank", help="a signoff output folder")
    arguments = parser.parse_args(argv)
    try:
        rows = all_minutes(arguments.report)
    except FileNotFoundError as error:
        print(f"minutes: {error}", file=sys.stderr)
        return 1

    # Print one line per bench, most minutes first
    width = max(14, *(len(row[0]) + 2 for row in rows))
    print(f"{'bench':<{width}}{'runs':>6}{'minutes':>10}{'longest':>10}")
    for bench, runs, minutes, longest in rows:
        print(f"{bench:<{width}}{runs:>6}{minutes:>10.1f}{longest:>10.1f}")
    print(f"{'all':<{width}}{sum(row[1] for row in rows):>6}{sum(row[2] for row in rows):>10.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

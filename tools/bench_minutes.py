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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 tools/bench_minutes.py")
    parser.add_argument("report", nargs="?", default="build/signoff/filterbank", help="a signoff output folder")
    arguments = parser.parse_args(argv)
    spec = Path(arguments.report) / "spec"
    if not spec.is_dir():
        print(f"bench_minutes: {spec} does not exist", file=sys.stderr)
        return 1

    # Sum the runs of each bench
    totals, counts, longest = collections.Counter(), collections.Counter(), collections.Counter()
    for folder in sorted(path for path in spec.glob("*/*") if path.is_dir()):
        minutes = run_minutes(folder)
        if minutes is None:
            continue
        bench = folder.parent.name
        totals[bench] += minutes
        counts[bench] += 1
        longest[bench] = max(longest[bench], minutes)

    # Print one line per bench, longest first
    print(f"{'bench':<14}{'runs':>6}{'minutes':>10}{'longest':>10}")
    for bench, minutes in totals.most_common():
        print(f"{bench:<14}{counts[bench]:>6}{minutes:>10.1f}{longest[bench]:>10.1f}")
    print(f"{'all':<14}{sum(counts.values()):>6}{sum(totals.values()):>10.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

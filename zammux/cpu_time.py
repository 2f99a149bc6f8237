"""CPU minutes of the sign-off runs against the CI budget"""

import argparse
import re
import sys
from pathlib import Path

BUDGET_MINUTES = 150
PENDING_KEY = "ci_time"

# Format that the Makefile gives /usr/bin/time for each signoff run
TIME_LINE = re.compile(r"^(user|system|elapsed)\s+([0-9.]+)\s*$")


class TimeError(Exception):
    pass


def read_time(path):
    """User, system and elapsed seconds that /usr/bin/time wrote for one run."""
    path = Path(path)
    if not path.is_file():
        raise TimeError(f"{path}: no such file, so the run was not timed")
    values = {}
    for line in path.read_text().splitlines():
        found = TIME_LINE.match(line.strip())
        if found:
            if found[1] in values:
                raise TimeError(f"{path}: {found[1]} appears twice")
            values[found[1]] = float(found[2])
    missing = [name for name in ("user", "system", "elapsed") if name not in values]
    if missing:
        raise TimeError(f"{path}: no {', '.join(missing)} time")
    return values


def pending_keys(path):
    """Keys of the rows of a pending list."""
    path = Path(path)
    if not path.is_file():
        raise TimeError(f"{path}: no such file")
    return {line.split()[0] for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")}


def cpu_rows(folder, configurations):
    """CPU and wall minutes of each configuration's signoff run, in the order given."""
    rows = []
    for configuration in configurations:
        name = Path(configuration).stem
        values = read_time(Path(folder) / f"{name}.time")
        rows.append((name, (values["user"] + values["system"]) / 60, values["elapsed"] / 60))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m zammux.cpu_time")
    parser.add_argument("folder", help="folder of the signoff runs, holding NAME.time for each configuration")
    parser.add_argument("configurations", nargs="+", help="the configurations that were run")
    parser.add_argument("--pending", default="signoff/pending")
    arguments = parser.parse_args(argv)
    try:
        rows = cpu_rows(arguments.folder, arguments.configurations)
        pending = PENDING_KEY in pending_keys(arguments.pending)
    except TimeError as error:
        print(f"cpu_time: {error}", file=sys.stderr)
        return 1

    # Print one line per configuration, then the sum
    width = max(16, *(len(row[0]) + 2 for row in rows))
    print(f"{'configuration':<{width}}{'CPU minutes':>12}{'wall minutes':>14}")
    for name, cpu, wall in rows:
        print(f"{name:<{width}}{cpu:>12.1f}{wall:>14.1f}")
    total = sum(row[1] for row in rows)
    print(f"{'all':<{width}}{total:>12.1f}{sum(row[2] for row in rows):>14.1f}")

    # Judge the sum against the budget
    if total <= BUDGET_MINUTES:
        print(f"cpu_time: {total:.1f} CPU-minutes, within the budget of {BUDGET_MINUTES}")
        if pending:
            print(f"cpu_time: the row {PENDING_KEY} in {arguments.pending} can be removed")
        return 0
    if pending:
        print(f"cpu_time: {total:.1f} CPU-minutes, over the budget of {BUDGET_MINUTES}, open in {arguments.pending} ({PENDING_KEY})")
        return 0
    print(f"cpu_time: {total:.1f} CPU-minutes, over the budget of {BUDGET_MINUTES}", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())

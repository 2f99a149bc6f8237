"""Results tables from a signoff run"""

import argparse
import csv
import datetime
import subprocess
import sys
import tomllib
from pathlib import Path

from .minutes import all_minutes

CORNERS = ("tt", "ss_cold", "ff_hot")
CONFIGURATIONS = ("filterbank", "ota_core")
RESULTS_MARKERS = ("<!-- results table, written by `make tables` -->", "<!-- end of results table -->")
MINUTES_MARKERS = ("<!-- bench minutes, written by `make tables` -->", "<!-- end of bench minutes -->")
DATASHEET_MARKERS = ("<!-- characteristics table, written by `make tables` -->", "<!-- end of characteristics table -->")


class TableError(Exception):
    pass


def read_rows(configuration):
    """Every [[spec]] row of a configuration and the files it includes, in order."""
    rows, path = [], Path(configuration)
    data = tomllib.loads(path.read_text())
    for included in ([data["include"]] if isinstance(data.get("include"), str) else data.get("include", [])):
        rows += read_rows(included)
    return rows + data.get("spec", [])


def read_pending(path):
    pending = {}
    for line in Path(path).read_text().splitlines():
        if line.strip():
            key, _, reason = line.partition(" ")
            pending[key] = reason.strip()
    return pending


def read_values(folder):
    """Values of each row, as (where, value, netlist) triples."""
    values = {}
    table = Path(folder) / "spec" / "values.csv"
    if not table.is_file():
        raise TableError(f"{table} is missing")
    with table.open() as handle:
        for entry in csv.DictReader(handle):
            values.setdefault(entry["row"], []).append((entry["where"], float(entry["value"]), entry["netlist"]))
    return values


def source(folder, row):
    """Where a row's figure comes from, by its bench."""
    bench = row["figure"].split(".")[0]
    if bench == "model":
        return "model"
    if row["figure"] in ("step.agree_pct", "step.ring_agree_pct"):
        return "model against extracted core"
    if bench == "seq_sim":
        return "RTL"
    if bench == "seq_flow":
        return "routed sequencer"
    if bench == "core_ac":
        return "extracted layout"
    if bench == "carryover":
        return "preset core bench, extracted core"
    netlists = sorted((Path(folder) / "spec" / bench).glob("*/cells.spice"))
    if not netlists:
        return "not run"
    if any(line.startswith(".subckt ota_core ") for line in netlists[0].read_text().splitlines()):
        return "extracted core"
    return "schematic"


def worst(values, row):
    if not values:
        return None
    return max(values) if "max" in row else min(values)


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}{unit}")
    return ", ".join(parts)


def number(value, unit):
    if value is None:
        return ""
    text = f"{value:.4g}" if abs(value) >= 1e-3 or value == 0 else f"{value:.2e}"
    return f"{text} {unit}".strip()


def read_statuses(folder):
    """signoff's status of each row in its own table, by the row's description."""
    table = Path(folder) / "spec" / "table.md"
    if not table.is_file():
        raise TableError(f"{table} is missing")
    statuses = {}
    for line in table.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise TableError(f"{table}: cannot read the line {line!r}")
        statuses[cells[0]] = cells[7]
    return statuses


def status(row, statuses, key, pending):
    """signoff's word for a row, without its netlist, which the Source column gives."""
    if row["about"] not in statuses:
        raise TableError(f"signoff's table has no row {row['about']!r}")
    text = statuses[row["about"]].replace(" on the schematic", "").replace(" on the extracted layout", "")
    if key in pending:
        text += f", open: {pending[key]}"
    return text


def collect(run, pending):
    """One entry per row of each configuration, with its values by corner."""
    entries = []
    for name in CONFIGURATIONS:
        folder = Path(run) / name
        report = folder / "report.json"
        if not report.is_file():
            raise TableError(f"{report} is missing")
        statuses = read_statuses(folder)
        values = read_values(folder)
        for row in read_rows(f"signoff/{name}.toml"):
            found = values.get(row["name"], [])
            by_corner = {corner: worst([value for where, value, _ in found if where.split()[0] == corner], row) for corner in CORNERS}
            everything = [value for _, value, _ in found]
            typical = [value for where, value, _ in found if where in ("tt", "tt temp=27")]
            entries.append({
                "row": row,
                "corners": by_corner,
                "typical": worst(typical, row) if typical else by_corner["tt"],
                "least": min(everything) if everything else None,
                "greatest": max(everything) if everything else None,
                "source": source(folder, row),
                "status": status(row, statuses, f"{name}:spec:{row['name']}", pending),
            })
    return entries


def results_table(entries):
    lines = ["| Row | Limit | tt | ss_cold | ff_hot | Source | Status |", "|---|---|---|---|---|---|---|"]
    for entry in entries:
        row = entry["row"]
        cells = [number(entry["corners"][corner], row.get("unit", "")) for corner in CORNERS]
        lines.append(f"| {row['about']} ({row['name']}) | {limit_text(row)} | " + " | ".join(cells) + f" | {entry['source']} | {entry['status']} |")
    return lines


def characteristics_table(entries):
    lines = ["| Parameter | Minimum | Typical | Maximum | Unit | Source |", "|---|---|---|---|---|---|"]
    for entry in entries:
        row = entry["row"]
        if entry["least"] is None or row["figure"].split(".")[0] in ("seq_sim", "seq_flow"):
            continue
        unit = row.get("unit", "")
        cells = [number(entry["least"], ""), number(entry["typical"], ""), number(entry["greatest"], "")]
        lines.append(f"| {row['about']} | " + " | ".join(cells) + f" | {unit} | {entry['source']} |")
    return lines


def minutes_table(run):
    rows = all_minutes(Path(run) / "filterbank")
    lines = ["| Bench | Runs | Minutes | Longest run |", "|---|---|---|---|"]
    lines += [f"| {bench} | {runs} | {minutes:.1f} | {longest:.1f} |" for bench, runs, minutes, longest in rows]
    lines.append(f"| all | {sum(row[1] for row in rows)} | {sum(row[2] for row in rows):.1f} | |")
    return lines


def caption(run):
    tree = Path(run).resolve().parent.parent
    commit = subprocess.run(["git", "-C", str(tree), "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
    stamp = datetime.datetime.fromtimestamp((Path(run) / "filterbank" / "report.json").stat().st_mtime, datetime.timezone.utc)
    return f"From the signoff run of commit {commit} ({stamp:%Y-%m-%d})"


def replace_between(path, markers, lines):
    """Put lines between the two marker lines of a document."""
    text = Path(path).read_text().splitlines()
    try:
        start, end = text.index(markers[0]), text.index(markers[1])
    except ValueError:
        raise TableError(f"{path}: the markers {markers} are missing") from None
    Path(path).write_text("\n".join(text[:start + 1] + lines + text[end:]) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m zammux.tables")
    parser.add_argument("--run", default="build/signoff", help="folder with the signoff runs of each configuration")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--datasheet", default="doc/datasheet.md")
    arguments = parser.parse_args(argv)
    try:
        entries = collect(arguments.run, read_pending("signoff/pending"))
        title = caption(arguments.run) + ", written by `make tables`."
        replace_between(arguments.readme, RESULTS_MARKERS, ["", title, ""] + results_table(entries) + [""])
        replace_between(arguments.readme, MINUTES_MARKERS, ["", title, ""] + minutes_table(arguments.run) + [""])
        replace_between(arguments.datasheet, DATASHEET_MARKERS, ["", title, ""] + characteristics_table(entries) + [""])
    except (TableError, OSError, KeyError, ValueError, subprocess.CalledProcessError) as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    print(f"tables: {len(entries)} rows written to {arguments.readme} and {arguments.datasheet}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

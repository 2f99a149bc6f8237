"""Results tables"""

import os

import pytest

from zammux import minutes, tables


def test_missing_values_fail(tmp_path):
    with pytest.raises(tables.TableError):
        tables.read_values(tmp_path)


def test_unreadable_status_line_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "table.md").write_text("| Row | Limit |\n|---|---|\n| only | two |\n")
    with pytest.raises(tables.TableError):
        tables.read_statuses(tmp_path)


def test_markers_missing_fail(tmp_path):
    document = tmp_path / "doc.md"
    document.write_text("no markers\n")
    with pytest.raises(tables.TableError):
        tables.replace_between(document, tables.RESULTS_MARKERS, ["| a |"])


def test_table_goes_between_markers(tmp_path):
    document = tmp_path / "doc.md"
    document.write_text("before\n" + "\n".join(tables.RESULTS_MARKERS) + "\nafter\n")
    tables.replace_between(document, tables.RESULTS_MARKERS, ["| a |"])
    assert document.read_text().splitlines() == ["before", tables.RESULTS_MARKERS[0], "| a |", tables.RESULTS_MARKERS[1], "after"]


def test_worst_follows_the_limit():
    assert tables.worst([1.0, 3.0], {"max": 5}) == 3.0
    assert tables.worst([1.0, 3.0], {"min": 0}) == 1.0


def write_run(folder, minutes):
    """A run folder whose log ends the given minutes after its netlist."""
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("")
    (folder / "run.log").write_text("")
    os.utime(folder / "cells.spice", (1000, 1000))
    os.utime(folder / "run.log", (1000 + 60 * minutes, 1000 + 60 * minutes))


def test_minutes_count_the_planted_faults(tmp_path):
    write_run(tmp_path / "spec" / "step" / "tt", 10)
    write_run(tmp_path / "spec" / "step" / "ss_cold", 14)
    write_run(tmp_path / "faults" / "fault_k2_short" / "run" / "spec" / "model" / "tt", 2)
    rows = minutes.all_minutes(tmp_path)
    assert rows[0] == ("step", 2, pytest.approx(24), pytest.approx(14))
    assert rows[1] == ("model (planted fault_k2_short)", 1, pytest.approx(2), pytest.approx(2))
    assert sum(row[2] for row in rows) == pytest.approx(26)

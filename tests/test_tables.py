"""Results tables"""

import pytest

from zammux import tables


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

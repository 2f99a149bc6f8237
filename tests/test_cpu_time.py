"""CPU minutes of the sign-off runs"""

import pytest

from zammux import cpu_time

TIMED = "user 5400.50\nsystem 59.50\nelapsed 1500.00\n"


def write_runs(folder, **texts):
    for name, text in texts.items():
        (folder / f"{name}.time").write_text(text)


def test_user_and_system_add_up(tmp_path):
    write_runs(tmp_path, filterbank=TIMED)
    assert cpu_time.cpu_rows(tmp_path, ["signoff/filterbank.toml"]) == [("filterbank", 91.0, 25.0)]


def test_a_failed_run_is_still_timed(tmp_path):
    write_runs(tmp_path, filterbank="Command exited with non-zero status 1\n" + TIMED)
    assert cpu_time.read_time(tmp_path / "filterbank.time")["user"] == 5400.5


def test_a_missing_run_fails(tmp_path):
    write_runs(tmp_path, filterbank=TIMED)
    with pytest.raises(cpu_time.TimeError):
        cpu_time.cpu_rows(tmp_path, ["signoff/filterbank.toml", "signoff/ota_core.toml"])


def test_a_run_killed_before_its_times_fails(tmp_path):
    write_runs(tmp_path, filterbank="Command terminated by signal 9\nuser 10.0\n")
    with pytest.raises(cpu_time.TimeError):
        cpu_time.read_time(tmp_path / "filterbank.time")


def test_a_repeated_time_fails(tmp_path):
    write_runs(tmp_path, filterbank=TIMED + "user 1.0\n")
    with pytest.raises(cpu_time.TimeError):
        cpu_time.read_time(tmp_path / "filterbank.time")


def test_over_budget_fails_without_the_pending_row(tmp_path):
    write_runs(tmp_path, filterbank=TIMED, ota_core="user 4000\nsystem 0\nelapsed 100\n")
    pending = tmp_path / "pending"
    pending.write_text("filterbank:spec:wake   not met yet\n")
    arguments = [str(tmp_path), "signoff/filterbank.toml", "signoff/ota_core.toml", "--pending", str(pending)]
    assert cpu_time.main(arguments) == 1
    pending.write_text("ci_time   over on a slow machine\n")
    assert cpu_time.main(arguments) == 0


def test_within_budget_passes(tmp_path):
    write_runs(tmp_path, filterbank=TIMED)
    pending = tmp_path / "pending"
    pending.write_text("")
    assert cpu_time.main([str(tmp_path), "signoff/filterbank.toml", "--pending", str(pending)]) == 0


def test_a_missing_pending_list_fails(tmp_path):
    write_runs(tmp_path, filterbank=TIMED)
    assert cpu_time.main([str(tmp_path), "signoff/filterbank.toml", "--pending", str(tmp_path / "pending")]) == 1

"""Frame measurements on signals with known answers"""

import numpy as np
import pytest

from zammux.biquad import CHANNELS, step
from zammux.biquad import Channel
from zammux import measure
from zammux.measure import carryover, clear_offset, coupling_fit, main, propagate, ready_error, settle_time, step_error, transition
from zammux.waves import MeasureError, falling_edges, read_table, strobe


def write_table(path, names, columns):
    rows = np.column_stack(columns)
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")
    return path


# Step error

def ideal_run(channel, frames=40, start=3, height=1.0):
    inputs = np.zeros(frames)
    inputs[start:] = height
    outputs = np.zeros(frames)
    bp, _ = step(channel, inputs[start:])
    outputs[start:] = bp
    return outputs, inputs


def test_step_error_is_zero_on_the_equations_with_an_offset():
    channel = CHANNELS[3]
    outputs, inputs = ideal_run(channel)
    assert step_error(channel, outputs + 1e-3, inputs) == pytest.approx(0, abs=1e-9)


def test_step_error_sees_a_gain_error_and_a_swapped_sign():
    channel = CHANNELS[3]
    outputs, inputs = ideal_run(channel)
    assert step_error(channel, 1.05 * outputs, inputs) == pytest.approx(5, rel=1e-6)
    assert step_error(channel, 2 * outputs, inputs) == pytest.approx(100, rel=1e-6)
    assert step_error(channel, -outputs, inputs) == pytest.approx(200, rel=1e-6)


def test_step_error_sees_a_frame_of_delay():
    channel = CHANNELS[3]
    outputs, inputs = ideal_run(channel)
    late = np.concatenate([[0.0], outputs[:-1]])
    assert step_error(channel, late, inputs) > 10


def test_step_error_needs_32_frames_after_the_step():
    channel = CHANNELS[0]
    outputs, inputs = ideal_run(channel, frames=30)
    with pytest.raises(MeasureError, match="frames after the step"):
        step_error(channel, outputs, inputs)


def test_step_error_refuses_a_flat_input():
    with pytest.raises(MeasureError, match="never steps"):
        step_error(CHANNELS[0], np.zeros(40), np.zeros(40))


# Carryover

def carryover_runs():
    frames = np.arange(40)
    source = np.where(frames >= 2, 0.8 * np.sin(0.1 * frames), 0.0)
    quiet_victim = np.full(40, 1e-3)
    stepped_victim = quiet_victim + 1e-4 * np.roll(source, 1)
    return stepped_victim, quiet_victim, source, np.zeros(40)


def test_carryover_returns_the_planted_share():
    victim_a, victim_b, source_a, source_b = carryover_runs()
    assert carryover(victim_a, victim_b, source_a, source_b) == pytest.approx(1e-4, rel=1e-9)


def test_carryover_is_the_same_in_either_order():
    victim_a, victim_b, source_a, source_b = carryover_runs()
    assert carryover(victim_b, victim_a, source_b, source_a) == pytest.approx(1e-4, rel=1e-9)


def test_carryover_fails_without_the_quiet_run():
    victim_a, _, source_a, _ = carryover_runs()
    with pytest.raises(MeasureError):
        carryover(victim_a, [], source_a, [])


def test_carryover_fails_when_the_source_never_moves():
    victim_a, victim_b, source_a, _ = carryover_runs()
    with pytest.raises(MeasureError, match="same in both runs"):
        carryover(victim_a, victim_b, source_a, source_a)


# Preset coupling

COUPLING = np.array([[3e-6, -1.5e-6], [0.8e-6, 2e-6]])


def preset_pair(preset, coupling=COUPLING, frames=3, offset=1e-3):
    """Channel 3 released from +preset and -preset, channel 4 fed by the coupling on top of a shared offset."""
    source_step, victim_step = transition(CHANNELS[2]), transition(CHANNELS[3])
    copies = []
    for sign in (1, -1):
        source, victim = [sign * np.asarray(preset, float)], [np.array([offset, -offset / 2])]
        for _ in range(frames):
            source.append(source_step @ source[-1])
            victim.append(victim_step @ victim[-1] + coupling @ source[-1] + np.array([2e-5, 1e-5]))
        copies.append((np.array(source), np.array(victim)))
    (source_a, victim_a), (source_b, victim_b) = copies
    return source_a, source_b, victim_a, victim_b


def preset_pairs(coupling=COUPLING):
    return [preset_pair([1.0, 0.0], coupling), preset_pair([0.0, 1.0], coupling)]


def write_preset_tables(path, pairs, samples_per_frame=50):
    """One table per preset run, the copies named plus and minus."""
    frames = len(pairs[0][0])
    time = np.arange(frames * samples_per_frame) / samples_per_frame
    strobe = np.where(time % 1 < 0.5, 1.8, 0.0)
    for (source_a, source_b, victim_a, victim_b), file_name in zip(pairs, ("carryover_bp.txt", "carryover_lp.txt")):
        names, columns = ["time", "strobe"], [time, strobe]
        for source, victim, copy in ((source_a, victim_a, "plus"), (source_b, victim_b, "minus")):
            for index, name in enumerate(("bp3", "lp3")):
                names.append(f"{name}_{copy}")
                columns.append(np.repeat(source[:, index], samples_per_frame))
            for index, name in enumerate(("bp4", "lp4")):
                names.append(f"{name}_{copy}")
                columns.append(np.repeat(victim[:, index], samples_per_frame))
        write_table(path / file_name, names, columns)
    return path


def test_transition_follows_the_equations():
    channel = CHANNELS[3]
    bp, lp = step(channel, np.zeros(5), start=(0.3, -0.2))
    state = np.array([0.3, -0.2])
    for frame in range(5):
        state = transition(channel) @ state
        assert state == pytest.approx([bp[frame], lp[frame]], rel=1e-12)


def test_coupling_fit_returns_the_planted_coupling():
    coupling, residual = coupling_fit(preset_pairs())
    assert coupling == pytest.approx(COUPLING, abs=1e-12)
    assert residual < 1e-12


def test_coupling_fit_is_the_same_with_copies_and_pairs_in_either_order():
    swapped = [(source_b, source_a, victim_b, victim_a) for source_a, source_b, victim_a, victim_b in preset_pairs()]
    coupling, _ = coupling_fit(swapped[::-1])
    assert coupling == pytest.approx(COUPLING, abs=1e-12)


def test_coupling_fit_keeps_the_sign():
    coupling, _ = coupling_fit(preset_pairs(-COUPLING))
    assert coupling == pytest.approx(-COUPLING, abs=1e-12)


def test_coupling_fit_needs_both_states_to_move():
    pair = preset_pair([1.0, 0.0])
    with pytest.raises(MeasureError, match="too alike"):
        coupling_fit([pair, pair])


def test_coupling_fit_fails_on_a_short_run():
    source_a, source_b, victim_a, victim_b = preset_pair([1.0, 0.0], frames=1)
    with pytest.raises(MeasureError, match="frames"):
        coupling_fit([(source_a, source_b, victim_a, victim_b), preset_pair([0.0, 1.0])])


def test_propagation_sums_a_coupling_into_a_victim_without_dynamics():
    still = Channel(4, 8000.0, 283, 283, 0, 0)
    bp3, _ = step(CHANNELS[2], np.ones(64))
    expected = 2e-6 * np.max(np.abs(np.cumsum(bp3))) / np.max(np.abs(bp3))
    assert propagate([[2e-6, 0], [0, 0]], victim=still) == pytest.approx(expected, rel=1e-9)
    assert propagate([[4e-6, 0], [0, 0]], victim=still) == pytest.approx(2 * expected, rel=1e-9)


def test_propagation_is_the_same_for_an_opposite_coupling():
    assert propagate(-COUPLING) == pytest.approx(propagate(COUPLING), rel=1e-12)
    assert propagate(COUPLING) > 0


def test_carryover_command_prints_signed_coupling_and_figure(tmp_path, capsys):
    write_preset_tables(tmp_path, preset_pairs(-COUPLING))
    assert main(["carryover", str(tmp_path)]) == 0
    found = dict(figures(capsys.readouterr().out))
    assert found["bp3_to_bp4_ppm"] == pytest.approx(-3, abs=1e-6)
    assert found["lp3_to_bp4_ppm"] == pytest.approx(1.5, abs=1e-6)
    assert found["bp3_to_lp4_ppm"] == pytest.approx(-0.8, abs=1e-6)
    assert found["lp3_to_lp4_ppm"] == pytest.approx(-2, abs=1e-6)
    assert found["carryover_pct"] == pytest.approx(100 * propagate(COUPLING), rel=1e-6)


def test_carryover_command_fails_on_a_short_run(tmp_path, capsys):
    pairs = [preset_pair([1.0, 0.0], frames=2), preset_pair([0.0, 1.0], frames=2)]
    write_preset_tables(tmp_path, pairs)
    assert main(["carryover", str(tmp_path)]) == 1
    assert "4 needed" in capsys.readouterr().err


def test_carryover_command_fails_without_a_copy(tmp_path, capsys):
    path = write_preset_tables(tmp_path, preset_pairs()) / "carryover_lp.txt"
    lines = path.read_text().splitlines()
    keep = [index for index, name in enumerate(lines[0].split()) if not name.endswith("_minus")]
    path.write_text("\n".join(" ".join(line.split()[index] for index in keep) for line in lines) + "\n")
    assert main(["carryover", str(tmp_path)]) == 1
    assert "no column" in capsys.readouterr().err


def test_carryover_command_fails_without_the_second_run(tmp_path, capsys):
    (write_preset_tables(tmp_path, preset_pairs()) / "carryover_lp.txt").unlink()
    assert main(["carryover", str(tmp_path)]) == 1
    assert "no such waveform file" in capsys.readouterr().err


# Settling

def test_settle_time_takes_the_sample_after_the_last_excursion():
    times = np.arange(6.0)
    assert settle_time(times, [False, True, False, True, True, True]) == 3.0
    assert settle_time(times, [True, True, True, False, True, True]) == 4.0
    assert settle_time(times, [True] * 6) == 0.0


def test_settle_time_is_none_when_the_last_sample_is_outside():
    assert settle_time(np.arange(3.0), [True, True, False]) is None


# Tables and strobes

def test_falling_edges_are_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([1.8, 1.8, 0.0, 1.8, 0.0])
    assert falling_edges(time, signal, 0.9) == pytest.approx([1.5, 3.5])


def test_strobe_reads_channels_from_the_slot_bits(tmp_path):
    time = np.linspace(0, 8, 801)
    valid = np.where((time % 2) < 1, 1.8, 0.0)
    slot = np.floor(time / 2) % 4
    slot0 = np.where(slot % 2 == 1, 1.8, 0.0)
    slot1 = np.where(slot >= 2, 1.8, 0.0)
    path = write_table(tmp_path / "w.txt", ["time", "valid", "slot0", "slot1", "out"], [time, valid, slot0, slot1, time])
    edges, channels, values = strobe(read_table(path), ["out"], 0.9)
    assert list(channels) == [1, 2, 3, 4]
    assert values["out"] == pytest.approx(edges)


def test_read_table_fails_on_a_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such"):
        read_table(tmp_path / "absent.txt")


def test_read_table_fails_on_garbled_numbers(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("time v(a)\n0 1\n1e-9 x\n2e-9 3\n")
    with pytest.raises(MeasureError, match="unreadable"):
        read_table(path)


def test_read_table_fails_on_a_short_row(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("time a b\n0 1 2\n1 2\n2 3 4\n")
    with pytest.raises(MeasureError, match="columns"):
        read_table(path)


def test_command_fails_clearly_without_its_files(tmp_path, capsys):
    assert main(["carryover", str(tmp_path)]) == 1
    assert "no such waveform file" in capsys.readouterr().err
    assert main(["carryover_full", str(tmp_path)]) == 1
    assert "no such waveform file" in capsys.readouterr().err


# Wake

WAKE_NAMES = ["time", "pd", "valid", "ready", "slot0", "slot1", "a1p", "a1n", "a2p", "a2n", "vcm"]


def wake_table(path, dm_tail=0.0, a2_cm=0.0):
    """Two wakes: samples settle 3 us after the first pd release and 5 us after the second.

    ready rises at 6.2 us and 27.2 us, so its first samples are at 6.5 us and 27.5 us, where a1 has
    settled and a2 has a2_cm of common-mode error, as it has throughout.
    """
    time = np.arange(0, 40e-6, 25e-9)
    pd = np.where((time < 2e-6) | ((time >= 20e-6) & (time < 22e-6)), 1.8, 0.0)
    valid = np.where((time % 1e-6) < 0.5e-6, 1.8, 0.0)
    ready = np.where(((time > 6.2e-6) & (time < 20e-6)) | (time > 27.2e-6), 1.8, 0.0)
    zeros = np.zeros_like(time)
    error = np.where((time > 2e-6) & (time < 5e-6), 5e-3, 0.0) + np.where((time > 22e-6) & (time < 27e-6), 20e-3, 0.0)
    error = error + np.where(time > 35e-6, dm_tail, 0.0)
    vcm = np.full_like(time, 0.54)
    columns = [time, pd, valid, ready, zeros, zeros, vcm + error, vcm, vcm + a2_cm, vcm + a2_cm, vcm]
    return write_table(path / "wake.txt", WAKE_NAMES, columns)


def figures(text):
    return [(line.split(" = ")[0], float(line.split(" = ")[1])) for line in text.splitlines() if " = " in line]


def test_wake_times_from_each_release(tmp_path, capsys):
    wake_table(tmp_path)
    assert main(["wake", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    # The first sample after each excursion is at the next falling edge of valid.
    expected = [("cm_err_mv", 0), ("a1_offset_mv", 0), ("a2_offset_mv", 0), ("dm_us", 3.5), ("cm_us", 0.5), ("wake_us", 3.5),
                ("cm_err_mv", 0), ("a1_offset_mv", 20), ("a2_offset_mv", 0), ("dm_us", 5.5), ("cm_us", 5.5), ("wake_us", 5.5)]
    assert [name for name, _ in found] == [name for name, _ in expected]
    assert [value for _, value in found] == pytest.approx([value for _, value in expected], abs=0.05)


def test_wake_reports_the_window_when_never_settled(tmp_path, capsys):
    wake_table(tmp_path, dm_tail=2e-3)
    assert main(["wake", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    assert "not settled" in output
    name, value = figures(output)[9]
    assert name == "dm_us" and value == pytest.approx(18.0, abs=0.05)


def test_wake_fails_without_a_release(tmp_path, capsys):
    time = np.linspace(0, 1e-6, 5)
    high = np.full_like(time, 1.8)
    write_table(tmp_path / "wake.txt", WAKE_NAMES, [time] + [high] * (len(WAKE_NAMES) - 1))
    assert main(["wake", str(tmp_path)]) == 1
    assert "pd never falls" in capsys.readouterr().err


def test_wake_common_mode_error_at_ready(tmp_path, capsys):
    wake_table(tmp_path, a2_cm=-3e-3)
    assert main(["wake", str(tmp_path)]) == 0
    errors = [value for name, value in figures(capsys.readouterr().out) if name == "cm_err_mv"]
    assert errors == pytest.approx([3.0, 3.0], abs=1e-6)


def test_wake_common_mode_error_doubles_with_the_error(tmp_path, capsys):
    found = []
    for offset in (4e-3, 8e-3):
        wake_table(tmp_path, a2_cm=offset)
        assert main(["wake", str(tmp_path)]) == 0
        found.append([value for name, value in figures(capsys.readouterr().out) if name == "cm_err_mv"])
    assert found == [pytest.approx([4.0, 4.0], abs=1e-6), pytest.approx([8.0, 8.0], abs=1e-6)]


def test_ready_error_takes_the_first_sample_after_ready():
    times = np.array([1.0, 2.0, 3.0, 4.0])
    errors = np.array([9.0, 7.0, 5.0, 3.0])
    assert ready_error(times, errors, np.array([2.5]), 0.0, 10.0) == 5.0
    assert ready_error(times, errors, np.array([0.5, 3.5]), 1.0, 10.0) == 3.0


def test_wake_fails_when_ready_never_rises(tmp_path, capsys):
    wake_table(tmp_path)
    table = read_table(tmp_path / "wake.txt")
    table["ready"] = np.zeros_like(table["time"])
    write_table(tmp_path / "wake.txt", WAKE_NAMES, [table[name] for name in WAKE_NAMES])
    assert main(["wake", str(tmp_path)]) == 1
    assert "ready never rises" in capsys.readouterr().err


def test_wake_fails_without_the_ready_column(tmp_path, capsys):
    wake_table(tmp_path)
    table = read_table(tmp_path / "wake.txt")
    names = [name for name in WAKE_NAMES if name != "ready"]
    write_table(tmp_path / "wake.txt", names, [table[name] for name in names])
    assert main(["wake", str(tmp_path)]) == 1
    assert "no column ready" in capsys.readouterr().err


def test_clear_offset_reads_one_microsecond_before_ready():
    time = np.linspace(0, 10e-6, 101)
    differential = 1e-3 * time / 1e-6
    assert clear_offset(time, differential, np.array([6e-6]), 1e-6, 10e-6) == pytest.approx(5e-3)
    assert clear_offset(time, 2 * differential, np.array([6e-6]), 1e-6, 10e-6) == pytest.approx(10e-3)


def test_clear_offset_fails_when_ready_comes_too_soon():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(MeasureError, match="too early"):
        clear_offset(time, np.zeros_like(time), np.array([1.5e-6]), 1e-6, 10e-6)
    with pytest.raises(MeasureError, match="never rises"):
        clear_offset(time, np.zeros_like(time), np.array([]), 1e-6, 10e-6)


def test_agreement_of_equal_responses_is_zero():
    inputs = np.r_[np.zeros(3), np.ones(40)]
    outputs, _ = step(CHANNELS[3], inputs)
    assert measure.agreement(outputs + 0.01, inputs, outputs, inputs) == pytest.approx(0, abs=1e-12)


def test_agreement_reads_a_scaled_model():
    inputs = np.r_[np.zeros(3), np.ones(40)]
    outputs, _ = step(CHANNELS[3], inputs)
    assert measure.agreement(outputs, inputs, 1.02 * outputs, inputs) == pytest.approx(2.0, rel=1e-6)


def test_agreement_aligns_the_steps():
    inputs = np.r_[np.zeros(3), np.ones(40)]
    outputs, _ = step(CHANNELS[3], inputs)
    later = np.r_[np.zeros(5), np.ones(40)]
    shifted, _ = step(CHANNELS[3], later)
    assert measure.agreement(outputs, inputs, shifted, later) == pytest.approx(0, abs=1e-12)


def test_agreement_of_a_short_run_fails():
    inputs = np.r_[np.zeros(3), np.ones(10)]
    outputs, _ = step(CHANNELS[3], inputs)
    with pytest.raises(MeasureError):
        measure.agreement(outputs, inputs, outputs, inputs)


def test_ring_agreement_reads_the_largest_distance():
    ring, _ = step(CHANNELS[3], np.zeros(40), start=(0.5, 0.0), held=0.0)
    measured, modelled = np.r_[0.5, ring], np.r_[0.5, ring]
    modelled[10] += 0.004
    assert measure.ring_agreement(measured, modelled) == pytest.approx(100 * 0.004 / np.max(np.abs(ring[:32])))


def test_ring_agreement_of_a_short_run_fails():
    with pytest.raises(MeasureError):
        measure.ring_agreement(np.ones(20), np.ones(40))


# Bias noise

def test_bias_noise_counts_each_resistor_once(tmp_path, capsys):
    frequency = np.logspace(1, 7, 61)
    flat = np.full_like(frequency, 3e-9)
    names = ["frequency", "frequency", "onoise_spectrum", "onoise_r.xb.x1.x0.rbody", "onoise_r.xb.x1.x0.rbody_thermal",
             "onoise.m.xb.x2.msky130_fd_pr__nfet_01v8"]
    write_table(tmp_path / "bias_noise.txt", names, [frequency, frequency, np.sqrt(2) * flat, flat, flat, flat])
    measure.run_bias_noise(tmp_path)
    printed = capsys.readouterr().out
    assert "res_share_pct = 50\n" in printed


def test_bias_noise_without_resistors_fails(tmp_path):
    frequency = np.logspace(1, 7, 61)
    names = ["frequency", "onoise_spectrum", "onoise.m.xb.x2.msky130_fd_pr__nfet_01v8"]
    write_table(tmp_path / "bias_noise.txt", names, [frequency, frequency * 0 + 1e-9, frequency * 0 + 1e-9])
    with pytest.raises(MeasureError):
        measure.run_bias_noise(tmp_path)

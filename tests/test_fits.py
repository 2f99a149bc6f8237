"""Model parameter fits on data with known answers"""

import numpy as np
import pytest

from zammux import fits, model_bench
from zammux.biquad import CHANNELS
from zammux.model_bench import STEP_NODES
from zammux.waves import MeasureError

GAIN = 1e4
CURVE = fits.Curve(np.linspace(-1, 1, 201) / GAIN + 2e-3 * np.linspace(-1, 1, 201) ** 3 / GAIN, np.linspace(-1, 1, 201))
KNOWN = {number: {"k2": channel.k2 * 0.999, "k3": channel.k3 * 1.01, "k4": channel.k4 * 1.002, "k5": channel.k5 * 0.998,
                  "alpha_bp": 8e-5, "alpha_lp": 6e-5, "offset_bp": -1e-5, "offset_lp": 4e-6,
                  "couple_bp": 1e-3 if number == 3 else 0.0, "couple_lp": 0.0}
         for number, channel in enumerate(CHANNELS, 1)}
GAINS = {number: (0.1 * number, 0.08 * number) for number in range(1, 5)}


def frame(run, noise):
    """Each channel's states before and after one frame of the model equations, from a run's presets."""
    states = {}
    for number, (bp0, lp0, held, value) in enumerate(fits.PRESETS[run], 1):
        known, (gsum_bp, gsum_lp) = KNOWN[number], GAINS[number]
        previous = states.get(number - 1, {"bp1": 0.0, "lp1": 0.0})
        bp = (known["offset_bp"] + (1 - known["alpha_bp"]) * bp0 - known["k2"] * lp0 - known["k3"] * held
              + known["k4"] * value + known["couple_bp"] * previous["bp1"])
        bp1 = bp - gsum_bp * CURVE.input_for(bp) + noise()
        lp = known["offset_lp"] + (1 - known["alpha_lp"]) * lp0 + known["k5"] * bp1 + known["couple_lp"] * previous["lp1"]
        lp1 = lp - gsum_lp * CURVE.input_for(lp) + noise()
        states[number] = {"bp0": bp0, "lp0": lp0, "held": held, "input": value, "bp1": bp1, "lp1": lp1}
    return states


def write_run(path, states, end=None):
    """A step run's table in which each channel's plates hold its states before and after its slot."""
    times = np.array([0.0, 1e-9, *(fits.slot_start(number) + step for number in range(1, 5) for step in (3 * fits.HALF_CLOCK, 4 * fits.HALF_CLOCK)), 5e-6])
    if end is not None:
        times = times[times < end]
    columns = {"time": times}
    for number in range(1, 5):
        state, after = states[number], times >= fits.slot_start(number) + 3.5 * fits.HALF_CLOCK
        for integrator, before_name, after_name in ((1, "bp0", "bp1"), (2, "lp0", "lp1")):
            value = np.where(after, state[after_name], state[before_name])
            columns[f"xcore.c{integrator}{number}op"], columns[f"xcore.c{integrator}{number}on"] = value / 2, -value / 2
            columns[f"xcore.c{integrator}{number}sn"] = columns[f"xcore.c{integrator}{number}sp"] = 0 * times
        chan = f"xcore.xch{number}."
        columns[chan + "r1p"] = columns[chan + "r1n"] = 0 * times
        columns[chan + "k3p"], columns[chan + "k3n"] = 0 * times + state["held"] / 2, 0 * times - state["held"] / 2
        columns[chan + "k4p"], columns[chan + "k4n"] = 0 * times + state["input"] / 2, 0 * times - state["input"] / 2
    names = ["time", *STEP_NODES]
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.15e}" for value in row) for row in rows) + "\n")


@pytest.fixture
def steps(tmp_path):
    rng = np.random.default_rng(1)
    for run in range(len(fits.PRESETS)):
        write_run(tmp_path / f"model_step_{run + 1}.txt", frame(run, lambda: 1e-6 * rng.standard_normal()))
    return tmp_path


def test_fit_returns_the_coefficients_of_synthetic_frames(steps):
    found, error = fits.fit_integrators(fits.read_steps(steps), {"bp": CURVE, "lp": CURVE}, GAINS)
    assert error == pytest.approx(1e-6, rel=0.6)
    for number, known in KNOWN.items():
        for name in ("k2", "k3", "k4", "k5"):
            assert found[number][name] == pytest.approx(known[name], abs=2e-5)
        for name in ("alpha_bp", "alpha_lp"):
            assert found[number][name] == pytest.approx(known[name], abs=2e-5)
        assert found[number]["couple_bp_kept"] == (number == 3)
        assert not found[number]["couple_lp_kept"]
    assert found[3]["couple_bp"] == pytest.approx(1e-3, abs=2e-5)


def test_a_missing_run_file_fails(steps):
    (steps / "model_step_4.txt").unlink()
    with pytest.raises(MeasureError, match="no such waveform file"):
        fits.read_steps(steps)


def test_a_short_run_file_fails(steps):
    write_run(steps / "model_step_2.txt", frame(1, lambda: 0.0), end=fits.slot_start(4))
    with pytest.raises(MeasureError, match=r"before channel \d's slot ends"):
        fits.read_steps(steps)


def test_a_run_with_other_presets_fails(steps):
    write_run(steps / "model_step_1.txt", frame(2, lambda: 0.0))
    with pytest.raises(MeasureError, match="presets"):
        fits.read_steps(steps)


def test_the_rising_part_of_a_curve_is_kept():
    vout = np.concatenate([[-0.95, -0.95], np.linspace(-0.9, 0.9, 91), [0.9]])
    curve = fits.rising_curve(vout / GAIN + np.arange(len(vout)) * 1e-9, vout)
    assert curve.vout[0] == pytest.approx(-0.95) and curve.vout[-1] == pytest.approx(0.9)
    assert curve.gain() == pytest.approx(GAIN, rel=1e-2)
    assert curve.input_for(0.5) == pytest.approx(0.5 / GAIN, rel=1e-2)


def test_a_curve_that_is_not_monotonic_fails():
    vout = np.linspace(-1, 1, 101)
    vout[70] = vout[68]
    with pytest.raises(MeasureError, match="not monotonic"):
        fits.rising_curve(vout / GAIN, vout)


def test_a_square_follows_the_widened_area():
    unit, half = 2e-15 * (4.95 + 0.15) ** 2, 2e-15 * (2.475 + 0.15) ** 2
    assert fits.square(unit, half, 3.0) == pytest.approx(2e-15 * 3.15 ** 2, rel=1e-12)


def test_the_netlist_gives_the_unit_counts_of_the_equations():
    # K3 is predistorted for the damping and K4 trimmed for its square's fringe.
    counts = fits.channel_counts()
    for channel in CHANNELS:
        drawn = counts[channel.number]
        assert (drawn.cint_bp, drawn.cint_lp, drawn.k2, drawn.k5) == (channel.cint, channel.cint_lp, channel.k25, channel.k25)
        assert 0.9 * channel.k34 < drawn.k3 <= channel.k34
        assert 0.98 * channel.k34 < drawn.k4 <= channel.k34


def test_step_deck_takes_each_runs_presets(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    params = model_bench.step_params(fits.PRESETS[1])
    text = model_bench.compose("model_step.sp", tmp_path, "run", (), params).read_text()
    assert ".param bp1=-0.5 lp1=0 held1=0.5 in1=-0.5 bp2=-0.5 lp2=-0.5" in text
    assert ".param bp3=-0.5 lp3=-0.5 held3=-0.5 in3=0 bp4=-0.5" in text


def test_step_deck_refuses_an_unknown_preset(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    with pytest.raises(MeasureError, match="bp5"):
        model_bench.compose("model_step.sp", tmp_path, "run", (), {"bp5": 0.5})

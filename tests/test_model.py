"""Model runs and measurements on signals with known answers"""

import dataclasses
import math
import subprocess

import numpy as np
import pytest

from zammux.biquad import CHANNELS, SAMPLE_RATE, peak_and_q, step
from zammux.model import (BUILD_UP_FRAMES, THD_FRAMES, Samples, centre_and_q, compile_model, dynamic_range_db,
                          read_samples, run_model, stimulus_inputs, thd_dbc, write_ideal_parameters)
from zammux.waves import MeasureError

FRAMES = 64


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("model")


@pytest.fixture(scope="module")
def ideal(folder):
    path = folder / "ideal.txt"
    write_ideal_parameters(path)
    return path


def edited(ideal, folder, name, changes):
    """Copy of the ideal file with each named value replaced, or dropped when None."""
    kept = [line for line in ideal.read_text().splitlines() if line.split()[0] not in changes]
    path = folder / name
    path.write_text("\n".join(kept + [f"{key} {value}" for key, value in changes.items() if value is not None]) + "\n")
    return path


def synthetic(channel, inputs, coefficients=None):
    bp, _ = step(channel, inputs, coefficients=coefficients)
    return Samples({channel.number: bp}, np.asarray(inputs, float))


# Centre frequency and Q

@pytest.mark.parametrize("channel", CHANNELS, ids=lambda channel: f"channel{channel.number}")
def test_centre_and_q_of_each_channel(channel):
    samples = synthetic(channel, stimulus_inputs(("impulse", 1.0), 4096))
    f0, q = centre_and_q(samples, channel)
    known_f0, known_q = peak_and_q(channel)
    print(f"channel {channel.number}: {f0:.2f} Hz against {known_f0:.2f} Hz, Q {q:.4f} against {known_q:.4f}")
    assert f0 == pytest.approx(known_f0, rel=2e-4)
    assert q == pytest.approx(known_q, rel=2e-3)


def test_centre_and_q_follow_a_doubled_centre_and_a_doubled_q():
    channel = CHANNELS[1]
    inputs = stimulus_inputs(("impulse", 1.0), 4096)
    for coefficients, nominal in (((2 * channel.k2, channel.k3, channel.k4, 2 * channel.k5), 2 * channel.f0),
                                  ((channel.k2, channel.k3 / 2, channel.k4, channel.k5), channel.f0)):
        f0, q = centre_and_q(synthetic(channel, inputs, coefficients), channel.number)
        known_f0, known_q = peak_and_q(dataclasses.replace(channel, f0=nominal), coefficients)
        print(f"coefficients {coefficients}: {f0:.2f} Hz against {known_f0:.2f} Hz, Q {q:.4f} against {known_q:.4f}")
        assert f0 == pytest.approx(known_f0, rel=2e-4)
        assert q == pytest.approx(known_q, rel=2e-3)


def test_centre_and_q_divide_by_the_input():
    channel = CHANNELS[0]
    known = centre_and_q(synthetic(channel, stimulus_inputs(("impulse", 1.0), 4096)), channel)
    pair = np.zeros(4096)
    pair[[1, 3]] = 1.0, -0.5
    for inputs in (stimulus_inputs(("impulse", 0.25), 4096), pair):
        assert centre_and_q(synthetic(channel, inputs), channel) == pytest.approx(known, rel=1e-5)


def test_centre_and_q_fail_on_a_short_an_empty_or_a_narrow_record():
    channel = CHANNELS[0]
    with pytest.raises(MeasureError, match="not decayed"):
        centre_and_q(synthetic(channel, stimulus_inputs(("impulse", 1.0), 512)), channel)
    with pytest.raises(MeasureError, match="no response"):
        centre_and_q(Samples({1: np.zeros(4096)}, np.zeros(4096)), channel)
    with pytest.raises(MeasureError, match="too little"):
        tone = stimulus_inputs(("tone", 1.0, 1000.0), 4096)
        centre_and_q(Samples({1: np.r_[tone[:512], np.zeros(3584)]}, tone), channel)


# THD

def tone_record(harmonics, frames=1 + BUILD_UP_FRAMES + THD_FRAMES, frequency=8000.0):
    """Sine of 0.5 V with cosine harmonics given as shares of it, and a large transient in the build-up."""
    phase = 2 * np.pi * frequency * np.arange(frames) / SAMPLE_RATE
    outputs = 0.5 * np.sin(phase)
    for order, share in harmonics.items():
        outputs += 0.5 * share * np.cos(order * phase)
    outputs[:1 + BUILD_UP_FRAMES] += 5.0
    return Samples({4: outputs}, np.zeros(frames))


def test_thd_of_known_harmonics():
    # The 16th harmonic of 8 kHz lies at half the frame rate.
    samples = tone_record({2: 1e-3, 3: 2e-3, 16: 1e-3})
    assert thd_dbc(samples, 4, 8000.0) == pytest.approx(10 * math.log10(6e-6), abs=0.01)
    assert thd_dbc(tone_record({5: 1e-2}), CHANNELS[3], 8000.0) == pytest.approx(-40, abs=0.01)
    assert thd_dbc(tone_record({}), 4, 8000.0) < -250


def test_thd_fails_off_a_whole_period_or_on_a_short_record():
    with pytest.raises(MeasureError, match="whole number"):
        thd_dbc(tone_record({2: 1e-3}), 4, 8100.0)
    short = tone_record({2: 1e-3}, frames=THD_FRAMES + 100)
    with pytest.raises(MeasureError, match="needed"):
        thd_dbc(short, 4, 8000.0)


# Dynamic range

def test_dynamic_range_estimate():
    noise = 0.5 / math.sqrt(2) / 10 ** (70 / 20)
    assert dynamic_range_db(noise) == pytest.approx(70, abs=1e-9)
    assert dynamic_range_db(2 * noise) == pytest.approx(70 - 20 * math.log10(2), abs=1e-9)
    assert dynamic_range_db(noise, 2.0) == pytest.approx(70 + 20 * math.log10(2), abs=1e-9)
    for garbled in (0.0, -noise, math.nan, math.inf):
        with pytest.raises(MeasureError):
            dynamic_range_db(garbled)


# Model runs

@pytest.mark.parametrize("stimulus", [("step", 1.0), ("impulse", 0.7), ("tone", 1.0, 8000.0)], ids=lambda stimulus: stimulus[0])
def test_ideal_parameters_reproduce_the_equations(ideal, folder, stimulus):
    samples = run_model(ideal, FRAMES, stimulus, folder)
    assert np.allclose(samples.inputs, stimulus_inputs(stimulus, FRAMES), rtol=0, atol=1e-12)
    for channel in CHANNELS:
        bp, _ = step(channel, samples.inputs)
        error = np.max(np.abs(samples.outputs[channel.number] - bp))
        print(f"{stimulus[0]}, channel {channel.number}: largest difference {error:.3g} V, peak {np.max(np.abs(bp)):.4f} V")
        assert error <= 1e-9
        assert np.max(np.abs(bp)) > 1e-3


def test_preset_state_rings_as_the_equations(ideal, folder):
    samples = run_model(ideal, FRAMES, ("state", 4, 0.5, -0.1), folder)
    bp, _ = step(CHANNELS[3], np.zeros(FRAMES - 1), start=(0.5, -0.1), held=0.0)
    assert np.max(np.abs(samples.outputs[4][1:] - bp)) <= 1e-9
    assert samples.outputs[4][0] == 0
    for number in (1, 2, 3):
        assert np.all(samples.outputs[number] == 0)


def test_model_applies_damping_gain_loss_curve_and_coupling(ideal, folder):
    # The band-pass curve has a slope of 3 V/V between -1.5 V and 0 V, so its inverse there is vout / 3.
    changes = {"alpha_bp_1": 0.01, "alpha_lp_1": 0.02, "gsum_bp_1": 0.05, "couple_bp_2": 1e-3, "couple_lp_2": 2e-3,
               "curve_bp": "4\ncurve_bp -1 -2\ncurve_bp -0.5 -1.5\ncurve_bp 0 0\ncurve_bp 1 1"}
    params = edited(ideal, folder, "terms.txt", changes)
    samples = run_model(params, 4, ("state", 1, -0.5, 0.2), folder)
    one, two = CHANNELS[0], CHANNELS[1]

    # Channel 1 over two frames, and channel 2 from its coupling alone
    bp1 = (1 - 0.01) * -0.5 - one.k2 * 0.2
    bp1 -= 0.05 * bp1 / 3
    lp1 = (1 - 0.02) * 0.2 + one.k5 * bp1
    bp2 = (1 - 0.01) * bp1 - one.k2 * lp1 - one.k3 * bp1
    bp2 -= 0.05 * bp2 / 3
    coupled1 = 1e-3 * bp1
    coupled_lp1 = 2e-3 * lp1 + two.k5 * coupled1
    coupled2 = coupled1 - two.k2 * coupled_lp1 - two.k3 * coupled1 + 1e-3 * bp2
    assert samples.outputs[1][1:3] == pytest.approx([bp1, bp2], abs=1e-12)
    assert samples.outputs[2][1:3] == pytest.approx([coupled1, coupled2], abs=1e-15)
    assert np.all(samples.outputs[3] == 0)


@pytest.mark.parametrize("changes, message", [
    ({"gsum_lp_3": None}, "no gsum_lp_3"),
    ({"k6_1": "0.1"}, "unknown name k6_1"),
    ({"k2_1": "0.02x"}, "garbled line"),
    ({"alpha_bp_2": "0\nalpha_bp_2 0"}, "alpha_bp_2 given twice"),
    ({"curve_bp": "2\ncurve_bp 1 1\ncurve_bp 0 2"}, "must rise"),
], ids=["missing", "unknown", "garbled", "twice", "falling_curve"])
def test_a_bad_parameter_file_fails_the_run(ideal, folder, changes, message):
    params = edited(ideal, folder, "bad.txt", changes)
    with pytest.raises(MeasureError, match=message):
        run_model(params, FRAMES, ("step", 1.0), folder)
    with pytest.raises(MeasureError, match="cannot open"):
        run_model(folder / "absent.txt", FRAMES, ("step", 1.0), folder)


def test_unknown_stimulus_fails(ideal, folder):
    for stimulus in (("chirp", 1.0), ("tone", 1.0), ("state", 5, 0.1, 0.0), "step"):
        with pytest.raises(MeasureError, match="stimulus"):
            run_model(ideal, FRAMES, stimulus, folder)
    program = compile_model(folder)
    result = subprocess.run(["vvp", "-n", str(program), f"+params={ideal}", "+frames=8", f"+samples={folder / 'chirp.txt'}",
                             "+stimulus=chirp", "+amplitude=1"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "unknown stimulus chirp" in result.stdout + result.stderr


def test_short_or_garbled_samples_fail(ideal, folder):
    samples = run_model(ideal, 8, ("step", 1.0), folder)
    assert len(samples.inputs) == 8
    path = folder / "samples_step.txt"
    lines = path.read_text().splitlines()
    for name, text in (("short", lines[:-1]), ("empty", []), ("order", [lines[1], lines[0]] + lines[2:]),
                       ("garbled", lines[:-1] + ["7 3 0.1x 1"])):
        broken = folder / f"{name}.txt"
        broken.write_text("\n".join(text) + "\n")
        with pytest.raises(MeasureError):
            read_samples(broken, 8)


def test_bent_curve_gives_distortion_that_the_ideal_model_lacks(ideal, folder):
    vin = np.linspace(-4e-4, 4e-4, 81)
    vout = 1.2 * np.tanh(vin * 1e4 / 1.2)
    curve = "\n".join([str(len(vin))] + [f"curve_bp {x:.12g} {y:.12g}" for x, y in zip(vin, vout)])
    bent = edited(ideal, folder, "bent.txt", {"gsum_bp_4": 0.2, "curve_bp": curve})
    frames = 1 + BUILD_UP_FRAMES + THD_FRAMES
    figures = {}
    for name, params in (("ideal", ideal), ("bent", bent)):
        samples = run_model(params, frames, ("tone", 1.0, 8000.0), folder)
        figures[name] = thd_dbc(samples, 4, 8000.0)
        print(f"{name} curve: THD {figures[name]:.1f} dBc")
    assert figures["ideal"] < -200
    assert -160 < figures["bent"] < -60


def test_model_response_matches_the_equations(ideal, folder):
    samples = run_model(ideal, 4096, ("impulse", 1.0), folder)
    for channel in CHANNELS:
        assert centre_and_q(samples, channel) == pytest.approx(peak_and_q(channel), rel=2e-3)

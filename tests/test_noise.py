"""Noise estimate of the model bench on inputs with known answers"""

import math

import numpy as np
import pytest

from zammux import fits, model, model_bench
from zammux.biquad import CHANNELS, SAMPLE_RATE
from zammux.waves import MeasureError

FREQUENCIES = np.logspace(2, 10, 161)
UNIT = 50e-15
COUNTS = fits.Counts(cint_bp=300, cint_lp=300, k2=10, k3=2.5, k4=2.5, k5=10)
CAPS = {"c_unit": UNIT, "c_half": UNIT * ((2.475 + 0.2) / (4.95 + 0.2)) ** 2, "bus_bp": 0.5e-12, "bus_lp": 0.5e-12}


def write_density(path, frequencies, density):
    path.write_text("frequency onoise_spectrum\n" + "".join(f"{f:.10e} {d:.10e}\n" for f, d in zip(frequencies, density)))
    return path


def ideal_fit(channel):
    return {"k2": channel.k2, "k3": channel.k3, "k4": channel.k4, "k5": channel.k5, "alpha_bp": 0.0, "alpha_lp": 0.0}


def densities(**levels):
    """White charge densities of every opening, in unit capacitors times volts per root hertz."""
    names = (*fits.OPENINGS, "band_bp", "band_lp")
    return {name: (FREQUENCIES, np.full(len(FREQUENCIES), levels.get(name, 1e-30))) for name in names}


def kinds_at_boltzmann():
    kt = fits.BOLTZMANN * 300.0
    return {"plate": (1.0, kt, kt), "input": (1.0, kt, kt)}


# Densities

def test_a_white_density_integrates_to_its_level_times_its_span(tmp_path):
    measured = fits.read_density(write_density(tmp_path / "white.txt", FREQUENCIES, np.full(len(FREQUENCIES), 10e-9)))
    variance = fits.sampled_variance(measured)
    assert variance == pytest.approx(1e-16 * (10e9 - 1e3), rel=1e-9)


def test_a_one_pole_density_integrates_to_its_noise_bandwidth():
    corner = 20e6
    density = 10e-9 / np.sqrt(1 + (FREQUENCIES / corner) ** 2)
    expected = 1e-16 * corner * (math.atan(10e9 / corner) - math.atan(1e3 / corner))
    assert fits.sampled_variance((FREQUENCIES, density)) == pytest.approx(expected, rel=0.01)


def test_a_density_that_does_not_reach_the_span_fails():
    short = FREQUENCIES[FREQUENCIES < 1e9]
    with pytest.raises(MeasureError, match="not 1000 to 1e\\+10 Hz"):
        fits.sampled_variance((short, np.full(len(short), 1e-9)))


def test_a_missing_noise_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such waveform file"):
        fits.read_density(tmp_path / "model_noise_reset_bp.txt")


@pytest.mark.parametrize("text, message", [
    ("frequency onoise_spectrum\n1e3 1e-9\n1e4 nan-ish\n1e5 1e-9\n", "unreadable number"),
    ("frequency onoise_spectrum\n1e3 1e-9\n1e4 -1e-9\n1e5 1e-9\n", "not positive"),
    ("frequency onoise_spectrum\n1e4 1e-9\n1e3 1e-9\n1e5 1e-9\n", "time runs backwards|not positive and rising"),
    ("frequency onoise\n1e3 1e-9\n1e4 1e-9\n1e5 1e-9\n", "no column onoise_spectrum"),
    ("frequency onoise_spectrum\n1e3 1e-9\n", "fewer than two data rows"),
])
def test_a_garbled_noise_file_fails(tmp_path, text, message):
    path = tmp_path / "model_noise_phase1_bp_1.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        fits.read_density(path)


# Transfer to the band-pass output

def impulse_energy(fit, into_lp, frames=200000):
    """Sum of squares of the band-pass output after a unit injected into one state, from the equations."""
    bp = lp = 0.0
    energy = 0.0
    for frame in range(frames):
        kick = 1.0 if frame == 0 else 0.0
        bp = (1 - fit["alpha_bp"] - fit["k3"]) * bp - fit["k2"] * lp + (0.0 if into_lp else kick)
        lp = (1 - fit["alpha_lp"]) * lp + fit["k5"] * bp + (kick if into_lp else 0.0)
        energy += bp ** 2
    return energy


@pytest.mark.parametrize("into_lp", [False, True])
def test_the_transfers_hold_the_energy_of_the_equations(into_lp):
    # Parseval: white injections of unit variance give the output sum(h^2), which is 2/fs times
    # the transfer integrated up to fs/2.
    fit = ideal_fit(CHANNELS[3])
    frequencies = np.linspace(0, SAMPLE_RATE / 2, 400001)
    to_bp, to_lp = fits.noise_transfers(fit, frequencies)
    integrated = 2 / SAMPLE_RATE * np.trapezoid(to_lp if into_lp else to_bp, frequencies)
    assert integrated == pytest.approx(impulse_energy(fit, into_lp), rel=2e-3)


def in_band_of_white_injections(fit, sigma_bp, sigma_lp, channel, frames=2 ** 20, seed=1):
    """In-band rms of the band-pass output when white states of the given rms enter every frame."""
    rng = np.random.default_rng(seed)
    into_bp, into_lp = sigma_bp * rng.standard_normal(frames), sigma_lp * rng.standard_normal(frames)
    bp, lp = np.zeros(frames), 0.0
    state = 0.0
    for frame in range(frames):
        state = (1 - fit["k3"]) * state - fit["k2"] * lp + into_bp[frame]
        lp = lp + fit["k5"] * state + into_lp[frame]
        bp[frame] = state
    spectrum = np.abs(np.fft.rfft(bp)) ** 2 * 2 / (frames * SAMPLE_RATE)
    frequencies = np.fft.rfftfreq(frames, 1 / SAMPLE_RATE)
    band = (frequencies >= channel.f0 * 0.9) & (frequencies <= channel.f0 * 1.1)
    return math.sqrt(np.sum(spectrum[band]) * (frequencies[1] - frequencies[0]))


def test_a_white_charge_on_a_known_capacitor_gives_the_simulated_in_band_noise():
    # A bus of 0.5 pF that freezes 10 nV/rtHz of white noise over 1 kHz to 10 GHz (1 mVrms) at the
    # reset's end puts 0.5 fC rms into a Cint of 15 pF each frame.
    channel = CHANNELS[3]
    fit = ideal_fit(channel)
    bus_units = 0.5e-12 / UNIT
    estimate = fits.noise_estimate(CAPS, kinds_at_boltzmann(), densities(reset_bp=bus_units * 10e-9), COUNTS, fit, channel)
    sigma = 0.5e-12 * 10e-9 * math.sqrt(10e9 - 1e3) / (COUNTS.cint_bp * UNIT)
    simulated = in_band_of_white_injections(fit, sigma, 0.0, channel)
    assert estimate["frozen_vrms"] == pytest.approx(simulated, rel=0.05)
    assert estimate["noise_vrms"] == pytest.approx(simulated, rel=0.05)


def test_each_opening_of_a_state_adds_its_variance():
    channel = CHANNELS[3]
    fit = ideal_fit(channel)
    one = fits.noise_estimate(CAPS, kinds_at_boltzmann(), densities(phase2_lp=1e-7), COUNTS, fit, channel)
    both = fits.noise_estimate(CAPS, kinds_at_boltzmann(), densities(phase1_lp=1e-7, phase2_lp=1e-7), COUNTS, fit, channel)
    assert both["frozen_vrms"] == pytest.approx(math.sqrt(2) * one["frozen_vrms"], rel=1e-6)
    lp_only = in_band_of_white_injections(fit, 0.0, 1e-7 * UNIT * math.sqrt(10e9 - 1e3) / (COUNTS.cint_lp * UNIT), channel)
    assert one["frozen_vrms"] == pytest.approx(lp_only, rel=0.05)


def test_a_switch_below_boltzmann_gets_the_rest_added():
    channel = CHANNELS[0]
    kt = fits.BOLTZMANN * 300.0
    full = fits.noise_estimate(CAPS, {"plate": (0.8, 0.8 * kt, kt), "input": (0.8, 0.8 * kt, kt)}, densities(), COUNTS,
                               ideal_fit(channel), channel)
    none = fits.noise_estimate(CAPS, {"plate": (1.2, 1.2 * kt, 1.2 * kt), "input": (1.2, 1.2 * kt, 1.2 * kt)}, densities(),
                               COUNTS, ideal_fit(channel), channel)
    assert full["rest_vrms"] > 0 and none["rest_vrms"] == 0


# Operating points and the worst channel

def test_the_noise_runs_must_all_stand_at_the_biased_point(tmp_path):
    path = tmp_path / "model_noise_points.txt"
    path.write_text("v(xcore.vcm) = 5.4e-01\n" * fits.NOISE_POINTS)
    assert fits.read_points(path) == [0.54] * fits.NOISE_POINTS
    path.write_text("v(xcore.vcm) = 5.4e-01\n" * (fits.NOISE_POINTS - 1))
    with pytest.raises(MeasureError, match="operating points"):
        fits.read_points(path)
    path.write_text("v(xcore.vcm) = 5.4e-01\n" * (fits.NOISE_POINTS - 1) + "v(xcore.vcm) = x\n")
    with pytest.raises(MeasureError, match="unreadable"):
        fits.read_points(path)
    with pytest.raises(MeasureError, match="no such file"):
        fits.read_points(tmp_path / "missing.txt")


@pytest.mark.parametrize("order", [(1, 2, 3, 4), (4, 3, 2, 1)])
def test_the_worst_channel_is_the_one_of_least_range(order):
    noise = {number: {"noise_vrms": value} for number, value in zip(order, (100e-6, 180e-6, 120e-6, 90e-6))}
    ranges, worst = model_bench.dynamic_ranges(noise, model.dynamic_range_db)
    assert worst == order[1]
    assert ranges[worst] == pytest.approx(model.dynamic_range_db(180e-6))


def test_the_worst_channel_needs_every_channel():
    with pytest.raises(MeasureError, match="channels"):
        model_bench.dynamic_ranges({1: {"noise_vrms": 1e-4}}, model.dynamic_range_db)


def test_the_noise_deck_gets_every_capacitance(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    caps = {"c_unit": UNIT, "bus_bp": 0.5e-12, "bus_lp": 0.6e-12}
    params = fits.noise_params(caps, fits.channel_counts())
    text = model_bench.compose("model_noise.sp", tmp_path, "run", (), params).read_text()
    assert "=0 " not in text and not any(line.endswith("=0") for line in text.splitlines() if line.startswith(".param"))
    assert ".param bus_bp=10 bus_lp=12" in text
    assert "k2_4=55 k3_4=10.72 k4_4=10.9 k5_4=55" in text

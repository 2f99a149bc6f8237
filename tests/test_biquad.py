"""Unit counts against the equations"""

import numpy as np
import pytest

from zammux.biquad import CHANNELS, SAMPLE_RATE, peak_and_q, response, step


@pytest.mark.parametrize("channel", CHANNELS, ids=lambda channel: f"channel{channel.number}")
def test_unit_counts_peak_and_q(channel):
    peak, q = peak_and_q(channel)
    print(f"channel {channel.number}: peak {peak:.2f} Hz, Q {q:.4f}")
    assert abs(peak / channel.f0 - 1) < 0.0015
    assert abs(q / 5 - 1) < 0.005


def test_peak_search_sees_a_short_k2():
    channel = CHANNELS[0]
    short = (channel.k2 - 1 / channel.cint, channel.k3, channel.k4, channel.k5)
    peak, _ = peak_and_q(channel, short)
    assert peak / channel.f0 - 1 < -0.05


def test_centre_gain_is_unity():
    for channel in CHANNELS:
        peak, _ = peak_and_q(channel)
        assert abs(abs(response(channel, [peak])[0]) - 1) < 0.01


def test_step_settles_to_the_ratio_of_k4_to_k2():
    channel = CHANNELS[3]
    bp, lp = step(channel, np.ones(4000))
    assert abs(bp[-1]) < 1e-6
    assert lp[-1] == pytest.approx(channel.k4 / channel.k2, rel=1e-6)


def test_step_matches_the_transfer_function():
    channel = CHANNELS[2]
    frequency = 3000.0
    frames = np.arange(6000)
    tone = np.sin(2 * np.pi * frequency * frames / SAMPLE_RATE)
    bp, _ = step(channel, tone)
    tail = slice(4000, None)
    amplitude = np.max(np.abs(bp[tail]))
    assert amplitude == pytest.approx(abs(response(channel, [frequency])[0]), rel=2e-3)


def test_step_delays_the_input_by_one_frame():
    channel = CHANNELS[0]
    bp, _ = step(channel, [1.0, 0.0, 0.0])
    assert bp[0] == 0
    assert bp[1] == pytest.approx(channel.k4)

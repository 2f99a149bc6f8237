"""Multiplexed biquad equations"""

import dataclasses
import math

import numpy as np

SAMPLE_RATE = 256e3
UNIT_FF = 49.0


@dataclasses.dataclass(frozen=True)
class Channel:
    number: int
    f0: float
    cint: float
    cint_lp: float
    k25: float
    k34: float

    @property
    def k2(self):
        return self.k25 / self.cint

    @property
    def k5(self):
        return self.k25 / self.cint_lp

    @property
    def k3(self):
        return self.k34 / self.cint

    @property
    def k4(self):
        return self.k34 / self.cint


# Unit counts of cap_mim_m3_1, band-pass Cint then low-pass Cint.
# Channel 1 is scaled by 9/7 for its dynamic range, since its kT/C noise sets it. Its low-pass Cint
# is two units smaller, because 368 on both sides peaks 0.23% low.
CHANNELS = (
    Channel(1, 1000.0, 368, 366, 9, 1.8),
    Channel(2, 2000.0, 286, 286, 14, 2.8),
    Channel(3, 4000.0, 287, 287, 28, 5.6),
    Channel(4, 8000.0, 283, 283, 55, 10.9),
)


def step(channel, inputs, start=(0.0, 0.0), coefficients=None, held=None):
    """Band-pass and low-pass states, frame by frame, for input samples IN[n].

    held is the band-pass state that K3 delivers in the first frame, the start's by default.
    """
    k2, k3, k4, k5 = coefficients or (channel.k2, channel.k3, channel.k4, channel.k5)
    bp, lp = start
    bp_held = bp if held is None else held
    bps, lps = [], []
    previous_input = 0.0
    for value in inputs:
        bp = bp - k2 * lp - k3 * bp_held + k4 * previous_input
        bp_held = bp
        lp = lp + k5 * bp
        bps.append(bp)
        lps.append(lp)
        previous_input = value
    return np.array(bps), np.array(lps)


def response(channel, frequencies, coefficients=None):
    """Band-pass transfer of the equations at the given frequencies."""
    k2, k3, k4, k5 = coefficients or (channel.k2, channel.k3, channel.k4, channel.k5)
    delay = np.exp(-2j * np.pi * np.asarray(frequencies) / SAMPLE_RATE)
    return k4 * delay * (1 - delay) / ((1 - (1 - k3) * delay) * (1 - delay) + k2 * k5 * delay)


def peak_and_q(channel, coefficients=None, points=200001):
    """Frequency of peak gain and Q as peak over the -3 dB bandwidth."""
    frequencies = np.linspace(0.7 * channel.f0, 1.3 * channel.f0, points)
    gain = np.abs(response(channel, frequencies, coefficients))
    try:
        return gain_peak_and_q(frequencies, gain)
    except ValueError as error:
        raise ValueError(f"channel {channel.number}: {error}") from None


def gain_peak_and_q(frequencies, gain):
    """Peak of a sampled gain curve and its Q, the -3 dB points interpolated linearly."""
    frequencies, gain = np.asarray(frequencies, float), np.asarray(gain, float)
    top = int(gain.argmax())
    level = gain[top] / math.sqrt(2)
    below = np.flatnonzero(gain < level)
    lower, upper = below[below < top], below[below > top]
    if len(lower) == 0 or len(upper) == 0:
        raise ValueError("the -3 dB points lie outside the search band")
    low = _edge(frequencies, gain, lower[-1], level)
    high = _edge(frequencies, gain, upper[0] - 1, level)
    return frequencies[top], frequencies[top] / (high - low)


def _edge(frequencies, gain, index, level):
    """Frequency between index and index + 1 at which the gain crosses the level."""
    fraction = (gain[index] - level) / (gain[index] - gain[index + 1])
    return frequencies[index] + fraction * (frequencies[index + 1] - frequencies[index])

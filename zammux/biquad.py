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
# Channel 1's low-pass Cint is one unit smaller, because 286 on both sides peaks 0.153% low.
CHANNELS = (
    Channel(1, 1000.0, 286, 285, 7, 1.4),
    Channel(2, 2000.0, 286, 286, 14, 2.8),
    Channel(3, 4000.0, 287, 287, 28, 5.6),
    Channel(4, 8000.0, 283, 283, 55, 10.9),
)


def step(channel, inputs, start=(0.0, 0.0)):
    """Band-pass and low-pass states, frame by frame, for input samples IN[n]."""
    bp, lp = start
    bps, lps = [], []
    previous_input = 0.0
    for value in inputs:
        bp = bp - channel.k2 * lp - channel.k3 * bp + channel.k4 * previous_input
        lp = lp + channel.k5 * bp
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
    top = int(gain.argmax())
    if top in (0, points - 1):
        raise ValueError(f"channel {channel.number}: the peak lies outside the search band")
    inside = np.flatnonzero(gain >= gain[top] / math.sqrt(2))
    low, high = _edge(frequencies, gain, inside[0], -1, gain[top]), _edge(frequencies, gain, inside[-1], 1, gain[top])
    return frequencies[top], frequencies[top] / (high - low)


def _edge(frequencies, gain, index, direction, top):
    level = top / math.sqrt(2)
    other = index + direction
    fraction = (gain[index] - level) / (gain[index] - gain[other])
    return frequencies[index] + fraction * (frequencies[other] - frequencies[index])

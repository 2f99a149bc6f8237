"""Datasheet plots"""

import argparse
import sys

import numpy as np

from .biquad import CHANNELS, response, step
from .measure import step_samples, step_start
from .waves import MeasureError, read_table


def _pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    return pyplot


def plot_step(table_path, image, title):
    pyplot = _pyplot()
    samples = step_samples(read_table(table_path))
    figure, axes = pyplot.subplots(2, 2, figsize=(8, 5.5), sharex=True)
    for channel, axis in zip(CHANNELS, axes.flat):
        outputs, inputs = samples[channel.number]
        start = step_start(channel, inputs)
        ideal, _ = step(channel, inputs[start:])
        frames = np.arange(len(ideal))
        axis.plot(frames, 1e3 * ideal, color="0.6", linewidth=3, label="equations")
        axis.plot(frames, 1e3 * (outputs[start:] - outputs[start]), "k.", markersize=4, label="transistors")
        axis.set_title(f"channel {channel.number}, {channel.f0 / 1e3:g} kHz", fontsize=10)
        axis.grid(alpha=0.3)
    for axis in axes[1]:
        axis.set_xlabel("frame after the step")
    for axis in axes[:, 0]:
        axis.set_ylabel("band-pass output (mV)")
    axes[0, 0].legend(fontsize=8)
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(image, dpi=90)


def plot_response(image):
    pyplot = _pyplot()
    frequencies = np.geomspace(200, 40e3, 2000)
    figure, axis = pyplot.subplots(figsize=(7, 4))
    for channel in CHANNELS:
        axis.semilogx(frequencies, 20 * np.log10(np.abs(response(channel, frequencies))), label=f"channel {channel.number}")
    axis.set_ylim(-40, 3)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("band-pass gain (dB)")
    axis.set_title("Band-pass response of the equations with the chosen unit counts", fontsize=10)
    axis.grid(which="both", alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(image, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m zammux.plots")
    parser.add_argument("kind", choices=["step", "response"])
    parser.add_argument("image")
    parser.add_argument("--table", help="step.txt of a step run")
    parser.add_argument("--title", default="Step response, 1 V differential into every channel")
    arguments = parser.parse_args(argv)
    try:
        if arguments.kind == "step":
            if not arguments.table:
                raise MeasureError("the step plot needs --table")
            plot_step(arguments.table, arguments.image, arguments.title)
        else:
            plot_response(arguments.image)
    except MeasureError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    print(f"plots: wrote {arguments.image}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Datasheet plots"""

import argparse
import sys
import tempfile
from pathlib import Path

import numpy as np

from . import model
from .biquad import CHANNELS, SAMPLE_RATE, step
from .measure import FRAMES, step_samples, step_start
from .step_bench import RING_FRAMES, ring_states
from .waves import MeasureError, read_table

CORNER_STYLES = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}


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


def plot_model_response(parameter_files, image, folder, title):
    """Band-pass gain of the model at each corner, from its impulse response."""
    pyplot = _pyplot()
    figure, axis = pyplot.subplots(figsize=(7, 4))
    for corner, parameters in parameter_files.items():
        samples = model.run_model(parameters, model.RESPONSE_FRAMES, ("impulse", model.IMPULSE_V), Path(folder) / corner)
        for channel in CHANNELS:
            spectrum = np.fft.rfft(samples.outputs[channel.number], 1 << 16) / np.fft.rfft(samples.inputs, 1 << 16)
            frequencies = np.fft.rfftfreq(1 << 16, 1 / SAMPLE_RATE)
            band = (frequencies > 200) & (frequencies < 40e3)
            axis.semilogx(frequencies[band], 20 * np.log10(np.abs(spectrum[band])), CORNER_STYLES.get(corner, "-"),
                          color=f"C{channel.number - 1}", label=corner if channel.number == 1 else None)
    axis.set_ylim(-40, 3)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("band-pass gain (dB)")
    axis.set_title(title, fontsize=10)
    axis.grid(which="both", alpha=0.3)
    axis.legend(fontsize=8, title="corner", title_fontsize=8)
    figure.tight_layout()
    figure.savefig(image, dpi=90)


def plot_agreement(step_folder, ring_folder, image, step_frames, title):
    """Channel 4 on the transistors and in the model, after a step and from a preset."""
    pyplot = _pyplot()
    figure, (left, right) = pyplot.subplots(1, 2, figsize=(9, 3.6))
    outputs, inputs = step_samples(read_table(Path(step_folder) / "step.txt"))[4]
    start = step_start(CHANNELS[3], inputs)
    modelled = model.read_samples(Path(step_folder) / "model" / "samples_step.txt", step_frames)
    model_start = step_start(CHANNELS[3], modelled.inputs)
    frames = np.arange(FRAMES + 1)
    left.plot(frames, 1e3 * (modelled.outputs[4][model_start:model_start + FRAMES + 1] - modelled.outputs[4][model_start]),
              color="0.6", linewidth=3, label="model")
    left.plot(frames, 1e3 * (outputs[start:start + FRAMES + 1] - outputs[start]), "k.", markersize=4, label="transistors")
    left.set_title("1 V step, channel 4", fontsize=10)
    band_pass, _ = ring_states(read_table(Path(ring_folder) / "ring.txt"))
    ringing = model.read_samples(Path(ring_folder) / "model" / "samples_state.txt", RING_FRAMES)
    right.plot(frames[1:], 1e3 * ringing.outputs[4][1:FRAMES + 1], color="0.6", linewidth=3, label="model")
    right.plot(frames, 1e3 * band_pass[:FRAMES + 1], "k.", markersize=4, label="transistors")
    right.set_title("released from +0.5 V, channel 4", fontsize=10)
    for axis in (left, right):
        axis.set_xlabel("frame")
        axis.grid(alpha=0.3)
    left.set_ylabel("band-pass output (mV)")
    left.legend(fontsize=8)
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(image, dpi=90)


def plot_thd(samples_path, frames, image, title):
    """Spectrum of channel 4's output for a 1 Vpp tone at 8 kHz, over its measured window."""
    pyplot = _pyplot()
    samples = model.read_samples(samples_path, frames)
    window = samples.outputs[4][-model.THD_FRAMES:]
    spectrum = np.abs(np.fft.rfft(window)) / (len(window) / 2)
    frequencies = np.fft.rfftfreq(len(window), 1 / SAMPLE_RATE)
    figure, axis = pyplot.subplots(figsize=(7, 3.6))
    axis.plot(frequencies / 1e3, 20 * np.log10(np.maximum(spectrum / spectrum.max(), 1e-12)), "k-", linewidth=0.8)
    axis.set_ylim(-160, 5)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("level (dBc)")
    axis.set_title(title, fontsize=10)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(image, dpi=90)


CURVES_MARKERS = ("<!-- curves, written by `make plots` -->", "<!-- end of curves -->")


def draw_curves(run, datasheet):
    """Datasheet curves from a signoff run of the filter bank, with their captions."""
    from .step_bench import MODEL_FRAMES as step_frames
    from .tables import caption, replace_between

    spec = Path(run) / "filterbank" / "spec"
    title = caption(run)
    parameters = {corner: spec / "model" / corner / "model_params.txt" for corner in CORNER_STYLES}
    for path in parameters.values():
        if not path.is_file():
            raise MeasureError(f"{path} is missing")
    with tempfile.TemporaryDirectory() as folder:
        plot_model_response(parameters, "doc/model_response.png", folder,
                            "Band-pass gain of the model, fitted at each corner")
    plot_agreement(spec / "step" / "tt", spec / "step" / "tt" / "ring", "doc/agreement_tt.png", step_frames,
                   "Channel 4 at tt: model against the extracted core")
    plot_thd(spec / "model" / "ff_hot" / "model" / "samples_tone.txt", 1 + model.BUILD_UP_FRAMES + model.THD_FRAMES,
             "doc/thd_ff_hot.png", "Channel 4, 1 Vpp at 8 kHz, model at ff_hot")
    lines = ["", f"{title}.", "",
             "![Band-pass gain of the model at tt, ss_cold and ff_hot (model bench)](model_response.png)", "",
             "![Channel 4 after a 1 V step and released from +0.5 V, model and extracted core (step bench at tt)](agreement_tt.png)", "",
             "![Spectrum of channel 4 for a 1 Vpp tone at its centre (model bench at ff_hot)](thd_ff_hot.png)", "",
             "![All four channels after a 1 V step, extracted core against the equations (step bench at tt)](step_tt.png)", ""]
    replace_between(datasheet, CURVES_MARKERS, lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m zammux.plots")
    parser.add_argument("kind", choices=["curves", "step"])
    parser.add_argument("image", nargs="?")
    parser.add_argument("--table", help="step.txt of a step run")
    parser.add_argument("--title", default="Step response, 1 V differential into every channel")
    parser.add_argument("--run", default="build/signoff", help="folder with the signoff runs of each configuration")
    parser.add_argument("--datasheet", default="doc/datasheet.md")
    arguments = parser.parse_args(argv)
    try:
        if arguments.kind == "curves":
            draw_curves(arguments.run, arguments.datasheet)
        elif not arguments.image:
            raise MeasureError(f"the {arguments.kind} plot needs an image path")
        else:
            if not arguments.table:
                raise MeasureError("the step plot needs --table")
            plot_step(arguments.table, arguments.image, arguments.title)
    except (MeasureError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    print(f"plots: {arguments.kind} drawn")
    return 0


if __name__ == "__main__":
    sys.exit(main())

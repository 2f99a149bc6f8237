"""Real-number model runs and measurements"""

import argparse
import dataclasses
import math
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from .biquad import CHANNELS, SAMPLE_RATE, gain_peak_and_q, step
from .waves import MeasureError

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ("rtl/seq.sv", "model/fbank_model.sv", "tb/model_tb.sv")

# Channel 1 rings down with a time constant of about 400 frames, so 4096 frames leave about
# 1e-4 of its peak. The spectra are padded to 2**20 points, 0.24 Hz a bin.
RESPONSE_FRAMES = 4096
PADDED_POINTS = 2**20
DECAYED_SHARE = 1e-2
IMPULSE_V = 1.0

# The tone at channel 4's centre is exactly 32 frames a period, so 2048 frames hold 64 periods and
# every harmonic falls on a bin: the window is rectangular. 1024 frames of build-up before it are
# 20 time constants of channel 4.
THD_FRAMES = 2048
BUILD_UP_FRAMES = 1024
FULL_SCALE_VPP = 1.0

# Stimuli of the sequencer bench
BENCH_FRAMES = 64
BENCH_STIMULI = (("step", ("step", 1.0)), ("tone", ("tone", FULL_SCALE_VPP, 8000.0)))

STIMULUS_VALUES = {"impulse": ("amplitude",), "step": ("amplitude",), "tone": ("amplitude", "frequency"),
                   "state": ("channel", "bp", "lp")}


@dataclasses.dataclass(frozen=True)
class Samples:
    """Band-pass output of each channel (1 to 4) and the input, one value a frame."""
    outputs: dict
    inputs: np.ndarray


def write_ideal_parameters(path):
    """Parameter file that makes the model follow the equations of the unit counts exactly."""
    lines = ["# Ideal equations of the unit counts"]
    for channel in CHANNELS:
        number = channel.number
        lines += [f"{name}_{number} {value:.17g}" for name, value in
                  (("k2", channel.k2), ("k3", channel.k3), ("k4", channel.k4), ("k5", channel.k5))]
        lines += [f"{name}_{integrator}_{number} 0" for name in ("alpha", "gsum", "couple") for integrator in ("bp", "lp")]

    # Add straight OTA curves of gain 1e4
    for integrator in ("bp", "lp"):
        lines += [f"curve_{integrator} 2", f"curve_{integrator} -2e-4 -2", f"curve_{integrator} 2e-4 2",
                  f"dc_gain_{integrator} 1e4"]
    Path(path).write_text("\n".join(lines) + "\n")


def stimulus_inputs(stimulus, frames):
    """Input at each frame as the model bench applies it, from the second frame."""
    kind, *values = _check_stimulus(stimulus)
    frame = np.arange(frames)
    if kind == "impulse":
        return np.where(frame == 1, values[0], 0.0)
    if kind == "step":
        return np.where(frame >= 1, values[0], 0.0)
    if kind == "tone":
        return np.where(frame >= 1, values[0] / 2 * np.sin(2 * np.pi * values[1] * (frame - 1) / SAMPLE_RATE), 0.0)
    return np.zeros(frames)


def write_bench_table(path, frames=BENCH_FRAMES):
    """Input and ideal band-pass outputs that the sequencer bench holds the model to."""
    rows = []
    for name, stimulus in BENCH_STIMULI:
        inputs = stimulus_inputs(stimulus, frames)
        outputs = np.column_stack([step(channel, inputs)[0] for channel in CHANNELS])
        rows += [" ".join([name, str(frame)] + [f"{value:.17g}" for value in (inputs[frame], *outputs[frame])])
                 for frame in range(frames)]
    Path(path).write_text("\n".join(rows) + "\n")


def _check_stimulus(stimulus):
    if (not isinstance(stimulus, (tuple, list)) or not stimulus or stimulus[0] not in STIMULUS_VALUES
            or len(stimulus) != 1 + len(STIMULUS_VALUES[stimulus[0]])):
        raise MeasureError(f"unknown stimulus {stimulus!r}, not one of "
                           + ", ".join(f"({kind}, {', '.join(names)})" for kind, names in STIMULUS_VALUES.items()))
    if stimulus[0] == "state" and stimulus[1] not in (1, 2, 3, 4):
        raise MeasureError(f"stimulus {stimulus!r}: no channel {stimulus[1]}")
    return stimulus


def call(command, what, minutes=10):
    """Run a tool and raise with its output when it cannot start, fails or runs too long."""
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=60 * minutes)
    except OSError as error:
        raise MeasureError(f"{what} cannot run: {error}") from None
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{what} ran over {minutes} minutes") from None
    if result.returncode != 0:
        raise MeasureError(f"{what} failed ({result.returncode}):\n{result.stdout}{result.stderr}")


def compile_model(folder):
    """Compile the model bench into the folder, unless it is newer than its sources."""
    program = Path(folder) / "model_tb.vvp"
    sources = [ROOT / name for name in SOURCES]
    if program.is_file() and all(program.stat().st_mtime >= source.stat().st_mtime for source in sources):
        return program
    call(["iverilog", "-g2012", "-Wall", "-o", str(program), *map(str, sources)], "iverilog")
    return program


def run_model(params, frames, stimulus, folder):
    """Run fbank_model for a number of frames and return its samples."""
    kind, *values = _check_stimulus(stimulus)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    program = compile_model(folder)
    samples_path = folder / f"samples_{kind}.txt"
    samples_path.unlink(missing_ok=True)
    arguments = [f"+{name}={value:.17g}" for name, value in zip(STIMULUS_VALUES[kind], values)]
    command = ["vvp", "-n", str(program), f"+params={Path(params).resolve()}", f"+frames={frames}",
               f"+samples={samples_path}", f"+stimulus={kind}", *arguments]
    call(command, "the model run")
    return read_samples(samples_path, frames)


def read_samples(path, frames):
    """Samples from the model bench's file, four slots a frame in order."""
    path = Path(path)
    if not path.is_file() or not path.read_text().strip():
        raise MeasureError(f"{path}: no samples")
    try:
        rows = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable ({error})") from None
    if rows.shape != (4 * frames, 4):
        raise MeasureError(f"{path}: {rows.shape[0]} rows of {rows.shape[1]} values, {4 * frames} rows of 4 expected")
    if np.any(rows[:, 0] != np.repeat(np.arange(frames), 4)) or np.any(rows[:, 1] != np.tile(np.arange(4), frames)):
        raise MeasureError(f"{path}: frames or slots out of order")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a value is not finite")
    inputs = rows[:, 3].reshape(frames, 4)
    if np.any(inputs != inputs[:, :1]):
        raise MeasureError(f"{path}: the input changes within a frame")
    return Samples({slot + 1: rows[slot::4, 2] for slot in range(4)}, inputs[:, 0])


def _channel(channel):
    number = getattr(channel, "number", channel)
    if number not in (1, 2, 3, 4):
        raise MeasureError(f"no channel {channel!r}")
    return CHANNELS[number - 1]


def centre_and_q(samples, channel):
    """Centre frequency and Q of one channel from its output spectrum over its input spectrum."""
    channel = _channel(channel)
    outputs, inputs = np.asarray(samples.outputs[channel.number], float), np.asarray(samples.inputs, float)
    peak = np.max(np.abs(outputs))
    if peak == 0 or len(outputs) != len(inputs):
        raise MeasureError(f"channel {channel.number}: no response, or {len(outputs)} outputs against {len(inputs)} inputs")
    if np.max(np.abs(outputs[-len(outputs) // 8:])) > DECAYED_SHARE * peak:
        raise MeasureError(f"channel {channel.number}: the response has not decayed in {len(outputs)} frames")

    # Divide the padded spectra in a band around the nominal centre
    points = max(PADDED_POINTS, 2 ** math.ceil(math.log2(len(outputs))))
    frequencies = np.fft.rfftfreq(points, 1 / SAMPLE_RATE)
    band = (frequencies >= channel.f0 / 3) & (frequencies <= 3 * channel.f0)
    spectrum_in = np.abs(np.fft.rfft(inputs, points)[band])
    if np.min(spectrum_in) <= 1e-3 * np.max(spectrum_in):
        raise MeasureError(f"channel {channel.number}: the input holds too little between {channel.f0 / 3:g} and {3 * channel.f0:g} Hz")
    gain = np.abs(np.fft.rfft(outputs, points)[band]) / spectrum_in
    try:
        return gain_peak_and_q(frequencies[band], gain)
    except ValueError as error:
        raise MeasureError(f"channel {channel.number}: {error}") from None


def thd_dbc(samples, channel, frequency, frames=THD_FRAMES):
    """THD of one channel's output in its last frames, all harmonics up to half the frame rate."""
    channel = _channel(channel)
    outputs = np.asarray(samples.outputs[channel.number], float)
    cycles = frequency * frames / SAMPLE_RATE
    if abs(cycles - round(cycles)) > 1e-9 or not 1 <= round(cycles) < frames / 2:
        raise MeasureError(f"{frequency:g} Hz is not a whole number of periods in {frames} frames")
    if len(outputs) < 1 + BUILD_UP_FRAMES + frames:
        raise MeasureError(f"channel {channel.number}: {len(outputs)} frames, {1 + BUILD_UP_FRAMES + frames} needed "
                           f"for {BUILD_UP_FRAMES} frames of build-up and {frames} of window")

    # Take each harmonic's amplitude from its bin; the bin at half the frame rate is not doubled
    spectrum = np.abs(np.fft.rfft(outputs[-frames:])) / frames
    spectrum[1:(frames + 1) // 2] *= 2
    cycles = round(cycles)
    fundamental = spectrum[cycles]
    harmonics = spectrum[2 * cycles:frames // 2 + 1:cycles]
    if fundamental == 0:
        raise MeasureError(f"channel {channel.number}: no output at {frequency:g} Hz")
    return 20 * math.log10(math.sqrt(np.sum(harmonics ** 2)) / fundamental)


def dynamic_range_db(noise_vrms, signal_vpp=FULL_SCALE_VPP):
    """Dynamic range estimate: a sine of signal_vpp against an in-band noise estimated from .noise."""
    if not (math.isfinite(noise_vrms) and noise_vrms > 0 and math.isfinite(signal_vpp) and signal_vpp > 0):
        raise MeasureError(f"a dynamic range needs a positive noise and signal, not {noise_vrms!r} Vrms and {signal_vpp!r} Vpp")
    return 20 * math.log10(signal_vpp / (2 * math.sqrt(2)) / noise_vrms)


def run_response(params, folder, frames=RESPONSE_FRAMES):
    """Print each channel's centre frequency and Q from an impulse response of the model."""
    started = time.monotonic()
    samples = run_model(params, frames, ("impulse", IMPULSE_V), folder)
    print(f"model: {frames} frames of a {IMPULSE_V:g} V impulse in {time.monotonic() - started:.2f} s")
    for channel in CHANNELS:
        f0, q = centre_and_q(samples, channel)
        print(f"channel {channel.number}: f0 {f0:.2f} Hz ({100 * (f0 / channel.f0 - 1):+.3f} %), "
              f"Q {q:.4f} ({100 * (q / 5 - 1):+.3f} %)")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m zammux.model")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("response", help="run a parameter file and print each channel's f0 and Q")
    command.add_argument("params")
    command.add_argument("--folder", default="build/model")
    command.add_argument("--frames", type=int, default=RESPONSE_FRAMES)
    commands.add_parser("ideal", help="write the ideal parameter file").add_argument("path")
    commands.add_parser("table", help="write the sequencer bench's table of the equations").add_argument("path")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "response":
            run_response(arguments.params, arguments.folder, arguments.frames)
        elif arguments.command == "ideal":
            write_ideal_parameters(arguments.path)
            print(f"model: ideal parameters written to {arguments.path}")
        else:
            write_bench_table(arguments.path)
            print(f"model: sequencer bench table written to {arguments.path}")
    except MeasureError as error:
        print(f"model {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

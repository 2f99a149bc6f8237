"""Frame measurements of the whole-circuit benches"""

import argparse
import sys
from pathlib import Path

import numpy as np

from .biquad import CHANNELS, step
from .waves import MeasureError, column, falling_edges, read_table, strobe

HALF_CLOCK = 0.5 / 4.096e6
FRAMES = 32

# The offset is read 1 us before ready, inside the 48-clock clear, after the bias has started.
CLEAR_MARGIN = 1e-6


def differential(values, plus, minus):
    return values[plus] - values[minus]


def step_start(channel, inputs):
    """Frame at which the input first passes half its largest value."""
    height = np.max(np.abs(inputs))
    if height == 0:
        raise MeasureError(f"channel {channel.number}: the input never steps")
    return int(np.flatnonzero(np.abs(inputs) > height / 2)[0])


def step_error(channel, outputs, inputs, frames=FRAMES):
    """Largest distance from the ideal equations over the frames after the step, as a share of the ideal peak."""
    outputs, inputs = np.asarray(outputs, float), np.asarray(inputs, float)
    if len(outputs) != len(inputs):
        raise MeasureError(f"channel {channel.number}: {len(outputs)} output samples against {len(inputs)} input samples")
    start = step_start(channel, inputs)
    if len(outputs) < start + frames + 1:
        raise MeasureError(f"channel {channel.number}: {len(outputs) - start - 1} frames after the step, {frames} needed")
    window = slice(start, start + frames + 1)
    ideal, _ = step(channel, inputs[window])
    measured = outputs[window] - outputs[start]
    return 100 * np.max(np.abs(measured - ideal)) / np.max(np.abs(ideal))


def carryover(victim_a, victim_b, source_a, source_b):
    """Largest change of the victim between two runs over the largest change of the source."""
    arrays = [np.asarray(values, float) for values in (victim_a, victim_b, source_a, source_b)]
    if len({len(values) for values in arrays}) != 1 or len(arrays[0]) == 0:
        raise MeasureError(f"the runs hold different or no frame counts: {[len(values) for values in arrays]}")
    source = np.max(np.abs(arrays[2] - arrays[3]))
    if source == 0:
        raise MeasureError("the source channel is the same in both runs")
    return np.max(np.abs(arrays[0] - arrays[1])) / source


def settle_time(times, inside):
    """Time of the first sample after which every sample is inside, or None."""
    inside = np.asarray(inside, bool)
    if len(inside) == 0:
        raise MeasureError("no output samples")
    if not inside[-1]:
        return None
    outside = np.flatnonzero(~inside)
    return times[0 if len(outside) == 0 else outside[-1] + 1]


def ready_error(times, errors, readies, released, until):
    """Error at the first sample at or after ready rises within the window from released to until."""
    rises = readies[(readies > released) & (readies < until)]
    if len(rises) == 0:
        raise MeasureError(f"ready never rises after pd falls at {released * 1e6:.3f} us")
    after = np.flatnonzero(times >= rises[0])
    if len(after) == 0:
        raise MeasureError(f"no valid sample after ready rises at {rises[0] * 1e6:.3f} us")
    return errors[after[0]]


def clear_offset(time, differential, readies, released, until):
    """Differential output a little before ready rises, while the clear holds the OTA in unity feedback."""
    rises = readies[(readies > released) & (readies < until)]
    if len(rises) == 0:
        raise MeasureError(f"ready never rises after pd falls at {released * 1e6:.3f} us")
    instant = rises[0] - CLEAR_MARGIN
    if instant <= released:
        raise MeasureError(f"ready rises {(rises[0] - released) * 1e6:.3f} us after pd falls, too early for an offset")
    return np.interp(instant, time, differential)


# Benches

def _level(table):
    return 0.5 * np.max(column(table, "valid"))


def step_samples(table):
    """Band-pass output at each valid sample, and the input that K4 takes half a clock later, by channel."""
    names = [f"in{number}{side}" for number in range(1, 5) for side in "pn"]
    edges, channels, values = strobe(table, ["outp", "outn"], _level(table))
    time = column(table, "time")
    later = {name: np.interp(edges + HALF_CLOCK, time, column(table, name)) for name in names}
    output = differential(values, "outp", "outn")
    return {channel.number: (output[channels == channel.number],
                             differential(later, f"in{channel.number}p", f"in{channel.number}n")[channels == channel.number])
            for channel in CHANNELS}


def run_step(folder):
    samples = step_samples(read_table(Path(folder) / "step.txt"))
    for channel in CHANNELS:
        outputs, inputs = samples[channel.number]
        error = step_error(channel, outputs, inputs)
        print(f"channel {channel.number}: {len(outputs)} frames, error {error:.3f} % of peak")
        print(f"error_pct = {error:.6g}")


def run_carryover(folder):
    table = read_table(Path(folder) / "carryover.txt")
    _, channels, values = strobe(table, ["stepp", "stepn", "quietp", "quietn"], _level(table))
    stepped, quiet = differential(values, "stepp", "stepn"), differential(values, "quietp", "quietn")
    victim, source = channels == 4, channels == 3
    ratio = carryover(stepped[victim], quiet[victim], stepped[source], quiet[source])
    print(f"channel 4 over channel 3 across {victim.sum()} frames: {ratio:.3e}")
    print(f"carryover_pct = {100 * ratio:.6g}")


def run_wake(folder):
    table = read_table(Path(folder) / "wake.txt")
    time, level = column(table, "time"), _level(table)
    pd = column(table, "pd")
    releases = falling_edges(time, pd, level)
    entries = falling_edges(time, -pd, -level)
    if len(releases) == 0:
        raise MeasureError("pd never falls")
    edges, _, values = strobe(table, ["a1p", "a1n", "a2p", "a2n", "vcm"], level)
    readies = falling_edges(time, -column(table, "ready"), -level)
    for released in releases:
        following = entries[entries > released]
        until = following[0] if len(following) else time[-1]
        keep = (edges > released) & (edges < until)
        if not keep.any():
            raise MeasureError(f"no valid sample after pd falls at {released * 1e6:.3f} us")
        kept = {key: array[keep] for key, array in values.items()}
        dm = np.maximum(np.abs(kept["a1p"] - kept["a1n"]), np.abs(kept["a2p"] - kept["a2n"]))
        cm = np.maximum(np.abs(0.5 * (kept["a1p"] + kept["a1n"]) - kept["vcm"]),
                        np.abs(0.5 * (kept["a2p"] + kept["a2n"]) - kept["vcm"]))
        print(f"cm_err_mv = {1e3 * ready_error(edges[keep], cm, readies, released, until):.6g}")
        for ota in ("a1", "a2"):
            offset = clear_offset(time, column(table, ota + "p") - column(table, ota + "n"), readies, released, until)
            print(f"{ota}_offset_mv = {1e3 * offset:.6g}")
        marks = {"dm_us": dm <= 1e-3, "cm_us": cm <= 10e-3}
        marks["wake_us"] = marks["dm_us"] & marks["cm_us"]
        print(f"wake at {released * 1e6:.3f} us: {keep.sum()} samples, last dm {dm[-1] * 1e3:.3f} mV, last cm {cm[-1] * 1e3:.3f} mV")
        for figure, inside in marks.items():
            settled = settle_time(edges[keep], inside)
            if settled is None:
                print(f"{figure}: not settled before the window ends, so the window's length stands as a lower bound")
                settled = until
            print(f"{figure} = {(settled - released) * 1e6:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m zammux.measure")
    parser.add_argument("bench", choices=["step", "carryover", "wake"])
    parser.add_argument("folder", nargs="?", default=".")
    arguments = parser.parse_args(argv)
    try:
        {"step": run_step, "carryover": run_carryover, "wake": run_wake}[arguments.bench](arguments.folder)
    except MeasureError as error:
        print(f"measure {arguments.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

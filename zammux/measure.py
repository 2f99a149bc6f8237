"""Frame measurements of the whole-circuit benches"""

import argparse
import sys
from pathlib import Path

import numpy as np

from .biquad import CHANNELS, step
from .waves import MeasureError, column, falling_edges, read_table, strobe

HALF_CLOCK = 0.5 / 4.096e6
FRAMES = 32
PROPAGATED_FRAMES = 64
PRESET_RUNS = ("carryover_bp.txt", "carryover_lp.txt")

# A band-pass preset alone gives about 12, one pair of each about 1.
MAX_CONDITION = 4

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


def agreement(measured, measured_inputs, modelled, modelled_inputs, channel=CHANNELS[3], frames=FRAMES):
    """Largest distance between model and transistors over the frames after the step, as a share of the transistors' peak."""
    windows = []
    for outputs, inputs in ((measured, measured_inputs), (modelled, modelled_inputs)):
        outputs, inputs = np.asarray(outputs, float), np.asarray(inputs, float)
        start = step_start(channel, inputs)
        if len(outputs) < start + frames + 1:
            raise MeasureError(f"channel {channel.number}: {len(outputs) - start - 1} frames after the step, {frames} needed")
        windows.append(outputs[start:start + frames + 1] - outputs[start])
    peak = np.max(np.abs(windows[0]))
    if peak == 0:
        raise MeasureError(f"channel {channel.number}: the transistors never respond")
    return 100 * np.max(np.abs(windows[1] - windows[0])) / peak


def ring_agreement(measured, modelled, frames=FRAMES):
    """Largest distance between model and transistors over the frames after the preset, as a share of the transistors' peak.

    Both start at the preset, the transistors' sample 0 and the model's frame 0, so sample n is the state after n updates.
    """
    measured, modelled = np.asarray(measured, float), np.asarray(modelled, float)
    if len(measured) < frames + 1 or len(modelled) < frames + 1:
        raise MeasureError(f"{len(measured) - 1} and {len(modelled) - 1} frames after the preset, {frames} needed")
    window = slice(1, frames + 1)
    peak = np.max(np.abs(measured[window]))
    if peak == 0:
        raise MeasureError("the transistors never ring")
    return 100 * np.max(np.abs(modelled[window] - measured[window])) / peak


def carryover(victim_a, victim_b, source_a, source_b):
    """Largest change of the victim between two runs over the largest change of the source."""
    arrays = [np.asarray(values, float) for values in (victim_a, victim_b, source_a, source_b)]
    if len({len(values) for values in arrays}) != 1 or len(arrays[0]) == 0:
        raise MeasureError(f"the runs hold different or no frame counts: {[len(values) for values in arrays]}")
    source = np.max(np.abs(arrays[2] - arrays[3]))
    if source == 0:
        raise MeasureError("the source channel is the same in both runs")
    return np.max(np.abs(arrays[0] - arrays[1])) / source


def transition(channel):
    """Matrix that takes a channel's band-pass and low-pass states one frame on, with no input."""
    return np.array([[1 - channel.k3, -channel.k2],
                     [channel.k5 * (1 - channel.k3), 1 - channel.k2 * channel.k5]])


def coupling_fit(pairs, victim=CHANNELS[3]):
    """Coupling per frame from the source's states into the victim's, fitted over preset copy pairs.

    Each pair holds the source's and the victim's (band-pass, low-pass) states of two copies at
    the start and after each frame. The victim's difference between the copies, less what its
    own equations carry from the frame before, is fitted to the source's difference in that frame.
    """
    step_matrix = transition(victim)
    regressors, targets = [], []
    for number, (source_a, source_b, victim_a, victim_b) in enumerate(pairs, 1):
        arrays = [np.asarray(values, float) for values in (source_a, source_b, victim_a, victim_b)]
        if len({values.shape for values in arrays}) != 1 or arrays[0].ndim != 2 or arrays[0].shape[1] != 2:
            raise MeasureError(f"pair {number}: the copies hold different or malformed state records {[values.shape for values in arrays]}")
        if len(arrays[0]) < 3:
            raise MeasureError(f"pair {number}: {len(arrays[0]) - 1} frames, at least 2 needed")
        source = arrays[0] - arrays[1]
        victim_difference = arrays[2] - arrays[3]
        regressors.append(source[1:])
        targets.append(victim_difference[1:] - victim_difference[:-1] @ step_matrix.T)
    regressors, targets = np.vstack(regressors), np.vstack(targets)
    condition = np.linalg.cond(regressors)
    if not condition < MAX_CONDITION:
        raise MeasureError(f"the source's band-pass and low-pass differences are too alike to separate (condition {condition:.3g})")
    solution, _, _, _ = np.linalg.lstsq(regressors, targets, rcond=None)
    coupling = solution.T
    residual = targets - regressors @ solution
    return coupling, float(np.sqrt(np.mean(residual ** 2)))


def propagate(coupling, source=CHANNELS[2], victim=CHANNELS[3], frames=PROPAGATED_FRAMES, height=1.0):
    """Victim's band-pass change over the source's largest band-pass output after a step into the source."""
    source_bp, source_lp = step(source, np.full(frames, height))
    step_matrix = transition(victim)
    state = np.zeros(2)
    victim_bp = []
    for bp, lp in zip(source_bp, source_lp):
        state = step_matrix @ state + np.asarray(coupling) @ np.array([bp, lp])
        victim_bp.append(state[0])
    return np.max(np.abs(victim_bp)) / np.max(np.abs(source_bp))


def settle_time(times, inside):
    """Time of the first sample after which every sample is inside, or None."""
    inside = np.asarray(inside, bool)
    if len(inside) == 0:
        raise MeasureError("no output samples")
    if not inside[-1]:
        return None
    outside = np.flatnonzero(~inside)
    return times[0 if len(outside) == 0 else outside[-1] + 1]


def ready_rise(readies, released, until):
    """First rise of ready within the window from released to until."""
    rises = readies[(readies > released) & (readies < until)]
    if len(rises) == 0:
        raise MeasureError(f"ready never rises after pd falls at {released * 1e6:.3f} us")
    return rises[0]


def ready_error(times, errors, readies, released, until):
    """Error at the first sample at or after ready rises within the window from released to until."""
    rise = ready_rise(readies, released, until)
    after = np.flatnonzero(times >= rise)
    if len(after) == 0:
        raise MeasureError(f"no valid sample after ready rises at {rise * 1e6:.3f} us")
    return errors[after[0]]


def clear_offset(time, differential, readies, released, until):
    """Differential output a little before ready rises, while the clear holds the OTA in unity feedback."""
    rise = ready_rise(readies, released, until)
    instant = rise - CLEAR_MARGIN
    if instant <= released:
        raise MeasureError(f"ready rises {(rise - released) * 1e6:.3f} us after pd falls, too early for an offset")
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
    return samples


def preset_states(table, copy):
    """States of channels 3 and 4 of one copy at each falling edge of the strobe."""
    time = column(table, "time")
    edges = falling_edges(time, column(table, "strobe"), 0.5 * np.max(column(table, "strobe")))
    states = {name: np.interp(edges, time, column(table, f"{name}_{copy}")) for name in ("bp3", "lp3", "bp4", "lp4")}
    return (np.column_stack([states["bp3"], states["lp3"]]), np.column_stack([states["bp4"], states["lp4"]]))


def run_carryover(folder, frames=3):
    pairs = []
    for name in PRESET_RUNS:
        table = read_table(Path(folder) / name)
        source_a, victim_a = preset_states(table, "plus")
        source_b, victim_b = preset_states(table, "minus")
        if len(source_a) < frames + 1:
            raise MeasureError(f"{name}: {len(source_a)} samples, {frames + 1} needed")
        pairs.append((source_a, source_b, victim_a, victim_b))
        for frame, (source, victim) in enumerate(zip(source_a - source_b, victim_a - victim_b)):
            print(f"{name} frame {frame}: channel 3 differs by {source[0]:+.6f} V band-pass, {source[1]:+.6f} V low-pass, "
                  f"channel 4 by {1e6 * victim[0]:+.4f} uV band-pass, {1e6 * victim[1]:+.4f} uV low-pass")
    coupling, residual = coupling_fit(pairs)
    ratio = propagate(coupling)
    for row, victim in enumerate(("bp4", "lp4")):
        for column_index, source in enumerate(("bp3", "lp3")):
            print(f"{source}_to_{victim}_ppm = {1e6 * coupling[row, column_index]:.6g}")
    print(f"fit_residual_uv = {1e6 * residual:.6g}")
    print(f"carryover_pct = {100 * ratio:.6g}")


def run_carryover_full(folder):
    table = read_table(Path(folder) / "carryover_full.txt")
    _, channels, values = strobe(table, ["stepp", "stepn", "quietp", "quietn"], _level(table))
    stepped, quiet = differential(values, "stepp", "stepn"), differential(values, "quietp", "quietn")
    victim, source = channels == 4, channels == 3
    ratio = carryover(stepped[victim], quiet[victim], stepped[source], quiet[source])
    difference = stepped[victim] - quiet[victim]
    for frame in range(0, len(difference), 4):
        print(f"frame {frame}: channel 4 differs by {1e6 * difference[frame]:+.3f} uV")
    largest = int(np.argmax(np.abs(difference)))
    print(f"largest difference {1e6 * difference[largest]:+.3f} uV at frame {largest} of {len(difference)}")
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


def run_bias_noise(folder):
    """Noise at vcm over the analysed band, and the part of it that the poly resistors make."""
    # Read the columns by name; wrdata of all vectors writes the frequency twice
    path = Path(folder) / "bias_noise.txt"
    if not path.is_file():
        raise MeasureError(f"{path}: no such noise file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3 or any(len(words) != len(lines[0]) for words in lines[1:]):
        raise MeasureError(f"{path}: no table of noise densities")
    values = np.array([[float(word) for word in words] for words in lines[1:]])
    table = {}
    for index, name in enumerate(lines[0]):
        table.setdefault(name.lower(), values[:, index])
    names = list(table)
    frequency = table["frequency"]
    if "onoise_spectrum" not in table:
        raise MeasureError("bias_noise.txt: no onoise_spectrum column")
    parts = [name for name in names if name.startswith("onoise_r.") and not name.endswith(("_thermal", "_1overf"))]
    if not parts:
        raise MeasureError("bias_noise.txt: no resistor is listed among the noise sources")
    total = np.trapezoid(table["onoise_spectrum"] ** 2, frequency)
    resistors = np.trapezoid(sum(table[name] ** 2 for name in parts), frequency)
    print(f"noise: {len(parts)} resistor noise sources")
    print(f"vcm_noise_uv = {1e6 * np.sqrt(total):.6g}")
    print(f"res_noise_uv = {1e6 * np.sqrt(resistors):.6g}")
    print(f"res_share_pct = {100 * resistors / total:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m zammux.measure")
    parser.add_argument("bench", choices=["step", "carryover", "carryover_full", "wake", "bias_noise"])
    parser.add_argument("folder", nargs="?", default=".")
    arguments = parser.parse_args(argv)
    try:
        {"step": run_step, "carryover": run_carryover, "carryover_full": run_carryover_full,
         "wake": run_wake, "bias_noise": run_bias_noise}[arguments.bench](arguments.folder)
    except MeasureError as error:
        print(f"measure {arguments.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Step and ring benches of the whole circuit and the model"""

import sys
import threading
from pathlib import Path

import numpy as np

from . import decks, measure, model
from .model_bench import environment, fit_corner
from .waves import MeasureError, column, falling_edges, read_table

# Whole-circuit frames after the step, with the frames before it
MODEL_FRAMES = 40

# The preset, then 32 frames of ringing
RING_FRAMES = measure.FRAMES + 2


def ring_states(table):
    """Channel 4's band-pass and low-pass states at each falling edge of the strobe."""
    time, strobe = column(table, "time"), column(table, "strobe")
    edges = falling_edges(time, strobe, 0.5 * np.max(strobe))
    return np.interp(edges, time, column(table, "bp4")), np.interp(edges, time, column(table, "lp4"))


def in_parallel(*tasks):
    """Run each task in its own thread and return each one's error, or None.

    Every exception is kept, because one raised inside a thread would otherwise be printed there
    and the bench would go on."""
    errors = [None] * len(tasks)

    def guarded(index, task):
        try:
            task()
        except Exception as error:
            errors[index] = error

    threads = [threading.Thread(target=guarded, args=(index, task)) for index, task in enumerate(tasks)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    return errors


def compare_step(samples, parameters, folder):
    """Step the model by the height that K4 sampled and compare channel 4."""
    outputs, inputs = samples[4]
    height = float(np.median(inputs[inputs > np.max(inputs) / 2]))
    modelled = model.run_model(parameters, MODEL_FRAMES, ("step", height), folder / "model")
    agree = measure.agreement(outputs, inputs, modelled.outputs[4], modelled.inputs)
    print(f"channel 4: model against transistors {agree:.3f} % of peak, step of {height:.4f} V")
    print(f"agree_pct = {agree:.6g}")


def compare_ring(parameters, folder):
    """Release the model from the state that channel 4 rang from and compare."""
    band_pass, low_pass = ring_states(read_table(folder / "ring.txt"))
    modelled = model.run_model(parameters, RING_FRAMES, ("state", 4, band_pass[0], low_pass[0]), folder / "model")
    for frame in range(1, min(len(band_pass), RING_FRAMES), 4):
        print(f"frame {frame}: transistors {band_pass[frame]:+.5f} V, model {modelled.outputs[4][frame]:+.5f} V")
    agree = measure.ring_agreement(band_pass, modelled.outputs[4])
    print(f"ring_agree_pct = {agree:.6g}")


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
        ring_folder = folder / "ring"
        ring_folder.mkdir(exist_ok=True)
        fitted = {}

        def step_deck():
            decks.run(decks.ROOT / "benches/step.sp", folder, header, netlist, minutes=45)

        def blocks_then_ring():
            fitted.update(fit_corner(folder / "blocks", noise=False))
            decks.run(decks.ROOT / "benches/ring.sp", ring_folder, header, netlist, minutes=30)

        # Run the whole circuit beside the block benches and the ring, two ngspice at a time
        print("step: the step deck beside the block benches and then the ring deck", flush=True)
        errors = in_parallel(step_deck, blocks_then_ring)

        # Measure the step against the equations
        failed = False
        samples = None
        if errors[0] is None:
            samples = measure.run_step(folder)
        else:
            print(f"step: {errors[0]}", file=sys.stderr)
            failed = True
        if errors[1] is not None:
            print(f"step: {errors[1]}", file=sys.stderr)
            return 1

        # Compare the model with the step and with the ring
        parameters = fitted["params"]
        if samples is not None:
            compare_step(samples, parameters, folder)
        compare_ring(parameters, ring_folder)
    except MeasureError as error:
        print(f"step: {error}", file=sys.stderr)
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

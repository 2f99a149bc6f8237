"""Step bench of the whole circuit and the model"""

import os
import sys
from pathlib import Path

import numpy as np

from . import decks, measure, model
from .biquad import CHANNELS
from .model_bench import fit_corner
from .waves import MeasureError, read_table

# Whole-circuit frames after the step, with the frames before it
MODEL_FRAMES = 40


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    try:
        # Simulate the whole circuit
        decks.run(decks.ROOT / "benches/step.sp", folder, header, netlist, minutes=45)
        samples = measure.step_samples(read_table(folder / "step.txt"))
        for channel in CHANNELS:
            outputs, inputs = samples[channel.number]
            error = measure.step_error(channel, outputs, inputs)
            print(f"channel {channel.number}: {len(outputs)} frames, error {error:.3f} % of peak")
            print(f"error_pct = {error:.6g}")

        # Fit the model at this corner and step it by the height that K4 sampled
        blocks = folder / "blocks"
        blocks.mkdir(exist_ok=True)
        parameters = fit_corner(blocks)["params"]
        outputs, inputs = samples[4]
        height = float(np.median(inputs[inputs > np.max(inputs) / 2]))
        modelled = model.run_model(parameters, MODEL_FRAMES, ("step", height), folder / "model")
        agree = measure.agreement(outputs, inputs, modelled.outputs[4], modelled.inputs)
        print(f"channel 4: model against transistors {agree:.3f} % of peak, step of {height:.4f} V")
        print(f"agree_pct = {agree:.6g}")
    except MeasureError as error:
        print(f"step: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

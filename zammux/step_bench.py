"""Step bench of the whole circuit and the model"""

import sys
from pathlib import Path

import numpy as np

from . import decks, measure, model
from .model_bench import environment, fit_corner
from .waves import MeasureError

# Whole-circuit frames after the step, with the frames before it
MODEL_FRAMES = 40


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")

        # Simulate the whole circuit
        decks.run(decks.ROOT / "benches/step.sp", folder, header, netlist, minutes=45)
        samples = measure.run_step(folder)

        # Fit the model at this corner and step it by the height that K4 sampled
        parameters = fit_corner(folder / "blocks")["params"]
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

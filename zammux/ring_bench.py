"""Ring bench of channel 4 and the model"""

import sys
from pathlib import Path

import numpy as np

from . import decks, measure, model
from .model_bench import environment, fit_corner
from .waves import MeasureError, column, falling_edges, read_table

# The preset, then 32 frames of ringing
MODEL_FRAMES = measure.FRAMES + 2


def ring_states(table):
    """Channel 4's band-pass and low-pass states at each falling edge of the strobe."""
    time, strobe = column(table, "time"), column(table, "strobe")
    edges = falling_edges(time, strobe, 0.5 * np.max(strobe))
    return np.interp(edges, time, column(table, "bp4")), np.interp(edges, time, column(table, "lp4"))


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")

        # Let channel 4 ring on the transistors
        decks.run(decks.ROOT / "benches/ring.sp", folder, header, netlist, minutes=30)
        band_pass, low_pass = ring_states(read_table(folder / "ring.txt"))

        # Release the model from the same state
        parameters = fit_corner(folder / "blocks")["params"]
        modelled = model.run_model(parameters, MODEL_FRAMES, ("state", 4, band_pass[0], low_pass[0]), folder / "model")
        for frame in range(1, min(len(band_pass), MODEL_FRAMES), 4):
            print(f"frame {frame}: transistors {band_pass[frame]:+.5f} V, model {modelled.outputs[4][frame]:+.5f} V")
        agree = measure.ring_agreement(band_pass, modelled.outputs[4])
        print(f"ring_agree_pct = {agree:.6g}")
    except MeasureError as error:
        print(f"ring: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

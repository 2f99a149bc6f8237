"""Model bench: block benches, fits and the real-number model at one corner"""

import os
import re
import sys
from pathlib import Path

from . import fits
from .decks import set_params, simulate
from .biquad import CHANNELS
from .waves import MeasureError

ROOT = Path(__file__).resolve().parent.parent
LEVELS = (ROOT / "spice" / "chan.spice", ROOT / "spice" / "fbank.spice")
NOMINAL_Q = 5.0

# Nodes of each channel that the one-frame steps write: both Cint, K3 and K4
STEP_NODES = [f"xcore.c{integrator}{number}{plate}" for number in range(1, 5) for integrator in (1, 2)
              for plate in ("sn", "op", "sp", "on")]
STEP_NODES += [f"xcore.xch{number}.{node}" for number in range(1, 5)
               for node in ("r1p", "r1n", "k3p", "k3n", "k4p", "k4n")]

# A node of the core in the operating point that ngspice writes as .ic lines
OP_LINE = re.compile(r"^\.ic\s+(v\(xcore\.[^)\s]+\))\s*=\s*(\S+)\s*$", re.IGNORECASE)

# The block decks hold no sequencer and run without HSPICE compatibility, with which their
# operating point failed at ss_cold and each one-frame step took three times as long.
BLOCK_SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set: run the bench through signoff")
    return value


def compose(body, folder, name, control=(), params=None):
    """Write a deck from a body in benches/, with the corner, the cells and the levels above them,
    each .param of params set to its value, and its own includes found in benches/."""
    values = {key: f"{value:.10g}" for key, value in (params or {}).items()}
    lines = set_params((ROOT / "benches" / body).read_text(), values, body).splitlines()
    lines = [re.sub(r"^\.include\s+(\S+)\s*$", lambda found: f".include {ROOT / 'benches' / found[1]}", line)
             for line in lines]
    includes = [environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), *map(str, LEVELS)]
    text = [lines[0], *(f".include {path}" for path in includes), *lines[1:], *control, ".end"]
    path = Path(folder) / f"{name}.sp"
    path.write_text("\n".join(text) + "\n")
    return path


def solve_operating_point(folder, options=()):
    """Solve the step deck's operating point, before any preset, and read the core's node voltages."""
    solved = Path(folder) / "model_op.ic"
    solved.unlink(missing_ok=True)
    control = [".control", *options, "op", "wrnodev model_op.ic", ".endc"]
    simulate(compose("model_step.sp", folder, "model_op", control), folder, BLOCK_SPICEINIT)
    if not solved.is_file():
        raise MeasureError(f"{solved}: ngspice wrote no operating point")
    nodes = {found[1].lower(): float(found[2]) for found in map(OP_LINE.match, solved.read_text().splitlines()) if found}
    if len(nodes) < len(STEP_NODES):
        raise MeasureError(f"{solved}: only {len(nodes)} of the core's nodes, fewer than the {len(STEP_NODES)} that "
                           f"the steps write")
    return nodes


def operating_point(folder):
    """Solve the step deck's operating point once and write the core's nodes as nodesets.

    Every run starts from this point, since its presets rise only after time zero. At ss_cold
    Newton's method, gmin and source stepping fail on it, and ngspice's own fallback, a transient
    from zero, takes three minutes. A gmin of 1e-10 finds it in seconds, but the bias also has a
    state with no current (vcm near vdd), so a point whose vcm is not at the divider's share of the
    supply is solved again the slow way. Each run starts Newton's method from the nodesets at the
    normal gmin. KLU cannot set a nodeset on a node that only sources drive, so only the core's
    nodes are given."""
    nominal = fits.VCM_SHARE * float(environment("SIGNOFF_VDD"))
    nodes = solve_operating_point(folder, ["option gmin=1e-10"])
    vcm = nodes.get("v(xcore.vcm)")
    if vcm is None or abs(vcm - nominal) > fits.VCM_WINDOW:
        print(f"model: vcm {vcm} V at the raised gmin's operating point, not {nominal:.3f} V: solving it again")
        nodes = solve_operating_point(folder)
    path = Path(folder) / "model_op.nodeset"
    path.write_text("".join(f".nodeset {node}={value:.9g}\n" for node, value in nodes.items()))
    return path


def step_control(run, nodesets):
    """Control block of one run: the operating point, one frame, and the states written out."""
    return [f".include {nodesets}", ".control", "set wr_singlescale", "set wr_vecnames",
            f'echo "model_step: run {run}, one frame"', "run",
            f"wrdata model_step_{run}.txt " + " ".join(STEP_NODES), ".endc"]


def step_params(presets):
    """The .param values of one run's presets, channels 1 to 4."""
    return {f"{name}{number}": value for number, values in enumerate(presets, 1)
            for name, value in zip(fits.PRESET_NAMES, values)}


def run_blocks(folder, noise=True):
    """Write and run the DC sweeps, the one-frame steps, the capacitances and, with noise, the noise deck.

    The capacitance and noise decks start each operating point from the step deck's nodesets: at
    ff_hot gmin and source stepping failed on them from zero, and the transient start took minutes."""
    simulate(compose("model_dc.sp", folder, "model_dc"), folder, BLOCK_SPICEINIT)
    nodesets = operating_point(folder)
    for run, presets in enumerate(fits.PRESETS, 1):
        deck = compose("model_step.sp", folder, f"model_step_{run}", step_control(run, nodesets.name), step_params(presets))
        simulate(deck, folder, BLOCK_SPICEINIT)
    start = [f".include {nodesets.name}"]
    simulate(compose("model_caps.sp", folder, "model_caps", start), folder, BLOCK_SPICEINIT)
    if noise:
        params = fits.noise_params(fits.read_caps(folder), fits.channel_counts())
        simulate(compose("model_noise.sp", folder, "model_noise", start, params), folder, BLOCK_SPICEINIT)


def fit_corner(folder, noise=True):
    """Run the block benches at signoff's corner in the folder and fit the parameter file there."""
    Path(folder).mkdir(exist_ok=True)
    run_blocks(folder, noise)
    return fits.run(folder, float(environment("SIGNOFF_TEMP")), float(environment("SIGNOFF_VDD")), noise=noise)


def dynamic_ranges(noise, to_db):
    """Each channel's dynamic range from its noise estimate, and the channel with the least."""
    if sorted(noise) != [channel.number for channel in CHANNELS]:
        raise MeasureError(f"noise estimates of channels {sorted(noise)}, not of channels 1 to 4")
    ranges = {number: to_db(noise[number]["noise_vrms"]) for number in sorted(noise)}
    return ranges, min(ranges, key=ranges.get)


def run_model(params, noise, folder):
    """Centre frequency, Q, THD and dynamic range of the real-number model with the fitted parameters."""
    try:
        from . import model
    except ImportError as error:
        raise MeasureError(f"the model runner zammux.model is not available ({error}), so the parameter file "
                           f"{params} is the last step") from None
    folder = Path(folder) / "model"

    # Measure each channel's response to an impulse
    samples = model.run_model(params, model.RESPONSE_FRAMES, ("impulse", model.IMPULSE_V), folder)
    f0_errors, q_errors = [], []
    for channel in CHANNELS:
        f0, q = model.centre_and_q(samples, channel)
        f0_errors.append(100 * abs(f0 / channel.f0 - 1))
        q_errors.append(100 * abs(q / NOMINAL_Q - 1))
        print(f"model: channel {channel.number} peaks at {f0:.2f} Hz with Q {q:.4f}")

    # Measure THD of a full-scale tone at channel 4's centre
    frequency = CHANNELS[3].f0
    frames = 1 + model.BUILD_UP_FRAMES + model.THD_FRAMES
    tone = model.run_model(params, frames, ("tone", model.FULL_SCALE_VPP, frequency), folder)
    thd = model.thd_dbc(tone, CHANNELS[3], frequency)

    # Print the figures
    print(f"f0_err_pct = {max(f0_errors):.6g}")
    print(f"q_err_pct = {max(q_errors):.6g}")
    print(f"thd_dbc = {thd:.6g}")
    ranges, worst = dynamic_ranges(noise, model.dynamic_range_db)
    for number, value in ranges.items():
        print(f"dr_ch{number}_db = {value:.6g}")
    print(f"model: channel {worst} has the least dynamic range")
    print(f"dr_db = {ranges[1]:.6g}")
    print(f"dr_worst_db = {ranges[worst]:.6g}")


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        print(f"model: corner {os.environ.get('SIGNOFF_CORNER', '?')}, block benches in {folder}")
        result = fit_corner(folder)
        run_model(result["params"], result["noise"], folder)
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

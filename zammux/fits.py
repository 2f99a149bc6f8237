"""Model parameter fits of the block benches"""

import argparse
import dataclasses
import math
import re
import sys
from pathlib import Path

import numpy as np

from .biquad import CHANNELS, SAMPLE_RATE
from .waves import MeasureError, column, read_table

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "spice" / "fbank.spice"

HALF_CLOCK = 0.5 / 4.096e6
SLOT = 8 * HALF_CLOCK
BOLTZMANN = 1.380649e-23
UNIT_SIDE = 4.95
HALF_SIDE = UNIT_SIDE / 2

# The step deck's first slot starts one half-clock after the presets, and a channel's state is
# read in h0 of its slot and again in h7, when its selects are open.
FIRST_SLOT = HALF_CLOCK
BEFORE = 0.0
AFTER = 7.5 * HALF_CLOCK

# Presets of each run, channels 1 to 4, as (band-pass, low-pass, held band-pass, held input) in
# differential volts. The band-pass state is at full scale in both signs in every run; each
# channel takes the rows in another order so that the previous channel's state, which carries
# the coupling, is not a mix of this channel's own presets.
PRESETS = (
    ((0.5, -0.5, 0.5, 0.5), (-0.5, 0.0, 0.5, -0.5), (0.5, 0.5, 0.5, 0.5), (-0.5, 0.0, 0.5, -0.5)),
    ((-0.5, 0.0, 0.5, -0.5), (-0.5, -0.5, -0.5, 0.0), (-0.5, -0.5, -0.5, 0.0), (-0.5, -0.5, -0.5, 0.0)),
    ((0.5, 0.5, 0.5, 0.5), (-0.5, 0.5, -0.5, 0.0), (-0.5, 0.0, 0.5, -0.5), (0.5, 0.5, 0.5, 0.5)),
    ((-0.5, 0.5, -0.5, 0.0), (0.5, 0.0, -0.5, -0.5), (-0.5, 0.5, -0.5, 0.0), (0.5, 0.0, -0.5, -0.5)),
    ((0.5, 0.0, -0.5, -0.5), (0.5, -0.5, 0.5, 0.5), (0.5, 0.0, -0.5, -0.5), (-0.5, 0.5, -0.5, 0.0)),
    ((-0.5, -0.5, -0.5, 0.0), (0.5, 0.5, 0.5, 0.5), (0.5, -0.5, 0.5, 0.5), (0.5, -0.5, 0.5, 0.5)),
)
PRESET_NAMES = ("bp", "lp", "held", "in")

# A coupling is written only when it stands this many standard errors above the runs' error.
COUPLING_SIGNIFICANCE = 3

# The curves must rise over this output span, beyond the one-frame steps' largest output.
CURVE_SPAN = 0.8

# Each channel's band for the dynamic range, f0 +- f0/2Q
NOMINAL_Q = 5.0
BAND_POINTS = 2001

# The bus noise that a switch freezes, integrated over this span of .noise
SAMPLED_FROM = 1e3
SAMPLED_TO = 10e9

# Charges that the switch openings of a frame move into the states
OPENINGS = ("reset_bp", "reset_lp", "phase1_bp", "phase1_lp", "phase2_bp", "phase2_lp")

# Operating points of the noise deck (the reset, then phases 1 and 2 of each channel) and the
# window of vcm around its share of the supply in which each must lie
NOISE_POINTS = 9
VCM_SHARE = 0.3
VCM_WINDOW = 0.05


@dataclasses.dataclass(frozen=True)
class Curve:
    vin: np.ndarray
    vout: np.ndarray

    def input_for(self, vout):
        """Input that holds an output, linear between points and along the end segments beyond them."""
        vout = np.asarray(vout, float)
        index = np.clip(np.searchsorted(self.vout, vout) - 1, 0, len(self.vout) - 2)
        low_in, high_in = self.vin[index], self.vin[index + 1]
        low_out, high_out = self.vout[index], self.vout[index + 1]
        return low_in + (vout - low_out) * (high_in - low_in) / (high_out - low_out)

    def gain(self):
        """Small-signal gain at zero output, from the two points around it."""
        index = int(np.clip(np.searchsorted(self.vout, 0.0) - 1, 0, len(self.vout) - 2))
        return (self.vout[index + 1] - self.vout[index]) / (self.vin[index + 1] - self.vin[index])


@dataclasses.dataclass(frozen=True)
class Counts:
    cint_bp: float
    cint_lp: float
    k2: float
    k3: float
    k4: float
    k5: float


# OTA curves

def rising_curve(vin, vout, span=CURVE_SPAN):
    """The part of a transfer, in the order of its sweep, where input and output both rise around zero output."""
    vin, vout = np.asarray(vin, float), np.asarray(vout, float)
    if len(vin) != len(vout) or len(vin) < 3:
        raise MeasureError(f"a curve needs at least 3 points of input and output, not {len(vin)} and {len(vout)}")
    centre = int(np.argmin(np.abs(vout)))
    rising = (np.diff(vin) > 0) & (np.diff(vout) > 0)
    low = centre
    while low > 0 and rising[low - 1]:
        low -= 1
    high = centre
    while high < len(vout) - 1 and rising[high]:
        high += 1
    if vout[low] > -span or vout[high] < span:
        raise MeasureError(f"the curve rises only from {vout[low]:+.4f} V to {vout[high]:+.4f} V of output, "
                           f"not over +-{span:g} V: it is not monotonic or too short")
    return Curve(vin[low:high + 1], vout[low:high + 1])


def read_sweep(path):
    """Columns of a DC sweep's wrdata file, whose swept source may fall."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such sweep file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3 or any(len(words) != len(lines[0]) for words in lines[1:]):
        raise MeasureError(f"{path}: fewer than two rows, or rows of different lengths")
    try:
        rows = np.array([[float(word) for word in words] for words in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if not np.all(np.isfinite(rows)) or not (np.all(np.diff(rows[:, 0]) > 0) or np.all(np.diff(rows[:, 0]) < 0)):
        raise MeasureError(f"{path}: a value is not finite, or the sweep turns back")
    return dict(zip((name.lower() for name in lines[0]), rows.T))


def read_curves(folder):
    """Band-pass and low-pass OTA curves from the two DC sweeps, outwards from zero."""
    folder = Path(folder)
    up, down = read_sweep(folder / "model_dc_up.txt"), read_sweep(folder / "model_dc_down.txt")
    curves = {}
    for integrator in ("bp", "lp"):
        vin = np.concatenate([column(down, f"vin_{integrator}")[::-1], column(up, f"vin_{integrator}")[1:]])
        vout = np.concatenate([column(down, f"vout_{integrator}")[::-1], column(up, f"vout_{integrator}")[1:]])
        try:
            curves[integrator] = rising_curve(vin, vout)
        except MeasureError as error:
            raise MeasureError(f"curve_{integrator}: {error}") from None
    return curves


# Capacitances

def channel_counts(path=NETLIST):
    """Unit counts of the four chan instances of the netlist, in order."""
    text = Path(path).read_text()
    counts = {}
    for match in re.finditer(r"^xch(\d)\b.*?(?=^x|^\.ends)", text, re.M | re.S):
        words = dict(re.findall(r"(\w+)=([0-9.]+)", match.group(0)))
        try:
            counts[int(match.group(1))] = Counts(*(float(words[name]) for name in ("cint1", "cint2", "k2", "k3", "k4", "k5")))
        except KeyError as error:
            raise MeasureError(f"{path}: xch{match.group(1)} has no {error.args[0]}") from None
    if sorted(counts) != [1, 2, 3, 4]:
        raise MeasureError(f"{path}: chan instances {sorted(counts)}, channels 1 to 4 expected")
    return counts


def square(unit, half, side):
    """Capacitance of a square MIM of any side, from a unit square and one of half its side."""
    if not (unit > 0 and half > 0 and unit > half):
        raise MeasureError(f"unit and half-side capacitors of {unit:.4g} F and {half:.4g} F cannot give a square")
    ratio = math.sqrt(unit / half)
    widening = (UNIT_SIDE - ratio * HALF_SIDE) / (ratio - 1)
    return unit * ((side + widening) / (UNIT_SIDE + widening)) ** 2


def channel_capacitors(counts, unit, half):
    """Cint of both integrators and K2 to K5 of one channel, in farads, as chan draws them."""
    def drawn(count):
        whole = math.floor(count)
        return whole * unit + (square(unit, half, UNIT_SIDE * math.sqrt(count - whole)) if count > whole else 0.0)

    return {"cint_bp": counts.cint_bp * unit, "cint_lp": counts.cint_lp * unit, "k2": drawn(counts.k2),
            "k3": drawn(counts.k3), "k4": drawn(counts.k4), "k5": drawn(counts.k5)}


def read_values(path):
    """Scalars that ngspice printed as name = value."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    values = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{path}: unreadable value in {line!r}") from None
    return values


def summing_capacitance(caps, counts):
    """Static capacitance of each summing bus beyond Cint and the K's, from channel 1's islands."""
    first = channel_capacitors(counts[1], caps["c_unit"], caps["c_half"])
    bus_bp = caps["island_bp"] - first["cint_bp"] - first["k2"] - first["k3"] - first["k4"]
    bus_lp = caps["island_lp"] - first["cint_lp"]
    if not (bus_bp > 0 and bus_lp > 0):
        raise MeasureError(f"summing-bus capacitances of {bus_bp:.4g} F and {bus_lp:.4g} F are not positive")
    return bus_bp, bus_lp


def summing_gains(caps, counts):
    """gsum of each channel's integrators: the summing island beyond Cint over Cint."""
    bus_bp, bus_lp = summing_capacitance(caps, counts)
    gains = {}
    for number, count in counts.items():
        channel = channel_capacitors(count, caps["c_unit"], caps["c_half"])
        gains[number] = ((channel["k2"] + channel["k3"] + channel["k4"] + bus_bp) / channel["cint_bp"],
                         (channel["k5"] + bus_lp) / channel["cint_lp"])
    return gains


# One-frame steps

def differential(table, plus_out, plus_sum, minus_out, minus_sum):
    return (column(table, plus_out) - column(table, plus_sum)) - (column(table, minus_out) - column(table, minus_sum))


def slot_start(number):
    return FIRST_SLOT + (number - 1) * SLOT


def step_states(table):
    """Each channel's states when its slot starts and when it ends, from one run."""
    time = column(table, "time")
    states = {}
    for number in range(1, 5):
        core = "xcore."
        chan = f"xcore.xch{number}."
        bp = differential(table, f"{core}c1{number}op", f"{core}c1{number}sn", f"{core}c1{number}on", f"{core}c1{number}sp")
        lp = differential(table, f"{core}c2{number}op", f"{core}c2{number}sn", f"{core}c2{number}on", f"{core}c2{number}sp")
        held = differential(table, f"{chan}k3p", f"{chan}r1p", f"{chan}k3n", f"{chan}r1n")
        held_input = differential(table, f"{chan}k4p", f"{chan}r1n", f"{chan}k4n", f"{chan}r1p")
        start, end = slot_start(number) + BEFORE, slot_start(number) + AFTER
        if time[-1] < end:
            raise MeasureError(f"the run ends at {time[-1] * 1e6:.3f} us, before channel {number}'s slot ends at {end * 1e6:.3f} us")
        states[number] = {"bp0": np.interp(start, time, bp), "lp0": np.interp(start, time, lp),
                          "held": np.interp(start, time, held), "input": np.interp(start, time, held_input),
                          "bp1": np.interp(end, time, bp), "lp1": np.interp(end, time, lp)}
    return states


def read_steps(folder, runs=len(PRESETS)):
    """States of every run, checked against their presets."""
    records = []
    for run in range(1, runs + 1):
        states = step_states(read_table(Path(folder) / f"model_step_{run}.txt"))
        for number, presets in enumerate(PRESETS[run - 1], 1):
            measured = [states[number][name] for name in ("bp0", "lp0", "held", "input")]
            if np.max(np.abs(np.subtract(measured, presets))) > 1e-3:
                raise MeasureError(f"run {run}, channel {number}: states {np.round(measured, 5)} at the slot's start, "
                                   f"presets {presets}")
        records.append(states)
    return records


def ideal_before_gain(measured, gsum, curve):
    """The ideal update whose finite-gain loss leaves the measured state, as the model takes it."""
    ideal = np.asarray(measured, float)
    for _ in range(4):
        ideal = measured + gsum * curve.input_for(ideal)
    return ideal


def least_squares(regressors, targets):
    solution, _, rank, _ = np.linalg.lstsq(regressors, targets, rcond=None)
    if rank < regressors.shape[1]:
        raise MeasureError(f"the runs cannot separate {regressors.shape[1]} coefficients (rank {rank})")
    return solution, targets - regressors @ solution


def fit_integrators(records, curves, gains):
    """Effective coefficients of every channel, with the offsets and the error of the runs.

    Each channel's band-pass update is fitted as
        ideal = offset + (1 - alpha) BP - k2 LP - k3 held + k4 input + couple BP_previous
    and its low-pass update as
        ideal = offset + (1 - alpha) LP + k5 BP + couple LP_previous
    where ideal is the state before the finite-gain loss gsum vin(ideal). Channel 1 runs first
    in each frame, so it has no previous channel and no coupling term.
    """
    fits, residuals, degrees = {}, [], 0
    for number in range(1, 5):
        gsum_bp, gsum_lp = gains[number]
        rows = [record[number] for record in records]
        bp1 = np.array([row["bp1"] for row in rows])
        lp1 = np.array([row["lp1"] for row in rows])
        ones = np.ones(len(rows))
        bp_columns = [ones, [row["bp0"] for row in rows], [-row["lp0"] for row in rows],
                      [-row["held"] for row in rows], [row["input"] for row in rows]]
        lp_columns = [ones, [row["lp0"] for row in rows], bp1]
        if number > 1:
            bp_columns.append([record[number - 1]["bp1"] for record in records])
            lp_columns.append([record[number - 1]["lp1"] for record in records])
        bp_regressors, lp_regressors = np.column_stack(bp_columns), np.column_stack(lp_columns)
        bp_solution, bp_residual = least_squares(bp_regressors, ideal_before_gain(bp1, gsum_bp, curves["bp"]))
        lp_solution, lp_residual = least_squares(lp_regressors, ideal_before_gain(lp1, gsum_lp, curves["lp"]))
        residuals += [bp_residual, lp_residual]
        degrees += len(rows) - bp_regressors.shape[1] + len(rows) - lp_regressors.shape[1]
        fits[number] = {"offset_bp": bp_solution[0], "alpha_bp": 1 - bp_solution[1], "k2": bp_solution[2],
                        "k3": bp_solution[3], "k4": bp_solution[4],
                        "couple_bp": bp_solution[5] if number > 1 else 0.0,
                        "offset_lp": lp_solution[0], "alpha_lp": 1 - lp_solution[1], "k5": lp_solution[2],
                        "couple_lp": lp_solution[3] if number > 1 else 0.0,
                        "gsum_bp": gsum_bp, "gsum_lp": gsum_lp,
                        "regressors": (bp_regressors, lp_regressors)}
    if degrees <= 0:
        raise MeasureError("the runs leave no residual to estimate their error")
    error = math.sqrt(sum(float(np.sum(residual ** 2)) for residual in residuals) / degrees)

    # Keep a coupling only where it stands out of the runs' error
    for number, fit in fits.items():
        for index, name in ((5, "couple_bp"), (3, "couple_lp")):
            regressors = fit["regressors"][0 if name == "couple_bp" else 1]
            if number == 1:
                fit[name + "_error"] = math.inf
                fit[name + "_kept"] = False
                continue
            standard = error * math.sqrt(np.linalg.inv(regressors.T @ regressors)[index, index])
            fit[name + "_error"] = standard
            fit[name + "_kept"] = abs(fit[name]) > COUPLING_SIGNIFICANCE * standard
        del fit["regressors"]
    return fits, error


def model_errors(records, fits, curves):
    """Largest distance of each channel's model update from the measured one, over the runs."""
    errors = {}
    for number, fit in fits.items():
        worst = 0.0
        for record in records:
            row = record[number]
            previous = record.get(number - 1)
            couple_bp = fit["couple_bp"] if fit["couple_bp_kept"] else 0.0
            couple_lp = fit["couple_lp"] if fit["couple_lp_kept"] else 0.0
            bp_ideal = ((1 - fit["alpha_bp"]) * row["bp0"] - fit["k2"] * row["lp0"] - fit["k3"] * row["held"]
                        + fit["k4"] * row["input"] + (couple_bp * previous["bp1"] if previous else 0.0))
            bp = bp_ideal - fit["gsum_bp"] * curves["bp"].input_for(bp_ideal)
            lp_ideal = (1 - fit["alpha_lp"]) * row["lp0"] + fit["k5"] * bp + (couple_lp * previous["lp1"] if previous else 0.0)
            lp = lp_ideal - fit["gsum_lp"] * curves["lp"].input_for(lp_ideal)
            worst = max(worst, abs(bp - row["bp1"]), abs(lp - row["lp1"]))
        errors[number] = worst
    return errors


# Noise

def device_noise(path):
    """Integrated output noise of each device, in Vrms, from ngspice's noise totals."""
    values = {}
    for name, value in read_values(path).items():
        match = re.match(r"^onoise_total[._](.+)$", name)
        if match:
            values[match.group(1)] = value
    if not values:
        raise MeasureError(f"{path}: no noise totals of devices")
    devices = {}
    for name, value in values.items():
        if not any(name[:index] in values for index, letter in enumerate(name) if letter in "._"):
            devices[name] = value
    return devices


def switch_kt(devices, caps, temperature):
    """kT that each kind of plate switch gives its 1 pF network: the ratio to Boltzmann's, the measured kT, and the kT taken, never below Boltzmann's."""
    boltzmann = BOLTZMANN * (temperature + 273.15)
    kinds = {}
    for kind, prefix in (("plate", "xplate."), ("input", "xinput.")):
        variance = sum(value ** 2 for name, value in devices.items() if prefix in name)
        if variance <= 0:
            raise MeasureError(f"no noise from the {kind} sampling network")
        measured = caps[f"c_{kind}"] * variance
        kinds[kind] = (measured / boltzmann, measured, max(measured, boltzmann))
    return kinds


def read_density(path):
    """Frequencies and noise density of a wrdata file of onoise_spectrum."""
    table = read_table(path)
    frequency, density = column(table, "frequency"), column(table, "onoise_spectrum")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError(f"{path}: the frequencies are not positive and rising")
    if np.any(density <= 0):
        raise MeasureError(f"{path}: a noise density is not positive")
    return frequency, density


def density_in(frequencies, measured, wanted):
    """Noise power density at the wanted frequencies, log-log between the measured points."""
    if wanted[0] < measured[0][0] or wanted[-1] > measured[0][-1]:
        raise MeasureError(f"the noise density covers {measured[0][0]:g} to {measured[0][-1]:g} Hz, not the band")
    return np.exp(np.interp(np.log(wanted), np.log(measured[0]), np.log(measured[1] ** 2)))


def sampled_variance(measured, low=SAMPLED_FROM, high=SAMPLED_TO):
    """Variance of a density from low to high, each interval between its points taken as a power law."""
    frequency, density = measured
    if frequency[0] > low or frequency[-1] < high:
        raise MeasureError(f"the noise density covers {frequency[0]:g} to {frequency[-1]:g} Hz, not {low:g} to {high:g} Hz")
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate([[low], frequency[inside], [high]])
    power = density_in(frequency, measured, points)
    ratio = points[1:] / points[:-1]
    slope = np.log(power[1:] / power[:-1]) / np.log(ratio)
    flat = np.abs(slope + 1) < 1e-9
    exponent = np.where(flat, 1.0, slope + 1)
    area = np.where(flat, power[:-1] * points[:-1] * np.log(ratio),
                    power[:-1] * points[:-1] * (ratio ** exponent - 1) / exponent)
    return float(np.sum(area))


def noise_transfers(fit, frequencies):
    """Band-pass output per unit injected into the band-pass and the low-pass state each frame."""
    delay = np.exp(-2j * np.pi * np.asarray(frequencies) / SAMPLE_RATE)
    band = 1 - (1 - fit["alpha_bp"] - fit["k3"]) * delay
    low = 1 - (1 - fit["alpha_lp"]) * delay
    denominator = band * low + fit["k2"] * fit["k5"] * delay
    return np.abs(low / denominator) ** 2, np.abs(fit["k2"] * delay / denominator) ** 2


def read_caps(folder):
    """Capacitances that the caps deck measured, in farads."""
    path = Path(folder) / "model_caps.txt"
    caps = read_values(path)
    for name in ("island_bp", "island_lp", "c_unit", "c_half", "c_plate", "c_input", "bus_bp", "bus_lp"):
        if name not in caps:
            raise MeasureError(f"{path}: no {name}")
        if not caps[name] > 0:
            raise MeasureError(f"{path}: {name} is {caps[name]:.4g}, not positive")
    return caps


def noise_params(caps, counts):
    """The noise deck's capacitances in unit capacitors: both buses, and K2 to K5 of every channel by their counts."""
    params = {"bus_bp": caps["bus_bp"] / caps["c_unit"], "bus_lp": caps["bus_lp"] / caps["c_unit"]}
    for number, count in counts.items():
        params.update({f"k2_{number}": count.k2, f"k3_{number}": count.k3, f"k4_{number}": count.k4, f"k5_{number}": count.k5})
    return params


def noise_estimate(caps, kinds, densities, counts, fit, channel):
    """In-band band-pass noise of one channel, in Vrms.

    densities holds, for each switch opening of a frame, the density of the charge that it moves
    into a state, in unit capacitors times volts: the summing buses at the reset's end (reset_bp,
    reset_lp), and the K plates and buses when phase 1 and phase 2 end (phase1_bp and so on).
    Every device of the core is in them, the OTAs and the switches. The samples are white from
    frame to frame. Where .noise gives a plate switch less than kT/C, the rest up to Boltzmann's
    is added for each of K2 to K5, which sample twice a slot on each side. The OTA's noise in the
    band is not white and reaches a state through the K plates alone, since the bus charges of
    the reset and of the selects cancel there: the K plates' charges in phase 1 and in phase 2
    (band_bp, band_lp) are added in amplitude, as if they were one.
    """
    capacitors = channel_capacitors(counts, caps["c_unit"], caps["c_half"])
    cint_bp2, cint_lp2 = capacitors["cint_bp"] ** 2, capacitors["cint_lp"] ** 2
    unit2 = caps["c_unit"] ** 2
    variance = {name: unit2 * sampled_variance(densities[name]) for name in OPENINGS}
    frozen_bp = (variance["reset_bp"] + variance["phase1_bp"] + variance["phase2_bp"]) / cint_bp2
    frozen_lp = (variance["reset_lp"] + variance["phase1_lp"] + variance["phase2_lp"]) / cint_lp2
    boltzmann = {kind: max(taken - measured, 0.0) for kind, (_, measured, taken) in kinds.items()}
    rest_bp = 4 * (boltzmann["plate"] * (capacitors["k2"] + capacitors["k3"]) + boltzmann["input"] * capacitors["k4"]) / cint_bp2
    rest_lp = 4 * boltzmann["plate"] * capacitors["k5"] / cint_lp2

    # Integrate over the band
    low, high = channel.f0 * (1 - 1 / (2 * NOMINAL_Q)), channel.f0 * (1 + 1 / (2 * NOMINAL_Q))
    frequencies = np.linspace(low, high, BAND_POINTS)
    to_bp, to_lp = noise_transfers(fit, frequencies)
    in_band_bp, in_band_lp = np.trapezoid(to_bp, frequencies), np.trapezoid(to_lp, frequencies)
    frozen = 2 / SAMPLE_RATE * (frozen_bp * in_band_bp + frozen_lp * in_band_lp)
    rest = 2 / SAMPLE_RATE * (rest_bp * in_band_bp + rest_lp * in_band_lp)

    # Add the K plates' charges of both phases in amplitude over the band
    def in_band(first, second):
        return (np.sqrt(density_in(frequencies, densities[first], frequencies))
                + np.sqrt(density_in(frequencies, densities[second], frequencies))) ** 2

    ota = unit2 * (np.trapezoid(in_band("phase1_bp", "band_bp") * to_bp, frequencies) / cint_bp2
                   + np.trapezoid(in_band("phase1_lp", "band_lp") * to_lp, frequencies) / cint_lp2)
    return {"frozen_vrms": math.sqrt(frozen), "rest_vrms": math.sqrt(rest), "ota_vrms": math.sqrt(ota),
            "noise_vrms": math.sqrt(frozen + rest + ota),
            "charge_arms": {name: math.sqrt(value) * 1e18 for name, value in variance.items()}}


def read_points(path, count=NOISE_POINTS):
    """vcm at each operating point of the noise deck, which must all be the biased one."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    values = []
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        match = re.match(r"^\s*v\(xcore\.vcm\)\s*=\s*(\S+)\s*$", line, re.IGNORECASE)
        if not match:
            raise MeasureError(f"{path}: unreadable line {line!r}")
        try:
            values.append(float(match.group(1)))
        except ValueError:
            raise MeasureError(f"{path}: unreadable value in {line!r}") from None
    if len(values) != count:
        raise MeasureError(f"{path}: {len(values)} operating points, {count} expected")
    return values


def read_noise(folder, caps, counts, fits, temperature, vdd):
    """The noise estimate of every channel from a model bench's noise files."""
    folder = Path(folder)
    for vcm in read_points(folder / "model_noise_points.txt"):
        if abs(vcm - VCM_SHARE * vdd) > VCM_WINDOW:
            raise MeasureError(f"vcm at {vcm:.4f} V in a noise run's operating point, not {VCM_SHARE * vdd:.4f} V")
    kinds = switch_kt(device_noise(folder / "model_caps_networks.txt"), caps, temperature)
    reset = {name: read_density(folder / f"model_noise_{name}.txt") for name in ("reset_bp", "reset_lp")}
    estimates = {}
    for channel in CHANNELS:
        densities = dict(reset, **{name: read_density(folder / f"model_noise_{name}_{channel.number}.txt")
                                   for name in ("phase1_bp", "phase1_lp", "phase2_bp", "phase2_lp", "band_bp", "band_lp")})
        estimates[channel.number] = noise_estimate(caps, kinds, densities, counts[channel.number], fits[channel.number], channel)
    return kinds, estimates


# Parameter file

def parameter_lines(fits, curves, noise, error):
    lines = ["# Model parameters fitted from the block benches (zammux.fits)"]
    for number, fit in fits.items():
        lines.append(f"# channel {number}")
        for name in ("k2", "k3", "k4", "k5", "alpha_bp", "alpha_lp", "gsum_bp", "gsum_lp"):
            lines.append(f"{name}_{number} {fit[name]:.10g}")
        for name in ("couple_bp", "couple_lp"):
            if fit[name + "_kept"]:
                lines.append(f"{name}_{number} {fit[name]:.10g}")
            elif number == 1:
                lines.append(f"# {name}_{number}: channel 1 runs first in each frame, so the runs cannot see its coupling; 0 as the others")
                lines.append(f"{name}_{number} 0")
            else:
                lines.append(f"# {name}_{number}: fitted {fit[name]:+.3g}, within {COUPLING_SIGNIFICANCE} standard errors "
                             f"({COUPLING_SIGNIFICANCE * fit[name + '_error']:.3g}) of the runs' error of {error * 1e6:.3g} uV, so 0")
                lines.append(f"{name}_{number} 0")
    for integrator in ("bp", "lp"):
        curve = curves[integrator]
        lines.append(f"curve_{integrator} {len(curve.vin)}")
        lines += [f"curve_{integrator} {vin:.10g} {vout:.10g}" for vin, vout in zip(curve.vin, curve.vout)]
        lines.append(f"dc_gain_{integrator} {curve.gain():.10g}")
    lines += [f"noise_bp_{number}_vrms {estimate['noise_vrms']:.10g}" for number, estimate in noise.items()]
    return lines


def run(folder, temperature, vdd, params=None, noise=True):
    """Fit every parameter from a model bench's folder, write the parameter file and print the fits.

    Without noise, the noise deck's files are not read and the parameter file holds no noise."""
    folder = Path(folder)
    params = Path(params) if params else folder / "model_params.txt"
    counts = channel_counts()

    # Read the curves and the capacitances
    curves = read_curves(folder)
    print(f"fits: OTA curves of {len(curves['bp'].vin)} and {len(curves['lp'].vin)} points, "
          f"gain {curves['bp'].gain():.0f} and {curves['lp'].gain():.0f} at zero output")
    caps = read_caps(folder)
    gains = summing_gains(caps, counts)
    bus_bp, bus_lp = summing_capacitance(caps, counts)
    print(f"fits: summing buses {bus_bp * 1e12:.3f} and {bus_lp * 1e12:.3f} pF static, "
          f"{caps['bus_bp'] * 1e12:.3f} and {caps['bus_lp'] * 1e12:.3f} pF alone at 100 MHz, unit {caps['c_unit'] * 1e15:.3f} fF")

    # Fit the one-frame steps
    records = read_steps(folder)
    fits, error = fit_integrators(records, curves, gains)
    errors = model_errors(records, fits, curves)
    print(f"fits: {len(records)} runs, error {error * 1e6:.3g} uV rms after the fit")

    # Estimate each channel's noise
    estimates = {}
    if noise:
        kinds, estimates = read_noise(folder, caps, counts, fits, temperature, vdd)
        for kind, (ratio, _, _) in kinds.items():
            print(f"fits: {kind} switch and 1 pF give {ratio:.3f} kT in .noise, the rest to Boltzmann's added for the K's")
        for number, estimate in estimates.items():
            charge = estimate["charge_arms"]
            print(f"fits: channel {number} charge of each opening " + ", ".join(
                f"{name} {charge[name]:.1f}" for name in ("reset_bp", "phase1_bp", "phase2_bp", "reset_lp", "phase1_lp", "phase2_lp"))
                + " aC rms")
            print(f"fits: channel {number} in-band noise {estimate['frozen_vrms'] * 1e6:.2f} uV frozen by the openings, "
                  f"{estimate['rest_vrms'] * 1e6:.2f} uV of kT/C beyond .noise's, {estimate['ota_vrms'] * 1e6:.2f} uV of the "
                  f"OTA in the band, {estimate['noise_vrms'] * 1e6:.2f} uVrms")

    # Print each channel's coefficients against the ideal unit ratios and the drawn capacitors
    for channel in CHANNELS:
        fit = fits[channel.number]
        ideal = {"k2": channel.k2, "k3": channel.k3, "k4": channel.k4, "k5": channel.k5}
        drawn = channel_capacitors(counts[channel.number], caps["c_unit"], caps["c_half"])
        drawn = {name: drawn[name] / drawn["cint_lp" if name == "k5" else "cint_bp"] for name in ideal}
        damping_bp = fit["alpha_bp"] + fit["gsum_bp"] / curves["bp"].gain()
        damping_lp = fit["alpha_lp"] + fit["gsum_lp"] / curves["lp"].gain()
        print(f"channel {channel.number}: " + ", ".join(
            f"{name} {fit[name]:.6f} ({100 * (fit[name] / ideal[name] - 1):+.3f} % of the unit ratio, "
            f"{100 * (fit[name] / drawn[name] - 1):+.3f} % of the drawn one)" for name in ideal))
        print(f"channel {channel.number}: alpha_bp {fit['alpha_bp']:.3e}, alpha_lp {fit['alpha_lp']:.3e}, "
              f"gsum_bp {fit['gsum_bp']:.4f}, gsum_lp {fit['gsum_lp']:.4f}, finite-gain damping "
              f"{fit['gsum_bp'] / curves['bp'].gain():.3e} and {fit['gsum_lp'] / curves['lp'].gain():.3e}")
        print(f"channel {channel.number}: damping beyond K3 {damping_bp + damping_lp:.4e} a frame "
              f"({100 * (damping_bp + damping_lp) / channel.k3:.2f} % of the ideal K3), offsets "
              f"{fit['offset_bp'] * 1e6:+.2f} and {fit['offset_lp'] * 1e6:+.2f} uV a frame, "
              f"couplings {fit['couple_bp']:+.2e} and {fit['couple_lp']:+.2e}, model within {errors[channel.number] * 1e6:.2f} uV")
        target = channel.k3 - damping_bp - damping_lp
        print(f"channel {channel.number}: a K3 of {target:.6f} would absorb it, {target / channel.k3 * channel.k34:.4f} units "
              f"of the unit ratio, or {target / fit['k3'] * 100:.2f} % of the fitted K3")

    # Write the parameter file
    params.write_text("\n".join(parameter_lines(fits, curves, estimates, error)) + "\n")
    print(f"fits: parameters written to {params}")
    return {"fits": fits, "curves": curves, "noise": estimates, "error": error, "model_errors": errors, "params": params}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m zammux.fits")
    parser.add_argument("folder", help="a model bench's run folder")
    parser.add_argument("--temp", type=float, required=True, help="the corner's temperature in C")
    parser.add_argument("--vdd", type=float, required=True, help="the corner's supply in V")
    parser.add_argument("--params", help="parameter file to write (default FOLDER/model_params.txt)")
    arguments = parser.parse_args(argv)
    try:
        run(arguments.folder, arguments.temp, arguments.vdd, arguments.params)
    except MeasureError as error:
        print(f"fits: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Capacitor ratios of the extracted channel tiles"""

import math
import os
import re
import sys
from pathlib import Path

from .biquad import CHANNELS, peak_and_q
from .decks import SPICEINIT, simulate
from .waves import MeasureError

TILES = ("chan1", "chan2", "chan3", "chan4")
FREQUENCY = 100e3
VCM_SHARE = 0.3

# Plate nets inside a tile that the ratios need
PLATES = ("r1p", "r1n", "r2p", "r2n", "k2p", "k2n", "k3p", "k3n", "k4p", "k4n", "k5p", "k5n")

# The nets joined to each summing node of the selected channel in its integrating phase
SUMMING = {"a1n": ("a1sn", "r1n", "s1n"), "a1p": ("a1sp", "r1p", "s1p"),
           "a2n": ("a2sn", "r2n", "s2n"), "a2p": ("a2sp", "r2p", "s2p")}

# Each capacitor of the equations as its bottom plate and its summing node, one pair a side
CAPACITORS = {
    "cint1": (("a1op", "a1n"), ("a1on", "a1p")),
    "cint2": (("a2op", "a2n"), ("a2on", "a2p")),
    "k2": (("k2p", "a1n"), ("k2n", "a1p")),
    "k3": (("k3p", "a1p"), ("k3n", "a1n")),
    "k4": (("k4p", "a1n"), ("k4n", "a1p")),
    "k5": (("k5p", "a2p"), ("k5n", "a2n")),
}

# DC levels of the tile's inputs, as shares of vdd; the driver inputs low keep every switch open
LEVELS = {"vdd": 1.0, "vss": 0.0, "inp": 0.5, "inn": 0.5, "sel": 0.0, "ph1": 0.0, "ph2": 0.0}
OUTPUTS = ("sel_e", "sel_e_b", "sel_l", "sel_l_b")

SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE)
CAPACITANCE = re.compile(r"^cap (\w+) (\w+) (\w+) ([-+0-9.eE]+)$")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set: run the bench through signoff")
    return value


def subcircuits(text):
    """Each subcircuit of a netlist as its ports and body lines, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    found, name = {}, None
    for line in lines:
        header = SUBCKT.match(line)
        if header:
            name = header[1].lower()
            found[name] = ([word for word in header[2].split() if "=" not in word], [])
        elif name and line.lower().startswith(".ends"):
            name = None
        elif name:
            found[name][1].append(line)
    return found


def probe(tile, ports, body):
    """The tile's extracted subcircuit with its plate nets brought out as ports."""
    nets = {word.lower() for line in body for word in line.split()[1:]}
    missing = [plate for plate in PLATES if plate not in nets]
    if missing:
        raise MeasureError(f"{tile}: the extracted netlist has no net {', '.join(missing)}")
    return [f".subckt {tile}_probe {' '.join(ports + list(PLATES))}", *body, ".ends"]


def deck(netlist, header, vdd):
    """One deck with every tile, each named net held by a source, and an AC run for each driven plate."""
    cells = subcircuits(Path(netlist).read_text())
    lines = ["chan_ratio: capacitance between the plates of the extracted channel tiles", f".include {header}",
             f".include {netlist}"]
    control = [".control", "set wr_singlescale"]
    for tile in TILES:
        if tile not in cells:
            raise MeasureError(f"{netlist}: no subcircuit {tile}")
        ports, body = cells[tile]
        lines += probe(tile, ports, body)
        held = [net for net in ports + list(PLATES) if net.lower() not in OUTPUTS]
        nets = [f"{tile}_{net}" for net in ports + list(PLATES)]
        lines.append(f"x{tile} {' '.join(nets)} {tile}_probe")
        for net in held:
            level = LEVELS.get(net.lower(), VCM_SHARE)
            lines.append(f"v{tile}_{net} {tile}_{net} 0 dc {level * vdd:.6g} ac 0")

        # Drive each bottom plate alone and read the current into its summing node
        for name, sides in CAPACITORS.items():
            for driven, sensed in sides:
                source = f"v{tile}_{driven}"
                current = " + ".join(f"i(v{tile}_{net})" for net in SUMMING[sensed])
                control += [f"alter @{source}[acmag] = 1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                            f"let c = abs(imag({current})) / {2 * math.pi * FREQUENCY:.10g}",
                            f"echo cap {tile} {driven} {sensed} $&c", f"alter @{source}[acmag] = 0", "destroy all"]
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


def read_capacitance(log):
    """Capacitance of each driven and sensed pair of each tile from the run's log."""
    found = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = CAPACITANCE.match(line.strip())
        if match:
            found[(match[1], match[2], match[3])] = float(match[4])
    expected = [(tile, driven, sensed) for tile in TILES for sides in CAPACITORS.values() for driven, sensed in sides]
    missing = [key for key in expected if key not in found]
    if missing:
        raise MeasureError(f"{log}: no capacitance for {missing[0]} and {len(missing) - 1} more")
    return found


def ratios(capacitance, tile):
    """K2 to K5 of one tile, each side's sum over the sum of its integrating capacitors."""
    total = {name: sum(capacitance[(tile, driven, sensed)] for driven, sensed in sides)
             for name, sides in CAPACITORS.items()}
    return (total["k2"] / total["cint1"], total["k3"] / total["cint1"], total["k4"] / total["cint1"],
            total["k5"] / total["cint2"]), total


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
        vdd = float(environment("SIGNOFF_VDD"))
        print(f"chan_ratio: corner {os.environ.get('SIGNOFF_CORNER', '?')}, tiles from {netlist}", flush=True)

        # Measure every tile in one ngspice run
        path = folder / "chan_ratio.sp"
        path.write_text(deck(netlist, header, vdd))
        simulate(path, folder, SPICEINIT, minutes=10)
        capacitance = read_capacitance(path.with_suffix(".log"))

        # Peak of the equations with each tile's ratios
        errors = []
        for tile, channel in zip(TILES, CHANNELS):
            coefficients, total = ratios(capacitance, tile)
            f0, q = peak_and_q(channel, coefficients)
            errors.append(abs(f0 / channel.f0 - 1) * 100)
            units = ", ".join(f"{name} {value * 1e15:.1f} fF" for name, value in total.items())
            print(f"{tile}: {units}; k2 {coefficients[0]:.5g} k3 {coefficients[1]:.5g} k4 {coefficients[2]:.5g} "
                  f"k5 {coefficients[3]:.5g}; peak {f0:.1f} Hz, Q {q:.3f}")
    except (MeasureError, ValueError) as error:
        print(f"chan_ratio: {error}", file=sys.stderr)
        return 1
    print(f"f0_err_pct = {max(errors):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

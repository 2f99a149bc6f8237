"""Decks of the command benches"""

import os
import re
import subprocess
import time
from pathlib import Path

from .waves import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CELL_LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# Levels above the cells that signoff supplies; the leaf netlists come from $SIGNOFF_NETLIST.
UPPER_LEVELS = ("spice/fbank.spice", "spice/chan.spice")

# ngspice settings of the project's signoff runs
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
set xtrtol=7
"""

# A line of the log that voids a run
FAILURES = ("error", "aborted", "fatal", "timestep too small", "singular matrix")

INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)


def kit_cells(names):
    """The kit's subcircuits of the given standard cells, as text."""
    text, wanted, keep = [], set(names), False
    for line in CELL_LIBRARY.read_text().splitlines():
        words = line.split()
        if words[:1] == [".subckt"] and words[1] in wanted:
            keep = True
            wanted.discard(words[1])
        if keep:
            text.append(line)
        if keep and words[:1] == [".ends"]:
            keep = False
    if wanted:
        raise MeasureError(f"the kit's cell library has no {sorted(wanted)}")
    return "\n".join(text)


def expand(path, header, netlist):
    """A project deck with its includes resolved for a command bench."""
    lines = []
    for line in Path(path).read_text().splitlines():
        found = INCLUDE.match(line.strip())
        if not found:
            lines.append(line)
            continue
        target = (Path(path).parent / found[1]).resolve()
        if target == ROOT / "spice/macro.spice":
            lines += [f".include {header}", f".include {netlist}"] + [f".include {ROOT / level}" for level in UPPER_LEVELS]
        elif target == ROOT / "spice/seq_rtl.spice":
            text = target.read_text().replace("$ROOT", str(ROOT))
            used = sorted(set(re.findall(r"\bsky130_fd_sc_hd__\w+", text)))
            lines += [kit_cells(used), text]
        elif target.is_file():
            lines.append(f".include {target}")
        else:
            raise MeasureError(f"{path}: the include {found[1]} does not exist")
    return "\n".join(lines) + "\n"


def set_params(text, values, source):
    """A deck's text with each named .param set to its value, which must be given exactly once."""
    for name, value in values.items():
        text, count = re.subn(rf"(\.param\b[^\n]*\b{name}=)\S+", rf"\g<1>{value}", text)
        if count != 1:
            raise MeasureError(f"{source}: .param {name} appears {count} times")
    return text


def run(deck, folder, header, netlist, minutes=30, replace=None):
    """Write a project deck into the run folder, with each .param of replace set, and simulate it."""
    folder = Path(folder)
    text = set_params(expand(deck, header, netlist), replace or {}, deck)
    name = Path(deck).stem
    (folder / f"{name}.sp").write_text(text)
    simulate(folder / f"{name}.sp", folder, SPICEINIT, minutes)


def simulate(deck, folder, spiceinit, minutes=30):
    """Run ngspice on one deck in the folder with the given settings; a failed run raises."""
    deck, folder = Path(deck), Path(folder)
    (folder / ".spiceinit").write_text(spiceinit)
    log = deck.with_suffix(".log")
    started = time.monotonic()
    try:
        with log.open("w") as output:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                    timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{deck.name}: ngspice ran over {minutes} minutes") from None
    failed = [line for line in log.read_text(errors="replace").splitlines() if any(word in line.lower() for word in FAILURES)]
    if result.returncode != 0 or failed:
        raise MeasureError(f"{deck.name} failed (exit {result.returncode}): " + "; ".join(failed[:3]))
    print(f"{deck.name} ran in {(time.monotonic() - started) / 60:.2f} minutes", flush=True)

"""An OTA's loop-gain deck as sign-off composes it, then its common-mode loop gain at the sense gate.

The loop is broken at the gate of the sense device in a renamed copy of the cell, and a voltage run
and a current run there are combined as in R. D. Middlebrook, "Measurement of loop gain in feedback
systems" (International Journal of Electronics, 1975), so that neither side's impedance matters.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import spice, waveform
from .model_bench import NUMBER, BenchError, figures

SENSE_NET = "cms"
AMPLIFIER_NET = "cmc"
GATE_PORT = "cmfb_gate"
RETURN_NODE = "cmfb_y"
LOAD_NODE = "cmfb_x"
SWEEP = "ac dec 40 10 10g"
OTA_FIGURES = ["gain_db", "ugb_mhz", "pm_deg"]
OPENERS = ("if", "while", "repeat", "dowhile", "foreach")


class LoopError(BenchError):
    pass


# netlist break

def joined(text):
    """Netlist lines with continuation lines folded into the line they continue."""
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt(text, cell):
    """The lines of one subcircuit, .subckt to .ends, from a netlist."""
    lines = joined(text)
    starts = [index for index, line in enumerate(lines)
              if line.split()[:2] and [word.lower() for word in line.split()[:2]] == [".subckt", cell.lower()]]
    if len(starts) != 1:
        raise LoopError(f"the netlist defines .subckt {cell} {len(starts)} times, not once")
    for index in range(starts[0] + 1, len(lines)):
        words = lines[index].split()
        if words and words[0].lower() == ".subckt":
            raise LoopError(f".subckt {cell} holds a nested .subckt, which is not expected in a cell")
        if words and words[0].lower() == ".ends":
            return lines[starts[0]:index + 1]
    raise LoopError(f".subckt {cell} has no .ends")


def mos_nets(line):
    """Drain, gate, source and bulk of a MOS line (X with an nmos or pmos model, or M), else None."""
    words = line.split()
    if len(words) < 6 or "=" in "".join(words[1:6]):
        return None
    if words[0][0] in "Mm" or (words[0][0] in "Xx" and re.search(r"[np]mos", words[5], re.IGNORECASE)):
        return words[1:5]
    return None


def broken_cell(lines, cell, copy):
    """A copy of the cell whose sense device has its gate on a new port, with the sense net as a port too."""
    ports = []
    for word in lines[0].split()[2:]:
        if "=" in word or word.lower() == "params:":
            break
        ports.append(word)
    nets = set()
    devices = []
    for index, line in enumerate(lines[1:-1], 1):
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        nets.update(word.lower() for word in words[1:] if "=" not in word)
        found = mos_nets(line)
        if found and found[1].lower() == SENSE_NET and AMPLIFIER_NET in (found[0].lower(), found[2].lower()):
            devices.append(index)
    for net in (SENSE_NET, AMPLIFIER_NET):
        if net not in nets:
            raise LoopError(f"{cell} has no net {net}")
    if len(devices) != 1:
        raise LoopError(f"{cell} has {len(devices)} MOS with the gate on {SENSE_NET} and the drain or source on "
                        f"{AMPLIFIER_NET}, not exactly one")
    if GATE_PORT in nets or SENSE_NET in (port.lower() for port in ports):
        raise LoopError(f"{cell} already has {GATE_PORT} as a net or {SENSE_NET} as a port")

    device = lines[devices[0]].split()
    device[2] = GATE_PORT
    header = lines[0].split()
    header[1] = copy
    header[2:2 + len(ports)] = [*ports, SENSE_NET, GATE_PORT]
    footer = lines[-1].split()
    footer[1:] = [copy] if len(footer) > 1 else []
    body = [" ".join(device) if index == devices[0] else line for index, line in enumerate(lines[1:-1], 1)]
    return [" ".join(header), *body, " ".join(footer)], device[0], len(ports)


def top_level(lines):
    """Indices of the netlist lines outside every .subckt, blank lines left out."""
    found = []
    depth = 0
    for index, line in enumerate(lines):
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            depth += 1
        elif words[0] == ".ends":
            depth -= 1
        elif depth == 0:
            found.append(index)
    return found


def instance(lines, cell):
    """Index of the deck's one xota line, which must instantiate the cell."""
    found = [index for index in top_level(lines) if re.match(r"xota\s", lines[index], re.IGNORECASE)]
    if len(found) != 1:
        raise LoopError(f"the deck has {len(found)} lines starting with 'xota ', not one")
    words = [word for word in lines[found[0]].split() if "=" not in word]
    if words[-1].lower() != cell.lower():
        raise LoopError(f"xota instantiates {words[-1]}, not {cell}")
    return found[0]


# control section of the variant

def open_blocks(lines):
    """The control lines' open blocks, outermost first, each as its words."""
    stack = []
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() in OPENERS:
            stack.append(words)
        elif words[0].lower() == "end":
            if not stack:
                raise LoopError("the deck's control section closes a block that it never opened")
            stack.pop()
    return stack


def ac_sources(lines):
    """Top-level independent sources of the deck that carry an ac value."""
    names = []
    for index in top_level(lines):
        words = lines[index].lower().split()
        if words[0][0] in "vi" and any(word == "ac" or word.startswith("ac=") for word in words[3:]):
            names.append(words[0])
    return names


def probe_lines():
    """Voltage and current injection at the break, both off, with an ammeter on each side."""
    return [
        "* common-mode loop broken at the sense gate",
        f"vcmfb_y {RETURN_NODE} cmfb_ny 0",
        "vcmfb_inject cmfb_nx cmfb_ny dc 0 ac 0",
        f"vcmfb_x cmfb_nx {LOAD_NODE} 0",
        "icmfb_inject 0 cmfb_ny dc 0 ac 0",
    ]


def run_lines(sources, suffix):
    """Control lines of the voltage run and the current run, with every other ac source off."""
    lines = [f"alter @{name}[acmag] = 0" for name in sources]
    lines += [
        "alter @vcmfb_inject[acmag] = 1",
        "alter @icmfb_inject[acmag] = 0",
        SWEEP,
        f"wrdata cmfb_voltage{suffix}.txt v({LOAD_NODE}) v({RETURN_NODE})",
        "alter @vcmfb_inject[acmag] = 0",
        "alter @icmfb_inject[acmag] = 1",
        SWEEP,
        f"wrdata cmfb_current{suffix}.txt i(vcmfb_x) i(vcmfb_y)",
    ]
    return lines


def with_probe(text):
    """The deck with the injection in its netlist and the two runs in place of its own analyses.

    Everything in the control section up to its first ac line is kept, so the operating point and the
    settings of each pass of a foreach loop (capacitor codes, say) are the deck's own. Returns the text
    and the labels of the runs, one for each value of the loop.
    """
    lines = text.split("\n")
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    stops = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(stops) != 1 or stops[0] < starts[0]:
        raise LoopError("the deck needs exactly one .control ... .endc section")
    control = lines[starts[0] + 1:stops[0]]
    first = next((index for index, line in enumerate(control) if line.split()[:1] and line.split()[0].lower() == "ac"), None)
    if first is None:
        raise LoopError("the deck's control section runs no ac analysis")
    kept = control[:first]
    stack = open_blocks(kept)
    loops = [words for words in stack if words[0].lower() == "foreach"]
    if len(loops) > 1:
        raise LoopError("the deck's first ac analysis sits in nested foreach loops")
    if loops and len(loops[0]) < 3:
        raise LoopError(f"'{' '.join(loops[0])}' names no values")
    sources = ac_sources(lines[:starts[0]])
    if loops:
        variable, values = loops[0][1], loops[0][2:]
        suffix = f"_{{${variable}}}"
        labels = [(f"{variable}{value}", f"_{value}") for value in values]
    else:
        suffix = ""
        labels = [("", "")]
    runs = run_lines(sources, suffix) + ["end"] * len(stack)
    composed = [*lines[:starts[0]], *probe_lines(), lines[starts[0]], *kept, *runs, *lines[stops[0]:]]
    return "\n".join(composed), labels


def variant(text, netlist, cell):
    """The composed deck with the cell broken at its sense gate and the injection runs."""
    copy = f"{cell}_cmbreak"
    taken = {word.lower() for line in probe_lines() if not line.startswith("*") for word in line.split()[:3]} - {"0"}
    clashes = taken & {word.lower() for word in text.split()}
    if clashes:
        raise LoopError(f"the deck already uses {sorted(clashes)[0]}, which the injection needs for its own")
    cell_lines, device, count = broken_cell(subckt(netlist, cell), cell, copy)
    lines = text.split("\n")
    index = instance(lines, cell)
    words = lines[index].split()
    nodes = [word for word in words[1:] if "=" not in word][:-1]
    if len(nodes) != count:
        raise LoopError(f"xota connects {len(nodes)} nodes to the {count} ports of {cell}")
    parameters = [word for word in words[1:] if "=" in word]
    lines[index:index + 1] = [*cell_lines, " ".join([words[0], *nodes, RETURN_NODE, LOAD_NODE, copy, *parameters])]
    probed, labels = with_probe("\n".join(lines))
    return probed, labels, device


# loop gain from the two runs

def read_complex(path):
    """Frequency and two complex vectors from an ngspice wrdata file of an ac run."""
    try:
        table = waveform.read_table(path)
    except waveform.WaveformError as error:
        raise LoopError(str(error)) from None
    if table.shape[1] != 6:
        raise LoopError(f"{path}: {table.shape[1]} columns, where two complex vectors give 6")
    if not np.all(np.isfinite(table)):
        raise LoopError(f"{path}: a value is not a finite number")
    frequency = table[:, 0]
    if not np.array_equal(table[:, 3], frequency):
        raise LoopError(f"{path}: the two vectors do not share one frequency axis")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise LoopError(f"{path}: frequency does not rise from above zero")
    return frequency, table[:, 1] + 1j * table[:, 2], table[:, 4] + 1j * table[:, 5]


def middlebrook(voltage_ratio, current_ratio):
    """Loop gain from the voltage and current injection ratios, each taken as minus return over load side."""
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def loop_gain(voltage_path, current_path):
    frequency, load_voltage, return_voltage = read_complex(voltage_path)
    other, load_current, return_current = read_complex(current_path)
    if not np.array_equal(frequency, other):
        raise LoopError(f"{voltage_path} and {current_path} are on different frequencies")
    if np.any(load_voltage == 0) or np.any(load_current == 0):
        raise LoopError(f"{voltage_path} or {current_path}: the injection reached no load side")
    return frequency, middlebrook(-return_voltage / load_voltage, -return_current / load_current)


def margins(frequency, gain):
    """Loop gain at the lowest frequency (dB), first 0 dB crossing (Hz) and the worst phase margin
    over every crossing (deg).

    The margin is the angle from -1 at each crossing, within -180 to 180 deg. A right-half-plane
    pole pair of the opened loop (the common-mode loops have one near the reference loop's
    crossing) turns the unwrapped phase up by 180 deg, so a margin taken from the phase alone
    would read 360 deg too high.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    magnitude = 20 * np.log10(np.abs(gain))
    if not np.all(np.isfinite(magnitude)):
        raise LoopError("the loop gain is zero or not finite")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) >= 90:
        raise LoopError(f"the loop gain's phase at {frequency[0]:.3g} Hz is {phase[0]:.1f} deg; the loop is not negative feedback")
    if magnitude[0] <= 0:
        raise LoopError(f"the loop gain is {magnitude[0]:.3g} dB at {frequency[0]:.3g} Hz and never crosses 0 dB")
    if magnitude[-1] >= 0:
        raise LoopError(f"the loop gain is still {magnitude[-1]:.3g} dB at {frequency[-1]:.3g} Hz, the end of the sweep")
    crossings = np.nonzero((magnitude[:-1] >= 0) != (magnitude[1:] >= 0))[0]
    logs = np.log10(frequency)
    places = []
    margin = math.inf
    for index in crossings:
        share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
        places.append(10 ** (logs[index] + share * (logs[index + 1] - logs[index])))
        angle = 180 + phase[index] + share * (phase[index + 1] - phase[index])
        margin = min(margin, (angle + 180) % 360 - 180)
    return float(magnitude[0]), float(places[0]), float(margin)


def worst(results):
    """Lowest dc loop gain, crossing and margin over the runs, each taken on its own."""
    if not results:
        raise LoopError("no run to judge")
    return tuple(min(result[index] for result in results) for index in range(3))


# bench

def run(text, folder, name):
    try:
        process, log = spice.launch(text, folder, name)
        output = spice.finish(process, log)
    except spice.SpiceError as error:
        raise LoopError(str(error)) from None
    failed = [line for line in output.split("\n") if re.match(r"\s*meas\b.*\bfailed", line, re.IGNORECASE)]
    if failed:
        raise LoopError(f"{log}: {failed[0].strip()}")
    return output, log


def measure(deck, cell, folder):
    """The deck's own figures and the common-mode loop's, as lines to print once both runs are read."""
    folder = Path(folder)
    text = spice.compose_signoff(deck)
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    probed, labels, device = variant(text, netlist, cell)

    output, log = run(text, folder, cell)
    figures(output, OTA_FIGURES, log)
    lines = [line.strip() for line in output.split("\n") if re.match(rf"\s*\w+\s*=\s*{NUMBER}\s*$", line)]
    if any(line.startswith("cmfb_") for line in lines):
        raise LoopError(f"{log}: the deck prints a common-mode figure of its own")

    for path in folder.glob("cmfb_*.txt"):
        path.unlink()
    run(probed, folder, f"{cell}_cmfb")
    lines.append(f"common-mode loop broken at the gate of {device}")
    results = []
    for label, suffix in labels:
        frequency, gain = loop_gain(folder / f"cmfb_voltage{suffix}.txt", folder / f"cmfb_current{suffix}.txt")
        result = margins(frequency, gain)
        results.append(result)
        if label:
            name = re.sub(r"\W", "_", label)
            lines += [f"cmfb_{name}_dc_db = {result[0]:.4g}", f"cmfb_{name}_ugb_mhz = {result[1] / 1e6:.4g}",
                      f"cmfb_{name}_pm_deg = {result[2]:.4g}"]
    dc_db, crossing, margin = worst(results)
    lines += [f"cmfb_dc_db = {dc_db:.4g}", f"cmfb_ugb_mhz = {crossing / 1e6:.4g}", f"cmfb_pm_deg = {margin:.4g}"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", help="the OTA's loop-gain deck, with one xota line")
    parser.add_argument("cell", help="the OTA cell that xota instantiates")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"), help="run folder (sign-off's by default)")
    options = parser.parse_args(argv)
    if not options.folder:
        print("ota_bench: no run folder; run it as a command bench of sign-off", file=sys.stderr)
        return 1
    try:
        lines = measure(options.deck, options.cell, options.folder)
    except (BenchError, spice.SpiceError) as error:
        print(f"ota_bench: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

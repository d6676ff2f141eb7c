"""The sequencer's outputs as PWL sources, from a timed Icarus trace of rtl/sequencer.sv."""

import shutil
import subprocess
from pathlib import Path

from signshare import model_netlist

FEMTO = 1e-15
# the d_cosim bench's input bridge and output edges (spice/sequencer.spice)
BRIDGE_DELAY = 10e-12
EDGE = 100e-12
OUTPUTS = 331


class TraceError(ValueError):
    pass


def output_nets(correlator_text, path="correlator.spice"):
    """Top-level nets of the sequencer's outputs, in the order of its ports."""
    groups = model_netlist.cards(correlator_text)
    card = groups[model_netlist.only(groups, "xsequencer", path)]
    words = " ".join(line.lstrip("+") for line in card).split()
    nets = words[1 + 9:-1]
    if len(nets) != OUTPUTS or words[-1] != "sequencer":
        raise TraceError(f"{path}: xsequencer has {len(nets)} outputs, expected {OUTPUTS}")
    return nets


def compile_trace(root, folder):
    """Icarus binary of the trace bench, built in folder."""
    iverilog = shutil.which("iverilog")
    if not iverilog or not shutil.which("vvp"):
        raise TraceError("Icarus Verilog (iverilog and vvp) is not installed")
    root = Path(root)
    binary = Path(folder) / "sequencer_trace.vvp"
    sources = [root / "verif" / "sequencer_trace.sv", root / "rtl" / "sequencer.sv"]
    result = subprocess.run([iverilog, "-g2012", "-o", str(binary), *map(str, sources)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise TraceError(f"iverilog failed: {result.stderr.strip()}")
    return binary


def run_trace(binary, folder, row, stop):
    trace = Path(folder).resolve() / f"sequencer_row{row}.trace"
    result = subprocess.run(["vvp", "-n", str(Path(binary).resolve()), f"+row={row}",
                             f"+stop_ns={int(stop * 1e9) + 1}", f"+trace={trace}"],
                            capture_output=True, text=True, cwd=folder)
    if result.returncode != 0 or not trace.is_file():
        raise TraceError(f"the trace bench failed: {result.stdout.strip()} {result.stderr.strip()}")
    return trace.read_text()


def parse(text, width=OUTPUTS):
    """(time in s, output bits) at every change, the last line of each instant kept.

    Outputs are unknown until the first clock edge resets the sequencer, so a line with an
    unknown bit is allowed only before the first fully known one.
    """
    states = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if len(words) != 2 or not words[0].isdigit() or len(words[1]) != width:
            raise TraceError(f"trace line {number} is garbled: {line[:60]!r}")
        time = int(words[0]) * FEMTO
        bits = words[1].lower()
        if set(bits) - set("01"):
            if states or set(bits) - set("01xz"):
                raise TraceError(f"trace line {number}: unknown output after reset")
            continue
        if states and time < states[-1][0]:
            raise TraceError(f"trace line {number}: time goes back")
        if states and time == states[-1][0]:
            states[-1] = (time, bits)
        else:
            states.append((time, bits))
    if not states:
        raise TraceError("the trace has no known outputs")
    return states


def transitions(states, index):
    """Initial level and (time, new level) changes of output index."""
    first = states[0][1][index]
    changes = []
    level = first
    for time, bits in states[1:]:
        if bits[index] != level:
            level = bits[index]
            changes.append((time, level))
    return first, changes


def pwl_card(name, net, first, changes, supply="{vdd}", ground="VSS"):
    """Each change leaves at its trace time plus the bridge delay and seq_delay, with a
    100 ps ramp. Before the first known line the output rests at its reset level."""
    def volts(bit):
        return supply if bit == "1" else "0"

    if not changes:
        return f"{name} {net} {ground} {volts(first)}"
    points = [f"0 {volts(first)}"]
    level = first
    for time, new in changes:
        points.append(f"{time:.7e} {volts(level)}")
        points.append(f"{time + EDGE:.7e} {volts(new)}")
        level = new
    lines = [f"{name} {net} {ground} pwl("]
    for index in range(0, len(points), 6):
        lines.append("+ " + " ".join(points[index:index + 6]))
    lines.append(f"+ ) td={{seq_delay+{BRIDGE_DELAY:g}}}")
    return "\n".join(lines)


def source_cards(states, nets):
    if len(nets) != len(states[0][1]):
        raise TraceError(f"{len(nets)} nets for {len(states[0][1])} outputs")
    cards = []
    for index, net in enumerate(nets):
        first, changes = transitions(states, index)
        cards.append(pwl_card(f"vseq_{net.lower()}", net, first, changes))
    return cards

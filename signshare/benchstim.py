"""Stimulus of each whole-circuit bench: SPICE sources to include, and what the bench expects."""

import argparse
import json
import sys
from dataclasses import dataclass
from pathlib import Path

from signshare import chips, stimulus

CLK_FIRST_EDGE = 2.05e-9
RESET_RELEASE = 6e-9
SEQUENCER_DELAY = 1.1e-9
SHARE_CHIP = 3
RIPPLE_PERIOD = 100e-9
ROW = 5


@dataclass
class Bench:
    name: str
    users: list
    symbols: int
    row: int = ROW
    ripple: bool = False


def _user(row, millivolts):
    return stimulus.User(row, [value * 1e-3 for value in millivolts])


BENCHES = [
    # four users at +/-50 mV; the decoded user's bits differ, so a stuck decision fails
    Bench("function", [_user(5, [50, -50]), _user(19, [-50, -50]),
                       _user(42, [50, 50]), _user(60, [-50, 50])], 2),
    Bench("power", [_user(5, [50, -50]), _user(19, [-50, -50]),
                    _user(42, [50, 50]), _user(60, [-50, 50])], 2),
    Bench("transfer", [_user(5, [200, -100, 50, -200])], 4),
    # matched in symbol 0 (bank A), then a user on another row in symbol 1 (bank B)
    Bench("orthogonal", [_user(5, [200, 0]), _user(37, [0, 200])], 2),
    Bench("supply", [_user(5, [0, 0])], 2, ripple=True),
]


def first_chip():
    return stimulus.first_chip_edge(RESET_RELEASE, CLK_FIRST_EDGE)


def share_edge(start, symbol=1):
    """Instant when bank A's crossbar closes in the given symbol."""
    return start + (symbol * chips.CHIPS_PER_SYMBOL + SHARE_CHIP) * stimulus.CHIP_PERIOD \
        + SEQUENCER_DELAY


def pwl_source(name, positive, negative, points, offset, scale):
    body = " ".join(f"{time:.6e} {offset + scale * value:.6f}" for time, value in points)
    words = body.split()
    lines = [f"{name} {positive} {negative} pwl("]
    for index in range(0, len(words), 8):
        lines.append("+ " + " ".join(words[index:index + 8]))
    lines.append("+ )")
    return "\n".join(lines)


def spice_text(bench, start, points):
    lines = [f"* stimulus of the {bench.name} bench, written by signshare.benchstim",
             pwl_source("vinp", "inp_src", "0", points, stimulus.COMMON_MODE, 0.5),
             pwl_source("vinn", "inn_src", "0", points, stimulus.COMMON_MODE, -0.5),
             f"vrst rst_n 0 pwl(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + 100e-12:.4e} {{vdd}})"]
    for bit in range(5, -1, -1):
        level = "{vdd}" if (bench.row >> bit) & 1 else "0"
        lines.append(f"vrow{bit} row{bit} 0 {level}")
    if bench.ripple:
        # the deck's own sequencer delay follows the corner, so it is added there
        delay = (share_edge(start) - SEQUENCER_DELAY) % RIPPLE_PERIOD
        lines.append(f".param ripple_delay={{{delay:.6e}+seq_delay}}")
    return "\n".join(lines) + "\n"


def expectations(bench, values, start):
    result = {
        "bench": bench.name,
        "row": bench.row,
        "first_chip_s": start,
        "chip_s": stimulus.CHIP_PERIOD,
        "symbols": bench.symbols,
        "correlation_mv": [1e3 * value for value in chips.correlate(values, bench.row)],
        "expected_bits": chips.decisions(values, bench.row),
    }
    if bench.name == "transfer":
        result["amplitudes_mv"] = result["correlation_mv"]
    if bench.ripple:
        result["share_edge_s"] = share_edge(start)
    if bench.name == "orthogonal":
        # bank A shares the matched symbol in the first HOLD window, bank B the other
        result["hold_windows"] = [0, 1]
    return result


def write_bench(bench, folder):
    start = first_chip()
    count = bench.symbols * chips.CHIPS_PER_SYMBOL
    values = stimulus.chip_values(bench.users, count)
    timing = stimulus.Timing(start)
    stop = start + (count + chips.CHIPS_PER_SYMBOL) * stimulus.CHIP_PERIOD
    points = stimulus.pwl_points(values, timing, stop)

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{bench.name}.spice").write_text(spice_text(bench, start, points))
    (folder / f"{bench.name}.json").write_text(
        json.dumps(expectations(bench, values, start), indent=1) + "\n")


def plate_text(banks=("a", "b"), cells=chips.CHIPS_PER_SYMBOL):
    """Initial conditions of every capacitor plate of both banks, at VCM.

    With every switch open the plates float, and the whole-circuit benches start without an
    operating point, so each plate starts at VCM as it would after a reset.
    """
    lines = ["* plates of both banks at VCM, written by signshare.benchstim"]
    for bank in banks:
        for cell in range(cells):
            nodes = " ".join(f"v(xdut.xbank_{bank}.xcell{cell}_{plate})={stimulus.COMMON_MODE:g}"
                             for plate in ("tp", "tn", "bp", "bn"))
            lines.append(f".ic {nodes}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    arguments = argparse.ArgumentParser(prog="python3 -m signshare.benchstim")
    arguments.add_argument("--out", required=True, help="output folder")
    arguments.add_argument("--bench", action="append", help="only these benches")
    options = arguments.parse_args(argv)

    known = {bench.name: bench for bench in BENCHES}
    names = options.bench or list(known)
    unknown = [name for name in names if name not in known]
    if unknown:
        print(f"benchstim: unknown bench {', '.join(unknown)}", file=sys.stderr)
        return 2
    try:
        for name in names:
            write_bench(known[name], options.out)
        Path(options.out).mkdir(parents=True, exist_ok=True)
        (Path(options.out) / "plates.spice").write_text(plate_text())
    except (ValueError, OSError) as error:
        print(f"benchstim: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())

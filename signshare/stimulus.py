"""Multi-user DS-CDMA input for the correlator benches, written as PWL files."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from signshare.chips import CHIPS_PER_SYMBOL, check_row, code_signs

CHIP_PERIOD = 1 / 128e6
EDGE = 200e-12
COMMON_MODE = 0.25
FULL_SCALE = 0.2
TOLERANCE = 1e-12
SYNC_EDGES = 3


@dataclass
class User:
    """One user: its Walsh row and its signed amplitude in volts, one a symbol."""
    row: int
    amplitudes: list


@dataclass
class Timing:
    start: float
    period: float = CHIP_PERIOD
    edge: float = EDGE


def first_chip_edge(release, first_edge, period=CHIP_PERIOD, margin=0.5e-9):
    """Time of the rising CLK edge that starts chip 0 of symbol 0.

    RST_N passes a two-flop synchroniser, so chip 0 starts at the third rising
    edge after the release. A release closer to an edge than margin is refused
    because the synchroniser may then take either edge.
    """
    if period <= 0:
        raise ValueError(f"clock period must be positive, got {period}")
    following = 0 if release < first_edge else math.floor((release - first_edge) / period) + 1
    for index in (following - 1, following):
        edge = first_edge + index * period
        if index >= 0 and abs(edge - release) < margin:
            raise ValueError(f"reset release at {release * 1e9:.4f} ns is within "
                             f"{margin * 1e9:.2f} ns of the clock edge at {edge * 1e9:.4f} ns")
    return first_edge + (following + SYNC_EDGES - 1) * period


def check_users(users, symbols):
    if not users:
        raise ValueError("at least one user is needed")
    rows = [check_row(user.row) for user in users]
    if len(set(rows)) != len(rows):
        raise ValueError(f"two users share a Walsh row: {rows}")
    for user in users:
        if len(user.amplitudes) != symbols:
            raise ValueError(f"user on row {user.row} has {len(user.amplitudes)} "
                             f"amplitudes for {symbols} symbols")
        for amplitude in user.amplitudes:
            if not math.isfinite(amplitude) or abs(amplitude) > FULL_SCALE + TOLERANCE:
                raise ValueError(f"user on row {user.row}: amplitude {amplitude * 1e3:g} mV "
                                 f"is outside +/-{FULL_SCALE * 1e3:g} mV")


def chip_values(users, chips):
    """Differential input of every chip from reset, in volts."""
    if isinstance(chips, bool) or not isinstance(chips, int) or chips <= 0 \
            or chips % CHIPS_PER_SYMBOL:
        raise ValueError(f"length of {chips} chips is not a whole number of "
                         f"{CHIPS_PER_SYMBOL}-chip symbols")
    symbols = chips // CHIPS_PER_SYMBOL
    check_users(users, symbols)
    values = [0.0] * chips
    for user in users:
        signs = code_signs(user.row, symbols)
        for symbol in range(symbols):
            amplitude = user.amplitudes[symbol]
            base = symbol * CHIPS_PER_SYMBOL
            for chip, sign in enumerate(signs[symbol]):
                values[base + chip] += amplitude * sign
    worst = max(abs(value) for value in values)
    if worst > FULL_SCALE + TOLERANCE:
        raise ValueError(f"sum of users reaches {worst * 1e3:g} mV on one chip, "
                         f"outside +/-{FULL_SCALE * 1e3:g} mV")
    return values


def pwl_points(values, timing, stop):
    """Corner points of the differential input.

    Chip k holds from the rising CLK edge that starts it, after an edge of
    timing.edge, and the input is zero before chip 0 and after the last chip.
    """
    if not 0 < timing.edge < timing.period:
        raise ValueError(f"chip edge {timing.edge} s must be shorter than the "
                         f"chip period {timing.period} s")
    if timing.start < 0:
        raise ValueError(f"first chip at {timing.start} s is before time zero")
    end = timing.start + len(values) * timing.period
    if stop < end + timing.edge:
        raise ValueError(f"stop time {stop * 1e9:g} ns ends before the last chip "
                         f"({(end + timing.edge) * 1e9:g} ns)")
    points = [(0.0, 0.0)]
    previous = 0.0
    for index, value in enumerate(values + [0.0]):
        if value == previous:
            continue
        edge_time = timing.start + index * timing.period
        points.append((edge_time, previous))
        points.append((edge_time + timing.edge, value))
        previous = value
    if stop > points[-1][0]:
        points.append((stop, previous))
    if len(points) > 1 and points[1][0] == 0.0:
        points.pop(0)
    return points


def write_pwl(path, points, offset, scale):
    lines = [f"{time:.12e} {offset + scale * value:.9f}\n" for time, value in points]
    Path(path).write_text("".join(lines))


def write_pair(directory, name, points, common_mode=COMMON_MODE):
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    positive = directory / f"{name}_inp.pwl"
    negative = directory / f"{name}_inn.pwl"
    write_pwl(positive, points, common_mode, 0.5)
    write_pwl(negative, points, common_mode, -0.5)
    return positive, negative


def parse_user(text):
    """ROW:MV[,MV...], one signed amplitude in mV for every symbol or one for all."""
    try:
        row_text, amplitude_text = text.split(":")
        row = int(row_text)
        amplitudes = [float(item) * 1e-3 for item in amplitude_text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"user '{text}' is not ROW:MV[,MV...]") from None
    return User(row, amplitudes)


def expand(users, symbols):
    expanded = []
    for user in users:
        amplitudes = user.amplitudes
        if len(amplitudes) == 1:
            amplitudes = amplitudes * symbols
        expanded.append(User(user.row, amplitudes))
    return expanded


def parser():
    arguments = argparse.ArgumentParser(
        prog="python3 -m signshare.stimulus",
        description="Write NAME_inp.pwl and NAME_inn.pwl (time and voltage columns, "
                    "for an XSPICE filesource) with K users on distinct Walsh rows "
                    "under the shared PN code.")
    arguments.add_argument("--user", action="append", type=parse_user, required=True,
                           help="ROW:MV[,MV...] signed amplitude per chip in mV, one for "
                                "every symbol or one for all; the sign is the data")
    arguments.add_argument("--chips", type=int, required=True,
                           help="length in chips, whole 64-chip symbols")
    start = arguments.add_mutually_exclusive_group(required=True)
    start.add_argument("--start", type=float, help="ns, rising CLK edge that starts chip 0")
    start.add_argument("--release", type=float,
                       help="ns, RST_N release; chip 0 starts at the third rising edge after it")
    arguments.add_argument("--first-edge", type=float, default=0.0,
                           help="ns, first rising CLK edge (with --release)")
    arguments.add_argument("--period", type=float, default=CHIP_PERIOD * 1e9, help="ns")
    arguments.add_argument("--edge", type=float, default=EDGE * 1e12, help="ps, chip edge")
    arguments.add_argument("--stop", type=float,
                           help="ns, last point of the files (default one symbol after the "
                                "last chip); the filesource gives 0 V past it")
    arguments.add_argument("--common-mode", type=float, default=COMMON_MODE, help="V")
    arguments.add_argument("--name", default="stim", help="file name prefix")
    arguments.add_argument("--out", required=True, help="output folder")
    return arguments


def main(argv=None):
    options = parser().parse_args(argv)
    try:
        period = options.period * 1e-9
        if options.start is not None:
            start = options.start * 1e-9
        else:
            start = first_chip_edge(options.release * 1e-9, options.first_edge * 1e-9, period)
        timing = Timing(start, period, options.edge * 1e-12)
        symbols = options.chips // CHIPS_PER_SYMBOL if options.chips > 0 else 0
        values = chip_values(expand(options.user, symbols), options.chips)
        end = start + (options.chips + CHIPS_PER_SYMBOL) * period
        stop = options.stop * 1e-9 if options.stop is not None else end
        points = pwl_points(values, timing, stop)
        files = write_pair(options.out, options.name, points, options.common_mode)
    except ValueError as error:
        print(f"stimulus: {error}", file=sys.stderr)
        return 2
    for path in files:
        print(path)
    print(f"first_chip_ns = {start * 1e9:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

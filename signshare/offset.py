"""Comparator offset from the trip search of benches/comparator.sp."""
import os
import sys
from pathlib import Path

from signshare import waves

TRACE_FILE = "comparator_trip.dat"
COLUMNS = ("clk", "diff", "q")

# clock levels, as fractions of its swing
EDGE_START = 0.1
MID = 0.5


class TraceError(ValueError):
    pass


def comparisons(trace):
    """Return (input, decision) for every complete clock cycle.

    The input is OUTP - OUTN where the rising clock edge starts, before any
    kickback. The decision is Q at the falling clock edge, where the
    sequencer reads it.
    """
    time, clock, diff, q = (trace[name] for name in ("time",) + COLUMNS)
    low, high = float(clock.min()), float(clock.max())
    if high - low < 0.1:
        raise TraceError(f"clock swing of {high - low:.3g} V: no clock in the trace")
    middle = low + MID * (high - low)

    starts = [start for start, _ in waves.pulses(time, clock, low + EDGE_START * (high - low))]
    result = []
    for rise, fall in waves.pulses(time, clock, middle):
        # a cycle cut by either end of the run is no comparison
        edge = [start for start in starts if start <= rise]
        if rise <= time[0] or fall >= time[-1] or not edge or edge[-1] <= time[0]:
            continue
        decision = waves.value_at(time, q, fall) > middle
        result.append((waves.value_at(time, diff, edge[-1]), decision))
    if len(result) < 2:
        raise TraceError(f"only {len(result)} complete comparison(s) in the trace")
    return result


def trip_point(results):
    """Midpoint between the two inputs where Q first changes, in volts."""
    for (before, old), (after, new) in zip(results, results[1:]):
        if old == new:
            continue
        if after == before:
            raise TraceError(f"Q changed at an input step of zero ({before * 1e3:.4f} mV)")
        if new != (after > before):
            raise TraceError(
                f"Q went {'high' if new else 'low'} while OUTP - OUTN went from "
                f"{before * 1e3:.4f} to {after * 1e3:.4f} mV: decision polarity inverted")
        return (before + after) / 2
    inputs = [value for value, _ in results]
    raise TraceError(
        f"Q stayed {'high' if results[0][1] else 'low'} over {len(results)} comparisons "
        f"from {min(inputs) * 1e3:.3f} to {max(inputs) * 1e3:.3f} mV: trip point out of range")


def offset_volts(folder):
    trace = waves.read_wrdata(Path(folder) / TRACE_FILE, required=COLUMNS)
    return trip_point(comparisons(trace))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("offset: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        offset = offset_volts(folder)
    except (TraceError, waves.WaveError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    print(f"offset_mv = {offset * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Decisions and regeneration time of benches/decision.sp."""
import os
import sys
from pathlib import Path

import numpy as np

from signshare import waves

TRACE_FILE = "decision.dat"
COLUMNS = ("clk", "diff", "q")
DECISIONS = 9

# clock levels, as fractions of its swing
EDGE_START = 0.1
MID = 0.5


class TraceError(ValueError):
    pass


def crossing_after(time, signal, level, start, end):
    """First time in (start, end] where signal crosses level, or None."""
    inside = np.flatnonzero((time > start) & (time <= end))
    if inside.size == 0:
        return None
    first = max(inside[0] - 1, 0)
    above = signal[first:inside[-1] + 1] > level
    changes = np.flatnonzero(np.diff(above.astype(int)))
    for change in changes:
        index = first + change
        t0, t1 = time[index], time[index + 1]
        v0, v1 = signal[index], signal[index + 1]
        moment = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if start < moment <= end:
            return moment
    return None


def decisions(trace):
    """One record for each clock pulse: input at the edge, Q before, Q read, regeneration.

    The input is OUTP - OUTN where the clock starts to rise, before any kickback, and the
    correct decision is its sign. Q is read where the clock falls back through half swing,
    as the sequencer captures it. The regeneration time runs from the clock's half swing to
    Q's half swing, and is known only where Q changes.
    """
    time, clock, diff, q = (trace[name] for name in ("time",) + COLUMNS)
    low, high = float(clock.min()), float(clock.max())
    if high - low < 0.1:
        raise TraceError(f"clock swing of {high - low:.3g} V: no clock in the trace")
    middle = low + MID * (high - low)
    q_middle = (float(q.min()) + float(q.max())) / 2
    if float(q.max()) - float(q.min()) < 0.1:
        # Q never moved: read it against the clock's half swing instead
        q_middle = middle

    starts = [start for start, _ in waves.pulses(time, clock, low + EDGE_START * (high - low))]
    records = []
    for rise, fall in waves.pulses(time, clock, middle):
        edge = [start for start in starts if start <= rise]
        if rise <= time[0] or fall >= time[-1] or not edge or edge[-1] <= time[0]:
            raise TraceError(f"clock pulse at {rise * 1e9:.2f} ns is cut by the run's ends")
        before = waves.value_at(time, q, edge[-1]) > q_middle
        after = waves.value_at(time, q, fall) > q_middle
        regen = None
        if after != before:
            moment = crossing_after(time, q, q_middle, rise, fall)
            if moment is not None:
                regen = moment - rise
        records.append({
            "input": waves.value_at(time, diff, edge[-1]),
            "before": before,
            "decision": after,
            "regen": regen,
        })
    if len(records) != DECISIONS:
        raise TraceError(f"{len(records)} clock pulses in the trace, expected {DECISIONS}")
    return records


def summary(records):
    """Count of wrong decisions, worst regeneration time and smallest input."""
    wrong = 0
    for record in records:
        if record["input"] == 0:
            raise TraceError("an input of exactly zero has no right decision")
        if record["decision"] != (record["input"] > 0):
            wrong += 1
    times = [record["regen"] for record in records if record["regen"] is not None]
    if not times:
        raise TraceError("Q never changed within a clock pulse: no regeneration time")
    smallest = min(abs(record["input"]) for record in records)
    return wrong, max(times), smallest


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("decision: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        trace = waves.read_wrdata(Path(folder) / TRACE_FILE, required=COLUMNS)
        wrong, regen, smallest = summary(decisions(trace))
    except (TraceError, waves.WaveError) as error:
        print(f"decision: {error}", file=sys.stderr)
        return 1
    print(f"wrong_decisions = {wrong}")
    print(f"regen_ns = {regen * 1e9:.4f}")
    print(f"smallest_input_mv = {smallest * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

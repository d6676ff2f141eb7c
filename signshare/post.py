"""Figures of the whole-circuit benches, read from the waveforms that each deck writes."""

import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from signshare import waves

FULL_SCALE_MV = 200.0
READ_CHIPS = 8


class PostError(ValueError):
    pass


# decisions

def decisions(time, bit, valid, vdd):
    """BIT read at the middle of each BIT_VALID pulse, as 0 or 1."""
    result = []
    for start, end in waves.pulses(time, valid, vdd / 2):
        level = waves.value_at(time, bit, 0.5 * (start + end))
        result.append(1 if level > vdd / 2 else 0)
    return result


def count_correct(decided, expected):
    if not expected:
        raise PostError("no expected decisions")
    return sum(1 for got, want in zip(decided, expected) if got == want)


# held output

def settled_instants(time, hold, vdd, delay):
    """Instants a fixed delay after each HOLD pulse rises, where the run reaches them."""
    return [start + delay for start, _ in waves.pulses(time, hold, vdd / 2)
            if time[0] < start and start + delay <= time[-1]]


def settled_values(time, diff, hold, vdd, delay):
    """OUTP - OUTN a fixed delay after each HOLD pulse rises, where the run reaches it."""
    return [waves.value_at(time, diff, instant)
            for instant in settled_instants(time, hold, vdd, delay)]


def hold_extremes(time, diff, hold, vdd):
    """Largest |OUTP - OUTN| inside each complete HOLD window."""
    worst = []
    for start, end in waves.pulses(time, hold, vdd / 2):
        if start <= time[0] or end >= time[-1]:
            continue
        inside = (time >= start) & (time <= end)
        if not np.any(inside):
            raise PostError(f"no sample inside the hold window at {start:g} s")
        worst.append(float(np.max(np.abs(diff[inside]))))
    return worst


def line_fit(amplitudes, outputs):
    """Gain and worst deviation from the fitted line, in % of the full-scale output."""
    x = np.asarray(amplitudes, dtype=float)
    y = np.asarray(outputs, dtype=float)
    if len(x) != len(y):
        raise PostError(f"{len(x)} amplitudes against {len(y)} outputs")
    if len(x) < 3 or len(set(x)) < 3:
        raise PostError("a line fit needs three distinct amplitudes")
    gain, offset = np.polyfit(x, y, 1)
    residual = y - (gain * x + offset)
    full_scale = abs(gain) * FULL_SCALE_MV
    return float(gain), float(np.max(np.abs(residual)) / full_scale * 100.0)


# bench entry points

def _load(name, columns):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise PostError("SIGNOFF_DIR is not set")
    data = waves.read_wrdata(Path(folder) / f"{name}.dat", required=columns)
    stim = Path("build/stim") / f"{name}.json"
    if not stim.is_file():
        raise PostError(f"{stim} is missing: run make first")
    return data, json.loads(stim.read_text())


def _vdd():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise PostError("SIGNOFF_VDD is not set to a number") from None


def function_bench():
    data, stim = _load("function", ["time", "v(bit)", "v(bit_valid)"])
    decided = decisions(data["time"], data["v(bit)"], data["v(bit_valid)"], _vdd())
    expected = stim["expected_bits"]
    if len(decided) < len(expected):
        print(f"only {len(decided)} of {len(expected)} decisions were made", file=sys.stderr)
    print(f"correct = {count_correct(decided, expected)}")


def _diff(data):
    return data["v(outp)"] - data["v(outn)"]


def headroom(time, data, instants):
    """Least VSD - VDSAT of the two follower current sources at the given instants."""
    margins = []
    for instant in instants:
        for side in ("p", "n"):
            vsd = waves.value_at(time, data["v(vdd)"] - data[f"v(out{side})"], instant)
            margins.append(vsd - waves.value_at(time, data[f"vdsat_{side}"], instant))
    if not margins:
        raise PostError("no full-scale symbol to take the headroom at")
    return min(margins)


def transfer_bench():
    columns = ["time", "v(outp)", "v(outn)", "v(hold)", "v(vdd)", "vdsat_p", "vdsat_n"]
    data, stim = _load("transfer", columns)
    amplitudes = stim["amplitudes_mv"]
    time = data["time"]
    # read eight chips into HOLD like the orthogonal bench, so the run ends there
    instants = settled_instants(time, data["v(hold)"], _vdd(), READ_CHIPS * stim["chip_s"])
    if len(instants) < len(amplitudes):
        raise PostError(f"{len(instants)} held outputs for {len(amplitudes)} symbols")
    instants = instants[:len(amplitudes)]
    outputs_mv = [1000.0 * waves.value_at(time, _diff(data), instant) for instant in instants]
    gain, linearity = line_fit(amplitudes, outputs_mv)
    full_scale = [instant for instant, amplitude in zip(instants, amplitudes)
                  if abs(amplitude) >= FULL_SCALE_MV - 1e-6]
    print(f"gain = {gain:.5f}")
    print(f"linearity_pct = {linearity:.4f}")
    print(f"headroom_mv = {1000.0 * headroom(time, data, full_scale):.2f}")


def residual_pct(held, windows):
    """Orthogonal output against the matched one, from the HOLD windows of one bank."""
    if len(windows) != 2:
        raise PostError(f"two HOLD windows are read, not {len(windows)}")
    if len(held) <= max(windows):
        raise PostError(f"{len(held)} held outputs, window {max(windows)} needed")
    matched, orthogonal = held[windows[0]], held[windows[1]]
    if abs(matched) < 1e-3:
        raise PostError(f"matched output of {matched * 1e3:.3f} mV is too small to compare with")
    return abs(orthogonal) / abs(matched) * 100.0


def orthogonal_bench():
    data, stim = _load("orthogonal", ["time", "v(outp)", "v(outn)", "v(hold)"])
    if "hold_windows" not in stim:
        raise PostError("the orthogonal stimulus names no HOLD windows of bank A")
    # Both outputs are read eight chips into HOLD, where they have settled, so the run
    # can stop there instead of at the end of the window.
    delay = READ_CHIPS * stim["chip_s"]
    held = settled_values(data["time"], _diff(data), data["v(hold)"], _vdd(), delay)
    print(f"residual_pct = {residual_pct(held, stim['hold_windows']):.4f}")


def supply_bench():
    data, stim = _load("supply", ["time", "v(outp)", "v(outn)", "v(hold)"])
    worst = hold_extremes(data["time"], _diff(data), data["v(hold)"], _vdd())
    if len(worst) < 2:
        raise PostError(f"{len(worst)} complete hold windows, one of each bank needed")
    print(f"error_mv = {1000.0 * max(worst):.4f}")


def supply_power(time, current, volts, start):
    """Mean power drawn from an ideal supply after start, in watts (ngspice's branch
    current flows into the source's positive terminal, so a load draws negative current)."""
    inside = time >= start
    if np.count_nonzero(inside) < 2:
        raise PostError("no samples after the start of the power window")
    window = time[inside]
    mean = np.trapezoid(current[inside], window) / (window[-1] - window[0])
    return -volts * float(mean)


def sequencer_power(folder):
    """The routed sequencer's power with its parasitics and the bench's activity, from OpenSTA."""
    command = [sys.executable, "-m", "signshare.sequencer_power", "--out", str(folder),
               "--row", "5", "--release", "6", "--length", "1140"]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise PostError(f"sequencer power failed: {result.stderr.strip()}")
    for line in result.stdout.splitlines():
        name, _, value = line.partition("=")
        if name.strip() == "sequencer_mw":
            return float(value) * 1e-3
    raise PostError("sequencer power printed no sequencer_mw")


def power_bench():
    data, stim = _load("power", ["time", "i(vvdd)", "i(vvdrv)"])
    vdd = _vdd()
    start = stim["first_chip_s"]
    analog = (supply_power(data["time"], data["i(vvdd)"], vdd, start)
              + supply_power(data["time"], data["i(vvdrv)"], vdd, start))
    logic = sequencer_power(Path(os.environ["SIGNOFF_DIR"]) / "sequencer")
    print(f"analog and sequencer power: {analog * 1e3:.4f} mW and {logic * 1e3:.4f} mW",
          file=sys.stderr)
    print(f"total_mw = {(analog + logic) * 1e3:.4f}")


BENCHES = {
    "function": function_bench,
    "transfer": transfer_bench,
    "orthogonal": orthogonal_bench,
    "supply": supply_bench,
    "power": power_bench,
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m signshare.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[0]]()
    except (PostError, waves.WaveError, KeyError, json.JSONDecodeError) as error:
        print(f"signshare.post {argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

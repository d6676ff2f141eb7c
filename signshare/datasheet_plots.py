"""Plots for the datasheet from a signoff run, the supply phase sweep and the bit-error sweep."""

import argparse
import csv
import json
import re
import shutil
import sys
import tomllib
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from signshare import plot, post, sweep, waves  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
PLOTS = ("transfer", "orthogonal", "supply_phase", "function_tt", "ber")
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"
FUNCTION_COLUMNS = ["time", "v(outp)", "v(outn)", "v(hold)", "v(bit)", "v(bit_valid)"]
SIZE = (6.4, 3.6)
DPI = 100

# post prints the gain with five decimals
GAIN_PRINTED = 5e-6

# post prints the residual with four decimals
RESIDUAL_PRINTED = 5e-5


class PlotError(ValueError):
    pass


# run folders

def netlist_label(folders):
    """'extracted bank' where each deck's cells.spice holds Magic's bank, else 'schematic'."""
    labels = set()
    for folder in folders:
        cells = Path(folder) / "cells.spice"
        if not cells.is_file():
            raise PlotError(f"{cells} is missing")
        with cells.open() as handle:
            head = [handle.readline() for _ in range(5)]
        extracted = any(line.startswith("* bank, extracted by Magic") for line in head)
        labels.add("extracted bank" if extracted else "schematic")
    if not labels:
        raise PlotError("no run folder to take the netlist from")
    if len(labels) > 1:
        raise PlotError(f"the runs mix netlists ({', '.join(sorted(labels))})")
    return labels.pop()


def deck_vdd(folder):
    """The supply that signoff gave the deck, as its .param vdd line."""
    deck = Path(folder) / "run.sp"
    if not deck.is_file():
        raise PlotError(f"{deck} is missing")
    for line in deck.read_text().splitlines():
        words = line.lower().split()
        if len(words) == 2 and words[0] == ".param" and words[1].startswith("vdd="):
            try:
                return float(words[1][4:])
            except ValueError:
                break
    raise PlotError(f"{deck}: no numeric .param vdd line")


def printed_figure(path, name):
    """A figure that a post script printed as `name = number`."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    found = []
    for line in path.read_text().splitlines():
        key, equals, value = line.partition("=")
        if equals and key.strip() == name:
            try:
                found.append(float(value))
            except ValueError:
                raise PlotError(f"{path}: not a number in '{line.strip()}'") from None
    if len(found) != 1:
        raise PlotError(f"{path}: {len(found)} lines of {name}, one expected")
    return found[0]


def spec_row(limits, name):
    """A row of the specification's limits file."""
    path = Path(limits)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    try:
        rows = tomllib.loads(path.read_text()).get("spec", [])
    except tomllib.TOMLDecodeError as error:
        raise PlotError(f"{path}: {error}") from None
    for row in rows:
        if row.get("name") == name:
            return row
    raise PlotError(f"{path}: no row {name}")


# transfer

def read_transfer_stimulus(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing: run make first")
    try:
        stim = json.loads(path.read_text())
        amplitudes = [float(value) for value in stim["amplitudes_mv"]]
        chip = float(stim["chip_s"])
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise PlotError(f"{path}: no amplitudes_mv or chip_s ({error})") from None
    return amplitudes, chip


def transfer_points(folder, amplitudes, chip):
    """Held outputs of one corner's transfer run, read and fitted exactly as post reads them."""
    folder = Path(folder)
    data = waves.read_wrdata(folder / "transfer.dat",
                             required=["time", "v(outp)", "v(outn)", "v(hold)"])
    time = data["time"]
    diff = data["v(outp)"] - data["v(outn)"]
    instants = post.settled_instants(time, data["v(hold)"], deck_vdd(folder),
                                     post.READ_CHIPS * chip)
    if len(instants) < len(amplitudes):
        raise PlotError(f"{folder}: {len(instants)} held outputs for {len(amplitudes)} symbols")
    outputs = [1000.0 * waves.value_at(time, diff, instant)
               for instant in instants[:len(amplitudes)]]
    gain, linearity = post.line_fit(amplitudes, outputs)

    printed = printed_figure(folder / "post.log", "gain")
    if abs(gain - printed) > GAIN_PRINTED:
        raise PlotError(f"{folder}: gain {gain:.6f} differs from the {printed:.5f} that post printed")

    # least-squares line through the centroid, as np.polyfit draws it in line_fit
    offset = float(np.mean(outputs) - gain * np.mean(amplitudes))
    return {"amplitudes_mv": list(amplitudes), "outputs_mv": outputs, "gain": gain,
            "offset_mv": offset, "linearity_pct": linearity}


def transfer_data(run, stimulus, corners=CORNERS):
    amplitudes, chip = read_transfer_stimulus(stimulus)
    folders = {corner: Path(run) / "spec" / "transfer" / corner for corner in corners}
    return {"corners": {corner: transfer_points(folder, amplitudes, chip)
                        for corner, folder in folders.items()},
            "netlist": netlist_label(folders.values())}


def draw_transfer(data, target):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    span = np.linspace(-post.FULL_SCALE_MV, post.FULL_SCALE_MV, 2)
    for corner, points in data["corners"].items():
        line, = axes.plot(span, points["gain"] * span + points["offset_mv"], linewidth=0.8,
                          label=f"{corner}, G = {points['gain']:.5f}")
        axes.plot(points["amplitudes_mv"], points["outputs_mv"], "o", markersize=4,
                  color=line.get_color())
    axes.set_xlabel("correlation input (mV)")
    axes.set_ylabel("held OUTP - OUTN (mV)")
    axes.set_title(f"Transfer, {', '.join(data['corners'])}, {data['netlist']}")
    axes.grid(alpha=0.3)
    axes.legend(loc="upper left", fontsize=8)
    _save(figure, target)


# orthogonal residual

def orthogonal_data(run, limits, corner="tt"):
    """Residual of each seed from its post.log, checked against signoff's line for it in values.csv."""
    row = spec_row(limits, "orthogonal")
    samples = int(row.get("samples", 0))
    if samples < 1:
        raise PlotError(f"{limits}: the orthogonal row has no samples")

    folders = sorted((Path(run) / "spec" / "orthogonal").glob(f"{corner}_sample_*"))
    residuals = {}
    for folder in folders:
        try:
            seed = int(folder.name.rsplit("_", 1)[1])
        except ValueError:
            raise PlotError(f"{folder}: no sample number in the folder's name") from None
        residuals[seed] = printed_figure(folder / "post.log", "residual_pct")
    if len(residuals) != samples:
        raise PlotError(f"{run}: {len(residuals)} orthogonal samples at {corner}, "
                        f"the specification asks for {samples}")

    written = sample_values(Path(run) / "spec" / "values.csv", "orthogonal", "%", corner)
    if sorted(written) != sorted(residuals):
        raise PlotError(f"values.csv holds orthogonal samples {sorted(written)}, "
                        f"the run folders {sorted(residuals)}")
    for seed, residual in residuals.items():
        if abs(residual - written[seed]) > RESIDUAL_PRINTED:
            raise PlotError(f"sample {seed}: {residual:.4f}% in its post.log against "
                            f"{written[seed]:.4f}% in values.csv")

    worst_seed = max(residuals, key=lambda seed: abs(residuals[seed]))
    return {"seeds": sorted(residuals), "residuals_pct": [residuals[s] for s in sorted(residuals)],
            "worst_seed": worst_seed, "limit_pct": float(row["max"]), "corner": corner,
            "netlist": netlist_label(folders)}


def sample_values(path, name, unit, corner):
    """Figure of each sample of a row, from the lines 'CORNER sample N' that signoff writes."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise PlotError(f"{path}: expected the columns row, where, value and unit")
        lines = [line for line in reader if line["row"] == name]
    values = {}
    for line in lines:
        match = re.fullmatch(rf"{re.escape(corner)} sample (\d+)", line["where"] or "")
        if not match:
            raise PlotError(f"{path}: row {name} has the line '{line['where']}', "
                            f"not a sample at {corner}")
        if line["unit"] != unit:
            raise PlotError(f"{path}: row {name} is in '{line['unit']}', not '{unit}'")
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise PlotError(f"{path}: not a number in row {name}") from None
        if not np.isfinite(value):
            raise PlotError(f"{path}: row {name} is not finite")
        values[int(match.group(1))] = value
    if not values:
        raise PlotError(f"{path}: no line of row {name}")
    return values


def draw_orthogonal(data, target):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.bar(data["seeds"], data["residuals_pct"], width=0.6, label="residual")
    axes.axhline(data["limit_pct"], color="tab:red", linewidth=1.0,
                 label=f"specification's limit, {data['limit_pct']:g}%")
    axes.set_xticks(data["seeds"])
    axes.set_xlabel("mismatch seed")
    axes.set_ylabel("residual (% of matched)")
    axes.set_ylim(1.15 * min(0.0, min(data["residuals_pct"])),
                  1.15 * max(data["limit_pct"], max(data["residuals_pct"])))
    axes.set_title(f"Orthogonal residual, {data['corner']}, {len(data['seeds'])} seeds, "
                   f"{data['netlist']}")
    axes.grid(alpha=0.3, axis="y")
    axes.legend(loc="upper right", fontsize=8)
    _save(figure, target)


# supply error against ripple phase

def phase_deg(shift, period):
    return 360.0 * (shift % period) / period


def supply_data(values, limits, period, phases):
    try:
        points = sweep.read_points(values, "supply", "ripple_shift")
    except sweep.SweepError as error:
        raise PlotError(str(error)) from None
    units = {unit for _, _, unit, _ in points}
    corners = {corner for _, _, _, corner in points}
    if units != {"mV"}:
        raise PlotError(f"{values}: supply error in {', '.join(sorted(units))}, not mV")
    if len(corners) != 1:
        raise PlotError(f"{values}: the sweep mixes corners ({', '.join(sorted(corners))})")
    by_phase = {}
    for shift, error, _, _ in points:
        phase = round(phase_deg(shift, period), 6)
        if phase in by_phase:
            raise PlotError(f"{values}: two runs at {phase:g} degrees")
        by_phase[phase] = error
    if len(by_phase) != phases:
        raise PlotError(f"{values}: {len(by_phase)} ripple phases, {phases} expected")

    shift, error, _, corner = sweep.worst(points)
    folders = sorted((Path(values).parent / "supply").glob(f"{corner}_ripple_shift_*"))
    return {"phases_deg": sorted(by_phase), "errors_mv": [by_phase[p] for p in sorted(by_phase)],
            "worst_phase_deg": phase_deg(shift, period), "worst_mv": error,
            "limit_mv": float(spec_row(limits, "supply")["max"]), "corner": corner,
            "netlist": netlist_label(folders)}


def draw_supply(data, target):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.plot(data["phases_deg"], data["errors_mv"], "o-", markersize=4, linewidth=0.8,
              label="supply error")
    axes.axhline(data["limit_mv"], color="tab:red", linewidth=1.0,
                 label=f"specification's limit, {data['limit_mv']:g} mV")
    axes.set_xticks(range(0, 360, 45))
    axes.set_xlabel("ripple phase from the share edge (degrees)")
    axes.set_ylabel("supply error (mV)")
    axes.set_ylim(1.15 * min(0.0, min(data["errors_mv"])),
                  1.15 * max(data["limit_mv"], max(data["errors_mv"])))
    axes.set_title(f"Supply error against ripple phase, {data['corner']}, {data['netlist']}")
    axes.grid(alpha=0.3)
    axes.legend(loc="center right", fontsize=8)
    _save(figure, target)


# function bench and bit-error rate

def function_data(run, corner="tt"):
    folder = Path(run) / "spec" / "function" / corner
    source = folder / "function.dat"
    waves.read_wrdata(source, required=FUNCTION_COLUMNS)
    return {"source": source, "netlist": netlist_label([folder])}


def draw_function(data, target):
    try:
        return plot.plot(data["source"], target, title=f"Function bench, tt, {data['netlist']}")
    except waves.WaveError as error:
        raise PlotError(str(error)) from None


def ber_data(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing: run make ber first")
    with path.open("rb") as handle:
        if handle.read(len(PNG_SIGNATURE)) != PNG_SIGNATURE:
            raise PlotError(f"{path} is not a PNG file")
    return {"source": path}


def copy_ber(data, target):
    shutil.copyfile(data["source"], target)


def _save(figure, target):
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


# command line

def summary(name, data):
    if name == "transfer":
        return ", ".join(f"{corner} G = {points['gain']:.5f}"
                         for corner, points in data["corners"].items()) + f" ({data['netlist']})"
    if name == "orthogonal":
        worst = data["residuals_pct"][data["seeds"].index(data["worst_seed"])]
        return f"worst {worst:.4f}% at seed {data['worst_seed']} ({data['netlist']})"
    if name == "supply_phase":
        return (f"worst {data['worst_mv']:.4f} mV at {data['worst_phase_deg']:.1f} degrees "
                f"({data['netlist']})")
    if name == "function_tt":
        return f"from {data['source']} ({data['netlist']})"
    return f"copied from {data['source']}"


def main(argv=None):
    arguments = argparse.ArgumentParser(prog="python3 -m signshare.datasheet_plots")
    arguments.add_argument("--run", default="build/signoff/correlator",
                           help="folder of a whole signoff run")
    arguments.add_argument("--sweep", default="build/sweep/supply_tt/spec/values.csv",
                           help="values.csv of the ripple phase sweep")
    arguments.add_argument("--stimulus", default="build/stim/transfer.json")
    arguments.add_argument("--limits", default="signoff/correlator.limits.toml")
    arguments.add_argument("--ber", default="build/model/ber.png", help="plot of make ber")
    arguments.add_argument("--period", type=float, default=1e-7, help="ripple period (s)")
    arguments.add_argument("--phases", type=int, default=8, help="ripple phases in the sweep")
    arguments.add_argument("--corners", default=",".join(CORNERS), help="corners of the transfer plot")
    arguments.add_argument("--only", default=",".join(PLOTS), help="plots to draw")
    arguments.add_argument("--out", required=True, help="folder for the PNG files")
    options = arguments.parse_args(argv)

    chosen = [name for name in options.only.split(",") if name]
    unknown = set(chosen) - set(PLOTS)
    if unknown or not chosen:
        print(f"datasheet_plots: --only takes {','.join(PLOTS)}", file=sys.stderr)
        return 2
    corners = [name for name in options.corners.split(",") if name]

    readers = {
        "transfer": lambda: transfer_data(options.run, options.stimulus, corners),
        "orthogonal": lambda: orthogonal_data(options.run, options.limits),
        "supply_phase": lambda: supply_data(options.sweep, options.limits, options.period,
                                            options.phases),
        "function_tt": lambda: function_data(options.run),
        "ber": lambda: ber_data(options.ber),
    }
    writers = {"transfer": draw_transfer, "orthogonal": draw_orthogonal,
               "supply_phase": draw_supply, "function_tt": draw_function, "ber": copy_ber}

    # every input is read before the first file is written, so a failed run leaves no plot
    try:
        data = {name: readers[name]() for name in chosen}
    except (PlotError, post.PostError, waves.WaveError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1

    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in chosen:
        try:
            writers[name](data[name], out / f"{name}.png")
        except PlotError as error:
            print(f"datasheet_plots: {error}", file=sys.stderr)
            return 1
        print(f"{out / (name + '.png')}: {summary(name, data[name])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

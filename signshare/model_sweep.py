"""Runs of the real-number model in Icarus: dynamic range, bit-error rate and the orthogonal residual."""

import argparse
import math
import random
import re
import shutil
import statistics
import subprocess
import sys
from pathlib import Path

from signshare import chips, stimulus

WANTED_ROW = 5
OTHER_ROWS = (19, 42, 60)
PILOT_ROW = 0
ORTHOGONAL_ROW = 37
FULL_SCALE = stimulus.FULL_SCALE
TARGET_BER = 1e-3
MODEL_SEEDS = 8
COMPARATOR_SIGMAS = 3
SOURCES = ("rtl/sequencer.sv", "model/correlator_model.sv", "model/correlator_model_run.sv")


class SweepError(ValueError):
    pass


# stimulus

def symbol_plan(amplitudes, symbols_each, seed, pilot=False):
    """(wanted amplitude, wanted bit, other users' signed amplitudes) for every symbol.

    The wanted user sends a random bit each symbol. With four users the three others do too
    and share what the wanted user leaves of the 200 mV full scale, so no chip exceeds it.
    With a pilot, row 0 carries the wanted amplitude and no data, as in "A 75mW 128MHz
    DS-CDMA Baseband Correlator for High-Speed Wireless Applications" (Experimental
    Results), so amplitudes stop at half the full scale.
    """
    if symbols_each < 2:
        raise SweepError("at least two symbols an amplitude are needed")
    top = FULL_SCALE / 2 if pilot else FULL_SCALE
    generator = random.Random(seed)
    plan = []
    for amplitude in amplitudes:
        if not 0 < amplitude <= top + 1e-15:
            raise SweepError(f"amplitude {amplitude} V is outside (0, {top}]")
        share = (FULL_SCALE - amplitude) / len(OTHER_ROWS)
        for _ in range(symbols_each):
            bit = generator.choice((1, -1))
            if pilot:
                others = [amplitude]
            else:
                others = [share * generator.choice((1, -1)) for _ in OTHER_ROWS]
            plan.append((amplitude, bit, others))
    return plan


def plan_chips(plan, pilot=False):
    symbols = len(plan)
    users = [stimulus.User(WANTED_ROW, [amplitude * bit for amplitude, bit, _ in plan])]
    for index, row in enumerate((PILOT_ROW,) if pilot else OTHER_ROWS):
        users.append(stimulus.User(row, [others[index] for _, _, others in plan]))
    return stimulus.chip_values(users, symbols * chips.CHIPS_PER_SYMBOL)


def write_chips(path, values):
    Path(path).write_text(f"{len(values)}\n" + "".join(f"{value:.9e}\n" for value in values))


# Icarus

def build(folder, root=".", seeds=1):
    """Compile the sequencer, seeds models and their runner against folder/model_params.svh."""
    folder = Path(folder)
    if not (folder / "model_params.svh").is_file():
        raise SweepError(f"{folder / 'model_params.svh'} is missing")
    if seeds < 1:
        raise SweepError(f"{seeds} model seeds asked for")
    iverilog = shutil.which("iverilog")
    if not iverilog or not shutil.which("vvp"):
        raise SweepError("iverilog or vvp is not installed")
    target = folder / f"model_{seeds}.vvp"
    if target.exists():
        target.unlink()
    command = [iverilog, "-g2012", f"-DMODEL_SEEDS={seeds}", "-I", str(folder), "-o", str(target)]
    command += [str(Path(root) / source) for source in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise SweepError("iverilog failed: " + (result.stderr or result.stdout).strip())
    return target


def run_models(program, folder, values, row=WANTED_ROW, quiet=False, matched=False,
               name="model", errors=None):
    """Held outputs (V), decisions (0/1) and comparator trip points (V) of every model in
    the program, each a list in model order. quiet leaves the noise out, matched the
    mismatch, and errors names a file of cell errors for the models to take."""
    folder = Path(folder)
    chip_file = folder / f"{name}_chips.txt"
    out_file = folder / f"{name}_out.txt"
    write_chips(chip_file, values)
    if out_file.exists():
        out_file.unlink()
    command = ["vvp", "-n", str(program), f"+chips={chip_file}", f"+row={row}", f"+out={out_file}"]
    if quiet:
        command.append("+model_quiet")
    if matched:
        command.append("+model_matched")
    if errors is not None:
        command.append(f"+cell_errors={errors}")
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SweepError(f"vvp failed, see {folder / (name + '.log')}")
    return read_output(out_file, len(values) // chips.CHIPS_PER_SYMBOL)


def run(program, folder, values, row=WANTED_ROW, quiet=False, name="model"):
    """Held outputs and decisions of the first model. A quiet run is the nominal model, with
    neither noise nor mismatch, as the comparison with the transistors needs."""
    held, bits, _ = run_models(program, folder, values, row, quiet=quiet, matched=quiet, name=name)
    return held[0], bits[0]


def read_output(path, symbols):
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: the model wrote no output")
    held, bits, trips = {}, {}, {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        try:
            if len(words) == 3 and words[0] == "trip":
                model, value = int(words[1]), float(words[2])
                if not math.isfinite(value):
                    raise ValueError
                trips[model] = value
                continue
            if len(words) != 4:
                raise ValueError
            kind, index, model, value = words[0], int(words[1]), int(words[2]), words[3]
            if kind == "held":
                held.setdefault(model, {})[index] = float(value)
                if not math.isfinite(held[model][index]):
                    raise ValueError
            elif kind == "bit" and value in ("0", "1"):
                bits.setdefault(model, {})[index] = int(value)
            else:
                raise ValueError
        except ValueError:
            raise SweepError(f"{path}:{number}: not 'held N MODEL V', 'bit N MODEL 0|1' or "
                             f"'trip MODEL V': {line.strip()}") from None
    models = sorted(held)
    if not models or models != list(range(len(models))):
        raise SweepError(f"{path}: held outputs for models {models}")
    if sorted(bits) != models or sorted(trips) != models:
        raise SweepError(f"{path}: decisions or trip points missing for some of {len(models)} models")
    for model in models:
        if sorted(held[model]) != list(range(symbols)):
            raise SweepError(f"{path}: model {model} has {len(held[model])} held outputs for {symbols} symbols")
        # the last symbol's decision comes after its held output is read
        count = len(bits[model])
        if sorted(bits[model]) != list(range(count)) or count < symbols - 1:
            raise SweepError(f"{path}: model {model} has {count} decisions for {symbols} symbols")
    return ([[held[model][index] for index in range(symbols)] for model in models],
            [[bits[model][index] for index in range(len(bits[model]))] for model in models],
            [trips[model] for model in models])


# statistics

def q_function(x):
    return 0.5 * math.erfc(x / math.sqrt(2))


def predicted_ber(signal, offset, spread):
    """Bit-error rate of a decision at zero on signal x bit + offset with Gaussian noise of
    rms spread, both bits equally likely."""
    if spread <= 0:
        return 0.0 if signal > abs(offset) else 1.0
    return (q_function((signal + offset) / spread) + q_function((signal - offset) / spread)) / 2


def amplitude_statistics(plan, held, bits, trip=0.0):
    """For each amplitude: the signal, offset and noise of the held outputs, the bit-error
    rate that they predict for a Gaussian noise, the rate of BIT with the comparator's trip
    point, and the errors counted in the decisions."""
    groups = {}
    for index, (amplitude, bit, _) in enumerate(plan):
        groups.setdefault(amplitude, []).append(index)
    rows = []
    for amplitude, indices in groups.items():
        signs = [plan[index][1] for index in indices]
        values = [held[index] for index in indices]
        if len(set(signs)) < 2:
            raise SweepError(f"the data at {amplitude * 1e3:g} mV never changes sign")
        plus = [value for value, sign in zip(values, signs) if sign > 0]
        minus = [value for value, sign in zip(values, signs) if sign < 0]
        signal = (sum(plus) / len(plus) - sum(minus) / len(minus)) / 2
        offset = (sum(plus) / len(plus) + sum(minus) / len(minus)) / 2
        residual = [value - offset - signal * sign for value, sign in zip(values, signs)]
        spread = math.sqrt(sum(value ** 2 for value in residual) / max(len(residual) - 2, 1))
        errors = sum(1 for index, sign in zip(indices, signs)
                     if index < len(bits) and bits[index] != (1 if sign > 0 else 0))
        decided = sum(1 for index in indices if index < len(bits))
        rows.append({"amplitude": amplitude, "signal": signal, "offset": offset, "noise": spread,
                     "predicted_ber": predicted_ber(signal, offset, spread),
                     "bit_ber": predicted_ber(signal, offset - trip, spread),
                     "errors": errors, "decisions": decided})
    return sorted(rows, key=lambda row: row["amplitude"])


def shifted(rows, trip):
    """The rows with the rate of a comparator that trips at trip, in place of the held output's."""
    return [dict(row, predicted_ber=predicted_ber(row["signal"], row["offset"] - trip, row["noise"]))
            for row in rows]


def smallest_amplitude(rows, target=TARGET_BER):
    """Smallest amplitude whose predicted bit-error rate meets target, interpolated in
    log amplitude against log BER between the grid points that straddle it."""
    ordered = sorted(rows, key=lambda row: row["amplitude"])
    if not ordered or ordered[-1]["predicted_ber"] > target:
        raise SweepError("no amplitude of the sweep meets the bit-error target")
    if ordered[0]["predicted_ber"] <= target:
        raise SweepError(f"the smallest amplitude, {ordered[0]['amplitude'] * 1e3:g} mV, already "
                         "meets the bit-error target: extend the sweep downwards")
    for low, high in zip(ordered, ordered[1:]):
        if low["predicted_ber"] > target >= high["predicted_ber"]:
            floor = 1e-300
            y0, y1 = math.log(max(low["predicted_ber"], floor)), math.log(max(high["predicted_ber"], floor))
            x0, x1 = math.log(low["amplitude"]), math.log(high["amplitude"])
            fraction = (math.log(target) - y0) / (y1 - y0)
            return math.exp(x0 + fraction * (x1 - x0))
    raise SweepError("the predicted bit-error rate does not fall with amplitude")


def dynamic_range_db(rows, target=TARGET_BER, largest=FULL_SCALE):
    return 20 * math.log10(largest / smallest_amplitude(rows, target))


def bit_range_db(rows, trip, target=TARGET_BER):
    """Dynamic range of BIT with the comparator's trip point at +trip or -trip, the worse."""
    return min(dynamic_range_db(shifted(rows, sign * trip), target) for sign in (1, -1))


def median_and_worst(values, worst=min):
    if not values:
        raise SweepError("no model seed to take a median of")
    return statistics.median(values), worst(values)


def db_grid(top_db, step_db):
    """Amplitudes from full scale down to top_db below it."""
    count = int(round(top_db / step_db))
    return [FULL_SCALE * 10 ** (-step * step_db / 20) for step in range(count + 1)]


def sweep(folder, amplitudes, symbols_each, seed=1, root=".", seeds=MODEL_SEEDS, pilot=False,
          name="sweep", program=None):
    """Statistics of every model seed: a list of rows for each, with its comparator's trip."""
    program = program or build(folder, root, seeds)
    plan = symbol_plan(amplitudes, symbols_each, seed, pilot)
    held, bits, trips = run_models(program, folder, plan_chips(plan, pilot), name=name)
    return [amplitude_statistics(plan, held[model], bits[model], trips[model])
            for model in range(len(held))]


def orthogonal_residuals(program, folder):
    """Residual of each model seed as the orthogonal bench reads it: one user at +200 mV
    matched on row 5 in bank A, then on row 37 in bank B read on row 5, no noise, with the
    mismatch and the static offset (% of the matched output)."""
    users = [stimulus.User(WANTED_ROW, [FULL_SCALE, 0.0]), stimulus.User(ORTHOGONAL_ROW, [0.0, FULL_SCALE])]
    values = stimulus.chip_values(users, 2 * chips.CHIPS_PER_SYMBOL)
    held, _, _ = run_models(program, folder, values, WANTED_ROW, quiet=True, name="orthogonal")
    residuals = []
    for model, (matched, orthogonal) in enumerate(held):
        if abs(matched) < 1e-3:
            raise SweepError(f"model seed {model + 1}: matched output of {matched * 1e3:.3f} mV")
        residuals.append(abs(orthogonal) / abs(matched) * 100)
    return residuals


def comparator_sigma(path):
    """COMPARATOR_SIGMA of a model_params.svh, in volts."""
    found = re.findall(r"\.COMPARATOR_SIGMA\(([^)]*)\)", Path(path).read_text())
    if len(found) != 1:
        raise SweepError(f"{path}: no single COMPARATOR_SIGMA")
    try:
        value = float(found[0])
    except ValueError:
        raise SweepError(f"{path}: COMPARATOR_SIGMA is not a number: {found[0]}") from None
    if not math.isfinite(value) or value < 0:
        raise SweepError(f"{path}: COMPARATOR_SIGMA of {found[0]}")
    return value


# reports

def markdown(rows, title):
    lines = [f"{title}", "",
             "| Wanted amplitude (mV) | Below full scale (dB) | Signal (mV) | Noise (uV rms) "
             "| Predicted BER | Errors | Decisions |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['amplitude'] * 1e3:.3f} | {20 * math.log10(FULL_SCALE / row['amplitude']):.1f} "
                     f"| {row['signal'] * 1e3:.4f} | {row['noise'] * 1e6:.1f} "
                     f"| {row['predicted_ber']:.3g} | {row['errors']} | {row['decisions']} |")
    return "\n".join(lines) + "\n"


def ber_markdown(per_seed, title):
    """One line an amplitude over every seed: the held output's predicted rate (median and
    worst seed), and BIT's errors counted against those that each seed's trip predicts."""
    lines = [f"{title}", "",
             "| Wanted amplitude (mV) | Below full scale (dB) | Predicted BER, median seed "
             "| Worst seed | BIT errors | Expected from each seed's trip | Decisions |",
             "|---|---|---|---|---|---|---|"]
    for index, row in enumerate(per_seed[0]):
        rates = [rows[index]["predicted_ber"] for rows in per_seed]
        errors = sum(rows[index]["errors"] for rows in per_seed)
        expected = sum(rows[index]["bit_ber"] * rows[index]["decisions"] for rows in per_seed)
        decisions = sum(rows[index]["decisions"] for rows in per_seed)
        lines.append(f"| {row['amplitude'] * 1e3:.3f} | {20 * math.log10(FULL_SCALE / row['amplitude']):.1f} "
                     f"| {statistics.median(rates):.3g} | {max(rates):.3g} | {errors} "
                     f"| {expected:.1f} | {decisions} |")
    return "\n".join(lines) + "\n"


def seed_markdown(ranges, paper, bits):
    lines = ["| Model seed | Dynamic range, four users (dB) | One user and a pilot (dB) "
             "| BIT at 3 sigma of comparator offset (dB) |",
             "|---|---|---|---|"]
    for seed, values in enumerate(zip(ranges, paper, bits), start=1):
        lines.append(f"| {seed} | " + " | ".join(f"{value:.1f}" for value in values) + " |")
    for label, pick in (("median", statistics.median), ("worst", min)):
        lines.append(f"| {label} | " + " | ".join(f"{pick(values):.1f}" for values in (ranges, paper, bits)) + " |")
    return "\n".join(lines) + "\n"


def plot(per_seed, path, title, counted=False):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot, ticker

    figure, axes = pyplot.subplots(figsize=(5, 3.4), dpi=100)
    for seed, rows in enumerate(per_seed, start=1):
        amplitudes = [row["amplitude"] * 1e3 for row in rows]
        axes.loglog(amplitudes, [max(row["predicted_ber"], 1e-12) for row in rows], "-",
                    color="tab:blue", linewidth=0.8, alpha=0.7,
                    label="predicted from the held outputs, each seed" if seed == 1 else None)
    if counted:
        amplitudes = [row["amplitude"] * 1e3 for row in per_seed[0]]
        measured = []
        for index, amplitude in enumerate(amplitudes):
            errors = sum(rows[index]["errors"] for rows in per_seed)
            decisions = sum(rows[index]["decisions"] for rows in per_seed)
            if decisions and errors:
                measured.append((amplitude, errors / decisions))
        if measured:
            axes.loglog(*zip(*measured), "s", color="tab:orange", label="BIT errors counted, all seeds")
        axes.set_xticks(amplitudes)
        axes.xaxis.set_major_formatter(ticker.FormatStrFormatter("%.2f"))
    else:
        axes.xaxis.set_major_formatter(ticker.FormatStrFormatter("%g"))
    axes.xaxis.set_minor_formatter(ticker.NullFormatter())
    axes.axhline(TARGET_BER, color="gray", linestyle=":")
    axes.set_xlabel("wanted user's amplitude (mV)")
    axes.set_ylabel("bit-error rate")
    axes.set_ylim(1e-7, 1)
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main(argv=None):
    arguments = argparse.ArgumentParser(prog="python3 -m signshare.model_sweep")
    arguments.add_argument("kind", choices=("ber", "dynamic_range"))
    arguments.add_argument("--params", required=True, help="model_params.svh of one corner")
    arguments.add_argument("--out", required=True, help="output folder")
    arguments.add_argument("--symbols", type=int, default=None, help="symbols an amplitude")
    arguments.add_argument("--seed", type=int, default=1, help="seed of the users' data")
    options = arguments.parse_args(argv)

    folder = Path(options.out)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        params = Path(options.params)
        if not params.is_file():
            raise SweepError(f"{params} is missing")
        shutil.copyfile(params, folder / "model_params.svh")
        corner = params.stem
        if options.kind == "dynamic_range":
            symbols = options.symbols or 200
            title = f"Model at {corner}, four users, {MODEL_SEEDS} seeds, {symbols} symbols an amplitude"
            per_seed = sweep(folder, db_grid(72, 3), symbols, options.seed)
            paper = sweep(folder, [amplitude / 2 for amplitude in db_grid(66, 3)], symbols,
                          options.seed, pilot=True, name="pilot")
            trip = COMPARATOR_SIGMAS * comparator_sigma(params)
            ranges = [dynamic_range_db(rows) for rows in per_seed]
            pilot = [dynamic_range_db(rows, largest=FULL_SCALE / 2) for rows in paper]
            bits = [bit_range_db(rows, trip) for rows in per_seed]
            program = build(folder, ".", MODEL_SEEDS)
            residuals = orthogonal_residuals(program, folder)
            text = (f"{title}\n\n" + seed_markdown(ranges, pilot, bits)
                    + f"\nThe dynamic range is full scale (200 mV) over the smallest wanted amplitude "
                    f"whose predicted bit-error rate on the held output is {TARGET_BER:g}. With one "
                    f"user and a pilot of equal amplitude it is the largest user amplitude (100 mV) "
                    f"over that smallest one. BIT's range takes a comparator that trips at "
                    f"{trip * 1e3:.2f} mV, three sigma, on the side that costs more.\n\n"
                    f"Orthogonal residual, one user at +200 mV (% of matched): "
                    + ", ".join(f"{value:.4f}" for value in residuals)
                    + f"; median {statistics.median(residuals):.4f}, worst {max(residuals):.4f}.\n")
            plot(per_seed, folder / "dynamic_range.png", title)
        else:
            symbols = options.symbols or 2000
            title = f"Model at {corner}, four users, {MODEL_SEEDS} seeds, {symbols} symbols an amplitude"
            amplitudes = [FULL_SCALE * 10 ** (-db / 20) for db in (60, 57, 54, 51, 48, 46, 44)]
            per_seed = sweep(folder, amplitudes, symbols, options.seed)
            text = ber_markdown(per_seed, title)
            plot(per_seed, folder / "ber.png", title, counted=True)
        (folder / f"{options.kind}.md").write_text(text)
    except (SweepError, ValueError, OSError) as error:
        print(f"signshare.model_sweep: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())

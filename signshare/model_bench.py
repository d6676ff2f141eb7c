"""Model bench: block runs for the model's parameters, the transistor comparison and the sweeps."""

import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from signshare import model_netlist, model_stimulus, model_sweep, noise, sequencer_trace, stimulus

BLOCK_DECKS = ("follower", "share", "noise")
SETTLED_LIMIT = 1e-3
SETTLED_FLOOR = 20e-6
LOG_ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                        r"unknown model type|could not find", re.IGNORECASE | re.MULTILINE)
SWEEP_SYMBOLS = 48
SWEEP_TOP_DB = 66
SWEEP_STEP_DB = 6

# mismatch runs: seeds of the cell's Monte Carlo and of the comparator, as signoff numbers
# a row's samples
CELL_SEEDS = tuple(range(1, 51))
COMPARATOR_SEEDS = tuple(range(1, 31))
CELL_AMPLITUDE = 0.2
CELL_PASS = 24e-9
CELL_SETTLED = 20e-9
CELL_READ = 23e-9
CELL_SETTLED_FLOOR = 0.1e-6
COMPARATOR_STEPS = 8


class BenchError(RuntimeError):
    pass


# run folder and decks

def environment(env):
    needed = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_CORNER")
    missing = [name for name in needed if not env.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set: run through signoff")
    setup = {name: env[name] for name in needed}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(setup[name]).is_file():
            raise BenchError(f"{name} names {setup[name]}, which is missing")
    netlist = Path(setup["SIGNOFF_NETLIST"]).read_text()
    for cell in ("bank", "driver_slice", "phase_gen", "line_buffer", "follower"):
        if not re.search(rf"^\.subckt {cell}\b", netlist, re.MULTILINE | re.IGNORECASE):
            raise BenchError(f"signoff's netlist has no subcircuit {cell}: list it in the bench's cell")
    return setup


def expand(text, setup, root):
    return (text.replace("$SIGNOFF_HEADER", setup["SIGNOFF_HEADER"])
            .replace("$SIGNOFF_NETLIST", setup["SIGNOFF_NETLIST"])
            .replace("$ROOT", str(root)))


def noise_deck(text):
    """benches/noise.sp with signoff's header and netlist in place of its schematic bank."""
    lines = text.splitlines()
    include = [index for index, line in enumerate(lines)
               if line.strip().lower() == ".include $root/spice/bank.spice"]
    if len(include) != 1:
        raise BenchError("benches/noise.sp no longer includes spice/bank.spice once")
    del lines[include[0]]
    lines[1:1] = [".include $SIGNOFF_HEADER", ".include $SIGNOFF_NETLIST"]
    return "\n".join(lines) + "\n"


def prepare(folder, setup, root):
    folder = Path(folder)
    root = Path(root)
    for name in ("follower", "share", "gain"):
        source = root / "benches" / "model" / f"{name}.sp"
        if not source.is_file():
            raise BenchError(f"{source} is missing")
        (folder / f"{name}.sp").write_text(expand(source.read_text(), setup, root))
    (folder / "noise.sp").write_text(expand(noise_deck((root / "benches" / "noise.sp").read_text()),
                                            setup, root))
    (folder / "share_bank.spice").write_text(model_stimulus.share_text())
    (folder / "gain_stimulus.spice").write_text(model_stimulus.gain_text())
    binary = sequencer_trace.compile_trace(root, folder)
    trace = sequencer_trace.run_trace(binary, folder, model_stimulus.GAIN_ROW, model_stimulus.gain_stop())
    nets = sequencer_trace.output_nets((root / "spice" / "correlator.spice").read_text())
    model_netlist.write_bank_a(root, folder,
                               sequencer=sequencer_trace.source_cards(sequencer_trace.parse(trace), nets))


OUTPUTS = {"follower": "follower.dat", "share": "share.dat", "noise": "noise_bench.txt",
           "gain": "gain.dat"}


def run_process(argv, folder, log):
    """Exit code and CPU seconds of one process. Its own rusage is read, because the
    comparison run goes on beside the other decks and RUSAGE_CHILDREN would mix them."""
    process = subprocess.Popen(argv, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    try:
        _, status, usage = os.wait4(process.pid, 0)
    except BaseException:
        process.kill()
        process.wait()
        raise
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def run_deck(folder, name, output=None):
    """Run one deck with ngspice in folder and return its CPU seconds."""
    folder = Path(folder)
    output = folder / (output or OUTPUTS[name])
    if output.exists():
        output.unlink()
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise BenchError("ngspice is not installed")
    with open(folder / f"{name}.log", "w") as log:
        returncode, cpu = run_process([ngspice, "-b", f"{name}.sp"], folder, log)
    text = (folder / f"{name}.log").read_text(errors="replace")
    if returncode != 0:
        raise BenchError(f"ngspice failed on {name}.sp (exit {returncode}), see {name}.log")
    found = LOG_ERRORS.search(text)
    if found:
        raise BenchError(f"{name}.log reports '{found.group(0).strip()}'")
    if not output.is_file():
        raise BenchError(f"{name}.sp wrote no {output.name}")
    return cpu


# waveforms

def read_table(path, columns):
    """Columns of a wrdata file with wr_singlescale and wr_vecnames set, the scale first."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise BenchError(f"{path}: no samples")
    names = [name.lower() for name in lines[0].split()]
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise BenchError(f"{path}: a line is not numbers") from None
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: ragged or not finite")
    table = {name: data[:, index] for index, name in enumerate(names)}
    for column in columns:
        if column.lower() not in table:
            raise BenchError(f"{path}: no column {column}")
    table["scale"] = data[:, 0]
    if np.any(np.diff(table["scale"]) <= 0):
        raise BenchError(f"{path}: the scale does not rise")
    return table


def value_at(table, column, instant):
    scale = table["scale"]
    if not scale[0] <= instant <= scale[-1]:
        raise BenchError(f"{column} is wanted at {instant:.4g}, outside the run ({scale[0]:.4g} to {scale[-1]:.4g})")
    return float(np.interp(instant, scale, table[column.lower()]))


def differential(table, positive, negative, instant):
    return value_at(table, positive, instant) - value_at(table, negative, instant)


# block figures

def settled(early, late):
    """Within 0.1% of the later value, or 20 uV near zero."""
    return abs(late - early) <= max(SETTLED_LIMIT * abs(late), SETTLED_FLOOR)


def share_figures(table, full_scale=0.2):
    """r and G at each amplitude, the offset, and k_supply from the share run."""
    reads, step = model_stimulus.share_instants()
    held = {}
    for read in reads:
        bus = differential(table, "v(folp)", "v(foln)", read["held"])
        out = differential(table, "v(outp)", "v(outn)", read["held"])
        early = differential(table, "v(outp)", "v(outn)", read["settled"])
        if not settled(early, out):
            raise BenchError(f"share pass at {read['amplitude'] * 1e3:g} mV has not settled: "
                             f"{early * 1e3:.4f} then {out * 1e3:.4f} mV")
        held[read["amplitude"]] = (bus, out)
    ratio, gain = {}, {}
    for amplitude in sorted(abs(value) for value in held if value > 0):
        if -amplitude not in held:
            raise BenchError(f"share run has +{amplitude} V without its negative")
        ratio[amplitude] = (held[amplitude][0] - held[-amplitude][0]) / (2 * amplitude)
        gain[amplitude] = (held[amplitude][1] - held[-amplitude][1]) / (2 * amplitude)
    if full_scale not in ratio:
        raise BenchError("share run has no full-scale pass")
    if 0.0 not in held:
        raise BenchError("share run has no zero pass")
    before = differential(table, "v(outp)", "v(outn)", step["before"])
    after = differential(table, "v(outp)", "v(outn)", step["after"])
    return {"ratio": ratio, "gain": gain, "offset": held[0.0][1],
            "k_supply": (after - before) / model_stimulus.VDRV_STEP}


def follower_gain(table, level):
    """a_f between bus differentials of -level and +level, from the DC sweep."""
    bus = table["scale"]
    if not (bus[0] <= -abs(level) and abs(level) <= bus[-1]):
        raise BenchError(f"follower sweep does not reach +/-{level:.4g} V")
    out = table["v(outp)"] - table["v(outn)"]
    return float((np.interp(level, bus, out) - np.interp(-level, bus, out)) / (2 * level))


def follower_offset(table):
    bus = table["scale"]
    out = table["v(outp)"] - table["v(outn)"]
    return float(np.interp(0.0, bus, out))


def small_loss(gains, full_scale=0.2):
    """Gain lost at small correlations, L in G a - L a (1 - (a / full scale)^2), fitted to
    the gains below full scale with weights a^2, since their errors are absolute."""
    if full_scale not in gains:
        raise BenchError("no full-scale gain to refer the loss to")
    top = gains[full_scale]
    smaller = [amplitude for amplitude in gains if amplitude < full_scale]
    if not smaller:
        raise BenchError("no gain below full scale to fit the loss to")
    numerator = denominator = 0.0
    for amplitude in smaller:
        basis = 1 - (amplitude / full_scale) ** 2
        weight = amplitude ** 2
        numerator += weight * (top - gains[amplitude]) * basis
        denominator += weight * basis ** 2
    return numerator / denominator


def parameters(share, follower, noise_volts, full_scale=0.2):
    """Model parameters: r from the bank, a_f from the follower at the bus levels of each pass."""
    gains = {}
    for amplitude, ratio in share["ratio"].items():
        gains[amplitude] = ratio * follower_gain(follower, ratio * amplitude)
    r = share["ratio"][full_scale]
    a_f = follower_gain(follower, r * full_scale)
    return {"r": r, "a_f": a_f, "gain": r * a_f, "small_loss": small_loss(gains, full_scale),
            "offset": share["offset"], "k_supply": share["k_supply"], "noise": noise_volts,
            "block_gains": gains}


PARAMETERS = (("SHARE_RATIO", "r", ".6f"), ("FOLLOWER_GAIN", "a_f", ".6f"),
              ("SMALL_LOSS", "small_loss", ".6e"), ("STATIC_OFFSET", "offset", ".6e"),
              ("SUPPLY_GAIN", "k_supply", ".6e"), ("NOISE", "noise", ".6e"),
              ("CELL_GAIN_SIGMA", "cell_gain_sigma", ".6e"),
              ("CELL_OFFSET_SIGMA", "cell_offset_sigma", ".6e"),
              ("CELL_OFFSET_CORRELATION", "model_offset_correlation", ".4f"),
              ("FOLLOWER_SIGMA", "follower_sigma", ".6e"),
              ("COMPARATOR_SIGMA", "comparator_sigma", ".6e"))


def params_text(params, corner):
    missing = [key for _, key, _ in PARAMETERS if key not in params]
    if missing:
        raise BenchError(f"no model parameter {', '.join(missing)}")
    values = ", ".join(f".{name}({params[key]:{form}})" for name, key, form in PARAMETERS)
    return (f"// model parameters at {corner}, written by signshare.model_bench from its block runs\n"
            f"`define MODEL_PARAMS {values}, .FULL_SCALE(0.2)\n")


# mismatch: one cell with its slice, and the comparator, over fixed seeds

def lib_sections(path):
    """Names of the .LIB sections of a model library, in lower case."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}, named by signoff's header, is missing")
    return {words[1].lower() for words in (line.split() for line in path.read_text(errors="replace").splitlines())
            if len(words) >= 2 and words[0].lower() == ".lib"}


def mismatch_header(text, seed):
    """signoff's header of the corner with the kit's mismatch sections and the given seed, as
    signoff writes it for the samples of a mismatch row."""
    lines, swapped, seeded = [], [], False
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib":
            section = words[2].lower()
            if section.endswith("_mismatch"):
                swapped.append(words[1])
            elif f"{section}_mismatch" in lib_sections(words[1]):
                line = f".lib {words[1]} {words[2]}_mismatch"
                swapped.append(words[1])
        elif words and words[0].lower() in (".option", ".options") and re.search(r"\bseed=\d+", line, re.IGNORECASE):
            line = re.sub(r"\bseed=\d+", f"seed={seed}", line, flags=re.IGNORECASE)
            seeded = True
        lines.append(line)
    if not seeded:
        raise BenchError("signoff's header sets no seed option")
    for library in ("cornerMOSlv", "cornerCAP"):
        if not any(library.lower() in Path(path).name.lower() for path in swapped):
            raise BenchError(f"signoff's header has no {library} section with mismatch")
    return "\n".join(lines) + "\n"


def subckt_text(text, name):
    """One .subckt of a netlist, as written."""
    found = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*\n?", text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not found:
        raise BenchError(f"no subcircuit {name}")
    return found.group(0).rstrip("\n") + "\n"


def blocks_text(netlist, root):
    """Subcircuits of the mismatch runs: the slice and the follower from signoff's netlist,
    and the sample cell and the comparator, which the bench's cell list does not carry, from
    their xschem netlists."""
    pieces = [subckt_text(netlist, "driver_slice"), subckt_text(netlist, "follower")]
    for cell in ("sample_cell", "strongarm"):
        if re.search(rf"^\.subckt {cell}\b", netlist, re.MULTILINE | re.IGNORECASE):
            pieces.append(subckt_text(netlist, cell))
            continue
        path = Path(root) / "build" / "xschem" / f"{cell}.spice"
        if not path.is_file():
            raise BenchError(f"{path} is missing: make netlists")
        pieces.append(subckt_text(path.read_text(), cell))
    return "* blocks of the mismatch runs, written by signshare.model_bench\n" + "".join(pieces)


CELL_PASSES = ((1, CELL_AMPLITUDE), (1, -CELL_AMPLITUDE), (1, 0.0),
               (-1, CELL_AMPLITUDE), (-1, -CELL_AMPLITUDE), (-1, 0.0))


def cell_stimulus_text(passes=CELL_PASSES, period=CELL_PASS):
    """Sources of the cell's passes. Each pass samples from its start to 5 ns (SE opens at
    5 ns and S 0.2 ns later), opens RST and closes ZERO at 6 ns, closes the crossbar of its
    sign at 7 ns and ends with the crossbar and ZERO open and RST closed, as at chip 63."""
    edge = model_stimulus.EDGE
    inputs, xp, xn = [], [], []
    for index, (sign, amplitude) in enumerate(passes):
        base = index * period
        inputs.append((base, amplitude))
        (xp if sign > 0 else xn).append((base + 7e-9, 0))
        (xp if sign > 0 else xn).append((base + period, "{vdrv}"))
    lines = [f".param pass={period:.4e} passes={len(passes)}"]
    for name, node, delay, width, levels in (
            ("vstrobe", "strobe_n", 6e-9, period - 6e-9 - 2 * edge, ("0", "{vdd}")),
            ("vph1e", "ph1e_n", 5e-9, period - 5e-9 - 2 * edge, ("0", "{vdrv}")),
            ("vph1", "ph1_n", 5.2e-9, period - 5.2e-9 - 2 * edge, ("0", "{vdrv}")),
            ("vzero", "zero", 6e-9, period - 6e-9 - 2 * edge, ("0", "{vdrv}")),
            ("vrst", "rst", 6e-9, period - 6e-9 - 2 * edge, ("{vdrv}", "0"))):
        lines.append(f"{name} {node} 0 pulse({levels[0]} {levels[1]} {delay:.4e} {edge:.4e} "
                     f"{edge:.4e} {width:.4e} {period:.4e})")
    lines.append(model_stimulus.pwl("vxp", "xpi_n", model_stimulus.pulse_points("{vdrv}", xp)))
    lines.append(model_stimulus.pwl("vxn", "xni_n", model_stimulus.pulse_points("{vdrv}", xn)))
    for name, node, half in (("vinp", "inp_src", 0.5), ("vinn", "inn_src", -0.5)):
        level = lambda value: f"{stimulus.COMMON_MODE + half * value:.6f}"
        points = [(0.0, level(inputs[0][1]))]
        for (_, before), (time, after) in zip(inputs, inputs[1:]):
            points += [(time, level(before)), (time + model_stimulus.INPUT_EDGE, level(after))]
        lines.append(model_stimulus.pwl(name, node, points))
    return "* cell run's sources, written by signshare.model_bench\n" + "\n".join(lines) + "\n"


def cell_figures(table, passes=CELL_PASSES, period=CELL_PASS):
    """Gain and offset on the load for each crossbar sign of one seed. The gain is signed by
    the crossbar, so that both signs read positive, and so is the offset, so that it adds to
    the signed sample as o_i does in the model."""
    held = {}
    for index, (sign, amplitude) in enumerate(passes):
        value = differential(table, "v(busp)", "v(busn)", index * period + CELL_READ)
        early = differential(table, "v(busp)", "v(busn)", index * period + CELL_SETTLED)
        if abs(value - early) > max(SETTLED_LIMIT * abs(value), CELL_SETTLED_FLOOR):
            raise BenchError(f"cell pass {index + 1} has not settled: {early * 1e6:.3f} then "
                             f"{value * 1e6:.3f} uV")
        held[sign, amplitude] = value
    figures = {"gain": {}, "offset": {}}
    for sign in (1, -1):
        for amplitude in (CELL_AMPLITUDE, -CELL_AMPLITUDE, 0.0):
            if (sign, amplitude) not in held:
                raise BenchError(f"cell run has no pass at {amplitude * 1e3:g} mV with sign {sign:+d}")
        gain = sign * (held[sign, CELL_AMPLITUDE] - held[sign, -CELL_AMPLITUDE]) / (2 * CELL_AMPLITUDE)
        if gain <= 0:
            raise BenchError(f"cell gain with sign {sign:+d} is {gain:.4g}: the crossbar inverts")
        figures["gain"][sign] = gain
        figures["offset"][sign] = sign * held[sign, 0.0]
    return figures


def correlation(first, second):
    first, second = np.asarray(first, float), np.asarray(second, float)
    spread = np.std(first) * np.std(second)
    if spread == 0:
        raise BenchError("no spread to correlate")
    return float(np.mean((first - first.mean()) * (second - second.mean())) / spread)


def cell_statistics(results):
    """Sigmas of e_i and o_i over the seeds, each sign about its own mean and the two signs
    pooled, o_i referred to the input by the mean gain of its sign, and how closely each
    term follows the cell from one crossbar side to the other."""
    if len(results) < 3:
        raise BenchError(f"{len(results)} cell seeds are too few for a sigma")
    seeds = sorted(results)
    errors, offsets = {}, {}
    for sign in (1, -1):
        gains = np.array([results[seed]["gain"][sign] for seed in seeds])
        raw = np.array([results[seed]["offset"][sign] for seed in seeds])
        errors[sign] = gains / gains.mean() - 1
        offsets[sign] = raw / gains.mean()
    pooled = lambda values: float(np.sqrt((np.var(values[1], ddof=1) + np.var(values[-1], ddof=1)) / 2))
    return {"cell_gain_sigma": pooled(errors), "cell_offset_sigma": pooled(offsets),
            "cell_gain_correlation": correlation(errors[1], errors[-1]),
            "cell_offset_correlation": correlation(offsets[1], offsets[-1]),
            "cell_offset_mean": {sign: float(offsets[sign].mean()) for sign in (1, -1)},
            "cell_gain": {sign: float(np.mean([results[seed]["gain"][sign] for seed in seeds]))
                          for sign in (1, -1)}}


def comparator_reading(path, steps=COMPARATOR_STEPS):
    """Trip point at the output from the comparator run's steps, midway between the highest
    output that decided low and the lowest that decided high, and the follower's offset, the
    output of the step at zero input."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    decisions, follower = [], []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        try:
            level, output, q, vdd = (float(word) for word in line.split())
        except ValueError:
            raise BenchError(f"{path}:{number}: not 'input output q vdd': {line.strip()}") from None
        if not all(math.isfinite(value) for value in (level, output, q, vdd)) or vdd <= 0:
            raise BenchError(f"{path}:{number}: not finite: {line.strip()}")
        if abs(q - vdd / 2) < vdd / 4:
            raise BenchError(f"{path}:{number}: Q at {q:.3f} V has not decided")
        decisions.append((output, q > vdd / 2))
        if level == 0:
            follower.append(output)
    if len(decisions) != steps:
        raise BenchError(f"{path}: {len(decisions)} decisions, {steps} expected")
    if len(follower) != 1:
        raise BenchError(f"{path}: {len(follower)} steps at zero input, one expected")
    lows = [output for output, high in decisions if not high]
    highs = [output for output, high in decisions if high]
    if not lows or not highs:
        raise BenchError(f"{path}: every decision went {'high' if highs else 'low'}: trip point out of range")
    if max(lows) >= min(highs):
        raise BenchError(f"{path}: decided low at {max(lows) * 1e3:.4f} mV above a high at "
                         f"{min(highs) * 1e3:.4f} mV")
    return {"trip": (max(lows) + min(highs)) / 2, "follower": follower[0]}


def run_seeds(folder, name, header, seeds, read):
    """Run the deck name.sp once for each seed and read each run with read(folder). A seed
    that fails is named with its reason, and any failure fails the bench after the rest
    have run, so that every failing seed is counted."""
    folder = Path(folder)
    template = (folder / f"{name}.sp").read_text()
    results, failures, cpu = {}, [], 0.0
    for seed in seeds:
        (folder / f"header_seed{seed}.spice").write_text(mismatch_header(header, seed))
        deck = f"{name}_seed{seed}"
        (folder / f"{deck}.sp").write_text(template.replace("$MISMATCH_HEADER", f"header_seed{seed}.spice"))
        try:
            cpu += run_deck(folder, deck, output=MISMATCH_OUTPUTS[name])
            results[seed] = read(folder)
        except BenchError as error:
            failures.append(f"seed {seed}: {error}")
    if failures:
        raise BenchError(f"{name} run: {len(failures)} of {len(seeds)} seeds failed: " + "; ".join(failures))
    return results, cpu


MISMATCH_OUTPUTS = {"cell": "cell.dat", "comparator": "comparator.txt"}


def read_cell(folder):
    return cell_figures(read_table(Path(folder) / "cell.dat", ["v(busp)", "v(busn)"]))


def read_comparator(folder):
    return comparator_reading(Path(folder) / "comparator.txt")


def prepare_mismatch(folder, setup, root):
    """The decks of the static offset and of the mismatch runs, and what they include."""
    folder, root = Path(folder), Path(root)
    for name in ("offset", "cell", "comparator"):
        source = root / "benches" / "model" / f"{name}.sp"
        if not source.is_file():
            raise BenchError(f"{source} is missing")
        (folder / f"{name}.sp").write_text(expand(source.read_text(), setup, root))
    (folder / "offset_bank.spice").write_text(
        "* offset run's bank and sources, written by signshare.model_bench\n"
        + model_stimulus.share_bank(model_stimulus.pattern()) + "\n"
        + "\n".join(model_stimulus.share_controls(amplitudes=(0.0,))) + "\n")
    (folder / "blocks.spice").write_text(blocks_text(Path(setup["SIGNOFF_NETLIST"]).read_text(), root))
    (folder / "cell_stimulus.spice").write_text(cell_stimulus_text())


def static_offset(table):
    """Output of the zero-input share, read as the share run reads each pass."""
    reads, _ = model_stimulus.share_instants(amplitudes=(0.0,))
    held = differential(table, "v(outp)", "v(outn)", reads[0]["held"])
    early = differential(table, "v(outp)", "v(outn)", reads[0]["settled"])
    if not settled(early, held):
        raise BenchError(f"zero-input share has not settled: {early * 1e3:.4f} then {held * 1e3:.4f} mV")
    return held


def seeds_text(cells, comparators):
    """Each seed's readings, for the record: the cell's gain and offset on the load for XP and
    XN, and the comparator's trip point and the follower's offset at the output."""
    lines = ["# cell seed, gain XP, gain XN, offset XP (V), offset XN (V), on the load"]
    lines += [f"cell {seed} {values['gain'][1]:.9e} {values['gain'][-1]:.9e} "
              f"{values['offset'][1]:.6e} {values['offset'][-1]:.6e}" for seed, values in sorted(cells.items())]
    lines.append("# comparator seed, trip point (V), follower offset (V), at the output")
    lines += [f"comparator {seed} {values['trip']:.6e} {values['follower']:.6e}"
              for seed, values in sorted(comparators.items())]
    return "\n".join(lines) + "\n"


def mismatch_terms(cells, comparators):
    """Model parameters of the mismatch from the seeds' results."""
    terms = cell_statistics(cells)
    if len(comparators) < 3:
        raise BenchError(f"{len(comparators)} comparator seeds are too few for a sigma")
    trips = [reading["trip"] for reading in comparators.values()]
    followers = [reading["follower"] for reading in comparators.values()]
    terms["comparator_sigma"] = float(np.std(trips, ddof=1))
    terms["comparator_mean"] = float(np.mean(trips))
    terms["follower_sigma"] = float(np.std(followers, ddof=1))
    terms["follower_mean"] = float(np.mean(followers))
    return terms


# comparison

def transistor_output(table):
    """Held output of the comparison run, with bank A shared and selected when it is read."""
    instants = model_stimulus.gain_instants()
    high = max(table["v(xdut.sel_a)"]) / 2
    if value_at(table, "v(xdut.sel_a)", instants["held"]) < high:
        raise BenchError("SEL_A is off when the comparison run is read")
    if value_at(table, "v(xdut.rst_a)", instants["held"]) > high:
        raise BenchError("RST_A is on when the comparison run is read")
    held = differential(table, "v(outp)", "v(outn)", instants["held"])
    early = differential(table, "v(outp)", "v(outn)", instants["settled"])
    if not settled(early, held):
        raise BenchError(f"comparison output has not settled: {early * 1e3:.4f} then {held * 1e3:.4f} mV")
    return held


def gain_error_pct(model_gain, transistor_gain):
    if transistor_gain == 0 or not math.isfinite(transistor_gain):
        raise BenchError("the transistor gain is zero or not finite")
    return abs(model_gain / transistor_gain - 1) * 100


# entry point

def measure(env, root="."):
    setup = environment(env)
    folder = Path(setup["SIGNOFF_DIR"])
    root = Path(root).resolve()
    prepare(folder, setup, root)
    prepare_mismatch(folder, setup, root)
    cpu = {}
    header = Path(setup["SIGNOFF_HEADER"]).read_text()

    # The comparison run takes longer than all the other decks together, so it runs beside
    # them and the bench's wall time is about its own.
    with ThreadPoolExecutor(max_workers=1) as pool:
        comparison = pool.submit(run_deck, folder, "gain")
        for name in BLOCK_DECKS:
            cpu[name] = run_deck(folder, name)
        cpu["offset"] = run_deck(folder, "offset", output="offset.dat")
        cells, cpu["cells"] = run_seeds(folder, "cell", header, CELL_SEEDS, read_cell)
        comparators, cpu["comparator"] = run_seeds(folder, "comparator", header, COMPARATOR_SEEDS,
                                                   read_comparator)
        cpu["gain"] = comparison.result()
    (folder / "mismatch_seeds.txt").write_text(seeds_text(cells, comparators))
    return analyse(folder, setup, root, cpu, mismatch_terms(cells, comparators))


def analyse(folder, setup, root, cpu, mismatch):
    """Figures from the runs in folder, after the decks have run."""
    figures = {}
    follower = read_table(folder / "follower.dat", ["v(outp)", "v(outn)"])
    share = share_figures(read_table(folder / "share.dat", ["v(folp)", "v(foln)", "v(outp)", "v(outn)"]))
    noise_volts = noise.total(noise.noise_terms(noise.read_bench(folder / "noise_bench.txt"),
                                                noise.kelvin(setup["SIGNOFF_TEMP"])))
    params = parameters(share, follower, noise_volts)
    params["offset"] = static_offset(read_table(folder / "offset.dat", ["v(outp)", "v(outn)"]))
    params.update(mismatch)
    # The model mixes a shared and an own draw, which needs a correlation between 0 and 1. A
    # slightly negative estimate (about 0.14 wide over 50 seeds) is taken as none.
    params["model_offset_correlation"] = min(max(mismatch["cell_offset_correlation"], 0.0), 1.0)
    (folder / "model_params.svh").write_text(params_text(params, setup["SIGNOFF_CORNER"]))

    started = time.process_time()
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    program = model_sweep.build(folder, root)
    amplitude = model_stimulus.GAIN_AMPLITUDE
    values = [amplitude * sign for sign in model_stimulus.pattern()] + [0.0] * 64
    held, _ = model_sweep.run(program, folder, values, row=model_stimulus.GAIN_ROW, quiet=True,
                              name="pattern")
    model_gain = held[0] / amplitude
    table = read_table(folder / "gain.dat", ["v(outp)", "v(outn)", "v(xdut.sel_a)", "v(xdut.rst_a)"])
    transistor_gain = transistor_output(table) / amplitude
    seeds = model_sweep.build(folder, root, model_sweep.MODEL_SEEDS)
    residual, residual_worst = model_sweep.median_and_worst(
        model_sweep.orthogonal_residuals(seeds, folder), worst=max)
    per_seed = model_sweep.sweep(folder, model_sweep.db_grid(SWEEP_TOP_DB, SWEEP_STEP_DB), SWEEP_SYMBOLS,
                                 program=seeds)
    dynamic_range, dynamic_range_worst = model_sweep.median_and_worst(
        [model_sweep.dynamic_range_db(rows) for rows in per_seed])
    finished = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu["model"] = (time.process_time() - started + finished.ru_utime - children.ru_utime
                    + finished.ru_stime - children.ru_stime)

    figures["r"] = params["r"]
    figures["a_f"] = params["a_f"]
    figures["gain"] = params["gain"]
    figures["small_loss"] = params["small_loss"]
    figures["static_offset_mv"] = params["offset"] * 1e3
    figures["share_zero_mv"] = share["offset"] * 1e3
    figures["follower_offset_mv"] = follower_offset(follower) * 1e3
    figures["k_supply"] = params["k_supply"]
    figures["noise_uv"] = params["noise"] * 1e6
    figures["cell_gain_sigma_pct"] = mismatch["cell_gain_sigma"] * 100
    figures["cell_gain_correlation"] = mismatch["cell_gain_correlation"]
    figures["cell_offset_sigma_uv"] = mismatch["cell_offset_sigma"] * 1e6
    figures["cell_offset_correlation"] = mismatch["cell_offset_correlation"]
    figures["cell_offset_mean_xp_uv"] = mismatch["cell_offset_mean"][1] * 1e6
    figures["cell_offset_mean_xn_uv"] = mismatch["cell_offset_mean"][-1] * 1e6
    figures["comparator_sigma_mv"] = mismatch["comparator_sigma"] * 1e3
    figures["comparator_mean_mv"] = mismatch["comparator_mean"] * 1e3
    figures["follower_sigma_mv"] = mismatch["follower_sigma"] * 1e3
    figures["follower_mean_mv"] = mismatch["follower_mean"] * 1e3
    figures["gain_model"] = model_gain
    figures["gain_transistor"] = transistor_gain
    figures["gain_error_pct"] = gain_error_pct(model_gain, transistor_gain)
    figures["residual_pct"] = residual
    figures["residual_worst_pct"] = residual_worst
    figures["dynamic_range_db"] = dynamic_range
    figures["dynamic_range_worst_db"] = dynamic_range_worst
    for name, seconds in cpu.items():
        figures[f"cpu_{name}_s"] = seconds
    return figures


def main():
    # signoff reads every 'name = value' line of the command's output as a figure, so the
    # runs write their logs to files and only figures and the failure reason are printed
    try:
        figures = measure(os.environ)
    except (BenchError, model_sweep.SweepError, model_netlist.NetlistError, noise.NoiseError,
            ValueError, OSError) as error:
        print(f"signshare.model_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

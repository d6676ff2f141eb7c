"""Sources of the model bench's block runs and of its comparison run."""

from dataclasses import dataclass

from signshare import benchstim, chips, stimulus

# comparison run: one user, matched, on bank A's first symbol
GAIN_ROW = 5
GAIN_AMPLITUDE = -0.1
# Share closes 1.1 ns into chip 3. Chip 6 is 22 ns later, close to the share run's own read
# at 24 ns, and the output is then within 0.04% of its value at chip 8.
READ_CHIP = 6
SETTLE_CHIPS = 1

# share run: seven passes, the last one with the VDRV step
PASS = 43e-9
SHARE_AMPLITUDES = (0.2, -0.2, 0.1, -0.1, 0.05, -0.05, 0.0)
VDRV_STEP = 0.05
EDGE = 100e-12
INPUT_EDGE = 200e-12


@dataclass(frozen=True)
class PassTimes:
    """Instants of one share pass, from the pass's start."""
    input_on: float = 0.5e-9
    plus_window: float = 1e-9
    minus_window: float = 8e-9
    window: float = 6e-9
    bottom_plate_lead: float = 0.2e-9
    input_off: float = 14.5e-9
    reset_level: float = 14e-9
    reset_off: float = 15e-9
    zero_on: float = 16e-9
    share_on: float = 17e-9
    settled: float = 37e-9
    held: float = 41e-9
    end: float = 42e-9
    step: float = 40e-9
    after_step: float = 48e-9


TIMES = PassTimes()


def pattern(row=GAIN_ROW):
    """Code signs of bank A's first symbol on the row."""
    return chips.code_signs(row, 1)[0]


def pwl(name, node, points):
    body = " ".join(f"{time:.4e} {value}" for time, value in points)
    return f"{name} {node} 0 pwl({body})"


def pulse_points(start_level, edges):
    """PWL corners of a logic line: (time, new level) pairs, each with an edge of EDGE."""
    points = [(0.0, start_level)]
    level = start_level
    for time, new in edges:
        points.append((time, level))
        points.append((time + EDGE, new))
        level = new
    return points


def share_controls(amplitudes=SHARE_AMPLITUDES, times=TIMES, period=PASS):
    """Gate controls and inputs of the share run, as SPICE lines.

    Levels of S and SE are {vdrv}; ZERO and the crossbar take 0/1 controls that the deck
    multiplies by its stepping driver supply.
    """
    last = len(amplitudes) - 1
    rst, zero, share, s_plus, se_plus, s_minus, se_minus, differential = [], [], [], [], [], [], [], []
    zero.append((times.input_on - 0.1e-9, 0))
    for index, amplitude in enumerate(amplitudes):
        base = index * period
        plus_end = base + times.plus_window + times.window
        minus_end = base + times.minus_window + times.window
        s_plus += [(base + times.plus_window, "{vdrv}"), (plus_end, 0)]
        if index:
            se_plus.append((base + times.plus_window, "{vdrv}"))
            se_minus.append((base + times.minus_window, "{vdrv}"))
        se_plus.append((plus_end - times.bottom_plate_lead, 0))
        s_minus += [(base + times.minus_window, "{vdrv}"), (minus_end, 0)]
        se_minus.append((minus_end - times.bottom_plate_lead, 0))
        differential += [(base + times.input_on, amplitude), (base + times.minus_window - 0.5e-9, -amplitude),
                         (base + times.input_off, 0.0)]
        rst.append((base + times.reset_off, 0))
        zero.append((base + times.zero_on, 1))
        share.append((base + times.share_on, 1))
        if index != last:
            rst.append((base + times.end, "{vdrv}"))
            zero.append((base + times.end, 0))
            share.append((base + times.end, 0))

    lines = [pwl("vrst", "rst", pulse_points("{vdrv}", rst)),
             pwl("vzero_on", "zero_on", pulse_points(1, zero)),
             pwl("vshare_on", "share_on", pulse_points(0, share)),
             pwl("vs_plus", "s_plus", pulse_points(0, s_plus)),
             pwl("vse_plus", "se_plus", pulse_points("{vdrv}", se_plus)),
             pwl("vs_minus", "s_minus", pulse_points(0, s_minus)),
             pwl("vse_minus", "se_minus", pulse_points("{vdrv}", se_minus))]
    for name, node, sign in (("vinp", "inp_src", 0.5), ("vinn", "inn_src", -0.5)):
        points = [(0.0, stimulus.COMMON_MODE)]
        level = 0.0
        for time, value in differential:
            points.append((time, f"{stimulus.COMMON_MODE + sign * level:.6f}"))
            points.append((time + INPUT_EDGE, f"{stimulus.COMMON_MODE + sign * value:.6f}"))
            level = value
        lines.append(pwl(name, node, points))
    return lines


def share_bank(signs):
    """The bank under test: +1 cells sample in the first window and close XP, -1 cells the second and XN."""
    if len(signs) != chips.CHIPS_PER_SYMBOL or any(sign not in (1, -1) for sign in signs):
        raise ValueError("the pattern must be 64 signs of +1 or -1")
    strobes = ["s_plus" if sign > 0 else "s_minus" for sign in signs]
    bottoms = ["se_plus" if sign > 0 else "se_minus" for sign in signs]
    xp = ["share_p" if sign > 0 else "0" for sign in signs]
    xn = ["share_n" if sign < 0 else "0" for sign in signs]
    words = ["xbank", "inp", "inn", "vcm", "folp", "foln", "zero", "rst", "sel", "0"]
    words += strobes + bottoms + xp + xn + ["bank"]
    lines, line = [], []
    for word in words:
        line.append(word)
        if len(line) == 12:
            lines.append(" ".join(line))
            line = []
    if line:
        lines.append(" ".join(line))
    return lines[0] + "\n" + "\n".join("+ " + text for text in lines[1:])


def share_text(signs=None):
    signs = pattern() if signs is None else signs
    return ("* share run's bank and sources, written by signshare.model_stimulus\n"
            + share_bank(signs) + "\n" + "\n".join(share_controls()) + "\n")


def share_instants(amplitudes=SHARE_AMPLITUDES, times=TIMES, period=PASS):
    """Read instants of each pass: reset level, settled, held; and around the step."""
    reads = []
    for index, amplitude in enumerate(amplitudes):
        base = index * period
        reads.append({"amplitude": amplitude, "reset": base + times.reset_level,
                      "settled": base + times.settled, "held": base + times.held})
    base = (len(amplitudes) - 1) * period
    step = {"before": base + times.step - 1e-9, "after": base + times.after_step}
    return reads, step


# comparison run

def gain_text(row=GAIN_ROW, amplitude=GAIN_AMPLITUDE):
    """Input, reset, row and stop time of the comparison run, with bank A's plates at VCM."""
    bench = benchstim.Bench("model gain", [stimulus.User(row, [amplitude, 0.0])], 2, row=row)
    start = benchstim.first_chip()
    count = 2 * chips.CHIPS_PER_SYMBOL
    values = stimulus.chip_values(bench.users, count)
    stop = gain_stop(start)
    points = stimulus.pwl_points(values[:chips.CHIPS_PER_SYMBOL], stimulus.Timing(start), stop)
    return (benchstim.spice_text(bench, start, points)
            + f".param t_stop={stop:.6e}\n"
            + benchstim.plate_text(banks=("a",)))


def gain_stop(start=None):
    start = benchstim.first_chip() if start is None else start
    return start + (chips.CHIPS_PER_SYMBOL + READ_CHIP) * stimulus.CHIP_PERIOD + 1e-9


def gain_instants(start=None):
    """Read instants of the comparison run: the bus in reset at chip 0 of the share symbol,
    the held output one chip before the read, and the read itself, at the start of READ_CHIP."""
    start = benchstim.first_chip() if start is None else start
    symbol = start + chips.CHIPS_PER_SYMBOL * stimulus.CHIP_PERIOD
    read = symbol + READ_CHIP * stimulus.CHIP_PERIOD
    return {"reset": symbol + 0.6 * stimulus.CHIP_PERIOD,
            "settled": read - SETTLE_CHIPS * stimulus.CHIP_PERIOD,
            "held": read}

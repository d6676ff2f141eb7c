"""Icarus runs of rtl/sequencer.sv against signshare.chips and the phase table."""

import shutil
import subprocess
from pathlib import Path

import pytest

from signshare.chips import CHIPS_PER_SYMBOL, code_bits, word_value

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "tests" / "sequencer_tb.sv", ROOT / "rtl" / "sequencer.sv"]
FIELDS = ("rst_n row cmp_q strobe_n bank xp_a_n xn_a_n xp_b_n xn_b_n zero_a zero_b "
          "rst_a rst_b sel_a sel_b cmp_clk bit_out bit_valid hold").split()
HEX_FIELDS = {"strobe_n", "xp_a_n", "xn_a_n", "xp_b_n", "xn_b_n"}
MASK = (1 << 64) - 1
SYNC_EDGES = 3

SAFE = {"strobe_n": MASK, "xp_a_n": MASK, "xn_a_n": MASK, "xp_b_n": MASK, "xn_b_n": MASK,
        "zero_a": 0, "zero_b": 0, "rst_a": 1, "rst_b": 1, "sel_a": 0, "sel_b": 0, "cmp_clk": 0,
        "bit_valid": 0, "hold": 0}


# simulation
@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    iverilog = shutil.which("iverilog")
    assert iverilog and shutil.which("vvp"), "Icarus Verilog (iverilog and vvp) is not installed"
    binary = tmp_path_factory.mktemp("icarus") / "sequencer_tb.vvp"
    result = subprocess.run([iverilog, "-g2012", "-o", str(binary), *map(str, SOURCES)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return binary


def simulate(binary, folder, **settings):
    trace = folder / "trace.txt"
    arguments = [f"+{name}={value}" for name, value in settings.items()]
    result = subprocess.run(["vvp", "-n", str(binary), *arguments, f"+trace={trace}"],
                            capture_output=True, text=True, cwd=folder)
    assert result.returncode == 0, result.stdout + result.stderr
    return parse(trace.read_text())


def parse(text):
    records = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if len(words) != 2 + len(FIELDS) or words[0] not in ("C", "R"):
            raise ValueError(f"trace line {number} is garbled: {line!r}")
        record = {"kind": words[0], "cycle": int(words[1])}
        for name, word in zip(FIELDS, words[2:]):
            if set(word.lower()) & set("xz"):
                raise ValueError(f"unknown value on {name} at trace line {number}: {word}")
            record[name] = int(word, 16 if name in HEX_FIELDS else 10)
        records.append(record)
    if not records:
        raise ValueError("empty trace")
    return records


def asserted(record, name):
    """Asserted bits of an active-low word, for example asserted(record, "xp_a")."""
    return ~record[f"{name}_n"] & MASK


# reference model
def switches(chip, shares):
    if not shares:
        return {"sel": 0, "rst": 1, "zero": 0, "share": 0}
    return {"sel": int(chip <= 62), "rst": int(not 1 <= chip <= 62),
            "zero": int(2 <= chip <= 62), "share": int(3 <= chip <= 62)}


def expected_trace(records, segments):
    """Expected outputs of every C line; segments are (first chip cycle, reset cycle)."""
    by_cycle = {record["cycle"]: record for record in records if record["kind"] == "C"}
    expected = {}
    bit_out = 0
    for cycle in sorted(by_cycle):
        segment = next(((start, end) for start, end in segments if start <= cycle < end), None)
        if any(end == cycle for _, end in segments):
            bit_out = 0
        if segment is None:
            expected[cycle] = dict(SAFE, bank=0, bit_out=bit_out)
            continue
        start = segment[0]
        symbol, chip = divmod(cycle - start, CHIPS_PER_SYMBOL)
        rows = [by_cycle[start + CHIPS_PER_SYMBOL * index - 1]["row"] for index in range(symbol + 1)]
        sharing = "a" if symbol % 2 else "b"
        outputs = {"strobe_n": ~(1 << chip) & MASK, "bank": symbol % 2}
        for name in ("a", "b"):
            phase = switches(chip, symbol >= 1 and name == sharing)
            word = word_value(code_bits(rows[:symbol], symbol)[-1]) if phase["share"] else 0
            positive, negative = (word, ~word & MASK) if phase["share"] else (0, 0)
            outputs.update({f"sel_{name}": phase["sel"], f"rst_{name}": phase["rst"],
                            f"zero_{name}": phase["zero"], f"xp_{name}_n": ~positive & MASK,
                            f"xn_{name}_n": ~negative & MASK})
        decides = symbol >= 1
        if decides and chip == 12:
            bit_out = by_cycle[cycle - 1]["cmp_q"]
        outputs.update({"cmp_clk": int(decides and 8 <= chip <= 11),
                        "bit_valid": int(decides and chip == 12),
                        "hold": int(decides and 16 <= chip <= 61), "bit_out": bit_out})
        expected[cycle] = outputs
    return expected


def mismatches(records, segments):
    expected = expected_trace(records, segments)
    found = []
    for record in records:
        if record["kind"] != "C":
            continue
        for name, value in expected[record["cycle"]].items():
            if record[name] != value:
                found.append(f"cycle {record['cycle']} {name}: {record[name]:#x} "
                             f"against {value:#x}")
    return found


def symbol_lines(records, start, symbol):
    first = start + symbol * CHIPS_PER_SYMBOL
    return [record for record in records
            if record["kind"] == "C" and first <= record["cycle"] < first + CHIPS_PER_SYMBOL]


def chips_where(lines, test):
    return {index for index, record in enumerate(lines) if test(record)}


# two rows, ROW changed mid-symbol
RELEASE = 2
START = RELEASE + SYNC_EDGES
ROW_SETTINGS = {"release": RELEASE, "release_ps": 2000, "row": 5, "row2": 42,
                "row_cycle": START + CHIPS_PER_SYMBOL + 30,
                "cycles": START + 4 * CHIPS_PER_SYMBOL + 16, "seed": 7}


@pytest.fixture(scope="module")
def row_trace(testbench, tmp_path_factory):
    return simulate(testbench, tmp_path_factory.mktemp("rows"), **ROW_SETTINGS)


def test_trace_matches_model(row_trace):
    found = mismatches(row_trace, [(START, 10 ** 9)])
    assert not found, "\n".join(found[:20])


def test_code_words_two_rows(row_trace):
    words = code_bits([5, 5, 42], 3)
    assert words[1] != words[2]
    for symbol in (1, 2, 3):
        lines = symbol_lines(row_trace, START, symbol)
        sharing = "a" if symbol % 2 else "b"
        word = word_value(words[symbol - 1])
        for chip in (3, 30, 62):
            assert asserted(lines[chip], f"xp_{sharing}") == word, (symbol, chip)
            assert asserted(lines[chip], f"xn_{sharing}") == ~word & MASK, (symbol, chip)


def test_first_code_chips_from_seed(row_trace):
    # chip n of symbol 0 is PN bit n (seed 0xACE1, LSB first) XOR parity(5 & n)
    pn = [1, 0, 0, 0, 0, 1, 1, 1, 0, 0, 1, 1, 0, 1, 0, 1]
    walsh = [0, 1, 0, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 0, 1, 0]
    word = asserted(symbol_lines(row_trace, START, 1)[20], "xp_a")
    assert [(word >> chip) & 1 for chip in range(16)] == [p ^ w for p, w in zip(pn, walsh)]


def test_phase_table_bank_a(row_trace):
    lines = symbol_lines(row_trace, START, 1)
    assert chips_where(lines, lambda r: r["sel_a"]) == set(range(0, 63))
    assert chips_where(lines, lambda r: not r["rst_a"]) == set(range(1, 63))
    assert chips_where(lines, lambda r: r["zero_a"]) == set(range(2, 63))
    shares = chips_where(lines, lambda r: asserted(r, "xp_a") | asserted(r, "xn_a"))
    assert shares == set(range(3, 63))
    assert chips_where(lines, lambda r: r["cmp_clk"]) == {8, 9, 10, 11}
    assert chips_where(lines, lambda r: r["bit_valid"]) == {12}
    assert chips_where(lines, lambda r: r["hold"]) == set(range(16, 62))
    assert chips_where(lines, lambda r: r["strobe_n"] == ~(1 << 40) & MASK) == {40}


def test_sampling_bank_stays_reset(row_trace):
    lines = symbol_lines(row_trace, START, 1)
    assert all(r["rst_b"] and not (r["sel_b"] or r["zero_b"]) for r in lines)
    assert all(r["xp_b_n"] == MASK and r["xn_b_n"] == MASK for r in lines)
    assert all(r["bank"] == 1 for r in lines)


def test_select_break_before_make(row_trace):
    last = symbol_lines(row_trace, START, 1)[63]
    first = symbol_lines(row_trace, START, 2)[0]
    assert (last["sel_a"], last["sel_b"], last["rst_a"]) == (0, 0, 1)
    assert (first["sel_a"], first["sel_b"]) == (0, 1)


def test_no_decision_in_symbol_zero(row_trace):
    lines = symbol_lines(row_trace, START, 0)
    assert not any(r["cmp_clk"] or r["bit_valid"] or r["hold"] or r["sel_b"] for r in lines)
    assert all(r["rst_a"] and r["rst_b"] for r in lines)


def test_decisions_at_chip_12_of_symbols_1_and_2(row_trace):
    valid = [r["cycle"] - START for r in row_trace if r["kind"] == "C" and r["bit_valid"]]
    assert valid[:2] == [CHIPS_PER_SYMBOL + 12, 2 * CHIPS_PER_SYMBOL + 12]
    by_cycle = {r["cycle"]: r for r in row_trace if r["kind"] == "C"}
    captured = [(by_cycle[START + cycle]["bit_out"], by_cycle[START + cycle - 1]["cmp_q"])
                for cycle in valid]
    assert all(bit == sampled for bit, sampled in captured)
    assert {bit for bit, _ in captured} == {0, 1}


# reset asserted mid-symbol, released in the low clock phase
RESET_RELEASE = 3
RESET_START = RESET_RELEASE + SYNC_EDGES
RESET_CYCLE = RESET_START + CHIPS_PER_SYMBOL + 20
RERELEASE = RESET_CYCLE + 4
RESET_SETTINGS = {"release": RESET_RELEASE, "release_ps": 5000, "row": 63,
                  "reset": RESET_CYCLE, "reset_ps": 1300,
                  "rerelease": RERELEASE, "rerelease_ps": 6000,
                  "cycles": RERELEASE + SYNC_EDGES + 2 * CHIPS_PER_SYMBOL + 16, "seed": 3}


@pytest.fixture(scope="module")
def reset_trace(testbench, tmp_path_factory):
    return simulate(testbench, tmp_path_factory.mktemp("reset"), **RESET_SETTINGS)


def test_reset_returns_switches_to_safe_state_at_once(reset_trace):
    before = next(r for r in reset_trace if r["kind"] == "C" and r["cycle"] == RESET_CYCLE - 1)
    assert before["sel_a"] and before["zero_a"] and before["hold"] and asserted(before, "strobe")
    assert asserted(before, "xp_a") | asserted(before, "xn_a") == MASK
    reset_line = next(r for r in reset_trace if r["kind"] == "R")
    assert reset_line["cycle"] == RESET_CYCLE and reset_line["rst_n"] == 0
    assert {name: reset_line[name] for name in SAFE} == SAFE


def test_restart_after_reset(reset_trace):
    segments = [(RESET_START, RESET_CYCLE), (RERELEASE + SYNC_EDGES, 10 ** 9)]
    found = mismatches(reset_trace, segments)
    assert not found, "\n".join(found[:20])


# trace reader
def test_parse_rejects_unknown_value():
    line = "C 5 1 5 0 " + "x" * 16 + " 0" + " 0" * 4 + " 0" * 10
    with pytest.raises(ValueError, match="unknown value on strobe_n"):
        parse(line)


def test_parse_rejects_garbled_line():
    with pytest.raises(ValueError, match="garbled"):
        parse("C 5 1 5")


# d_cosim wrapper under ngspice
COSIM_OUTPUTS = ([f"strobe_n{i}" for i in range(63, -1, -1)] + ["bank"]
                 + [f"{name}_n{i}" for name in ("xp_a", "xn_a", "xp_b", "xn_b")
                    for i in range(63, -1, -1)]
                 + "zero_a zero_b rst_a rst_b sel_a sel_b cmp_clk bit_out bit_valid hold".split())
# BANK switches on the falling edge of chip 63, half a chip before the symbol boundary
COSIM_EDGES = (("strobe_n0", "fall", 0), ("strobe_n31", "fall", 31), ("strobe_n32", "fall", 32),
               ("bank", "rise", 63.5), ("sel_a", "rise", 64))
COSIM_WATCH = [name for name, _, _ in COSIM_EDGES] + [f"xp_a_n{i}" for i in range(64)]


def continued(names):
    return "\n".join("+ " + " ".join(names[i:i + 16]) for i in range(0, len(names), 16))


def cosim_deck(binary):
    inputs = ["clk", "rst_n"] + [f"row{i}" for i in range(5, -1, -1)] + ["cmp_q"]
    rows = "\n".join(f"vrow{i} row{i} 0 {1.2 if (5 >> i) & 1 else 0}" for i in range(6))
    loads = "\n".join(f"r_{name} v_{name} 0 100k" for name in COSIM_WATCH)
    measures = "\n".join([f"meas tran {name}_edge when v(v_{name})=0.6 {edge}=1"
                          for name, edge, _ in COSIM_EDGES]
                         + [f"meas tran xp_a_n{i}_share find v(v_xp_a_n{i}) at=620n"
                            for i in range(64)])
    return f"""* sequencer_cosim node order
vclk clk 0 pulse(0 1.2 3.85625n 100p 100p 3.80625n 7.8125n)
vrst rst_n 0 pwl(0 0 22n 0 22.1n 1.2)
vcmp cmp_q 0 0
{rows}
aadc [{" ".join(inputs)}] [{" ".join("d_" + n for n in inputs)}] to_digital
.model to_digital adc_bridge(in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p)
aseq [{" ".join("d_" + n for n in inputs)}]
+ [
{continued(COSIM_OUTPUTS)}
+ ] sequencer
.model sequencer d_cosim simulation="ivlng" delay=1.1n sim_args=["{binary}"]
adac [
{continued(COSIM_WATCH)}
+ ] [
{continued(["v_" + n for n in COSIM_WATCH])}
+ ] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1.2 t_rise=100p t_fall=100p)
{loads}
.tran 0.1n 630n
.control
run
{measures}
.endc
.end
"""


def test_cosim_node_order(tmp_path, run_ngspice):
    binary = tmp_path / "sequencer_cosim.vvp"
    sources = [ROOT / "rtl" / "sequencer_cosim.sv", ROOT / "rtl" / "sequencer.sv"]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    deck = tmp_path / "cosim.cir"
    deck.write_text(cosim_deck(binary))
    figures = run_ngspice(deck, tmp_path)

    # CLK crosses 0.6 V at 3.906 ns plus whole periods, and chip 0 starts at the
    # third crossing after release. Each output follows by the 10 ps input bridge,
    # the 1.1 ns model delay and half its 100 ps edge; the event timing of the
    # bridges adds about 20 ps.
    first_chip = 3.90625e-9 + 5 * 7.8125e-9
    offset = 10e-12 + 1.1e-9 + 50e-12
    for name, _, chip in COSIM_EDGES:
        expected = first_chip + chip * 7.8125e-9 + offset
        assert figures[f"{name}_edge"] == pytest.approx(expected, abs=50e-12), name
    shared = [int(figures[f"xp_a_n{i}_share"] < 0.6) for i in range(64)]
    assert shared == code_bits(5, 1)[0]

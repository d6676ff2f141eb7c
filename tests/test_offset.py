import pytest

from signshare import offset, waves

PERIOD = 62.5e-9
EDGE = 100e-12
VDD = 1.2


def staircase(first, last, count):
    return [first + (last - first) * k / (count - 1) for k in range(count)]


def synthetic_trace(trip, levels, decision_delay=1e-9, kickback=5e-3):
    """Clocked comparator with a known trip point.

    Comparison k holds levels[k] from before its rising edge, adds a
    kickback pulse on OUTP - OUTN from early in that edge for 2 ns, and
    Q takes the new decision decision_delay after the edge and keeps it
    until the next decision.
    """
    half = PERIOD / 2
    phases = {n * 1e-9 - half for n in range(round(PERIOD / 1e-9))}
    phases |= {0.0, 0.2 * EDGE, 0.3 * EDGE, EDGE / 2, EDGE, 2e-9,
               decision_delay - 1e-12, decision_delay, half - EDGE, half - EDGE / 2, half - 1e-12}

    rows = []
    for k, level in enumerate(levels):
        for phase in sorted(phases):
            if phase < 0:
                clock = 0.0
            elif phase < EDGE:
                clock = VDD * phase / EDGE
            elif phase < half - EDGE:
                clock = VDD
            else:
                clock = VDD * (half - phase) / EDGE
            diff = level + (kickback if 0.3 * EDGE <= phase < 2e-9 else 0.0)
            decided = k if phase >= decision_delay else k - 1
            q = VDD if decided >= 0 and levels[decided] > trip else 0.0
            rows.append((k * PERIOD + half + phase, clock, diff, q))
    return rows


def write_trace(folder, rows, header="time clk diff q"):
    path = folder / offset.TRACE_FILE
    lines = [header] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def measure(folder, rows):
    write_trace(folder, rows)
    return offset.offset_volts(folder)


def test_positive_trip(tmp_path):
    levels = staircase(-10e-3, 10e-3, 51)
    result = measure(tmp_path, synthetic_trace(3.1e-3, levels))
    assert result == pytest.approx(3.0e-3, abs=1e-9)


def test_negative_trip(tmp_path):
    levels = staircase(-10e-3, 10e-3, 51)
    result = measure(tmp_path, synthetic_trace(-4.5e-3, levels))
    assert result == pytest.approx(-4.6e-3, abs=1e-9)


def test_falling_staircase(tmp_path):
    levels = staircase(10e-3, -10e-3, 51)
    result = measure(tmp_path, synthetic_trace(1.3e-3, levels))
    assert result == pytest.approx(1.4e-3, abs=1e-9)


def test_reads_q_at_falling_edge(tmp_path):
    # a decision that arrives late in the high phase must still count
    levels = staircase(-10e-3, 10e-3, 51)
    rows = synthetic_trace(3.1e-3, levels, decision_delay=25e-9)
    assert measure(tmp_path, rows) == pytest.approx(3.0e-3, abs=1e-9)


def test_input_taken_before_kickback(tmp_path):
    levels = staircase(-10e-3, 10e-3, 51)
    rows = synthetic_trace(3.1e-3, levels, kickback=20e-3)
    assert measure(tmp_path, rows) == pytest.approx(3.0e-3, abs=1e-9)


def test_inverted_polarity_fails(tmp_path):
    levels = staircase(-10e-3, 10e-3, 51)
    rows = [(t, clk, -diff, q) for t, clk, diff, q in synthetic_trace(3.1e-3, levels)]
    with pytest.raises(offset.TraceError, match="polarity"):
        measure(tmp_path, rows)


def test_no_change_fails(tmp_path):
    levels = staircase(-10e-3, 10e-3, 51)
    with pytest.raises(offset.TraceError, match="out of range"):
        measure(tmp_path, synthetic_trace(20e-3, levels))


def test_missing_file_fails(tmp_path):
    with pytest.raises(waves.WaveError, match="missing"):
        offset.offset_volts(tmp_path)


def test_garbled_value_fails(tmp_path):
    path = write_trace(tmp_path, synthetic_trace(0.0, staircase(-1e-3, 1e-3, 5)))
    text = path.read_text().splitlines()
    text[7] = text[7].replace("e", "x", 1)
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(waves.WaveError, match="not a number"):
        offset.offset_volts(tmp_path)


def test_missing_column_fails(tmp_path):
    rows = [(t, clk, diff) for t, clk, diff, _ in synthetic_trace(0.0, staircase(-1e-3, 1e-3, 5))]
    write_trace(tmp_path, rows, header="time clk diff")
    with pytest.raises(waves.WaveError, match="no column q"):
        offset.offset_volts(tmp_path)


def test_truncated_row_fails(tmp_path):
    path = write_trace(tmp_path, synthetic_trace(0.0, staircase(-1e-3, 1e-3, 5)))
    path.write_text(path.read_text() + "1e-6 0.0\n")
    with pytest.raises(waves.WaveError, match="columns"):
        offset.offset_volts(tmp_path)


def test_repeated_time_accepted(tmp_path):
    levels = staircase(-10e-3, 10e-3, 51)
    rows = synthetic_trace(3.1e-3, levels)
    rows.insert(500, rows[500])
    assert measure(tmp_path, rows) == pytest.approx(3.0e-3, abs=1e-9)


def test_time_running_backwards_fails(tmp_path):
    rows = synthetic_trace(0.0, staircase(-1e-3, 1e-3, 5))
    rows[10], rows[11] = rows[11], rows[10]
    with pytest.raises(waves.WaveError, match="backwards"):
        measure(tmp_path, rows)


def test_main_prints_figure(tmp_path, monkeypatch, capsys):
    write_trace(tmp_path, synthetic_trace(-2.9e-3, staircase(-10e-3, 10e-3, 51)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert offset.main() == 0
    assert capsys.readouterr().out == "offset_mv = -3.0000\n"


def test_main_fails_without_trace(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert offset.main() != 0
    assert "missing" in capsys.readouterr().err


def test_main_fails_without_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert offset.main() != 0

import numpy as np
import pytest

from signshare import post, waves

VDD = 1.2


def square(time, intervals, high=VDD):
    signal = np.zeros_like(time)
    for start, end in intervals:
        signal[(time >= start) & (time < end)] = high
    return signal


@pytest.fixture
def time():
    return np.linspace(0.0, 100e-9, 10001)


# waveform files

def test_read_wrdata(tmp_path):
    path = tmp_path / "w.dat"
    path.write_text("time v(a) v(b)\n0 1 2\n1e-9 3 4\n2e-9 5 6\n")
    data = waves.read_wrdata(path, required=["v(a)"])
    assert data["v(b)"][2] == 6.0
    assert data["time"][1] == 1e-9


def test_missing_file_fails(tmp_path):
    with pytest.raises(waves.WaveError, match="missing"):
        waves.read_wrdata(tmp_path / "none.dat")


@pytest.mark.parametrize("text, message", [
    ("time v(a)\n0 1\n1e-9 x\n2e-9 1\n", "not a number"),
    ("time v(a)\n0 1\n1e-9 1 2\n2e-9 1\n", "columns"),
    ("v(a) time\n0 1\n1e-9 1\n2e-9 1\n", "starting with time"),
    ("time v(a)\n0 1\n2e-9 1\n1e-9 1\n", "backwards"),
    ("time v(a)\n0 1\n1e-9 nan\n2e-9 1\n", "finite"),
])
def test_garbled_file_fails(tmp_path, text, message):
    path = tmp_path / "w.dat"
    path.write_text(text)
    with pytest.raises(waves.WaveError, match=message):
        waves.read_wrdata(path)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "w.dat"
    path.write_text("time v(a)\n0 1\n1e-9 1\n2e-9 1\n")
    with pytest.raises(waves.WaveError, match="v\\(hold\\)"):
        waves.read_wrdata(path, required=["v(hold)"])


def test_pulses_edges(time):
    signal = square(time, [(20e-9, 30e-9), (60e-9, 75e-9)])
    found = waves.pulses(time, signal, VDD / 2)
    assert len(found) == 2
    assert found[0][0] == pytest.approx(20e-9, abs=0.02e-9)
    assert found[0][1] == pytest.approx(30e-9, abs=0.02e-9)
    assert found[1][1] == pytest.approx(75e-9, abs=0.02e-9)


# decisions

def test_decisions_read_bit_inside_valid(time):
    valid = square(time, [(20e-9, 28e-9), (60e-9, 68e-9)])
    bit = square(time, [(15e-9, 40e-9)])
    assert post.decisions(time, bit, valid, VDD) == [1, 0]
    bit = square(time, [(50e-9, 90e-9)])
    assert post.decisions(time, bit, valid, VDD) == [0, 1]


def test_count_correct():
    assert post.count_correct([1, 0], [1, 0]) == 2
    assert post.count_correct([0, 1], [1, 0]) == 0
    assert post.count_correct([1, 1], [1, 0]) == 1
    assert post.count_correct([1], [1, 0]) == 1
    with pytest.raises(post.PostError):
        post.count_correct([1], [])


# held output

def test_settled_instants_follow_rising_edges(time):
    hold = square(time, [(20e-9, 40e-9), (60e-9, 80e-9)])
    assert post.settled_instants(time, hold, VDD, 5e-9) == pytest.approx([25e-9, 65e-9],
                                                                          abs=2e-11)
    # a window already high when the run starts has no edge to count from
    hold = square(time, [(0.0, 10e-9), (60e-9, 80e-9)])
    assert post.settled_instants(time, hold, VDD, 5e-9) == pytest.approx([65e-9], abs=2e-11)
    # and one whose read instant lies past the run's end is left out
    hold = square(time, [(20e-9, 40e-9), (97e-9, 101e-9)])
    assert post.settled_instants(time, hold, VDD, 5e-9) == pytest.approx([25e-9], abs=2e-11)


def test_hold_extremes_pick_largest_magnitude(time):
    hold = square(time, [(20e-9, 40e-9), (60e-9, 80e-9)])
    diff = np.where(time < 50e-9, -0.3e-3, 0.2e-3)
    assert post.hold_extremes(time, diff, hold, VDD) == pytest.approx([0.3e-3, 0.2e-3])
    diff = np.where(time < 50e-9, 0.2e-3, -0.3e-3)
    assert post.hold_extremes(time, diff, hold, VDD) == pytest.approx([0.2e-3, 0.3e-3])


# line fit

def test_line_fit_gain_and_linearity():
    amplitudes = [200.0, -100.0, 50.0, -200.0]
    outputs = [0.85 * a + 2.0 for a in amplitudes]
    gain, linearity = post.line_fit(amplitudes, outputs)
    assert gain == pytest.approx(0.85, rel=1e-9)
    assert linearity == pytest.approx(0.0, abs=1e-9)

    # one point 1.7 mV high: the fit spreads the error over four points
    outputs[2] += 1.7
    gain, linearity = post.line_fit(amplitudes, outputs)
    assert gain == pytest.approx(0.85, rel=0.01)
    x = np.array(amplitudes)
    y = np.array(outputs)
    slope, offset = np.polyfit(x, y, 1)
    worst = np.max(np.abs(y - slope * x - offset))
    assert linearity == pytest.approx(worst / (slope * 200.0) * 100.0)
    assert 0.5 < linearity < 1.0


def test_line_fit_inverted_gain_is_negative():
    gain, _ = post.line_fit([200.0, -100.0, 50.0], [-170.0, 85.0, -42.5])
    assert gain == pytest.approx(-0.85)


def test_line_fit_needs_three_amplitudes():
    with pytest.raises(post.PostError):
        post.line_fit([200.0, 200.0, -200.0], [1.0, 1.0, -1.0])
    with pytest.raises(post.PostError):
        post.line_fit([200.0, -200.0, 50.0], [1.0, -1.0])


def test_unknown_bench_is_usage_error():
    assert post.main(["nonsense"]) == 2


def test_missing_run_folder_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["function"]) == 1
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["function"]) == 1


# follower headroom

def test_headroom_takes_the_tighter_side(time):
    data = {
        "v(vdd)": np.full_like(time, 1.2),
        "v(outp)": np.where(time < 50e-9, 0.80, 0.60),
        "v(outn)": np.where(time < 50e-9, 0.60, 0.85),
        "vdsat_p": np.full_like(time, 0.15),
        "vdsat_n": np.full_like(time, 0.20),
    }
    # first instant: OUTP high, 1.2 - 0.80 - 0.15 = 0.25
    assert post.headroom(time, data, [25e-9]) == pytest.approx(0.25)
    # second instant: OUTN high, 1.2 - 0.85 - 0.20 = 0.15
    assert post.headroom(time, data, [75e-9]) == pytest.approx(0.15)
    assert post.headroom(time, data, [25e-9, 75e-9]) == pytest.approx(0.15)
    assert post.headroom(time, data, [75e-9, 25e-9]) == pytest.approx(0.15)
    with pytest.raises(post.PostError):
        post.headroom(time, data, [])


# power

def test_supply_power_sign_and_window(time):
    current = np.where(time < 50e-9, -5e-3, -1e-3)
    assert post.supply_power(time, current, 1.2, 50e-9) == pytest.approx(1.2e-3, rel=1e-3)
    assert post.supply_power(time, -current, 1.2, 50e-9) == pytest.approx(-1.2e-3, rel=1e-3)
    assert post.supply_power(time, current, 1.2, 0.0) == pytest.approx(3.6e-3, rel=1e-2)
    with pytest.raises(post.PostError):
        post.supply_power(time, current, 1.2, 1.0)


def test_settled_value_after_rising_edge(time):
    diff = time * 1e6
    hold = square(time, [(20e-9, 40e-9), (60e-9, 80e-9)])
    assert post.settled_values(time, diff, hold, VDD, 5e-9) == pytest.approx([25e-3, 65e-3],
                                                                              abs=1e-4)
    # a window that the run ends inside still counts once the delay is reached
    hold = square(time, [(20e-9, 40e-9), (90e-9, 101e-9)])
    assert post.settled_values(time, diff, hold, VDD, 5e-9) == pytest.approx([25e-3, 95e-3],
                                                                              abs=1e-4)
    assert len(post.settled_values(time, diff, hold, VDD, 15e-9)) == 1


def test_residual_reads_the_named_windows_of_one_bank():
    # window 1 is the other bank's, far larger, and must not be read
    held = [0.1769, 0.05, -0.0035]
    assert post.residual_pct(held, [0, 2]) == pytest.approx(3.5 / 176.9 * 100)
    assert post.residual_pct(held, [2, 0]) > 1000


def test_residual_with_too_few_windows_fails():
    with pytest.raises(post.PostError, match="window 2"):
        post.residual_pct([0.1769, 0.0001], [0, 2])
    with pytest.raises(post.PostError, match="two HOLD windows"):
        post.residual_pct([0.1769, 0.0001, 0.0002], [0])


def test_residual_of_a_vanished_matched_output_fails():
    with pytest.raises(post.PostError, match="too small"):
        post.residual_pct([0.0002, 0.0, 0.0001], [0, 2])

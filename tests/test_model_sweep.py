import math

import pytest

from signshare import model_sweep as sweep


def test_plan_keeps_every_chip_within_full_scale():
    plan = sweep.symbol_plan([0.2, 0.05, 0.001], 4, seed=2)
    values = sweep.plan_chips(plan)
    assert len(values) == 12 * 64
    assert max(abs(value) for value in values) <= 0.2 + 1e-12
    for amplitude, bit, others in plan:
        assert bit in (1, -1)
        assert all(abs(abs(other) - (0.2 - amplitude) / 3) < 1e-15 for other in others)


def test_plan_refuses_bad_amplitudes():
    with pytest.raises(sweep.SweepError):
        sweep.symbol_plan([0.3], 4, 1)
    with pytest.raises(sweep.SweepError):
        sweep.symbol_plan([0.1], 1, 1)


def rows_for(gain, noise, offset, amplitudes, symbols=400):
    plan = sweep.symbol_plan(amplitudes, symbols, seed=5)
    held, bits = [], []
    for index, (amplitude, bit, _) in enumerate(plan):
        wobble = noise * (1 if index % 2 else -1)
        value = gain * amplitude * bit + offset + wobble
        held.append(value)
        bits.append(1 if value > 0 else 0)
    return sweep.amplitude_statistics(plan, held, bits)


def test_statistics_recover_signal_offset_and_noise():
    row = rows_for(0.9, 1e-3, 2e-4, [0.01])[0]
    assert row["signal"] == pytest.approx(0.009, rel=1e-2)
    assert row["offset"] == pytest.approx(2e-4, abs=1e-4)
    assert row["noise"] == pytest.approx(1e-3, rel=0.05)


def balanced_plan(bits, amplitude=0.01):
    return [(amplitude, bit, [0.0, 0.0, 0.0]) for bit in bits]


def exact_rows(bits, signal, offset, sigma, trip=0.0):
    """Held outputs whose signal, offset and noise come out exactly: the noise alternates
    within each data sign and is scaled for the n - 2 degrees of freedom of the estimate."""
    wobble = sigma * math.sqrt((len(bits) - 2) / len(bits))
    held, count = [], {1: 0, -1: 0}
    for bit in bits:
        held.append(signal * bit + offset + wobble * (1 if count[bit] % 2 else -1))
        count[bit] += 1
    plan = balanced_plan(bits)
    return sweep.amplitude_statistics(plan, held, [1 if value > 0 else 0 for value in held], trip)[0]


@pytest.mark.parametrize("bits", [[1, -1] * 20, [-1, 1] * 20, [1, 1, -1, -1] * 10])
def test_predicted_rate_with_an_offset(bits):
    # signal 2 sigma and offset 0.5 sigma: half the decisions sit 2.5 sigma from the
    # threshold and half 1.5 sigma
    sigma = 1e-4
    row = exact_rows(bits, 2 * sigma, 0.5 * sigma, sigma)
    expected = (sweep.q_function(2.5) + sweep.q_function(1.5)) / 2
    assert expected == pytest.approx(0.03650, rel=1e-3)
    assert row["signal"] == pytest.approx(2 * sigma, rel=1e-9)
    assert row["offset"] == pytest.approx(0.5 * sigma, rel=1e-9)
    assert row["noise"] == pytest.approx(sigma, rel=1e-9)
    assert row["predicted_ber"] == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("bits", [[1, -1] * 20, [-1, 1] * 20])
def test_predicted_rate_with_the_data_signs_swapped(bits):
    sigma = 1e-4
    straight = exact_rows(bits, 2 * sigma, 0.5 * sigma, sigma)
    swapped = exact_rows([-bit for bit in bits], 2 * sigma, 0.5 * sigma, sigma)
    expected = (sweep.q_function(2.5) + sweep.q_function(1.5)) / 2
    assert straight["predicted_ber"] == pytest.approx(expected, rel=1e-6)
    assert swapped["predicted_ber"] == pytest.approx(expected, rel=1e-6)
    assert swapped["offset"] == pytest.approx(0.5 * sigma, rel=1e-9)


@pytest.mark.parametrize("trip_sigmas, other", [(1.0, -1.0), (-1.0, 1.0)])
def test_bit_rate_takes_the_comparator_trip_point(trip_sigmas, other):
    # offset 0.5 sigma and a trip point at +1 sigma leave -0.5 sigma, at -1 sigma +1.5 sigma
    sigma = 1e-4
    row = exact_rows([1, -1] * 20, 2 * sigma, 0.5 * sigma, sigma, trip=trip_sigmas * sigma)
    left = 0.5 - trip_sigmas
    expected = (sweep.q_function(2 + left) + sweep.q_function(2 - left)) / 2
    assert row["bit_ber"] == pytest.approx(expected, rel=1e-6)
    assert row["predicted_ber"] == pytest.approx((sweep.q_function(2.5) + sweep.q_function(1.5)) / 2, rel=1e-6)
    assert row["bit_ber"] != pytest.approx(
        exact_rows([1, -1] * 20, 2 * sigma, 0.5 * sigma, sigma, trip=other * sigma)["bit_ber"], rel=1e-3)


@pytest.mark.parametrize("offset", [0.2e-3, -0.2e-3])
def test_bit_range_takes_the_worse_side_of_the_trip_point(offset):
    rows = [{"amplitude": a, "signal": a, "offset": offset, "noise": 0.1e-3} for a in (2e-4, 4e-4, 8e-4, 1.6e-3)]
    for row in rows:
        row["predicted_ber"] = sweep.predicted_ber(row["signal"], row["offset"], row["noise"])
    # a trip point on the side away from the offset leaves 0.5 mV of it, the other side 0.1 mV
    worse = sweep.dynamic_range_db(sweep.shifted(rows, -0.3e-3 if offset > 0 else 0.3e-3))
    better = sweep.dynamic_range_db(sweep.shifted(rows, 0.3e-3 if offset > 0 else -0.3e-3))
    assert worse < better - 1
    assert sweep.bit_range_db(rows, 0.3e-3) == pytest.approx(worse, rel=1e-12)


def test_smallest_amplitude_interpolates_in_log_log():
    rows = [{"amplitude": 1e-3, "predicted_ber": 1e-2}, {"amplitude": 1e-2, "predicted_ber": 1e-4}]
    assert sweep.smallest_amplitude(rows) == pytest.approx(10 ** -2.5, rel=1e-9)
    assert sweep.smallest_amplitude(list(reversed(rows))) == pytest.approx(10 ** -2.5, rel=1e-9)
    assert sweep.dynamic_range_db(rows) == pytest.approx(20 * math.log10(0.2 / 10 ** -2.5), rel=1e-9)


def test_sweep_that_never_crosses_the_target_fails():
    with pytest.raises(sweep.SweepError):
        sweep.smallest_amplitude([{"amplitude": 1e-3, "predicted_ber": 0.4}, {"amplitude": 1e-2, "predicted_ber": 0.1}])
    with pytest.raises(sweep.SweepError):
        sweep.smallest_amplitude([{"amplitude": 1e-3, "predicted_ber": 1e-5}, {"amplitude": 1e-2, "predicted_ber": 1e-9}])


def test_garbled_model_output_fails(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text("trip 0 0\nheld 0 0 1e-3\nbit 0 0 2\n")
    with pytest.raises(sweep.SweepError):
        sweep.read_output(path, 1)
    path.write_text("trip 0 0\nheld 0 0 1e-3\n")
    with pytest.raises(sweep.SweepError):
        sweep.read_output(path, 2)
    path.write_text("held 0 0 1e-3\nheld 1 0 2e-3\nbit 0 0 1\n")
    with pytest.raises(sweep.SweepError):
        sweep.read_output(path, 2)
    path.write_text("trip 0 1e-4\nheld 0 0 1e-3\nheld 1 0 nan\nbit 0 0 1\n")
    with pytest.raises(sweep.SweepError):
        sweep.read_output(path, 2)
    path.write_text("trip 0 1e-4\ntrip 1 -2e-4\nheld 0 0 1e-3\nheld 1 0 2e-3\nbit 0 0 1\n"
                    "held 0 1 3e-3\nbit 0 1 0\n")
    with pytest.raises(sweep.SweepError):
        sweep.read_output(path, 2)
    path.write_text("trip 0 1e-4\ntrip 1 -2e-4\nheld 0 0 1e-3\nheld 1 0 2e-3\nbit 0 0 1\n"
                    "held 0 1 3e-3\nheld 1 1 4e-3\nbit 0 1 0\n")
    assert sweep.read_output(path, 2) == ([[1e-3, 2e-3], [3e-3, 4e-3]], [[1], [0]], [1e-4, -2e-4])


def test_median_and_worst_pick_in_either_order():
    assert sweep.median_and_worst([48.0, 46.0, 50.0]) == (48.0, 46.0)
    assert sweep.median_and_worst([46.0, 50.0, 48.0]) == (48.0, 46.0)
    assert sweep.median_and_worst([0.1, 0.3, 0.2, 0.05], worst=max) == (pytest.approx(0.15), 0.3)
    with pytest.raises(sweep.SweepError):
        sweep.median_and_worst([])


def test_pilot_plan_sends_no_data_on_row_zero():
    plan = sweep.symbol_plan([0.1, 0.01], 6, seed=3, pilot=True)
    assert all(others == [amplitude] for amplitude, _, others in plan)
    values = sweep.plan_chips(plan, pilot=True)
    assert max(abs(value) for value in values) <= 0.2 + 1e-12
    with pytest.raises(sweep.SweepError):
        sweep.symbol_plan([0.15], 4, 1, pilot=True)


def test_comparator_sigma_is_read_from_the_parameters(tmp_path):
    path = tmp_path / "params.svh"
    path.write_text("`define MODEL_PARAMS .NOISE(2e-4), .COMPARATOR_SIGMA(1.6e-3), .FULL_SCALE(0.2)\n")
    assert sweep.comparator_sigma(path) == pytest.approx(1.6e-3)
    path.write_text("`define MODEL_PARAMS .NOISE(2e-4)\n")
    with pytest.raises(sweep.SweepError):
        sweep.comparator_sigma(path)
    path.write_text("`define MODEL_PARAMS .COMPARATOR_SIGMA(x)\n")
    with pytest.raises(sweep.SweepError):
        sweep.comparator_sigma(path)


def test_db_grid_starts_at_full_scale():
    grid = sweep.db_grid(12, 6)
    assert grid == pytest.approx([0.2, 0.2 / 10 ** 0.3, 0.2 / 10 ** 0.6])


def report_rows(scale=1.0):
    return [{"amplitude": 0.2e-3, "signal": 0.18e-3, "offset": 0.0, "noise": 2e-4, "predicted_ber": 0.18 * scale,
             "bit_ber": 0.2, "errors": 2, "decisions": 10},
            {"amplitude": 1e-3, "signal": 0.9e-3, "offset": 0.0, "noise": 2e-4, "predicted_ber": 3e-6 * scale,
             "bit_ber": 1e-5, "errors": 0, "decisions": 10}]


def test_report_tables_and_picture(tmp_path):
    text = sweep.markdown(report_rows(), "Model")
    assert "| 1.000 | 46.0 | 0.9000 | 200.0 | 3e-06 | 0 | 10 |" in text
    text = sweep.ber_markdown([report_rows(), report_rows(2.0), report_rows(3.0)], "Model")
    assert "| 0.200 | 60.0 | 0.36 | 0.54 | 6 | 6.0 | 30 |" in text
    text = sweep.seed_markdown([48.0, 46.5, 49.0], [52.0, 50.0, 53.5], [44.0, 45.0, 43.0])
    assert "| 2 | 46.5 | 50.0 | 45.0 |" in text
    assert "| median | 48.0 | 52.0 | 44.0 |" in text and "| worst | 46.5 | 50.0 | 43.0 |" in text
    sweep.plot([report_rows(), report_rows(2.0)], tmp_path / "ber.png", "Model", counted=True)
    assert (tmp_path / "ber.png").read_bytes()[:4] == b"\x89PNG"

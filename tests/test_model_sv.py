import math
import shutil
import statistics

import pytest

from signshare import chips, model_sweep, stimulus

GAIN = 0.9 * 0.95


def build(folder, params="model_params", seeds=1):
    assert shutil.which("iverilog"), "iverilog is not installed"
    shutil.copyfile(f"tests/cases/{params}.svh", folder / "model_params.svh")
    return model_sweep.build(folder, seeds=seeds)


@pytest.fixture
def program(tmp_path):
    return build(tmp_path)


def held_outputs(program, folder, users, symbols, row=5):
    values = stimulus.chip_values(users, symbols * chips.CHIPS_PER_SYMBOL)
    return model_sweep.run(program, folder, values, row=row, quiet=True)


def write_errors(path, trip=0.0, follower=0.0, bank_a=None, bank_b=None):
    """A cell-error file: the trip point and the follower's offset, then e, o for XP and o
    for XN of every cell."""
    rows = []
    for cells in (bank_a, bank_b):
        cells = cells or [(0.0, 0.0, 0.0)] * 64
        assert len(cells) == 64
        rows += [" ".join(f"{value:.12e}" for value in cell) for cell in cells]
    path.write_text(f"{trip:.12e} {follower:.12e}\n" + "\n".join(rows) + "\n")
    return path


def test_matched_user_gives_the_gain_with_its_sign(program, tmp_path):
    held, bits = held_outputs(program, tmp_path, [stimulus.User(5, [0.1, -0.05, 0.2])], 3)
    assert held == pytest.approx([GAIN * 0.1, -GAIN * 0.05, GAIN * 0.2], abs=1e-9)
    assert bits[:2] == [1, 0]


def test_other_rows_cancel_and_banks_alternate(program, tmp_path):
    users = [stimulus.User(5, [-0.02, 0.03, -0.04, 0.01]),
             stimulus.User(19, [0.05, -0.05, 0.05, 0.05]),
             stimulus.User(42, [0.1, 0.1, -0.1, 0.1])]
    held, bits = held_outputs(program, tmp_path, users, 4)
    assert held == pytest.approx([GAIN * value for value in (-0.02, 0.03, -0.04, 0.01)], abs=1e-9)
    assert bits[:3] == [0, 1, 0]


def test_the_row_that_is_decoded_is_the_sequencers(program, tmp_path):
    users = [stimulus.User(5, [0.1, 0.1]), stimulus.User(19, [-0.06, 0.06])]
    held, _ = held_outputs(program, tmp_path, users, 2, row=19)
    assert held == pytest.approx([-GAIN * 0.06, GAIN * 0.06], abs=1e-9)


def test_loss_and_offset_terms(tmp_path):
    program = build(tmp_path, "model_params_terms")
    held, _ = held_outputs(program, tmp_path, [stimulus.User(5, [0.1, -0.2, 0.05])], 3)
    expected = [GAIN * m - 0.01 * m * (1 - (m / 0.2) ** 2) + 1e-3 for m in (0.1, -0.2, 0.05)]
    assert held == pytest.approx(expected, abs=1e-9)


def test_noise_has_its_rms_at_the_output(tmp_path):
    program = build(tmp_path, "model_params_noise")
    values = [0.0] * (200 * chips.CHIPS_PER_SYMBOL)
    held, _ = model_sweep.run(program, tmp_path, values, row=5)
    rms = (sum(value ** 2 for value in held) / len(held)) ** 0.5
    assert rms == pytest.approx(GAIN * 1e-3, rel=0.15)
    assert len(set(held)) == len(held)


def test_parameters_missing_fails(tmp_path):
    with pytest.raises(model_sweep.SweepError):
        model_sweep.build(tmp_path)


# mismatch terms, set cell by cell

@pytest.mark.parametrize("amplitude", [0.2, -0.2])
def test_gain_errors_leak_a_user_onto_an_orthogonal_row(program, tmp_path, amplitude):
    # bank B's halves apart by 2e-3, the pattern that rows 5 and 37 (Walsh 32) see
    errors = [(1e-3 if cell < 32 else -1e-3, 0.0, 0.0) for cell in range(64)]
    path = write_errors(tmp_path / "errors.txt", bank_b=errors)
    users = [stimulus.User(5, [amplitude, 0.0]), stimulus.User(37, [0.0, amplitude])]
    values = stimulus.chip_values(users, 128)
    held, _, _ = model_sweep.run_models(program, tmp_path, values, quiet=True, errors=path)
    wanted, other = chips.code_signs(5, 2)[1], chips.code_signs(37, 2)[1]
    leak = GAIN * sum(c * d * amplitude * (1 + e) for c, d, (e, _, _) in zip(wanted, other, errors)) / 64
    assert leak == pytest.approx(GAIN * amplitude * 1e-3, rel=1e-9)
    assert held[0] == pytest.approx([GAIN * amplitude, leak], abs=1e-11)


@pytest.mark.parametrize("amplitude", [0.05, -0.05])
def test_cell_offsets_give_the_code_dependent_offset(program, tmp_path, amplitude):
    # unequal offsets on the two crossbar sides, so a swapped side changes the answer
    errors = [(0.0, 1e-3 * ((cell % 5) - 2), -0.4e-3 * ((cell % 3) - 1)) for cell in range(64)]
    path = write_errors(tmp_path / "errors.txt", bank_a=errors)
    values = stimulus.chip_values([stimulus.User(5, [amplitude, 0.0])], 128)
    held, _, _ = model_sweep.run_models(program, tmp_path, values, quiet=True, errors=path)
    code = chips.code_signs(5, 1)[0]
    offset = sum(c * (plus if c > 0 else minus) for c, (_, plus, minus) in zip(code, errors)) / 64
    swapped = sum(c * (minus if c > 0 else plus) for c, (_, plus, minus) in zip(code, errors)) / 64
    assert abs(offset) > 1e-5 and abs(offset - swapped) > 1e-5
    assert held[0][0] == pytest.approx(GAIN * (amplitude + offset), abs=1e-11)
    assert held[0][1] == pytest.approx(0.0, abs=1e-11)


@pytest.mark.parametrize("trip", [1e-3, -1e-3])
def test_comparator_decides_at_its_trip_point(program, tmp_path, trip):
    path = write_errors(tmp_path / "errors.txt", trip=trip)
    inputs = [0.5e-3 / GAIN, 1.5e-3 / GAIN, -0.5e-3 / GAIN, -1.5e-3 / GAIN, 0.0]
    values = stimulus.chip_values([stimulus.User(5, inputs)], 5 * 64)
    held, bits, trips = model_sweep.run_models(program, tmp_path, values, quiet=True, errors=path)
    assert trips == [trip]
    assert bits[0][:4] == [int(value * GAIN > trip) for value in inputs[:4]]
    assert bits[0][:4] == ([0, 1, 0, 0] if trip > 0 else [1, 1, 1, 0])


@pytest.mark.parametrize("follower", [0.3e-3, -0.3e-3])
def test_follower_offset_shifts_every_held_output(program, tmp_path, follower):
    path = write_errors(tmp_path / "errors.txt", follower=follower)
    values = stimulus.chip_values([stimulus.User(5, [0.1, -0.1, 0.0])], 3 * 64)
    held, bits, _ = model_sweep.run_models(program, tmp_path, values, quiet=True, errors=path)
    assert held[0] == pytest.approx([GAIN * 0.1 + follower, -GAIN * 0.1 + follower, follower], abs=1e-11)
    assert bits[0][2] == (1 if follower > 0 else 0)


def test_short_cell_error_file_fails(program, tmp_path):
    path = tmp_path / "errors.txt"
    path.write_text("0.0 0.0\n" + "0 0 0\n" * 100)
    values = stimulus.chip_values([stimulus.User(5, [0.1])], 64)
    with pytest.raises(model_sweep.SweepError):
        model_sweep.run_models(program, tmp_path, values, quiet=True, errors=path)


# mismatch terms, drawn

def test_drawn_terms_have_their_sigmas(tmp_path):
    program = build(tmp_path, "model_params_mismatch", seeds=8)
    symbols = 100
    codes = chips.code_signs(5, symbols)

    # zero input: each symbol's code picks a new mean(c o), of rms sigma_o / 8
    zero, _, _ = model_sweep.run_models(program, tmp_path, [0.0] * (symbols * 64), quiet=True)
    offsets = [value / GAIN for values in zero for value in values]
    assert statistics.pstdev(offsets) == pytest.approx(1e-3 / 8, rel=0.15)

    # the same level on every chip gives mean(c (1 + e)) x plus those offsets, and mean(c e) x
    # has rms x sigma_e / 8
    level = 0.1
    held, _, _ = model_sweep.run_models(program, tmp_path, [level] * (symbols * 64), quiet=True,
                                        name="level")
    leaks = [(value - offset) / GAIN - level * sum(code) / 64
             for values, die in zip(held, zero) for value, offset, code in zip(values, die, codes)]
    assert statistics.pstdev(leaks) == pytest.approx(level * 0.01 / 8, rel=0.15)

    # every model draws its own die, and the matched model none
    assert len({round(values[0], 12) for values in zero}) == len(zero)
    matched, _, trips = model_sweep.run_models(program, tmp_path, [level] * (symbols * 64),
                                               quiet=True, matched=True, name="matched")
    assert trips == [0.0] * 8
    assert matched[3] == pytest.approx([GAIN * level * sum(code) / 64 for code in codes], abs=1e-11)


def test_drawn_die_offsets_have_their_sigmas(tmp_path):
    program = build(tmp_path, "model_params_die", seeds=8)
    held, _, trips = model_sweep.run_models(program, tmp_path, [0.0] * 128, quiet=True)
    followers = [values[0] for values in held]
    for values, sigma in ((trips, 2e-3), (followers, 1e-3)):
        assert len(set(values)) == 8
        assert all(abs(value) < 5 * sigma for value in values)
        assert 0.5 * sigma < statistics.pstdev(values) < 1.6 * sigma
    assert [values[1] for values in held] == followers

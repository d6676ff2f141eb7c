"""Known answers and bad inputs for the PWL stimulus."""

import subprocess
import sys
from pathlib import Path

import pytest

from signshare import stimulus
from signshare.chips import code_signs, correlate, pn_chips

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 7.8125e-9


def read_pwl(path):
    points = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        time, value = line.split()
        points.append((float(time), float(value)))
    return points


def value_at(points, moment):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= moment <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (moment - t0) / (t1 - t0)
    raise ValueError(f"{moment} s is outside the file")


def run_cli(*arguments, folder):
    return subprocess.run([sys.executable, "-m", "signshare.stimulus", *arguments,
                           "--out", str(folder)], capture_output=True, text=True, cwd=ROOT)


# timing
def test_first_chip_is_third_edge_after_release():
    # edges at 3.906, 11.719, 19.531, 27.344 ns; the first after 22 ns is 27.344 ns
    assert stimulus.first_chip_edge(22e-9, 3.90625e-9) == pytest.approx(42.96875e-9)
    assert stimulus.first_chip_edge(1e-9, 3.90625e-9) == pytest.approx(19.53125e-9)


@pytest.mark.parametrize("release", [19.6e-9, 19.4e-9, 3.6e-9])
def test_release_near_an_edge_fails(release):
    with pytest.raises(ValueError, match="within"):
        stimulus.first_chip_edge(release, 3.90625e-9)


# chip values
def test_single_user_follows_pn():
    user = stimulus.User(0, [0.05])
    values = stimulus.chip_values([user], 64)
    assert values[:16] == pytest.approx([0.05 if bit else -0.05 for bit in pn_chips(16)])


def test_sum_of_four_users():
    users = [stimulus.User(3, [0.05, -0.05]), stimulus.User(17, [-0.05, -0.05]),
             stimulus.User(40, [0.05, 0.05]), stimulus.User(62, [-0.05, 0.05])]
    values = stimulus.chip_values(users, 128)
    signs = {user.row: code_signs(user.row, 2) for user in users}
    for chip in (0, 7, 64, 127):
        symbol, index = divmod(chip, 64)
        expected = sum(u.amplitudes[symbol] * signs[u.row][symbol][index] for u in users)
        assert values[chip] == pytest.approx(expected)
    assert max(abs(v) for v in values) == pytest.approx(0.2)
    assert correlate(values, 17) == pytest.approx([-0.05, -0.05])
    assert correlate(values, 62) == pytest.approx([-0.05, 0.05])


# PWL files
@pytest.fixture
def single_user_files(tmp_path):
    user = stimulus.User(0, [0.2])
    values = stimulus.chip_values([user], 64)
    timing = stimulus.Timing(start=40e-9)
    points = stimulus.pwl_points(values, timing, stop=1e-6)
    positive, negative = stimulus.write_pair(tmp_path, "one", points)
    return read_pwl(positive), read_pwl(negative)


def test_mid_chip_values(single_user_files):
    positive, negative = single_user_files
    for chip, bit in enumerate(pn_chips(8)):
        middle = 40e-9 + (chip + 0.5) * PERIOD
        difference = 0.2 if bit else -0.2
        assert value_at(positive, middle) == pytest.approx(0.25 + difference / 2)
        assert value_at(negative, middle) == pytest.approx(0.25 - difference / 2)


def test_chip_edge_starts_at_clock_edge(single_user_files):
    positive, _ = single_user_files
    # chip 0 is +200 mV and chip 1 is -200 mV
    assert value_at(positive, 40e-9) == pytest.approx(0.25)
    assert value_at(positive, 40e-9 + 100e-12) == pytest.approx(0.30)
    assert value_at(positive, 40e-9 + 200e-12) == pytest.approx(0.35)
    assert value_at(positive, 40e-9 + PERIOD + 100e-12) == pytest.approx(0.25)
    assert value_at(positive, 40e-9 + PERIOD + 200e-12) == pytest.approx(0.15)


def test_zero_outside_the_symbols(single_user_files):
    positive, negative = single_user_files
    assert value_at(positive, 20e-9) == value_at(negative, 20e-9) == pytest.approx(0.25)
    assert value_at(positive, 0.9e-6) == pytest.approx(0.25)
    assert positive[-1][0] == pytest.approx(1e-6)


def test_times_increase(single_user_files):
    positive, _ = single_user_files
    times = [time for time, _ in positive]
    assert all(b > a for a, b in zip(times, times[1:]))


def test_stop_before_last_chip_fails():
    with pytest.raises(ValueError, match="stop time"):
        stimulus.pwl_points([0.1] * 64, stimulus.Timing(start=0.0), stop=400e-9)


# command line
def test_cli_writes_pair(tmp_path):
    result = run_cli("--user", "5:50,-50", "--user", "19:-50", "--chips", "128",
                     "--release", "22", "--first-edge", "3.90625", "--name", "function",
                     folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert "first_chip_ns = 42.968750" in result.stdout
    positive = read_pwl(tmp_path / "function_inp.pwl")
    negative = read_pwl(tmp_path / "function_inn.pwl")
    middle = 42.96875e-9 + 64.5 * PERIOD
    signs5, signs19 = code_signs(5, 2)[1][0], code_signs(19, 2)[1][0]
    difference = -0.05 * signs5 - 0.05 * signs19
    assert value_at(positive, middle) - value_at(negative, middle) == pytest.approx(difference)


@pytest.mark.parametrize("arguments, message", [
    (["--user", "64:50", "--chips", "64"], "Walsh row"),
    (["--user=-1:50", "--chips", "64"], "Walsh row"),
    (["--user", "5:50", "--user", "5:-50", "--chips", "64"], "share a Walsh row"),
    (["--user", "5:50", "--chips", "100"], "not a whole number"),
    (["--user", "5:50", "--chips", "0"], "not a whole number"),
    (["--user", "5:250", "--chips", "64"], "outside +/-200 mV"),
    (["--user", "5:-201", "--chips", "64"], "outside +/-200 mV"),
    (["--user", "5:100", "--user", "6:100", "--user", "7:100", "--chips", "64"], "sum of users"),
    (["--user", "5:50,50,50", "--chips", "128"], "3 amplitudes for 2 symbols"),
    (["--user", "5:nan", "--chips", "64"], "outside"),
    (["--user", "5-50", "--chips", "64"], "not ROW:MV"),
])
def test_cli_rejects(tmp_path, arguments, message):
    result = run_cli(*arguments, "--start", "40", folder=tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert not list(tmp_path.glob("*.pwl"))


def test_ngspice_filesource_reads_the_file(tmp_path, run_ngspice):
    user = stimulus.User(0, [0.2])
    points = stimulus.pwl_points(stimulus.chip_values([user], 64),
                                 stimulus.Timing(start=40e-9), stop=600e-9)
    positive, _ = stimulus.write_pair(tmp_path, "one", points)
    deck = tmp_path / "read.cir"
    deck.write_text(f"""* filesource read-back
ainp %v([inp]) source
.model source filesource (file="{positive}" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
rload inp 0 1meg
.tran 0.1n 100n
.control
run
meas tran chip0 find v(inp) at=43.90625n
meas tran chip1 find v(inp) at=51.71875n
.endc
.end
""")
    figures = run_ngspice(deck, tmp_path)
    assert figures["chip0"] == pytest.approx(0.35, abs=1e-6)
    assert figures["chip1"] == pytest.approx(0.15, abs=1e-6)

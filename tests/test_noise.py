import pytest

from signshare import noise

# 64 cells of 100 fF with 0.5 pF more on each bus side, so r = 6.4 / 6.9
C_SAMPLE = 100e-15
C_BUS = 6.9e-12
FOLLOWER_GAIN = 0.99


def bench_text(output_noise=300e-6, c_bus=C_BUS):
    return (f"c_bus {c_bus:.6E}\n"
            f"c_sample {C_SAMPLE:.6E}\n"
            f"follower_gain {FOLLOWER_GAIN}\n"
            f"output_noise {output_noise:.6E}\n")


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "26.85")
    return tmp_path


# terms

def test_kt_over_c_of_100_ff_averaged_over_64_cells():
    # kT/C of 100 fF at 300 K is 203.5 uV; two sides over 64 cells keep sqrt(2/64) of it
    assert noise.sampled_noise(300.0, C_SAMPLE) == pytest.approx(203.52e-6 * (2 / 64) ** 0.5, rel=1e-4)
    assert noise.sampled_noise(300.0, C_SAMPLE) == pytest.approx(35.977e-6, rel=1e-4)


def test_reset_noise_is_referred_through_the_share_ratio():
    assert noise.reset_noise(300.0, C_SAMPLE, C_BUS) == pytest.approx(10.056e-6, rel=1e-4)


def test_hold_noise_is_divided_by_the_gain():
    assert noise.hold_noise(300e-6, C_SAMPLE, C_BUS, FOLLOWER_GAIN) == pytest.approx(326.70e-6, rel=1e-4)


def test_share_ratio():
    assert noise.share_ratio(C_SAMPLE, C_BUS) == pytest.approx(6.4 / 6.9)


def test_bus_below_64_cells_fails():
    with pytest.raises(noise.NoiseError, match="below 64 Cs"):
        noise.share_ratio(C_SAMPLE, 6.3e-12)


def test_terms_add_in_power():
    assert noise.total({"a": 3.0, "b": 4.0, "c": 0.0}) == pytest.approx(5.0)


def test_kelvin():
    assert noise.kelvin("26.85") == pytest.approx(300.0)
    assert noise.kelvin("-40") == pytest.approx(233.15)


# whole script

def test_prints_input_noise(run_folder, capsys):
    (run_folder / noise.BENCH_FILE).write_text(bench_text())
    assert noise.main() == 0
    assert capsys.readouterr().out == "input_uv = 328.83\n"


def test_temperature_is_taken_in_celsius(run_folder, capsys):
    # with little hold noise the kT/C terms lead, and 26.85 read as kelvin would give 11.23
    (run_folder / noise.BENCH_FILE).write_text(bench_text(output_noise=1e-6))
    assert noise.main() == 0
    assert capsys.readouterr().out == "input_uv = 37.37\n"


def test_reads_the_numbers_that_ngspice_writes(tmp_path):
    path = tmp_path / noise.BENCH_FILE
    path.write_text("c_bus 6.89677E-12\nc_sample 9.9711E-14\n"
                    "follower_gain 0.994054\noutput_noise 0.000298021\n")
    assert noise.read_bench(path) == {"c_bus": 6.89677e-12, "c_sample": 9.9711e-14,
                                      "follower_gain": 0.994054, "output_noise": 0.000298021}


# bad inputs

@pytest.mark.parametrize("text, message", [
    ("", "no value for c_bus"),
    (bench_text().replace("follower_gain 0.99\n", ""), "no value for follower_gain"),
    (bench_text().replace(f"c_bus {C_BUS:.6E}", "c_bus "), "expected one of"),
    (bench_text().replace(f"c_bus {C_BUS:.6E}", "c_bus abc"), "not a number"),
    (bench_text().replace(f"c_bus {C_BUS:.6E}", "c_bus nan"), "positive and finite"),
    (bench_text().replace(f"c_bus {C_BUS:.6E}", "c_bus -6.9E-12"), "positive and finite"),
    (bench_text().replace(f"c_bus {C_BUS:.6E}", "c_bus 0"), "positive and finite"),
    (bench_text() + "c_bus 7E-12\n", "given twice"),
    (bench_text() + "gain 0.9\n", "expected one of"),
])
def test_garbled_bench_file_fails(tmp_path, text, message):
    path = tmp_path / noise.BENCH_FILE
    path.write_text(text)
    with pytest.raises(noise.NoiseError, match=message):
        noise.read_bench(path)


def test_missing_bench_file_fails(run_folder, capsys):
    assert noise.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "bench file is missing" in captured.err


@pytest.mark.parametrize("variable", ["SIGNOFF_DIR", "SIGNOFF_TEMP"])
def test_missing_environment_fails(run_folder, monkeypatch, capsys, variable):
    (run_folder / noise.BENCH_FILE).write_text(bench_text())
    monkeypatch.delenv(variable)
    assert noise.main() == 1
    assert f"{variable} is not set" in capsys.readouterr().err


@pytest.mark.parametrize("temperature", ["hot", "", "-300"])
def test_garbled_temperature_fails(run_folder, monkeypatch, capsys, temperature):
    (run_folder / noise.BENCH_FILE).write_text(bench_text())
    monkeypatch.setenv("SIGNOFF_TEMP", temperature)
    assert noise.main() == 1
    assert "temperature" in capsys.readouterr().err

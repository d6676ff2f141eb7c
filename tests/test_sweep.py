import pytest

from signshare import sweep

HEADER = "row,where,value,unit,netlist\n"


def values_file(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


def test_worst_phase_is_named_with_its_phase(tmp_path):
    path = values_file(tmp_path, [
        "supply,tt ripple_shift=0,0.12,mV,extracted",
        "supply,tt ripple_shift=2.5e-08,-0.31,mV,extracted",
        "supply,tt ripple_shift=5e-08,0.2,mV,extracted",
    ])
    points = sweep.read_points(path, "supply", "ripple_shift")
    assert sweep.worst(points) == (2.5e-08, -0.31, "mV", "tt")
    text = sweep.table(points, "ripple_shift", 1e-7)
    assert "| tt | 2.5e-08 | 90.0 | -0.31 |" in text
    assert text.endswith("Worst: -0.31 mV at tt, ripple_shift = 2.5e-08 s.\n")


@pytest.mark.parametrize("values", [(0.1, 0.4), (0.4, 0.1), (-0.4, 0.1), (0.1, -0.4)])
def test_worst_is_the_largest_magnitude_in_either_order(values):
    points = [(0.0, values[0], "mV", "tt"), (1e-8, values[1], "mV", "tt")]
    assert abs(sweep.worst(points)[1]) == 0.4


def test_other_rows_are_left_out(tmp_path):
    path = values_file(tmp_path, ["noise,tt ripple_shift=0,300,uV rms,schematic",
                                  "supply,tt ripple_shift=0,0.2,mV,schematic"])
    assert sweep.read_points(path, "supply", "ripple_shift") == [(0.0, 0.2, "mV", "tt")]


def test_missing_file_fails(tmp_path):
    with pytest.raises(sweep.SweepError, match="missing"):
        sweep.read_points(tmp_path / "values.csv", "supply", "ripple_shift")


@pytest.mark.parametrize("line", ["supply,tt,0.2,mV,schematic",
                                  "supply,tt ripple_shift=abc,0.2,mV,schematic",
                                  "supply,tt ripple_shift=0,nan,mV,schematic"])
def test_garbled_line_fails(tmp_path, line):
    with pytest.raises(sweep.SweepError):
        sweep.read_points(values_file(tmp_path, [line]), "supply", "ripple_shift")


def test_no_line_of_the_row_fails(tmp_path):
    path = values_file(tmp_path, ["noise,tt ripple_shift=0,300,uV rms,schematic"])
    with pytest.raises(sweep.SweepError, match="no line"):
        sweep.read_points(path, "supply", "ripple_shift")


def test_wrong_columns_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("a,b\n1,2\n")
    with pytest.raises(sweep.SweepError, match="columns"):
        sweep.read_points(path, "supply", "ripple_shift")


def test_command_exits_non_zero_on_bad_input(tmp_path, capsys):
    assert sweep.main([str(tmp_path / "none.csv"), "supply", "ripple_shift"]) == 2

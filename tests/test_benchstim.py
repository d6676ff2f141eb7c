import json

import pytest

from signshare import benchstim, chips, stimulus


def test_first_chip_is_third_edge_after_release():
    # edges at 2.05 + k * 7.8125 ns; release at 6 ns, so edges 1, 2, 3 follow it
    assert benchstim.first_chip() == pytest.approx(2.05e-9 + 3 * 7.8125e-9)


def test_share_edge_of_symbol_one():
    start = 25e-9
    expected = start + (64 + 3) * 7.8125e-9 + 1.1e-9
    assert benchstim.share_edge(start) == pytest.approx(expected)


def test_ripple_edge_lands_on_share_edge(tmp_path):
    benchstim.write_bench(next(b for b in benchstim.BENCHES if b.name == "supply"), tmp_path)
    text = (tmp_path / "supply.spice").read_text()
    expression = text.split("ripple_delay={")[1].split("}")[0]
    assert expression.endswith("+seq_delay")
    # at 1.1 ns of sequencer delay the edge falls on the share edge
    delay = float(expression.split("+")[0]) + 1.1e-9
    share = json.loads((tmp_path / "supply.json").read_text())["share_edge_s"]
    # edges every half period of 100 ns, starting at the delay
    assert (share - delay) % 50e-9 == pytest.approx(0.0, abs=1e-15)
    assert 0 <= delay - 1.1e-9 < 100e-9


def test_function_bench_expects_both_bits(tmp_path):
    benchstim.write_bench(benchstim.BENCHES[0], tmp_path)
    expected = json.loads((tmp_path / "function.json").read_text())
    assert expected["expected_bits"] == [1, 0]
    assert expected["correlation_mv"] == pytest.approx([50.0, -50.0], abs=1e-9)


def test_transfer_amplitudes_and_row_pins(tmp_path):
    bench = next(b for b in benchstim.BENCHES if b.name == "transfer")
    benchstim.write_bench(bench, tmp_path)
    expected = json.loads((tmp_path / "transfer.json").read_text())
    assert expected["amplitudes_mv"] == pytest.approx([200.0, -100.0, 50.0, -200.0], abs=1e-9)
    text = (tmp_path / "transfer.spice").read_text()
    # row 5 is 000101
    assert "vrow0 row0 0 {vdd}" in text
    assert "vrow1 row1 0 0" in text
    assert "vrow2 row2 0 {vdd}" in text
    assert "vrow5 row5 0 0" in text


def test_pwl_source_sides():
    text = benchstim.pwl_source("vinp", "inp_src", "0", [(0.0, 0.0), (1e-9, 0.2)], 0.25, 0.5)
    assert text.splitlines()[0] == "vinp inp_src 0 pwl("
    assert "1.000000e-09 0.350000" in text
    text = benchstim.pwl_source("vinn", "inn_src", "0", [(0.0, 0.0), (1e-9, 0.2)], 0.25, -0.5)
    assert "1.000000e-09 0.150000" in text


def test_input_at_mid_chip_follows_code(tmp_path):
    bench = benchstim.BENCHES[0]
    values = stimulus.chip_values(bench.users, 128)
    signs = chips.code_signs(5, 2)
    # the decoded user is the only one that correlates with row 5
    assert sum(s * v for s, v in zip(signs[0], values[:64])) / 64 == pytest.approx(0.05)


def test_unknown_bench_is_refused(tmp_path):
    assert benchstim.main(["--out", str(tmp_path), "--bench", "nonsense"]) == 2


def test_plates_start_at_vcm_in_both_banks():
    lines = benchstim.plate_text().splitlines()
    assert len(lines) == 1 + 2 * 64
    assert lines[1] == (".ic v(xdut.xbank_a.xcell0_tp)=0.25 v(xdut.xbank_a.xcell0_tn)=0.25"
                        " v(xdut.xbank_a.xcell0_bp)=0.25 v(xdut.xbank_a.xcell0_bn)=0.25")
    assert lines[-1].startswith(".ic v(xdut.xbank_b.xcell63_tp)=0.25")


def test_main_writes_the_plates(tmp_path):
    assert benchstim.main(["--out", str(tmp_path), "--bench", "function"]) == 0
    assert (tmp_path / "plates.spice").read_text().count(".ic ") == 128

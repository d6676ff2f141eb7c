from pathlib import Path

import pytest

from signshare import sequencer_trace

ROOT = Path(__file__).resolve().parents[1]


def test_output_nets_follow_the_sequencer_ports():
    nets = sequencer_trace.output_nets((ROOT / "spice" / "correlator.spice").read_text())
    assert len(nets) == 331
    assert nets[0] == "STROBE_N63" and nets[63] == "STROBE_N0" and nets[64] == "BANK"
    assert nets[-4:] == ["CMP_CLK_IN", "BIT", "BIT_VALID", "HOLD"]


def test_unknown_lines_before_reset_are_skipped_and_same_instants_merged():
    text = "0 xx1\n2050000 010\n2050000 011\n9862500 111\n"
    states = sequencer_trace.parse(text, width=3)
    assert states == [(pytest.approx(2.05e-9), "011"), (pytest.approx(9.8625e-9), "111")]


def test_unknown_output_after_reset_fails():
    with pytest.raises(sequencer_trace.TraceError, match="unknown"):
        sequencer_trace.parse("2050000 011\n3000000 0x1\n", width=3)


@pytest.mark.parametrize("text", ["", "2050000 01\n", "abc 011\n", "5 011\n4 011\n"])
def test_garbled_or_empty_trace_fails(text):
    with pytest.raises(sequencer_trace.TraceError):
        sequencer_trace.parse(text, width=3)


def test_rising_and_falling_edges_keep_their_times_and_levels():
    states = [(2e-9, "01"), (10e-9, "11"), (20e-9, "10")]
    first, changes = sequencer_trace.transitions(states, 0)
    assert first == "0" and changes == [(10e-9, "1")]
    first, changes = sequencer_trace.transitions(states, 1)
    assert first == "1" and changes == [(20e-9, "0")]
    card = sequencer_trace.pwl_card("vline", "LINE", "1", [(20e-9, "0")])
    words = card.replace("+", " ").replace("(", " ").replace(")", " ").split()
    assert words[4:10] == ["0", "{vdd}", "2.0000000e-08", "{vdd}", "2.0100000e-08", "0"]
    assert card.endswith("td={seq_delay+1e-11}")


def test_steady_line_is_a_dc_source():
    assert sequencer_trace.pwl_card("vrow", "ROW", "1", []) == "vrow ROW VSS {vdd}"


def test_trace_of_the_rtl_starts_chip_zero_on_the_third_edge_after_reset(tmp_path):
    binary = sequencer_trace.compile_trace(ROOT, tmp_path)
    states = sequencer_trace.parse(sequencer_trace.run_trace(binary, tmp_path, 5, 0.6e-6))
    nets = sequencer_trace.output_nets((ROOT / "spice" / "correlator.spice").read_text())
    first, changes = sequencer_trace.transitions(states, nets.index("STROBE_N0"))
    assert first == "1"
    # chip 0 starts at 25.4875 ns, the third rising edge after RST_N rises at 6.05 ns
    assert changes[0] == (pytest.approx(25.4875e-9), "0")
    assert changes[1] == (pytest.approx(25.4875e-9 + 7.8125e-9), "1")

"""Report parsing and failure cases of the sequencer power script."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from signshare import sequencer_power

ROOT = Path(__file__).resolve().parents[1]

REPORT = """Annotated 2717 pin activities.
vcd          2717
unannotated     0
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             3.91e-04   1.86e-05   9.87e-08   4.10e-04  76.7%
Combinational          2.22e-05   7.29e-05   5.49e-08   9.51e-05  17.8%
Clock                  8.62e-06   2.10e-05   3.61e-09   2.96e-05   5.5%
Macro                  0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
Pad                    0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
----------------------------------------------------------------
Total                  4.22e-04   1.12e-04   1.57e-07   5.34e-04 100.0%
                          78.9%      21.0%       0.0%
"""

SYNTHESIS = ("read_slang {source} --top sequencer; synth -top sequencer -flatten; "
             "dfflibmap -liberty {liberty}; abc -liberty {liberty}; opt_clean; "
             "hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; "
             "opt_clean; write_verilog -noattr -noexpr {netlist}")


def run_script(*arguments):
    return subprocess.run([sys.executable, "-m", "signshare.sequencer_power", *arguments],
                          capture_output=True, text=True, cwd=ROOT)


# parsing
def test_total_row_in_milliwatts():
    assert sequencer_power.parse_total_mw(REPORT) == pytest.approx(0.534)


def test_total_row_is_not_a_group_row():
    text = REPORT.replace("Total                  4.22e-04", "Totals                 4.22e-04")
    with pytest.raises(ValueError, match="no Total row"):
        sequencer_power.parse_total_mw(text)


def test_garbled_total_fails():
    text = REPORT.replace("5.34e-04 100.0%", "nan? 100.0%")
    with pytest.raises(ValueError, match="no Total row"):
        sequencer_power.parse_total_mw(text)
    with pytest.raises(ValueError, match="no Total row"):
        sequencer_power.parse_total_mw("")


def test_unannotated_count():
    assert sequencer_power.parse_unannotated(REPORT) == 0
    assert sequencer_power.parse_unannotated(REPORT.replace("unannotated     0",
                                                            "unannotated   312")) == 312
    with pytest.raises(ValueError, match="annotation summary"):
        sequencer_power.parse_unannotated("Annotated 0 pin activities.")


# missing inputs
def test_missing_netlist_fails(tmp_path):
    result = run_script("--out", str(tmp_path), "--netlist", str(tmp_path / "none.v"))
    assert result.returncode != 0
    assert "netlist" in result.stderr and "missing" in result.stderr
    assert "sequencer_mw" not in result.stdout


def test_missing_vcd_fails(tmp_path):
    netlist = tmp_path / "sequencer.v"
    netlist.write_text("module sequencer; endmodule\n")
    result = run_script("--out", str(tmp_path), "--netlist", str(netlist),
                        "--vcd", str(tmp_path / "none.vcd"))
    assert result.returncode != 0
    assert "VCD" in result.stderr and "missing" in result.stderr


# whole run on a fresh synthesis
@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    assert shutil.which("yosys"), "yosys is not installed"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    liberty = Path(os.environ["PDK_ROOT"]) / sequencer_power.CELLS / sequencer_power.LIBERTY
    path = tmp_path_factory.mktemp("synth") / "sequencer.v"
    script = SYNTHESIS.format(source=ROOT / "rtl" / "sequencer.sv", liberty=liberty,
                              netlist=path)
    result = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return path


def test_power_of_bench_activity(netlist, tmp_path):
    result = run_script("--out", str(tmp_path), "--netlist", str(netlist))
    assert result.returncode == 0, result.stderr
    figure = float(result.stdout.split("sequencer_mw =")[1])
    # 27 flip-flops on the free-running clock at 51 fJ a cycle (CLK pin, Liberty)
    # already draw 0.18 mW, and the whole design stays well under the 0.8 mW mark
    assert 0.3 < figure < 0.8


def test_vcd_of_another_scope_fails(netlist, tmp_path):
    first = run_script("--out", str(tmp_path), "--netlist", str(netlist))
    assert first.returncode == 0, first.stderr
    vcd = tmp_path / "sequencer.vcd"
    moved = tmp_path / "moved.vcd"
    moved.write_text(vcd.read_text().replace("$scope module power_tb $end",
                                             "$scope module other_tb $end"))
    result = run_script("--out", str(tmp_path), "--netlist", str(netlist), "--vcd", str(moved))
    assert result.returncode != 0
    assert "no activity" in result.stderr

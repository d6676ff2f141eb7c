import pytest

from signshare import ci_time

LOG = "Total iterations = 106077\nTotal analysis time (seconds) = {seconds}\nTransient analysis time = 1\n"


def run_folder(tmp_path, decision=19.85, extra=None):
    spec = tmp_path / "run" / "spec"
    folder = spec / "decision" / "tt"
    folder.mkdir(parents=True)
    if decision is not None:
        (folder / "run.log").write_text(LOG.format(seconds=decision))
    for bench, corner, text, name in extra or []:
        path = spec / bench / corner
        path.mkdir(parents=True)
        (path / name).write_text(text)
    return tmp_path / "run"


def test_host_factor_of_a_host_twice_as_fast(tmp_path):
    run = run_folder(tmp_path, decision=19.85)
    factor, seconds = ci_time.host_factor(run / "spec" / "decision" / "tt" / "run.log")
    assert seconds == 19.85
    assert factor == pytest.approx(2.0)


def test_report_scales_the_wall_time_up_on_a_fast_host(tmp_path):
    run = run_folder(tmp_path, decision=19.85)
    text = ci_time.report(run, wall_s=45 * 60, cpu_s=300 * 60)
    assert "scaled to the slowest host 90.0 min" in text
    assert "CPU of every process 300.0 min, scaled 600.0 min" in text


def test_bench_cpu_adds_runs_and_command_figures(tmp_path):
    run = run_folder(tmp_path, decision=30.0, extra=[
        ("orthogonal", "tt_sample_1", LOG.format(seconds=120), "run.log"),
        ("orthogonal", "tt_sample_2", LOG.format(seconds=60), "run.log"),
        ("model", "tt", "gain = 0.88\ncpu_share_s = 40\ncpu_gain_s = 20\n", "command.log"),
        ("noise", "tt", "no rusage here\n", "run.log"),
    ])
    cpu = ci_time.bench_cpu(run / "spec")
    assert cpu["orthogonal"] == (180.0, 2, 0)
    assert cpu["model"] == (60.0, 1, 0)
    assert cpu["noise"] == (None, 1, 1)
    assert cpu["decision"] == (30.0, 1, 0)


def test_missing_decision_run_fails(tmp_path):
    run = run_folder(tmp_path, decision=None)
    with pytest.raises(ci_time.TimeError, match="missing"):
        ci_time.report(run, wall_s=60, cpu_s=60)


def test_garbled_decision_log_fails(tmp_path):
    run = run_folder(tmp_path)
    (run / "spec" / "decision" / "tt" / "run.log").write_text("Total analysis time (seconds) = fast\n")
    with pytest.raises(ci_time.TimeError, match="one expected"):
        ci_time.report(run, wall_s=60, cpu_s=60)


def test_zero_analysis_time_fails(tmp_path):
    run = run_folder(tmp_path, decision=0.0)
    with pytest.raises(ci_time.TimeError, match="analysis time"):
        ci_time.report(run, wall_s=60, cpu_s=60)

"""CPU of each sign-off run and the CI wall time scaled to the slowest host of this kind."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

# the decision bench at tt on the slowest host of this machine kind
SLOW_HOST_DECISION_S = 39.7
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$", re.MULTILINE)
ITERATIONS = re.compile(r"^Total iterations = (\d+)\s*$", re.MULTILINE)
MODEL_CPU = re.compile(r"^cpu_(\w+)_s = ([0-9.eE+-]+)\s*$", re.MULTILINE)


class TimeError(ValueError):
    pass


def analysis_seconds(text, where):
    """ngspice's total analysis time; a log with none or two fails."""
    found = ANALYSIS.findall(text)
    if len(found) != 1:
        raise TimeError(f"{where}: {len(found)} 'Total analysis time' lines, one expected")
    return float(found[0])


def host_factor(decision_log):
    """Slow host's decision CPU over this host's: above 1 on a faster host."""
    path = Path(decision_log)
    if not path.is_file():
        raise TimeError(f"{path} is missing: the decision bench at tt did not run")
    seconds = analysis_seconds(path.read_text(errors="replace"), path)
    if seconds <= 0:
        raise TimeError(f"{path}: analysis time {seconds} s")
    return SLOW_HOST_DECISION_S / seconds, seconds


def bench_cpu(spec):
    """CPU seconds and run count of each bench under a run's spec folder.

    A deck's run.log gives ngspice's analysis time; a command bench prints its own
    cpu_NAME_s figures. A run with neither is listed with no CPU.
    """
    spec = Path(spec)
    if not spec.is_dir():
        raise TimeError(f"{spec} is missing")
    seconds = defaultdict(float)
    runs = defaultdict(int)
    unmeasured = defaultdict(int)
    for folder in sorted(path for path in spec.glob("*/*") if path.is_dir()):
        bench = folder.parent.name
        runs[bench] += 1
        run_log = folder / "run.log"
        command_log = folder / "command.log"
        if run_log.is_file() and ANALYSIS.search(run_log.read_text(errors="replace")):
            seconds[bench] += analysis_seconds(run_log.read_text(errors="replace"), run_log)
        elif command_log.is_file() and MODEL_CPU.search(command_log.read_text(errors="replace")):
            seconds[bench] += sum(float(value) for _, value in
                                  MODEL_CPU.findall(command_log.read_text(errors="replace")))
        else:
            unmeasured[bench] += 1
    if not runs:
        raise TimeError(f"{spec} holds no runs")
    return {bench: (seconds.get(bench), runs[bench], unmeasured.get(bench, 0)) for bench in runs}


def report(run, wall_s, cpu_s):
    run = Path(run)
    factor, decision = host_factor(run / "spec" / "decision" / "tt" / "run.log")
    lines = ["| bench | runs | ngspice CPU (min) | runs without a CPU figure |", "|---|---|---|---|"]
    for bench, (seconds, runs, unmeasured) in sorted(bench_cpu(run / "spec").items()):
        cpu = "" if seconds is None else f"{seconds / 60:.1f}"
        lines.append(f"| {bench} | {runs} | {cpu} | {unmeasured or ''} |")
    lines += ["",
              f"decision bench at tt: {decision:.1f} CPU-s, host factor {factor:.3f} "
              f"({SLOW_HOST_DECISION_S} s on the slowest host)",
              f"wall {wall_s / 60:.1f} min, scaled to the slowest host {wall_s * factor / 60:.1f} min",
              f"CPU of every process {cpu_s / 60:.1f} min, scaled {cpu_s * factor / 60:.1f} min"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    arguments = argparse.ArgumentParser(prog="python3 -m signshare.ci_time")
    arguments.add_argument("--run", default="build/signoff/correlator", help="signoff run folder")
    arguments.add_argument("--wall", type=float, required=True, help="wall seconds of the CI run")
    arguments.add_argument("--cpu", type=float, required=True, help="CPU seconds of the CI run")
    options = arguments.parse_args(argv)
    try:
        sys.stdout.write(report(options.run, options.wall, options.cpu))
    except (TimeError, OSError) as error:
        print(f"ci_time: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Logic bench: verif/logic_tb.sv around the sequencer and the model in Icarus."""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

SOURCES = ("verif/logic_tb.sv", "rtl/sequencer.sv", "model/correlator_model.sv")
FIGURES = ("failures", "symbols_checked")
BINARY = "logic_tb.vvp"

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
FAIL_LINE = re.compile(r"^FAIL \d+\.\d+ ns, \S.*$")
FINISH_LINE = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$")


class BenchError(ValueError):
    pass


def parse(text):
    """Figures and failure lines of one bench run.

    Every line must be a figure, a failure line or vvp's closing $finish note.
    """
    figures = {}
    failure_lines = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        if not line or FINISH_LINE.match(line):
            continue
        if FAIL_LINE.match(line):
            failure_lines.append(line)
            continue
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in FIGURES:
            raise BenchError(f"line {number} is not a figure or a failure: {line!r}")
        name, word = match.groups()
        if name in figures:
            raise BenchError(f"{name} printed twice (line {number})")
        if not re.fullmatch(r"\d+", word):
            raise BenchError(f"{name} is not a count: {word!r} (line {number})")
        figures[name] = int(word)

    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise BenchError(f"no {' or '.join(missing)} in the bench output")
    if figures["failures"] != len(failure_lines):
        raise BenchError(f"failures = {figures['failures']} but {len(failure_lines)} failure "
                         "lines were printed")
    return figures, failure_lines


def run_bench(root, folder, sources=SOURCES):
    """Compile the sources under root into folder, simulate, and return vvp's output."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise BenchError(f"{tool} is not installed")
    paths = [Path(root) / source for source in sources]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise BenchError(f"missing source: {', '.join(missing)}")

    binary = Path(folder) / BINARY
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, paths)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")
    if compiled.stderr.strip():
        print(compiled.stderr.rstrip(), file=sys.stderr)

    # The bench stops itself after a fixed number of clock edges, so no time limit is set here.
    simulated = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True,
                               cwd=folder)
    if simulated.returncode != 0:
        raise BenchError(f"vvp exited with {simulated.returncode}:\n"
                         f"{simulated.stdout[-4000:]}{simulated.stderr[-4000:]}")
    if simulated.stderr.strip():
        raise BenchError(f"vvp wrote to stderr:\n{simulated.stderr[-4000:]}")
    return simulated.stdout


def main():
    root = Path.cwd()
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if folder:
            output = run_bench(root, folder)
        else:
            with tempfile.TemporaryDirectory(prefix="logic_") as scratch:
                output = run_bench(root, scratch)
        figures, failure_lines = parse(output)
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for line in failure_lines:
        print(line)
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import shutil
import subprocess

import pytest


@pytest.fixture
def run_ngspice():
    """Run a deck in batch mode and return the figures it printed as `name = value`."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"

    def run(deck, folder):
        result = subprocess.run([ngspice, "-b", str(deck)], capture_output=True, text=True,
                                cwd=folder)
        assert result.returncode == 0, result.stdout + result.stderr
        figures = {}
        for line in result.stdout.splitlines():
            words = line.split()
            if len(words) >= 3 and words[1] == "=":
                try:
                    figures[words[0]] = float(words[2])
                except ValueError:
                    continue
        return figures

    return run

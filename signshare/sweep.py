"""Table of a bench figure over a swept parameter, from the values.csv of `signoff sim --at`."""

import argparse
import csv
import math
import sys
from pathlib import Path


class SweepError(ValueError):
    pass


def read_points(path, row, parameter):
    """(parameter value, figure, unit, corner) for each line of ROW, in file order."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: values file is missing")

    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        needed = {"row", "where", "value", "unit"}
        if reader.fieldnames is None or not needed <= set(reader.fieldnames):
            raise SweepError(f"{path}: expected the columns {', '.join(sorted(needed))}")
        points = []
        for number, line in enumerate(reader, start=2):
            if line["row"] != row:
                continue
            words = line["where"].split()
            settings = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            if not words or parameter not in settings:
                raise SweepError(f"{path}:{number}: no {parameter}= in '{line['where']}'")
            try:
                setting = float(settings[parameter])
                value = float(line["value"])
            except ValueError:
                raise SweepError(f"{path}:{number}: not a number in '{line['where']}' or '{line['value']}'") from None
            if not (math.isfinite(setting) and math.isfinite(value)):
                raise SweepError(f"{path}:{number}: value is not finite")
            points.append((setting, value, line["unit"], words[0]))

    if not points:
        raise SweepError(f"{path}: no line of row {row}")
    return points


def worst(points):
    """The point with the largest magnitude of its figure."""
    return max(points, key=lambda point: abs(point[1]))


def table(points, parameter, period=None):
    unit = points[0][2]
    heading = f"| Corner | {parameter} (s) |" + (" Phase (deg) |" if period else "") + f" Figure ({unit}) |"
    lines = [heading, "|---|---|" + ("---|" if period else "") + "---|"]
    for setting, value, _, corner in sorted(points):
        phase = f" {360.0 * (setting % period) / period:.1f} |" if period else ""
        lines.append(f"| {corner} | {setting:.4g} |{phase} {value:.4g} |")
    setting, value, _, corner = worst(points)
    lines.append("")
    lines.append(f"Worst: {value:.4g} {unit} at {corner}, {parameter} = {setting:.4g} s.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    arguments = argparse.ArgumentParser(prog="python3 -m signshare.sweep")
    arguments.add_argument("values", help="values.csv written by signoff sim")
    arguments.add_argument("row", help="row whose figure was swept")
    arguments.add_argument("parameter", help="parameter given to --at")
    arguments.add_argument("--period", type=float, help="period of the parameter, for a phase column")
    options = arguments.parse_args(argv)
    try:
        print(table(read_points(options.values, options.row, options.parameter),
                    options.parameter, options.period), end="")
    except SweepError as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())

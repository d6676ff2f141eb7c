"""Input-referred noise of one correlation, an estimate."""
import math
import os
import sys
from pathlib import Path

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15
CELLS = 64
BENCH_FILE = "noise_bench.txt"
FIELDS = ("c_bus", "c_sample", "follower_gain", "output_noise")


class NoiseError(ValueError):
    pass


# inputs

def read_bench(path):
    """Positive numbers that the deck wrote as 'name value' lines."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: bench file is missing")

    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 or fields[0] not in FIELDS:
            raise NoiseError(f"{path}:{number}: expected one of {', '.join(FIELDS)} and a value: {line.strip()}")
        name, text = fields
        if name in values:
            raise NoiseError(f"{path}:{number}: {name} given twice")
        try:
            value = float(text)
        except ValueError:
            raise NoiseError(f"{path}:{number}: {name} is not a number: {text}") from None
        if not math.isfinite(value) or value <= 0:
            raise NoiseError(f"{path}:{number}: {name} must be positive and finite, got {text}")
        values[name] = value

    missing = [name for name in FIELDS if name not in values]
    if missing:
        raise NoiseError(f"{path}: no value for {', '.join(missing)}")
    return values


def kelvin(celsius_text):
    try:
        celsius = float(celsius_text)
    except (TypeError, ValueError):
        raise NoiseError(f"temperature is not a number: {celsius_text!r}") from None
    if not math.isfinite(celsius) or celsius <= -ZERO_CELSIUS:
        raise NoiseError(f"temperature of {celsius_text} C is not physical")
    return celsius + ZERO_CELSIUS


# terms, in V rms at the input

def share_ratio(c_sample, c_bus):
    """r = 64 Cs / C_bus, where C_bus is a bus side's whole capacitance in hold."""
    ratio = CELLS * c_sample / c_bus
    if ratio >= 1:
        raise NoiseError(f"bus capacitance of {c_bus:.4g} F is below 64 Cs ({CELLS * c_sample:.4g} F)")
    return ratio


def sampled_noise(temperature, c_sample):
    """sqrt(2 kT / (64 Cs)): kT/Cs frozen on Cp and on Cn as SE opens, averaged over 64 cells."""
    return math.sqrt(2 * BOLTZMANN * temperature / (CELLS * c_sample))


def reset_noise(temperature, c_sample, c_bus):
    """sqrt(2 kT C_reset) / (r C_bus) with C_reset = C_bus - 64 Cs: bus charge frozen as RST opens.

    C_reset still holds the cells' bottom-plate parasitics, which the crossbar has not yet
    connected when RST opens, so the term is slightly pessimistic.
    """
    ratio = share_ratio(c_sample, c_bus)
    c_reset = c_bus - CELLS * c_sample
    return math.sqrt(2 * BOLTZMANN * temperature * c_reset) / (ratio * c_bus)


def hold_noise(output_noise, c_sample, c_bus, follower_gain):
    """v_out / G with G = r A_f: the held bus and the follower, from .noise."""
    return output_noise / (share_ratio(c_sample, c_bus) * follower_gain)


def noise_terms(bench, temperature):
    return {
        "sampled": sampled_noise(temperature, bench["c_sample"]),
        "reset": reset_noise(temperature, bench["c_sample"], bench["c_bus"]),
        "hold": hold_noise(bench["output_noise"], bench["c_sample"], bench["c_bus"],
                           bench["follower_gain"]),
    }


def total(terms):
    return math.sqrt(sum(value ** 2 for value in terms.values()))


# entry point

def input_noise(environment):
    folder = environment.get("SIGNOFF_DIR")
    if not folder:
        raise NoiseError("SIGNOFF_DIR is not set")
    if "SIGNOFF_TEMP" not in environment:
        raise NoiseError("SIGNOFF_TEMP is not set")
    temperature = kelvin(environment["SIGNOFF_TEMP"])
    bench = read_bench(Path(folder) / BENCH_FILE)
    return total(noise_terms(bench, temperature))


def main():
    try:
        noise = input_noise(os.environ)
    except NoiseError as error:
        print(f"signshare.noise: {error}", file=sys.stderr)
        return 1
    print(f"input_uv = {noise * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

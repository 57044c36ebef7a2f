"""Model against the core bench, code by code"""

import argparse
import re
import sys

import numpy as np
from scipy.optimize import brentq

from . import core, read_corner


def read_codes(path):
    """Natural frequency at every code from the core bench's codes.txt (index, natural, needed)."""
    rows = {}
    try:
        text = open(path).read()
    except OSError as error:
        raise ValueError(f"{path}: cannot be read ({error.strerror})") from None
    for line in text.splitlines():
        match = re.match(r"^\s*(\d+)\s+(\S+)\s+(\S+)\s*$", line)
        if match:
            rows[int(match[1])] = (float(match[2]), float(match[3]))
    if sorted(rows) != list(range(core.CODES)):
        raise ValueError(f"{path}: {len(rows)} codes found, {core.CODES} expected")
    values = np.array([rows[code] for code in range(core.CODES)])
    if not np.all(np.isfinite(values)) or np.any(values[:, 0] <= 0):
        raise ValueError(f"{path}: a frequency is missing or not positive")
    return values[:, 0], values[:, 1]


def bench_method(params, code, twins):
    """Frequency and loss as the core bench finds them: the admittance at n1 with two twins, taken as linear
    in the twin, is solved for the loss that its own twin matches, where that loss is real."""
    low, high = twins

    def loss(frequency):
        y_low = core.input_admittance(params, code, frequency, 0.0, low)
        y_high = core.input_admittance(params, code, frequency, 0.0, high)
        slope = (y_high - y_low) / (high - low)
        return (low * slope - y_low) / (slope + 1)

    exact, _ = core.oscillation(params, code)
    frequency = brentq(lambda f: loss(f)[0].imag, 0.9 * exact, 1.1 * exact, xtol=1e-3)
    return frequency, loss(frequency)[0].real


def main():
    parser = argparse.ArgumentParser(prog="python3 -m model.compare",
                                     description="model in the core bench's fixture against the core bench")
    parser.add_argument("corner", help="corner file written by the model bench")
    parser.add_argument("codes", help="codes.txt written by benches/core.sp at the same corner")
    parser.add_argument("--twins", nargs=2, type=float, metavar="US",
                        help="the core bench's two twin conductances (uS), to solve as the bench does")
    arguments = parser.parse_args()
    try:
        params = core.bench_fixture(read_corner(arguments.corner))
        natural, needed = read_codes(arguments.codes)
        if arguments.twins:
            twins = sorted(value * 1e-6 for value in arguments.twins)
            solved = [bench_method(params, code, twins) for code in range(core.CODES)]
        else:
            solved = [core.oscillation(params, code) for code in range(core.CODES)]
    except ValueError as error:
        sys.exit(f"model.compare: {error}")
    print("code f_bench_hz f_model_hz error_pct loss_bench_us loss_model_us")
    errors = []
    for code, (hertz, loss) in enumerate(solved):
        error = 100 * (hertz / natural[code] - 1)
        errors.append(error)
        print(f"{code} {natural[code]:.1f} {hertz:.1f} {error:+.3f} {needed[code] * 1e6:.2f} {loss * 1e6:.2f}")
    errors = np.array(errors)
    print(f"error_min_pct = {errors.min():.4f}")
    print(f"error_max_pct = {errors.max():.4f}")
    print(f"error_code32_pct = {errors[32]:.4f}")


if __name__ == "__main__":
    main()

"""Model against the core bench, code by code"""

import argparse
import re
import sys

import numpy as np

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


def main():
    parser = argparse.ArgumentParser(prog="python3 -m model.compare",
                                     description="model in the core bench's fixture against the core bench")
    parser.add_argument("corner", help="corner file written by the model bench")
    parser.add_argument("codes", help="codes.txt written by benches/core.sp at the same corner")
    arguments = parser.parse_args()
    try:
        params = core.bench_fixture(read_corner(arguments.corner))
        natural, needed = read_codes(arguments.codes)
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

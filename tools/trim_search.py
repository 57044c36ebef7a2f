#!/usr/bin/env python3
"""Trim search on the transistor macro."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TARGET_HZ = 8.0e6
TRIM_VDD = 1.8
TRIM_TEMP = 27.0
RUN_US = 4.0
SKIP_US = 1.5
PERIODS = 12


class SearchError(Exception):
    """A simulation failed or gave no clock."""


def binary_search(frequency_of, target=TARGET_HZ, low=0, high=63):
    """Code whose frequency is nearest the target; frequency falls as the code rises.

    The bracket is narrowed to two adjacent codes, and the nearer of the two is kept.
    Returns (code, frequency, {code: frequency} of every run made).
    """
    seen = {}

    def at(code):
        if code not in seen:
            seen[code] = frequency_of(code)
        return seen[code]

    while high - low > 1:
        middle = (low + high) // 2
        if at(middle) > target:
            low = middle
        else:
            high = middle
    best = min((low, high), key=lambda code: abs(at(code) / target - 1))
    return best, at(best), seen


def deck(code, vdd, temp):
    """Whole-macro transient at one code, supply and temperature."""
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    level = vdd / 2
    return "\n".join([
        f"weirtrim trim point code {code}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT}/cells/osc_core.spice"',
        f'.include "{ROOT}/cells/weirtrim.spice"',
        f'.include "{ROOT}/benches/macro.inc"',
        f'.include "{ROOT}/benches/sel_static.inc"',
        f".param code={code}",
        f".param vdd={vdd}",
        f".temp {temp}",
        f".tran 0.1n {RUN_US}u 0 1n",
        f".meas tran tfirst when v(clk)={level} td={SKIP_US}u rise=1",
        f".meas tran tlast when v(clk)={level} td={SKIP_US}u rise={PERIODS + 1}",
        ".end",
    ])


def simulate(code, vdd, temp, folder):
    """Clock frequency of one transient, in Hz."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "run.sp"
    path.write_text(deck(code, vdd, temp) + "\n")
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    found = dict(re.findall(r"(?m)^(tfirst|tlast)\s*=\s*([-+0-9.eE]+)", log))
    if done.returncode or len(found) != 2:
        raise SearchError(f"code {code} at {vdd} V, {temp} C gave no clock; see {folder}/run.log")
    if not re.search(rf"Doing analysis at TEMP = {temp:.6f}", log):
        raise SearchError(f"code {code} did not run at {temp} C; see {folder}/run.log")
    return PERIODS / (float(found["tlast"]) - float(found["tfirst"]))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    count = iter(range(100))
    try:
        def trimmed(code):
            hertz = simulate(code, TRIM_VDD, TRIM_TEMP, folder / f"search{next(count)}")
            print(f"trim_search: code {code}: {hertz / 1e6:.4f} MHz", flush=True)
            return hertz

        code, hertz, _ = binary_search(trimmed)
        print(f"trim_code = {code}")
        print(f"f_trim_mhz = {hertz / 1e6:.6g}")
        print(f"trim_stuck = {int(code in (0, 63))}")
        final = simulate(code, vdd, temp, folder / "final")
    except SearchError as error:
        sys.exit(f"trim_search: {error}")
    print(f"f_run_mhz = {final / 1e6:.6g}")
    print(f"f_err_pct = {100 * (final / TARGET_HZ - 1):.6g}")


if __name__ == "__main__":
    main()

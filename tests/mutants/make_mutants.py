#!/usr/bin/env python3
"""Measurement mutants, each written as a patch of one line of tools/."""

import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(sys.argv[1]).resolve() if len(sys.argv) > 1 else Path(__file__).resolve().parent

MUTANTS = [
    ("01_frequency_doubled", "tools/measure.py", "The clock frequency is reported twice too high.",
     "        hz = periods / (last - first)\n", "        hz = 2 * periods / (last - first)\n"),
    ("02_idd_doubled", "tools/measure.py", "The supply current is reported twice too high.",
     '        report("idd_ua", 1e6 * average(time, supply, first, last))\n',
     '        report("idd_ua", 2e6 * average(time, supply, first, last))\n'),
    ("03_idd_sign", "tools/measure.py", "The supply source's current is taken with the wrong sign.",
     '        supply = -wave["i(vsup)"] + wave["i(vib)"]\n', '        supply = wave["i(vsup)"] + wave["i(vib)"]\n'),
    ("04_duty_inverted", "tools/measure.py", "Duty is taken of the inverted clock.",
     "    return 100 * high / (rises[-1] - rises[0])\n", "    return 100 - 100 * high / (rises[-1] - rises[0])\n"),
    ("05_settle_from_pre", "tools/measure.py", "Settling is timed from the fall of pre instead of the rise of en.",
     '            report("t_settle_us", 1e6 * settle_time(time, clk, level, enable[0]))\n',
     '            report("t_settle_us", 1e6 * settle_time(time, clk, level, pre_end[0]))\n'),
    ("06_signed_steps", "tools/measure.py", "The largest trim step is taken with its sign, so a large negative step is missed.",
     '    report("max_step_pct", max(abs(step) for step in steps))\n', '    report("max_step_pct", max(steps))\n'),
    ("07_settle_without_abs", "tools/measure.py", "Settling ignores periods that are too short.",
     "    outside = np.flatnonzero(np.abs(periods / final - 1) > tolerance)\n",
     "    outside = np.flatnonzero(periods / final - 1 > tolerance)\n"),
    ("08_one_period_too_many", "tools/measure.py", "One period too many is counted between the first and last edges.",
     "    return rises[0], rises[-1], len(rises) - 1\n", "    return rises[0], rises[-1], len(rises)\n"),
    ("09_failed_run_passes", "tools/trim.py", "A failed ngspice run of the macro is read as if it had passed.",
     '    if done.returncode:\n        raise TrimError(f"ngspice failed on the macro at code {code}; see {folder}/macro.log")\n',
     ""),
    ("10_model_at_run_conditions", "tools/trim.py",
     "The model is built at the run's supply and temperature instead of 1.8 V and 27 C.",
     '        params = model_params(folder / "model")\n', '        params = model_params(folder / "model", vdd, temp)\n'),
    ("11_threshold_from_peak", "tools/measure.py", "The clock threshold is half the clock's peak instead of half the supply.",
     "    vdd = corner_vdd()\n    level = vdd / 2\n    for code in (0, 32, 63):\n",
     '    vdd = corner_vdd()\n    level = read_wrdata(folder / "clock_32")["v(clk)"].max() / 2\n    for code in (0, 32, 63):\n'),
    ("12_error_sign", "tools/trim.py", "The trimmed frequency error is taken with the wrong sign.",
     '    report("f_err_pct", 100 * (hertz / TARGET_HZ - 1))\n', '    report("f_err_pct", 100 * (1 - hertz / TARGET_HZ))\n'),
    ("13_model_error_inverted", "tools/trim.py", "The model error is taken of the macro against the model.",
     '        report("model_err_pct", 100 * (table[code] / hertz - 1))\n',
     '        report("model_err_pct", 100 * (hertz / table[code] - 1))\n'),
    ("14_drift_unchecked", "tools/trim.py", "A clock that still drifts is read as settled.",
     "    if abs(early / late - 1) > DRIFT:\n", "    if abs(early / late - 1) > 10 * DRIFT:\n"),
    ("15_macro_at_trim_conditions", "tools/trim.py",
     "The macro is simulated at 1.8 V and 27 C instead of the run's supply and temperature.",
     '        hertz = macro_frequency(code, vdd, temp, folder / "macro")\n',
     '        hertz = macro_frequency(code, TRIM_VDD, TRIM_TEMP, folder / "macro")\n'),
    ("16_model_error_at_every_point", "tools/trim.py", "The model error is printed at every supply and temperature.",
     "    if is_trim_point(vdd, temp):\n", "    if vdd:\n"),
    ("17_header_keeps_run_temperature", "tools/trim.py",
     "The model's header keeps the run's own temperature beside the trim temperature.",
     '            if not re.match(r"\\s*\\.temp\\b", line, re.I) and not re.match(r"\\s*\\.param\\s+vdd\\s*=", line, re.I)]\n',
     '            if not re.match(r"\\s*\\.param\\s+vdd\\s*=", line, re.I)]\n'),
]


def main():
    for name, file, what, old, new in MUTANTS:
        text = (ROOT / file).read_text()
        if text.count(old) != 1:
            sys.exit(f"make_mutants: {name}: the line to change is not found once in {file}")
        with tempfile.TemporaryDirectory() as folder:
            changed = Path(folder) / "changed"
            changed.write_text(text.replace(old, new))
            diff = subprocess.run(["diff", "-u", "--label", f"a/{file}", "--label", f"b/{file}", str(ROOT / file),
                                   str(changed)], capture_output=True, text=True).stdout
        header = (f"Deliberate test bug, never to be applied to the product: the mutant {name[3:]}.\n{what}\n"
                  "The measurement tests must fail with it applied.\n\n")
        HERE.mkdir(parents=True, exist_ok=True)
        (HERE / f"{name}.patch").write_text(header + diff)
        print(f"make_mutants: {name}", flush=True)


if __name__ == "__main__":
    main()

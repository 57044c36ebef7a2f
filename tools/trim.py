#!/usr/bin/env python3
"""Trim of the extracted macro"""

import os
import re
import subprocess
import sys
from contextlib import contextmanager
from pathlib import Path

import numpy as np

import icarus
from measure import MeasureError, corner_vdd, crossings, frequency, read_wrdata, report, whole_periods

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
import model  # noqa: E402
from model import bench  # noqa: E402
from model.netlist import NetlistError  # noqa: E402

TARGET_HZ = 8.0e6
TRIM_VDD = 1.8
TRIM_TEMP = 27.0
RUN_US = 20.0
WINDOW_US = 4.0
DRIFT = 0.001
HARNESS = ROOT / "tests" / "logic" / "trim_tester_tb.sv"


class TrimError(Exception):
    """A step failed, so no figure of this run can be trusted."""


class NoClock(Exception):
    """The macro gave no settled clock at the searched code."""


def progress(text):
    print(f"trim: {text}", flush=True)


def is_trim_point(vdd, temp):
    return abs(vdd - TRIM_VDD) < 1e-9 and abs(temp - TRIM_TEMP) < 1e-9


# model at the trim conditions

def trim_header(text, vdd=TRIM_VDD, temp=TRIM_TEMP):
    """The run's header with its supply and temperature replaced by the trim conditions."""
    kept = [line for line in text.splitlines()
            if not re.match(r"\s*\.temp\b", line, re.I) and not re.match(r"\s*\.param\s+vdd\s*=", line, re.I)]
    return "\n".join(kept + [f".temp {temp}", f".param vdd={vdd}"]) + "\n"


def deck_conditions(text):
    """Every temperature and supply that a deck sets, as two sets of numbers."""
    temps, supplies = set(), set()
    for line in text.splitlines():
        if found := re.match(r"\s*\.temp\s+(\S+)", line, re.I):
            temps.add(float(found[1]))
        if found := re.match(r"\s*\.param\s+vdd\s*=\s*(\S+)", line, re.I):
            supplies.add(float(found[1]))
    return temps, supplies


def check_decks(folder, header):
    """Refuse a model deck that runs anywhere but at the trim conditions, its header included."""
    decks = sorted(folder.glob("*.sp"))
    if not decks:
        raise TrimError(f"no model deck in {folder}")
    for deck in decks:
        text = deck.read_text()
        if f'.include "{header}"' not in text:
            raise TrimError(f"{deck.name} does not include the trim header {header}")
        temps, supplies = deck_conditions(text + header.read_text())
        if temps != {TRIM_TEMP} or supplies != {TRIM_VDD}:
            raise TrimError(f"{deck.name} runs at {sorted(supplies)} V and {sorted(temps)} C, "
                            f"not at {TRIM_VDD} V and {TRIM_TEMP} C")

        # Check the simulator's own word on the temperature as well
        log = deck.with_suffix(".log")
        analyses = re.findall(r"Doing analysis at TEMP = (\S+)", log.read_text()) if log.is_file() else []
        if not analyses or {float(value) for value in analyses} != {TRIM_TEMP}:
            raise TrimError(f"{log.name} shows no analysis or one away from {TRIM_TEMP} C")
    return [deck.name for deck in decks]


@contextmanager
def conditions(header, vdd, temp):
    """The model's benches read their header, supply and temperature from the environment."""
    saved = {name: os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_VDD", "SIGNOFF_TEMP")}
    os.environ.update(SIGNOFF_HEADER=str(header), SIGNOFF_VDD=str(vdd), SIGNOFF_TEMP=str(temp))
    try:
        yield
    finally:
        for name, value in saved.items():
            if value is None:
                os.environ.pop(name, None)
            else:
                os.environ[name] = value


def model_params(folder, vdd=TRIM_VDD, temp=TRIM_TEMP):
    """Corner file of the model from this run's own block simulations, then read back."""
    folder.mkdir(parents=True, exist_ok=True)
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    header = folder / "header.spice"
    header.write_text(trim_header(Path(os.environ["SIGNOFF_HEADER"]).read_text(), vdd, temp))
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()

    # Run the block benches one after another, so that each run of this bench holds one ngspice.
    progress(f"model of the core at {corner}, {vdd} V, {temp} C in {folder}")
    with conditions(header, vdd, temp):
        params = bench.corner_params(folder, netlist, corner, vdd, temp, workers=1)
    decks = check_decks(folder, header)
    progress(f"model decks {', '.join(decks)} ran at {TRIM_VDD} V and {TRIM_TEMP} C")
    return params


def model_table(params):
    table = np.asarray(model.frequencies(params), float)
    if table.shape != (model.CODES,) or not np.all(np.isfinite(table)) or not np.all(table > 0):
        raise TrimError("the model gives no frequency at some code")
    return table


# search in Icarus

def parse_result(text):
    """(code, stuck_low, stuck_high) from the harness's one result line."""
    found = re.findall(r"^result code (\d+) stuck_low ([01]) stuck_high ([01])$", text, re.M)
    if len(found) != 1:
        raise TrimError(f"the search harness printed {len(found)} result lines instead of one")
    code, low, high = (int(word) for word in found[0])
    if not 0 <= code < model.CODES:
        raise TrimError(f"the search returned code {code}")
    return code, bool(low), bool(high)


def search(folder, table):
    """Code and flags that trim_search returns for 8.00 MHz against the table."""
    folder.mkdir(parents=True, exist_ok=True)
    table_file = icarus.write_table(folder / "frequencies.txt", table)
    try:
        status, log = icarus.run(HARNESS, folder / "trim_tester.vvp", [f"+table={table_file}"])
    except icarus.CompileError as error:
        raise TrimError(f"iverilog failed:\n{error}") from None

    (folder / "search.log").write_text(log)
    if status:
        raise TrimError(f"the search harness stopped with exit code {status}; see {folder}/search.log")
    return parse_result(log)


# macro at the searched code

def macro_deck(code, vdd, temp):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    return "\n".join([
        f"weirtrim trimmed clock at code {code}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT}/cells/weirtrim.spice"',
        f'.include "{ROOT}/benches/macro.inc"',
        f'.include "{ROOT}/benches/sel_static.inc"',
        f".param code={code}",
        f".param vdd={vdd}",
        f".temp {temp}",
        ".save v(clk) v(xdut.n1)",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 0.1n {RUN_US:g}u 0 0.5n",
        "wrdata clock v(clk) v(xdut.n1)",
        ".endc",
        ".end",
    ]) + "\n"


def settled_frequency(time, clock, level, stop):
    """Frequency over the whole periods of the last window, refused if the clock stops or drifts."""
    start, middle = stop - WINDOW_US * 1e-6, stop - WINDOW_US * 0.5e-6
    try:
        first, last, periods = whole_periods(time, clock, level, start, stop)
        early = frequency(time, clock, level, start, middle)
        late = frequency(time, clock, level, middle, stop)
    except MeasureError as error:
        rises = crossings(time, clock, level)
        last_edge = f"the last rising edge is at {1e6 * rises[-1]:.2f} us" if len(rises) else "the clock never rises"
        raise NoClock(f"{error}; {last_edge}") from None
    if abs(early / late - 1) > DRIFT:
        raise NoClock(f"the clock drifts by {100 * (late / early - 1):+.3f}% between the halves of the last "
                      f"{WINDOW_US:g} us")
    progress(f"{periods} whole periods, the halves of the last {WINDOW_US:g} us differ by "
             f"{100 * (late / early - 1):+.3f}%")
    return periods / (last - first)


def macro_frequency(code, vdd, temp, folder):
    """Settled clock frequency of the whole macro in Hz."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "macro.sp"
    deck.write_text(macro_deck(code, vdd, temp))
    (folder / "clock").unlink(missing_ok=True)
    progress(f"macro at code {code}, {vdd} V, {temp} C, {RUN_US:g} us")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "macro.log").write_text(log)
    if done.returncode:
        raise TrimError(f"ngspice failed on the macro at code {code}; see {folder}/macro.log")
    if f"Doing analysis at TEMP = {temp:.6f}" not in log:
        raise TrimError(f"the macro did not run at {temp} C; see {folder}/macro.log")
    try:
        wave = read_wrdata(folder / "clock")
    except MeasureError as error:
        raise TrimError(f"the macro's waveform is unreadable: {error}") from None
    return settled_frequency(wave["time"], wave["v(clk)"], vdd / 2, wave["time"][-1])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    try:
        vdd, temp = corner_vdd(), float(os.environ["SIGNOFF_TEMP"])
        params = model_params(folder / "model")
        table = model_table(params)
        code, stuck_low, stuck_high = search(folder / "search", table)
        progress(f"search returned code {code}, model at {table[code] / 1e6:.4f} MHz")
        if stuck_low or stuck_high:
            progress(f"the search flags {'stuck_low' if stuck_low else 'stuck_high'}: 8.00 MHz lies outside "
                     "the model's trim range")
        report("code", code)
        report("stuck_low", int(stuck_low))
        report("stuck_high", int(stuck_high))
        report("f_model_mhz", table[code] / 1e6)
        hertz = macro_frequency(code, vdd, temp, folder / "macro")
    except NoClock as error:
        progress(f"no settled clock at {vdd} V, {temp} C, so no frequency is printed: {error}")
        return
    except (TrimError, MeasureError, bench.BenchError, NetlistError, ValueError, KeyError, OSError) as error:
        sys.exit(f"trim: {error}")

    report("f_mhz", hertz / 1e6)
    report("f_err_pct", 100 * (hertz / TARGET_HZ - 1))
    if is_trim_point(vdd, temp):
        report("model_err_pct", 100 * (table[code] / hertz - 1))


if __name__ == "__main__":
    main()

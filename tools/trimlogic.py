#!/usr/bin/env python3
"""Trim logic benches in Icarus."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import icarus

ROOT = Path(__file__).resolve().parents[1]
SEARCH_BENCH = ROOT / "tests" / "logic" / "trim_search_tb.sv"
RESET_BENCH = ROOT / "tests" / "logic" / "trim_reset_tb.sv"
CODES = 64


class LogicError(Exception):
    """A step that the figures need could not run."""


def parse_table(text, source):
    """Frequencies of codes 0 to 63 from lines 'code f_hz', with one optional header line."""
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if rows and rows[0] == ["code", "f_hz"]:
        rows = rows[1:]
    if len(rows) != CODES:
        raise LogicError(f"{source}: {len(rows)} rows instead of {CODES}")
    table = []
    for expected, row in enumerate(rows):
        try:
            code, hertz = int(row[0]), float(row[1])
        except (ValueError, IndexError):
            raise LogicError(f"{source}: row {expected} is not 'code f_hz': {' '.join(row)}") from None
        if len(row) != 2 or code != expected or not hertz > 0:
            raise LogicError(f"{source}: row {expected} is not 'code f_hz' for code {expected}: {' '.join(row)}")
        table.append(hertz)
    if any(later >= earlier for earlier, later in zip(table, table[1:])):
        raise LogicError(f"{source}: the frequency must fall as the code rises")
    return table


def model_table(folder):
    """Run the model bench at this corner, then read its table of every code."""
    model_dir = folder / "model"
    model_dir.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, SIGNOFF_DIR=str(model_dir))
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    log = model_dir / "model_bench.log"

    # Keep the model's own figures out of this bench's output
    print(f"trimlogic: model bench at {corner}, log {log}", flush=True)
    with log.open("w") as handle:
        bench = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, env=environment,
                               stdout=handle, stderr=subprocess.STDOUT)
    if bench.returncode != 0:
        raise LogicError(f"the model bench failed with exit code {bench.returncode} (log {log})")

    corner_file = model_dir / f"corner_{corner}.toml"
    if not corner_file.is_file():
        raise LogicError(f"the model bench wrote no corner file {corner_file}")
    table = subprocess.run([sys.executable, "-m", "model.table", str(corner_file)], cwd=ROOT,
                           capture_output=True, text=True)
    if table.returncode != 0:
        raise LogicError(f"model.table failed: {table.stderr.strip()}")
    return parse_table(table.stdout, "model.table")


def simulate(bench, folder, name, figure, plusargs=()):
    """Compile and run one bench; relay its output and return its figure."""
    try:
        status, output = icarus.run(bench, folder / f"{name}.vvp", plusargs, relay="trimlogic")
    except icarus.CompileError as error:
        raise LogicError(f"iverilog failed on {bench.name}:\n{error}") from None

    if status != 0:
        raise LogicError(f"vvp stopped with exit code {status} on {bench.name}")
    values = [int(match.group(1)) for line in output.splitlines()
              if (match := re.fullmatch(rf"{figure} = (\d+)", line.strip()))]
    if len(values) != 1:
        raise LogicError(f"{bench.name} printed {len(values)} lines '{figure} = N' instead of one")
    return values[0]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", type=Path,
                        help="development only: read 'code f_hz' lines from this file instead of running the model")
    arguments = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        # Reset test, which needs no table
        simulate(RESET_BENCH, folder, "trim_reset", "reset_failures")

        # Frequency of every code
        if arguments.table:
            print(f"trimlogic: development table {arguments.table}, not the model's", flush=True)
            table = parse_table(arguments.table.read_text(), str(arguments.table))
        else:
            table = model_table(folder)
        table_file = icarus.write_table(folder / "frequencies.txt", table)

        # Search bench
        simulate(SEARCH_BENCH, folder, "trim_search", "failures", [f"+table={table_file}"])
    except (LogicError, OSError) as error:
        sys.exit(f"trimlogic: {error}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Run times per bench and untrimmed frequencies from a finished sign-off run."""

import re
import sys
from pathlib import Path


def run_seconds(folder):
    """Seconds from the run's netlist being written to its last file."""
    files = [path for path in folder.iterdir() if path.is_file()]
    start = (folder / "cells.spice").stat().st_mtime
    return max(path.stat().st_mtime for path in files) - start


def figures(path):
    """Figures printed as NAME = VALUE; a missing log means the run is not finished."""
    if not path.is_file():
        sys.exit(f"run_record: no log {path}")
    return dict(re.findall(r"(?m)^(\w+) = (\S+)$", path.read_text()))


def main():
    spec = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/weirtrim/spec")
    if not spec.is_dir():
        sys.exit(f"run_record: no run folder {spec}")
    print("| bench | runs | summed run time (min) | longest run (s) |")
    print("|---|---|---|---|")
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        times = [run_seconds(run) for run in bench.iterdir() if (run / "cells.spice").is_file()]
        if times:
            print(f"| {bench.name} | {len(times)} | {sum(times) / 60:.1f} | {max(times):.0f} |")
    print()
    print("| corner | code 0 (MHz) | code 32 (MHz) | code 63 (MHz) |")
    print("|---|---|---|---|")
    for corner in ("tt", "ss_cold", "ff_hot"):
        values = figures(spec / "clock" / corner / "post.log")
        row = [values.get(name, "no value") for name in ("f_code0_mhz", "f_mhz", "f_code63_mhz")]
        print(f"| {corner} | " + " | ".join(row) + " |")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Apply each measurement mutant to a copy and run the tests against it."""

import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MUTANTS = ROOT / "tests" / "mutants"
WORK = ROOT / "build" / "mutants"


def trial(patch):
    """'caught' or 'survived' for one mutant, or for none; an error where it cannot be tried."""
    name = patch.stem if patch else "unchanged"
    copy = WORK / name
    shutil.rmtree(copy, ignore_errors=True)
    copy.mkdir(parents=True)

    # Copy the model, the RTL and the cells too, which the trim and model tests read.
    for folder in ("tools", "tests", "model", "rtl", "cells"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("mutants", "__pycache__"))
    if patch:
        applied = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "-i", str(patch)], cwd=copy,
                                 capture_output=True, text=True)
        if applied.returncode:
            raise RuntimeError(f"{patch.name} does not apply: {applied.stdout.strip()} {applied.stderr.strip()}")
    tests = subprocess.run([sys.executable, "-m", "pytest", "-q", "-x", "-p", "no:cacheprovider", "tests"],
                           cwd=copy, capture_output=True, text=True)
    if tests.returncode == 0:
        return "survived"
    if tests.returncode == 1:
        return "caught"
    raise RuntimeError(f"{name}: pytest stopped with exit code {tests.returncode}\n{tests.stdout[-2000:]}")


def main():
    patches = sorted(MUTANTS.glob("*.patch"))
    if not patches:
        sys.exit("run_mutants: no mutants in tests/mutants")

    # Check that the copy passes unchanged, or every mutant would read as caught
    try:
        if trial(None) != "survived":
            sys.exit("run_mutants: the tests fail on an unchanged copy, so no mutant can be judged")
    except RuntimeError as error:
        sys.exit(f"run_mutants: {error}")
    print("run_mutants: unchanged copy passes", flush=True)

    results = {}
    for patch in patches:
        try:
            results[patch.stem] = trial(patch)
        except RuntimeError as error:
            sys.exit(f"run_mutants: {error}")
        print(f"run_mutants: {patch.stem}: {results[patch.stem]}", flush=True)
    caught = sum(result == "caught" for result in results.values())
    print(f"run_mutants: {caught} of {len(results)} mutants caught")
    for name, result in results.items():
        if result == "survived":
            print(f"run_mutants: listed miss: {name} survives the tests")


if __name__ == "__main__":
    main()

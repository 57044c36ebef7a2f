#!/usr/bin/env python3
"""Stacked plot of an ngspice wrdata file."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("wave")
    parser.add_argument("png")
    parser.add_argument("--span", nargs=2, type=float, metavar=("START_US", "STOP_US"))
    args = parser.parse_args()

    wave = measure.read_wrdata(args.wave)
    names = [name for name in wave if name != "time"]
    figure, axes = plt.subplots(len(names), 1, figsize=(12, 1.8 * len(names)), sharex=True, squeeze=False)
    for axis, name in zip(axes[:, 0], names):
        axis.plot(wave["time"] * 1e6, wave[name], linewidth=0.6)
        axis.set_ylabel(name.replace("v(xdut.", "").replace("v(", "").rstrip(")"), fontsize=7)
    if args.span:
        axes[-1, 0].set_xlim(*args.span)
    axes[-1, 0].set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(args.png, dpi=60)
    print(f"plot_wave: {len(names)} traces -> {args.png}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Datasheet curves from the folders of a whole sign-off run."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("ss_cold", "tt", "ff_hot")


def figure_value(log, name):
    """The value printed as 'name = number' in a command bench's log."""
    found = re.findall(rf"^{name} = (\S+)\s*$", log.read_text(), re.M)
    if not found:
        raise measure.MeasureError(f"{log}: no line '{name} = number'")
    return float(found[-1])


def finish(figure, axis, labels, title, out):
    """Label one plot, draw its grid and legend, and write it."""
    axis.set_xlabel(labels[0])
    axis.set_ylabel(labels[1])
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=100)


def frequency_against_code(spec, out):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        found, _ = measure.read_codes(spec / "trimstep" / corner / "codes.txt")
        axis.plot(range(64), [f / 1e6 for f in found], label=corner)
    axis.axhline(8.0, color="grey", linewidth=0.6)
    finish(figure, axis, ("trim code", "frequency (MHz)"),
           "Core frequency against code, trimstep bench, extracted osc_core", out)


def trimmed_drift(trim, out):
    points = {}
    missing = []
    for folder in sorted(trim.glob("tt_temp_*_vdd_*")):
        match = re.fullmatch(r"tt_temp_(-?[\d.]+)_vdd_([\d.]+)", folder.name)
        if not match:
            raise measure.MeasureError(f"{folder}: unexpected folder name")
        temperature, supply = float(match[1]), float(match[2])
        try:
            points[(supply, temperature)] = figure_value(folder / "command.log", "f_mhz")
        except measure.MeasureError:
            # The trim bench prints no frequency where the clock did not settle, so that point is named instead
            missing.append(f"{supply} V, {temperature:g} C")
    if not points:
        raise measure.MeasureError(f"{trim}: no trim points at tt")
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for supply in sorted({supply for supply, _ in points}):
        row = sorted((temperature, f) for (v, temperature), f in points.items() if v == supply)
        axis.plot([t for t, _ in row], [f for _, f in row], marker="o", label=f"{supply} V")
    for limit in (8.0 * 0.95, 8.0, 8.0 * 1.05):
        axis.axhline(limit, color="grey", linewidth=0.6)
    if missing:
        axis.text(0.02, 0.04, "no settled clock at " + "; ".join(missing), transform=axis.transAxes, fontsize=7)
    finish(figure, axis, ("temperature (C)", "frequency (MHz)"),
           "Trimmed frequency, code trimmed at 1.8 V and 27 C, tt, extracted osc_core", out)


def startup_waveform(spec, out):
    wave = measure.read_wrdata(spec / "startup" / "tt_sample_1" / "startup_63")
    time = wave["time"] * 1e6
    figure, axes = plt.subplots(4, 1, figsize=(6, 5), sharex=True)
    for axis, name, label in zip(axes, ("v(en)", "v(xdut.pre)", "v(xdut.n1)", "v(clk)"), ("en", "pre", "n1", "clk")):
        axis.plot(time, wave[name], linewidth=0.6)
        axis.set_ylabel(label + " (V)", fontsize=8)
        axis.grid(alpha=0.3)
    axes[0].set_title("Start-up at code 63, tt, mismatch sample 1, extracted osc_core", fontsize=9)
    axes[-1].set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(out, dpi=100)


def duty_waveform(spec, out):
    wave = measure.read_wrdata(spec / "clock" / "tt" / "clock_32")
    time = wave["time"] * 1e6
    end = time[-1]
    keep = time > end - 0.3
    figure, axes = plt.subplots(2, 1, figsize=(6, 3.6), sharex=True)
    axes[0].plot(time[keep], wave["v(clk)"][keep], linewidth=0.8)
    axes[0].set_ylabel("clk (V)", fontsize=8)
    axes[1].plot(time[keep], 1e3 * (wave["v(xdut.x2)"][keep] - wave["v(xdut.n1)"][keep]), linewidth=0.8)
    axes[1].set_ylabel("x2 - n1 (mV)", fontsize=8)
    axes[1].set_xlabel("time (us)")
    for axis in axes:
        axis.grid(alpha=0.3)
    axes[0].set_title("Clock at code 32 into 50 fF, tt, extracted osc_core", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=100)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", default=str(ROOT / "build/signoff/weirtrim/spec"), help="spec folder of a whole run")
    parser.add_argument("--trim", help="trim bench folder, if not the whole run's (default SPEC/trim)")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args()
    spec, out = Path(args.spec), Path(args.out)
    trim = Path(args.trim) if args.trim else spec / "trim"

    # draw each curve from its bench's folder
    for name, draw, folder in (("datasheet_f_vs_code.png", frequency_against_code, spec),
                               ("datasheet_trim_drift.png", trimmed_drift, trim),
                               ("datasheet_startup.png", startup_waveform, spec),
                               ("datasheet_duty.png", duty_waveform, spec)):
        try:
            draw(folder, out / name)
        except (measure.MeasureError, OSError, KeyError) as error:
            sys.exit(f"datasheet_plots: {name}: {error}")
        print(f"datasheet_plots: {out / name}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Monte Carlo trim yield from the model"""

import argparse
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import core, nearest_code, read_corner  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
TRIM_VDD = 1.8
TRIM_TEMP = 27
TARGET_HZ = 8.0e6
WINDOW = 0.01
SEED = 1
COUNT = 1000

# matching of the conveyors: sigma of alpha1 - alpha2 from ccii_dc (30 samples, tt, schematic)
SIGMA_ALPHA_DIFFERENCE = 0.059

# matching of the kit's devices (models_global.spice of sky130A): body and head of res_high_po, MIM area
RES_BODY_MATCH = 0.0206
RES_HEAD_MATCH = 0.063
MIM_MATCH = 0.0047

# res_high_po piece at nominal: head and body sheet resistance, and the model's width and length terms
HEAD_OHM = 345.8312
BODY_OHM_SQ = 325.0


def piece(width, length=1.0):
    """Nominal head and body resistance of one res_high_po piece, and their relative sigma."""
    head = HEAD_OHM / (width + 0.1558)
    body = BODY_OHM_SQ * (length + 0.247) / width
    return head, body, RES_HEAD_MATCH / np.sqrt(width), RES_BODY_MATCH / np.sqrt(width * length)


def widths(path, pattern):
    return [float(w) for w in re.findall(pattern, path.read_text(), re.M)]


class Spread:
    """Mismatch draw of one sample: alpha of each conveyor, C1, C2, R2 and R1 at every code."""

    def __init__(self):
        self.fixed = [piece(w) for w in widths(ROOT / "cells/r1_ladder.spice", r"^xfix\d+ .* w=([\d.]+)")]
        self.segments = [piece(w) for w in widths(ROOT / "cells/r1_ladder.spice", r"^xseg\d+ .* w=([\d.]+)")]
        self.r2 = [piece(w) for w in widths(ROOT / "cells/osc_core.spice", r"^xr2_\d+ .* w=([\d.]+)")]
        mim = widths(ROOT / "cells/osc_core.spice", r"^xc1_\d+ .* w=([\d.]+)")
        self.c1_units = len(mim)
        self.c2_units = len(widths(ROOT / "cells/osc_core.spice", r"^xc2_\d+ .* w=([\d.]+)"))
        self.mim_sigma = MIM_MATCH / mim[0]
        if len(self.segments) != core.CODES - 1 or not self.fixed or len(self.r2) < 2:
            sys.exit("trim_yield: the ladder or R2 pieces were not found in cells/")

    @staticmethod
    def draw_pieces(rng, pieces):
        head, body, head_sigma, body_sigma = np.array(pieces).T
        return head * (1 + head_sigma * rng.standard_normal(head.size)) + \
            body * (1 + body_sigma * rng.standard_normal(body.size))

    def draw(self, rng):
        fixed = self.draw_pieces(rng, self.fixed)
        segments = self.draw_pieces(rng, self.segments)
        nominal_fixed = sum(h + b for h, b, _, _ in self.fixed)
        nominal_segments = np.array([h + b for h, b, _, _ in self.segments])
        nominal_r1 = nominal_fixed + np.concatenate([[0], np.cumsum(nominal_segments)])
        drawn_r1 = fixed.sum() + np.concatenate([[0], np.cumsum(segments)])
        r2 = self.draw_pieces(rng, self.r2).sum() / sum(h + b for h, b, _, _ in self.r2)
        alpha = 1 + SIGMA_ALPHA_DIFFERENCE / np.sqrt(2) * rng.standard_normal(2)
        c1 = 1 + self.mim_sigma / np.sqrt(self.c1_units) * rng.standard_normal()
        c2 = 1 + self.mim_sigma / np.sqrt(self.c2_units) * rng.standard_normal()
        return {"r1": drawn_r1 / nominal_r1, "r2": r2, "alpha1": alpha[0], "alpha2": alpha[1], "c1": c1, "c2": c2}


def apply(params, draw):
    """Params of one sample: every drawn factor applied to the corner's own block figures."""
    c_ground = params.c_ground.copy()
    c_ground[core.N1] *= draw["c1"]
    c_ground[core.N2] *= draw["c2"]
    ladder = params.ladder / draw["r1"][:, None, None]
    u1 = replace(params.u1, alpha=params.u1.alpha * draw["alpha1"])
    u2 = replace(params.u2, alpha=params.u2.alpha * draw["alpha2"])
    return replace(params, u1=u1, u2=u2, c_ground=c_ground, r2=params.r2 * draw["r2"],
                   r1=params.r1 * draw["r1"], ladder=ladder)


def corner_file(corner, out):
    """Corner file of the model bench at the trim point, from a fresh signoff run."""
    folder = out / corner
    command = ["signoff", "sim", "signoff/weirtrim.toml", "model", "--corner", corner,
               "--at", f"vdd={TRIM_VDD}", "--at", f"temp={TRIM_TEMP}", "-j", "1", "--out", str(folder)]
    print(f"trim_yield: {' '.join(command)}", flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        sys.exit(f"trim_yield: the model bench failed at {corner}\n{done.stdout}{done.stderr}")
    found = sorted(folder.glob(f"spec/model/*/corner_{corner}.toml"))
    if len(found) != 1:
        sys.exit(f"trim_yield: no single corner file under {folder}")
    return found[0]


def run_corner(params, spread, count, rng):
    code, hertz = nearest_code(params)
    errors, codes = np.empty(count), np.empty(count, int)
    for sample in range(count):
        codes[sample], trimmed = nearest_code(apply(params, spread.draw(rng)))
        errors[sample] = 100 * (trimmed / TARGET_HZ - 1)
        if (sample + 1) % 200 == 0:
            print(f"trim_yield: {params.info.get('corner')}: {sample + 1} of {count} samples", flush=True)
    return code, 100 * (hertz / TARGET_HZ - 1), codes, errors


def main():
    parser = argparse.ArgumentParser(description="Monte Carlo trim yield from the model")
    parser.add_argument("corner_files", nargs="*", help="corner files at 1.8 V, 27 C (default: run the bench)")
    parser.add_argument("--count", type=int, default=COUNT)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--out", type=Path, default=ROOT / "build/signoff/yield")
    arguments = parser.parse_args()

    paths = [Path(p) for p in arguments.corner_files] or [corner_file(c, arguments.out) for c in CORNERS]
    spread = Spread()
    rng = np.random.default_rng(arguments.seed)
    print(f"trim_yield: {arguments.count} samples a corner, seed {arguments.seed}", flush=True)

    print("| corner | nominal code | nominal error (%) | codes | error range (%) | within +-1% | failures |")
    print("|---|---|---|---|---|---|---|")
    for path in paths:
        try:
            params = read_corner(path)
        except ValueError as error:
            sys.exit(f"trim_yield: {error}")
        code, nominal, codes, errors = run_corner(params, spread, arguments.count, rng)
        inside = np.abs(errors) <= 100 * WINDOW
        stuck = np.isin(codes, (0, core.CODES - 1)) & ~inside
        print(f"| {params.info.get('corner', path.stem)} | {code} | {nominal:+.2f} | {codes.min()} to {codes.max()} "
              f"| {errors.min():+.2f} to {errors.max():+.2f} | {100 * inside.mean():.1f}% "
              f"| {(~inside).sum()} ({stuck.sum()} at an end code) |", flush=True)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Synthetic waveforms with known answers for the measurement tests."""

import sys
from pathlib import Path

import numpy as np

HERE = Path(sys.argv[1]).resolve() if len(sys.argv) > 1 else Path(__file__).resolve().parent
VDD = 1.8
EDGE = 10e-9


def clock_wave(time, edges, highs, overshoot=0.18, edge=EDGE):
    """Trapezoid clock, rising edges centred on edges, each high for highs, with a spike after each rise."""
    value = np.zeros_like(time)
    for rise, high in zip(edges, highs):
        fall = rise + high
        up = (time >= rise - edge / 2) & (time < rise + edge / 2)
        value[up] = VDD * (time[up] - rise + edge / 2) / edge
        flat = (time >= rise + edge / 2) & (time < fall - edge / 2)
        value[flat] = VDD
        spike = (time >= rise + edge / 2) & (time < rise + edge / 2 + 4e-9)
        value[spike] = VDD + overshoot * (1 - np.abs(time[spike] - rise - edge / 2 - 2e-9) / 2e-9)
        down = (time >= fall - edge / 2) & (time < fall + edge / 2)
        value[down] = VDD * (fall + edge / 2 - time[down]) / edge
    return value


def write(name, columns):
    """An ngspice wrdata file with wr_singlescale and wr_vecnames."""
    names = list(columns)
    table = np.column_stack([columns[key] for key in names])
    lines = [" ".join(f"{key:>16}" for key in names)]
    lines += [" ".join(f"{number: .8e}" for number in row) for row in table]
    (HERE / name).parent.mkdir(parents=True, exist_ok=True)
    (HERE / name).write_text("\n".join(lines) + "\n")
    print(f"make_cases: {name}, {len(table)} rows", flush=True)


def clock_case():
    """Codes 0, 32 and 63 at 9.1, 8.1 and 7.1 MHz with 40, 50 and 60% duty, the last 3.1 us of a 6 us run."""
    for code, hertz, share in ((0, 9.1e6, 0.40), (32, 8.1e6, 0.50), (63, 7.1e6, 0.60)):
        time = np.arange(2.9e-6, 6.0e-6 + 1e-12, 2e-9)
        edges = np.arange(0.0371e-6, 6.1e-6, 1 / hertz)
        clk = clock_wave(time, edges, [share / hertz] * len(edges))

        # 600 uA with a ripple of 300 uA at the clock, and 10 uA into the ibias pin
        omega = 2 * np.pi * hertz
        supply = 600e-6 - 300e-6 * np.cos(omega * (time - 0.2e-9))
        n1 = 0.59 + 0.1 * np.sin(omega * time) + 0.003 * np.sin(2 * omega * time)
        write(f"clock_ok/clock_{code}", {
            "time": time, "v(clk)": clk, "v(xdut.n1)": n1,
            "v(xdut.n2)": 0.59 + 0.18 * np.sin(omega * time + 1.0),
            "v(xdut.x2)": n1 + 0.002 + 0.1 * np.cos(omega * time),
            "i(vsup)": -supply, "i(vib)": np.full_like(time, 10e-6)})


def startup_case():
    """en crossing mid-rail at 25 ns, pre at 0.5 us, ten periods at 9 MHz from 0.55 us and then 8 MHz to 8 us."""
    time = np.arange(0.0, 8.0e-6 + 1e-12, 5e-9)
    periods = [1 / 9e6] * 10 + [1 / 8e6] * 70
    edges = 0.55e-6 + np.concatenate([[0.0], np.cumsum(periods)])
    edges = edges[edges < 7.99e-6]
    highs = 0.5 * np.diff(np.append(edges, edges[-1] + 1 / 8e6))
    clk = clock_wave(time, edges, highs)
    en = np.clip((time - 20e-9) / 10e-9, 0, 1) * VDD
    pre = np.clip((time - 20e-9) / 10e-9, 0, 1) * np.clip((0.505e-6 - time) / 10e-9, 0, 1) * VDD
    for code in (0, 63):
        write(f"startup_ok/startup_{code}", {
            "time": time, "v(clk)": clk, "v(en)": en,
            "v(xdut.n1)": 0.60 + 0.1 * np.sin(2 * np.pi * 8e6 * time),
            "v(xdut.n2)": 0.59 + 0.18 * np.sin(2 * np.pi * 8e6 * time),
            "v(xdut.vmid)": np.full_like(time, 0.59), "v(xdut.pre)": pre,
            "v(xdut.xloop.gate)": np.full_like(time, 1.2)})


def trimstep_case(name, odd_step_pct, rows=64):
    """Frequency falling 0.7% a code from 10 MHz, with one step of odd_step_pct between codes 19 and 20."""
    frequencies = [10e6]
    for code in range(1, 64):
        step = odd_step_pct if code == 20 else 0.7
        frequencies.append(frequencies[-1] / (1 + step / 100))
    lines = ["                                Constant values",
             "--------------------------------------------------------------------------------",
             "Index   natural         needed",
             "--------------------------------------------------------------------------------"]
    lines += [f"{code}\t{hertz:.6e}\t{-2e-6 + 1e-7 * code:.6e}\t" for code, hertz in enumerate(frequencies[:rows])]
    (HERE / name).mkdir(parents=True, exist_ok=True)
    (HERE / name / "codes.txt").write_text("\n".join(lines) + "\n")
    print(f"make_cases: {name}/codes.txt, {rows} codes", flush=True)


def pulses_case(name, short_high, short_low):
    """An 8 MHz clock in one enable burst, with one short high pulse and one short low gap."""
    time = np.arange(0.0, 4.0e-6 + 1e-12, 5e-9)
    edges = 0.5e-6 + np.arange(24) / 8e6
    highs = np.full(len(edges), 62.5e-9)
    highs[5] = short_high
    edges[12:] += short_low - 62.5e-9
    highs[11] = 62.5e-9
    clk = clock_wave(time, edges, highs, overshoot=0.0)
    en = np.where((time > 0.3e-6) & (time < 3.7e-6), VDD, 0.0)
    write(f"{name}/pulses", {"time": time, "v(clk)": clk, "v(en)": en})


def square_clock(edges, hertz, end, fine):
    """Time points at every clock corner up to end, 20 ns apart from fine on, and a 50% clock on them."""
    corners = np.concatenate([edges + offset for offset in (-EDGE / 2, EDGE / 2, 0.5 / hertz - EDGE / 2,
                                                            0.5 / hertz + EDGE / 2)])
    time = np.unique(np.concatenate([[0.0, end], corners[corners < end], np.arange(fine, end, 20e-9)]))
    return time, clock_wave(time, edges, [0.5 / hertz] * len(edges), overshoot=0.0)


def codemove_case():
    """Select lines moved at 8 us of a 40 us run: code 16 stops 21 us after the move, code 48 runs to the end."""
    for code, hertz, stop in ((16, 9.0e6, 29.0e-6), (48, 7.5e6, 41.0e-6)):
        edges = np.arange(0.5e-6, min(stop, 40.0e-6), 1 / hertz)
        time, clk = square_clock(edges, hertz, 40.0e-6, 37.0e-6)
        n1 = 0.59 + np.where(time < stop, 0.1, 0.0) * np.sin(2 * np.pi * hertz * time)
        write(f"codemove_ok/move_{code}", {"time": time, "v(clk)": clk, "v(xdut.n1)": n1})


def hold_case():
    """Code 32 held 100 us at 9 MHz, the clock dead from 40 to 45.65 us, the squeg of one cycle."""
    hertz = 9.0e6
    edges = np.arange(0.5e-6, 100.0e-6, 1 / hertz)
    edges = edges[(edges < 40.0e-6) | (edges >= 45.65e-6)]
    time, clk = square_clock(edges, hertz, 100.0e-6, 97.0e-6)
    n1 = 0.59 + 0.1 * np.sin(2 * np.pi * hertz * time)
    write("hold_squeg/hold_32", {"time": time, "v(clk)": clk, "v(xdut.n1)": n1})


def garbled_cases():
    """A wrdata file cut inside its last row, one with a word among the numbers, one with a header only."""
    text = (HERE / "clock_ok" / "clock_32").read_text().split("\n")
    cut = text[:400]
    cut[-1] = " ".join(cut[-1].split()[:3])
    (HERE / "cut_row").write_text("\n".join(cut) + "\n")
    words = text[:400]
    words[200] = words[200].replace("e", "x", 1)
    (HERE / "garbled_row").write_text("\n".join(words) + "\n")
    (HERE / "header_only").write_text(text[0] + "\n")
    print("make_cases: cut_row, garbled_row, header_only", flush=True)


def main():
    clock_case()
    startup_case()
    trimstep_case("trimstep_negative", -1.0)
    trimstep_case("trimstep_positive", 1.0)
    trimstep_case("trimstep_short", 0.7, rows=63)
    pulses_case("pulses_short_high", 50e-9, 62.5e-9)
    pulses_case("pulses_short_low", 62.5e-9, 45e-9)
    codemove_case()
    hold_case()
    garbled_cases()


if __name__ == "__main__":
    main()

"""Measurement code against signals with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import measure  # noqa: E402


def square(frequency, duty, stop, step=0.05e-9, delay=0.0):
    time = np.arange(0, stop, step)
    phase = ((time - delay) * frequency) % 1.0
    return time, np.where((phase < duty) & (time >= delay), 1.8, 0.0)


def test_frequency_of_a_known_square():
    time, clk = square(8e6, 0.5, 3e-6)
    assert measure.frequency(time, clk, 0.9, 0.5e-6, 3e-6) == pytest.approx(8e6, rel=1e-4)


def test_duty_tells_high_from_low():
    time, clk = square(8e6, 0.3, 3e-6)
    assert measure.duty(time, clk, 0.9, 0.2e-6, 3e-6) == pytest.approx(30.0, abs=0.2)
    assert measure.duty(time, 1.8 - clk, 0.9, 0.2e-6, 3e-6) == pytest.approx(70.0, abs=0.2)


def test_settle_time_finds_the_last_period_out_of_tolerance():
    # 10 periods at 7 MHz, then 40 at 8 MHz, starting 0.1 us after start
    periods = [1 / 7e6] * 10 + [1 / 8e6] * 40
    edges = 0.1e-6 + np.concatenate([[0], np.cumsum(periods)])
    time = np.sort(np.concatenate([edges - 1e-10, edges + 1e-10, edges + 30e-9, edges + 30.2e-9]))
    clk = np.zeros_like(time)
    for edge in edges:
        clk[(time > edge) & (time < edge + 30.1e-9)] = 1.8
    settled = measure.settle_time(time, clk, 0.9, 0.0)
    assert settled == pytest.approx(edges[10], abs=1e-10)


def test_settle_time_refuses_an_unsettled_clock():
    periods = 1 / np.linspace(6e6, 8e6, 40)
    edges = np.concatenate([[0], np.cumsum(periods)])
    time = np.sort(np.concatenate([edges - 1e-10, edges + 1e-10, edges + 30e-9, edges + 30.2e-9]))
    clk = np.zeros_like(time)
    for edge in edges:
        clk[(time > edge) & (time < edge + 30.1e-9)] = 1.8
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, clk, 0.9, 0.0)


def test_harmonics_of_a_known_distortion():
    time = np.arange(0, 4e-6, 0.1e-9)
    omega = 2 * np.pi * 8e6
    clean = 0.6 + 0.1 * np.sin(omega * time)
    distorted = clean + 0.001 * np.sin(2 * omega * time) + 0.0005 * np.cos(3 * omega * time)
    expected = 10 * np.log10((0.001 ** 2 + 0.0005 ** 2) / 0.1 ** 2)
    assert measure.harmonics_dbc(time, distorted, 8e6, 1e-6, 4e-6) == pytest.approx(expected, abs=0.1)
    assert measure.harmonics_dbc(time, clean, 8e6, 1e-6, 4e-6) < -80


def test_code_frequencies_and_the_worst_step():
    frequencies = [10e6 / 1.0078 ** code for code in range(64)]
    frequencies[20] = frequencies[19] / 1.012
    for code in range(21, 64):
        frequencies[code] = frequencies[20] / 1.0078 ** (code - 20)
    start, dwell = measure.TRIM_START, measure.TRIM_DWELL
    time = np.arange(0, start + 64.2 * dwell, 0.05e-9)
    code = np.clip(np.floor((time - start) / dwell), 0, 63).astype(int)
    phase = np.cumsum(np.array(frequencies)[code]) * 0.05e-9
    clk = np.where(phase % 1.0 < 0.5, 1.8, 0.0)
    found = measure.code_frequencies(time, clk, 0.9)
    assert found[0] == pytest.approx(frequencies[0], rel=2e-3)
    assert found[63] == pytest.approx(frequencies[63], rel=2e-3)
    steps = measure.steps_pct(found)
    assert max(abs(step) for step in steps) == pytest.approx(1.2, abs=0.1)
    assert steps.index(max(steps)) == 19


def test_steps_pct_sign_in_both_orders():
    assert measure.steps_pct([10.0, 9.0]) == pytest.approx([100 * (10 / 9 - 1)])
    assert measure.steps_pct([9.0, 10.0]) == pytest.approx([100 * (9 / 10 - 1)])


def test_overshoot_in_both_directions():
    times = np.arange(0, 10e-6, 0.125e-6)
    rising = np.where(times < 2e-6, 0.100, 0.130 + 0.006 * np.exp(-(times - 2e-6) / 1e-6) * (times > 2e-6))
    points = np.column_stack([times, rising])
    first = np.exp(-0.125)
    assert measure.overshoot_pct(points, 2e-6) == pytest.approx(20.0 * first, abs=0.2)
    falling = np.where(times < 2e-6, 0.100, 0.070 - 0.009 * np.exp(-(times - 2e-6) / 1e-6) * (times > 2e-6))
    points = np.column_stack([times, falling])
    assert measure.overshoot_pct(points, 2e-6) == pytest.approx(30.0 * first, abs=0.2)


def test_envelope_of_a_known_sine():
    time = np.arange(0, 2e-6, 0.1e-9)
    wave = 0.6 + 0.085 * np.sin(2 * np.pi * 8e6 * time)
    points = measure.envelope(time, wave, 0, 2e-6)
    assert np.allclose(points[:, 1], 0.085, rtol=2e-3)


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "absent.dat")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.dat"
    path.write_text("time v(clk)\n0 0\n1e-9 1.8\n2e-9 oops\n3e-9 0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path)
    path.write_text("time v(clk)\n0 0\n1e-9 1.8 4\n2e-9 0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path)


def test_too_few_edges_fail():
    time, clk = square(8e6, 0.5, 0.2e-6)
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, clk, 0.9, 0, 0.2e-6)
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, np.zeros_like(time), 0.9, 0, 0.2e-6)


def test_pulse_widths_find_a_runt_in_either_order():
    time = np.arange(0, 3e-6, 0.05e-9)
    clk = np.where(((time * 8e6) % 1.0 < 0.5) & (time > 0.1e-6), 1.8, 0.0)
    enable = np.full_like(time, 1.8)
    highs, lows = measure.pulse_widths(time, clk, enable, 0.9)
    assert highs.min() == pytest.approx(62.5e-9, abs=0.2e-9)
    assert lows.min() == pytest.approx(62.5e-9, abs=0.2e-9)
    # a high pulse cut to 10 ns, early and then late in the run
    for start in (0.5e-6, 2.5e-6):
        cut = clk.copy()
        cut[(time > start + 10e-9) & (time < start + 62.5e-9)] = 0.0
        highs, lows = measure.pulse_widths(time, cut, enable, 0.9)
        assert highs.min() == pytest.approx(10e-9, abs=0.2e-9)
        assert lows.max() == pytest.approx(115e-9, abs=0.2e-9)


def test_pulse_widths_skip_lows_while_disabled():
    time = np.arange(0, 3e-6, 0.05e-9)
    enable = np.where((time > 1.0e-6) & (time < 1.5e-6), 0.0, 1.8)
    clk = np.where(((time * 8e6) % 1.0 < 0.5) & (enable > 0.9), 1.8, 0.0)
    highs, lows = measure.pulse_widths(time, clk, enable, 0.9)
    assert lows.max() < 70e-9


def test_a_dead_code_reads_as_no_value():
    start, dwell = measure.TRIM_START, measure.TRIM_DWELL
    time = np.arange(0, start + 64.2 * dwell, 0.1e-9)
    code = np.clip(np.floor((time - start) / dwell), 0, 63).astype(int)
    clk = np.where(((time * 8e6) % 1.0 < 0.5) & (code != 10), 1.8, 0.0)
    found = measure.code_frequencies(time, clk, 0.9)
    assert np.isnan(found[10])
    assert found[9] == pytest.approx(8e6, rel=1e-3)
    assert any(np.isnan(step) for step in measure.steps_pct(found))

"""Measurement code on synthetic waveforms with known answers."""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def printed(capsys):
    """Every 'name = value' line printed, as {name: [values]}."""
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out):
        found.setdefault(name, []).append(float(value))
    return found


@pytest.fixture
def supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")


# reading waveforms

@pytest.mark.parametrize("name", ["cut_row", "garbled_row", "header_only", "no_such_file"])
def test_broken_waveform_files_are_refused(name):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / name)


def test_a_run_without_its_supply_is_refused(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(measure.MeasureError):
        measure.clock(CASES / "clock_ok")


def test_a_missing_code_stops_the_clock_report(supply, tmp_path):
    (tmp_path / "clock_0").write_text((CASES / "clock_ok" / "clock_0").read_text())
    with pytest.raises(measure.MeasureError):
        measure.clock(tmp_path)


def test_a_clock_that_stops_inside_the_window_prints_no_number(supply, tmp_path, capsys):
    # code 32's clock stops 1.5 us before the end of the run
    for code in (0, 63):
        (tmp_path / f"clock_{code}").write_text((CASES / "clock_ok" / f"clock_{code}").read_text())
    lines = (CASES / "clock_ok" / "clock_32").read_text().split("\n")
    names = lines[0].split()
    rows = []
    for line in lines[1:]:
        words = line.split()
        if words and float(words[0]) > 4.5e-6:
            words[names.index("v(clk)")] = "0.0"
        rows.append(" ".join(words))
    (tmp_path / "clock_32").write_text("\n".join([lines[0]] + rows) + "\n")
    measure.clock(tmp_path)
    figures = printed(capsys)
    assert np.isnan(figures["f_mhz"][0])
    assert figures["f_code63_mhz"] == [pytest.approx(7.1, rel=1e-5)]


def test_a_code_without_a_clock_prints_no_number(supply, tmp_path, capsys):
    for code in (0, 63):
        (tmp_path / f"clock_{code}").write_text((CASES / "clock_ok" / f"clock_{code}").read_text())
    lines = (CASES / "clock_ok" / "clock_32").read_text().split("\n")
    names = lines[0].split()
    flat = [" ".join(word if names[index] != "v(clk)" else "0.0" for index, word in enumerate(line.split()))
            for line in lines[1:] if line.strip()]
    (tmp_path / "clock_32").write_text("\n".join([lines[0]] + flat) + "\n")
    measure.clock(tmp_path)
    figures = printed(capsys)
    assert np.isnan(figures["f_mhz"][0])
    assert figures["f_code0_mhz"] == [pytest.approx(9.1, rel=1e-5)]
    assert np.isnan(figures["duty_pct"][1]) and figures["duty_pct"][2] == pytest.approx(60.0, abs=0.02)


# clock bench

def test_clock_frequencies(supply, capsys):
    measure.clock(CASES / "clock_ok")
    figures = printed(capsys)
    assert figures["f_code0_mhz"] == [pytest.approx(9.1, rel=1e-5)]
    assert figures["f_mhz"] == [pytest.approx(8.1, rel=1e-5)]
    assert figures["f_code63_mhz"] == [pytest.approx(7.1, rel=1e-5)]


def test_clock_duty_at_half_the_supply(supply, capsys):
    # the clock overshoots to 1.98 V, so a threshold at half its peak reads 0.8% low
    measure.clock(CASES / "clock_ok")
    assert printed(capsys)["duty_pct"] == [pytest.approx(40.0, abs=0.02), pytest.approx(50.0, abs=0.02),
                                           pytest.approx(60.0, abs=0.02)]


def test_clock_supply_current_over_whole_periods(supply, capsys):
    # 600 uA with a 300 uA ripple at the clock, and 10 uA into the ibias pin
    measure.clock(CASES / "clock_ok")
    assert printed(capsys)["idd_ua"] == [pytest.approx(610.0, abs=0.2)] * 3


def test_clock_distortion_and_the_voltage_across_r2(supply, capsys):
    measure.clock(CASES / "clock_ok")
    figures = printed(capsys)
    assert figures["thd_dbc"] == [pytest.approx(20 * np.log10(0.03), abs=0.3)] * 3
    for code in (0, 32, 63):
        assert figures[f"x2n1_mean_mv_code{code}"] == [pytest.approx(2.0, abs=0.05)]
        assert figures[f"n1_amp_mv_code{code}"] == [pytest.approx(100.0, rel=0.03)]


# startup bench

def test_startup_settles_from_en_with_periods_on_both_sides(supply, capsys):
    # ten short periods at 9 MHz from 0.55 us, then 8 MHz; en crosses mid-rail at 25 ns
    measure.startup(CASES / "startup_ok")
    figures = printed(capsys)
    expected = 0.55 + 10 / 9 - 0.025
    assert figures["t_settle_us"] == [pytest.approx(expected, abs=2e-4)] * 2
    assert figures["duty_pct"] == [pytest.approx(50.0, abs=0.05)] * 2
    assert figures["n1_offset_mv_code0"] == [pytest.approx(10.0, abs=0.1)]
    assert figures["pre_end_us_code63"] == [pytest.approx(0.475, abs=1e-3)]


def test_settle_time_refuses_an_unsettled_clock():
    periods = 1 / np.linspace(6e6, 8e6, 40)
    edges = np.concatenate([[0], np.cumsum(periods)])
    time = np.sort(np.concatenate([edges - 1e-10, edges + 1e-10, edges + 30e-9, edges + 30.2e-9]))
    clk = np.zeros_like(time)
    for edge in edges:
        clk[(time > edge) & (time < edge + 30.1e-9)] = 1.8
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, clk, 0.9, 0.0)


# trimstep bench

@pytest.mark.parametrize("case, largest, smallest", [("trimstep_negative", 1.0, -1.0), ("trimstep_positive", 1.0, 0.7)])
def test_trimstep_reports_the_largest_step_of_either_sign(capsys, case, largest, smallest):
    measure.trimstep(CASES / case)
    figures = printed(capsys)
    assert figures["max_step_pct"] == [pytest.approx(largest, abs=0.001)]
    assert figures["min_step_pct"] == [pytest.approx(smallest, abs=0.001)]
    assert figures["f_code0_mhz"] == [pytest.approx(10.0, rel=1e-6)]
    assert figures["loss_max_us"] == [pytest.approx(4.3, abs=1e-3)]
    assert figures["loss_min_us"] == [pytest.approx(-2.0, abs=1e-3)]
    assert figures["dead_codes"] == [0]


def test_trimstep_refuses_a_short_table():
    with pytest.raises(measure.MeasureError):
        measure.trimstep(CASES / "trimstep_short")


# pulses bench

@pytest.mark.parametrize("case, shortest, high, low", [("pulses_short_high", 40.0, 40.0, 50.0),
                                                       ("pulses_short_low", 36.0, 50.0, 36.0)])
def test_pulses_report_the_shortest_of_highs_and_lows(supply, capsys, case, shortest, high, low):
    measure.pulses(CASES / case)
    figures = printed(capsys)
    assert figures["min_pulse_pct"] == [pytest.approx(shortest, abs=0.05)]
    assert figures["min_high_pct"] == [pytest.approx(high, abs=0.05)]
    assert figures["min_low_pct"] == [pytest.approx(low, abs=0.05)]


# codemove bench

def test_codemove_times_the_clock_after_the_move(supply, capsys):
    measure.codemove(CASES / "codemove_ok")
    found = printed(capsys)
    # code 16's last rising edge before its stop lies within a period of 29 us
    assert 20.8 < found["hold_us_code16"][0] <= 21.0
    assert found["hold_us_code48"][0] > 31.8
    assert sorted(found["hold_us"]) == sorted(found["hold_us_code16"] + found["hold_us_code48"])
    assert abs(found["f_mhz_code48"][0] - 7.5) < 0.01
    assert "f_mhz_code16" not in found
    assert abs(found["n1_amp_mv_code48"][0] - 100) < 2


def test_codemove_refuses_a_clock_that_is_dead_before_the_move(supply, tmp_path):
    for code in (16, 48):
        lines = (CASES / "codemove_ok" / f"move_{code}").read_text().split("\n")
        rows = [line for line in lines[1:] if line.strip()]
        # hold the clock low until 9 us, so that nothing rises before the move at 8 us
        flat = []
        for row in rows:
            words = row.split()
            if float(words[0]) < 9e-6:
                words[1] = "0.0"
            flat.append(" ".join(words))
        (tmp_path / f"move_{code}").write_text("\n".join([lines[0]] + flat) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.codemove(tmp_path)


# hold bench

def test_hold_counts_a_clock_with_a_gap_as_the_search_would(supply, capsys):
    measure.hold(CASES / "hold_squeg")
    found = printed(capsys)
    # from 20 to 100 us the clock runs for 74.35 us at 9 MHz; the gap ends on edges up to a period outside it
    assert 5.65 < found["gap_us"][0] < 5.65 + 2 / 9
    assert found["f_period_mhz"][0] == pytest.approx(9.0, abs=0.01)
    assert found["f_count_mhz"][0] == pytest.approx(9.0 * 74.35 / 80, abs=0.02)
    assert found["count_err_pct"][0] == pytest.approx(100 * (74.35 / 80 - 1), abs=0.3)
    assert abs(found["n1_amp_mv"][0] - 100) < 2


def test_hold_gives_a_stopped_clock_the_whole_window_as_its_gap(supply, capsys, tmp_path):
    lines = (CASES / "hold_squeg" / "hold_32").read_text().split("\n")
    rows = []
    for line in lines[1:]:
        words = line.split()
        if words and float(words[0]) >= 15e-6:
            words[1] = "0.0"
        rows.append(" ".join(words))
    (tmp_path / "hold_32").write_text("\n".join([lines[0]] + rows) + "\n")
    measure.hold(tmp_path)
    found = printed(capsys)
    assert found["gap_us"] == [pytest.approx(80.0)]
    assert found["f_count_mhz"] == [0.0]
    assert np.isnan(found["f_period_mhz"][0])


# building blocks

def test_harmonics_of_a_known_distortion():
    time = np.arange(0, 4e-6, 0.1e-9)
    omega = 2 * np.pi * 8e6
    clean = 0.6 + 0.1 * np.sin(omega * time)
    distorted = clean + 0.001 * np.sin(2 * omega * time) + 0.0005 * np.cos(3 * omega * time)
    expected = 10 * np.log10((0.001 ** 2 + 0.0005 ** 2) / 0.1 ** 2)
    assert measure.harmonics_dbc(time, distorted, 8e6, 1e-6, 4e-6) == pytest.approx(expected, abs=0.1)
    assert measure.harmonics_dbc(time, clean, 8e6, 1e-6, 4e-6) < -80


def test_average_interpolates_both_ends():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 2.0, 3.0])
    assert measure.average(time, value, 0.5, 2.5) == pytest.approx(1.5)

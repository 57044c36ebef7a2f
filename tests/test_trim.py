"""Trim bench on synthetic runs with known answers"""

import os
import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import trim  # noqa: E402

FALLING = 8.0e6 * 1.00775 ** (20.3 - np.arange(64))
needs_icarus = pytest.mark.skipif(not (shutil.which("iverilog") and shutil.which("vvp")), reason="no Icarus")


def printed(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def clock_edges(periods, level=0.9):
    """A square clock whose rising edges follow the given periods."""
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    time = np.sort(np.concatenate([edges - 1e-11, edges + 1e-11, edges + 20e-9, edges + 20.02e-9]))
    clock = np.zeros_like(time)
    for edge in edges:
        clock[(time > edge) & (time < edge + 20.01e-9)] = 2 * level
    return time, clock


# model conditions

def test_model_header_moved_to_trim_conditions():
    text = "* ss temp=-40.0 vdd=1.62\n.option seed=1\n.temp -40.0\n.param vdd=1.62\n.param vddio=3.0\n"
    header = trim.trim_header(text)
    assert trim.deck_conditions(header) == ({27.0}, {1.8})
    assert ".option seed=1" in header and ".param vddio=3.0" in header


def write_model_run(folder, deck_temp=27.0, log_temp=27.0):
    header = folder / "header.spice"
    header.write_text(trim.trim_header(".temp 85\n.param vdd=1.98\n"))
    (folder / "blocks.sp").write_text(f'title\n.include "{header}"\n.param vdd=1.8\n.temp {deck_temp}\n.end\n')
    (folder / "blocks.log").write_text(f"Doing analysis at TEMP = {log_temp:.6f} and TNOM = 27.000000\n")
    return header


def test_model_decks_at_trim_conditions_pass(tmp_path):
    assert trim.check_decks(tmp_path, write_model_run(tmp_path)) == ["blocks.sp"]


@pytest.mark.parametrize("deck_temp, log_temp", [(85.0, 27.0), (27.0, 85.0)])
def test_model_deck_away_from_trim_conditions_refused(tmp_path, deck_temp, log_temp):
    header = write_model_run(tmp_path, deck_temp, log_temp)
    with pytest.raises(trim.TrimError):
        trim.check_decks(tmp_path, header)


# search in Icarus

@needs_icarus
def test_search_returns_the_nearer_code(tmp_path):
    # code 20 lies 0.3 steps above 8.00 MHz and code 21 0.7 steps below
    assert trim.search(tmp_path, FALLING) == (20, False, False)


@needs_icarus
def test_search_flags_a_table_above_the_target(tmp_path):
    assert trim.search(tmp_path, FALLING * 1.5) == (63, False, True)


@needs_icarus
def test_search_refuses_a_garbled_table(tmp_path):
    table = FALLING.copy()
    table[7] = -1.0
    with pytest.raises(trim.TrimError):
        trim.search(tmp_path, table)


@needs_icarus
def test_search_harness_that_does_not_compile_refused(tmp_path, monkeypatch):
    harness = tmp_path / "trim_tester_tb.sv"
    harness.write_text('module trim_tester_tb;\n    initial $display("result code 20 stuck_low 0 stuck_high 0");\n')
    monkeypatch.setattr(trim, "HARNESS", harness)
    with pytest.raises(trim.TrimError, match="iverilog failed"):
        trim.search(tmp_path / "search", FALLING)


def test_result_line_garbled_refused():
    with pytest.raises(trim.TrimError):
        trim.parse_result("result code 20 stuck_low 0\n")


# settled clock of the macro

def test_settled_frequency_over_the_last_window():
    time, clock = clock_edges([1 / 9e6] * 27 + [1 / 8.1e6] * 60)
    assert trim.settled_frequency(time, clock, 0.9, time[-1]) == pytest.approx(8.1e6, rel=1e-6)


def test_drifting_clock_refused():
    # the halves of the last 4 us differ by about 0.25%
    time, clock = clock_edges(1 / np.linspace(8.0e6, 8.1e6, 80))
    with pytest.raises(trim.NoClock, match="drifts"):
        trim.settled_frequency(time, clock, 0.9, time[-1])


def test_stopped_clock_refused():
    time, clock = clock_edges([1 / 8e6] * 60)
    with pytest.raises(trim.NoClock):
        trim.settled_frequency(time, clock, 0.9, time[-1] + 1e-6)


@pytest.fixture
def fake_ngspice(monkeypatch, tmp_path):
    """A simulator that writes a steady 8 MHz clock and a temperature line, with a chosen exit code."""
    time, clock = clock_edges([1 / 8e6] * 88)
    table = "time v(clk) v(xdut.n1)\n" + "".join(f"{t:.12e} {v:.6e} 0.6\n" for t, v in zip(time, clock))
    (tmp_path / "table").write_text(table)
    monkeypatch.setenv("SIGNOFF_HEADER", "/tmp/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/tmp/cells.spice")

    def make(exit_code, temp=27.0):
        fake = tmp_path / "bin" / "ngspice"
        fake.parent.mkdir(exist_ok=True)
        fake.write_text(f"#!/bin/sh\ncp {tmp_path / 'table'} clock\n"
                        f"echo 'Doing analysis at TEMP = {temp:.6f} and TNOM = 27.000000'\nexit {exit_code}\n")
        fake.chmod(0o755)
        monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    return make


def test_macro_run_read(fake_ngspice, tmp_path):
    fake_ngspice(0)
    assert trim.macro_frequency(20, 1.8, 27.0, tmp_path / "run") == pytest.approx(8e6, rel=1e-6)
    deck = (tmp_path / "run" / "macro.sp").read_text()
    assert ".param code=20" in deck and ".param vdd=1.8" in deck and ".temp 27.0" in deck


def test_failed_macro_run_refused(fake_ngspice, tmp_path):
    fake_ngspice(1)
    with pytest.raises(trim.TrimError):
        trim.macro_frequency(20, 1.8, 27.0, tmp_path / "run")


def test_macro_run_at_another_temperature_refused(fake_ngspice, tmp_path):
    fake_ngspice(0, temp=27.0)
    with pytest.raises(trim.TrimError):
        trim.macro_frequency(20, 1.62, -40.0, tmp_path / "run")


# printed figures

@pytest.fixture
def steps(monkeypatch, tmp_path):
    """Every step of the bench replaced: model at code 20 1% above a macro at 8.08 MHz."""
    calls = {"model": [], "macro": []}
    table = FALLING.copy()
    table[20] = 1.01 * 8.08e6

    def model_params(folder, vdd=trim.TRIM_VDD, temp=trim.TRIM_TEMP):
        calls["model"].append((vdd, temp))
        return "params"

    def macro_frequency(code, vdd, temp, folder):
        calls["macro"].append((code, vdd, temp))
        return 8.08e6

    monkeypatch.setattr(trim, "model_params", model_params)
    monkeypatch.setattr(trim, "model_table", lambda params: table)
    monkeypatch.setattr(trim, "search", lambda folder, frequencies: (20, False, False))
    monkeypatch.setattr(trim, "macro_frequency", macro_frequency)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def run(vdd, temp):
        monkeypatch.setenv("SIGNOFF_VDD", str(vdd))
        monkeypatch.setenv("SIGNOFF_TEMP", str(temp))
        trim.main()
    return run, calls


def test_figures_at_the_trim_point(steps, capsys):
    run, calls = steps
    run(1.8, 27.0)
    figures = printed(capsys.readouterr().out)
    assert figures["code"] == 20
    assert figures["f_mhz"] == pytest.approx(8.08, rel=1e-5)
    assert figures["f_err_pct"] == pytest.approx(1.0, abs=1e-4)
    assert figures["model_err_pct"] == pytest.approx(1.0, abs=1e-4)
    assert calls["macro"] == [(20, 1.8, 27.0)]


def test_model_at_trim_conditions_and_macro_at_the_run(steps, capsys):
    run, calls = steps
    run(1.62, -40.0)
    figures = printed(capsys.readouterr().out)
    assert calls["model"] == [(1.8, 27.0)]
    assert calls["macro"] == [(20, 1.62, -40.0)]
    assert "f_err_pct" in figures and "model_err_pct" not in figures


def test_no_settled_clock_prints_no_frequency(steps, monkeypatch, capsys):
    run, _ = steps

    def stopped(code, vdd, temp, folder):
        raise trim.NoClock("the clock stops")
    monkeypatch.setattr(trim, "macro_frequency", stopped)
    run(1.8, 27.0)
    out = capsys.readouterr().out
    assert printed(out)["code"] == 20
    assert not {"f_mhz", "f_err_pct", "model_err_pct"} & set(printed(out))
    assert "no settled clock" in out


def test_failed_step_exits_non_zero(steps, monkeypatch):
    run, _ = steps

    def broken(folder, frequencies):
        raise trim.TrimError("the search harness stopped")
    monkeypatch.setattr(trim, "search", broken)
    with pytest.raises(SystemExit) as stopped:
        run(1.8, 27.0)
    assert stopped.value.code not in (0, None)

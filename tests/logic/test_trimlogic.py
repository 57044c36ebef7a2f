"""Frequency table of the logic bench."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))
import icarus  # noqa: E402
import trimlogic  # noqa: E402


def table_text(frequencies, header=False):
    lines = ["code f_hz"] if header else []
    lines += [f"{code} {hertz}" for code, hertz in enumerate(frequencies)]
    return "\n".join(lines) + "\n"


FALLING = [8.0e6 * 1.00775 ** (32 - code) for code in range(64)]


@pytest.mark.parametrize("header", [False, True])
def test_table_read_in_code_order(header):
    table = trimlogic.parse_table(table_text(FALLING, header), "case")
    assert len(table) == 64
    assert table[0] == pytest.approx(10.236e6, rel=1e-3)
    assert table[32] == 8.0e6
    assert table[63] == pytest.approx(6.303e6, rel=1e-3)


@pytest.mark.parametrize("text", [
    "",
    table_text(FALLING[:63]),
    table_text(FALLING) + "64 6.2e6\n",
    table_text(FALLING).replace("5 ", "5,", 1),
    table_text(FALLING).replace("\n7 ", "\n8 ", 1),
    table_text(FALLING[:10] + [-1.0] + FALLING[11:]),
    table_text(FALLING).replace("\n20 ", "\n20 nan ", 1),
])
def test_garbled_table_refused(text):
    with pytest.raises(trimlogic.LogicError):
        trimlogic.parse_table(text, "case")


def test_rising_table_refused():
    with pytest.raises(trimlogic.LogicError, match="fall"):
        trimlogic.parse_table(table_text(FALLING[::-1]), "case")


def test_written_table_read_back(tmp_path):
    path = icarus.write_table(tmp_path / "frequencies.txt", FALLING)
    assert trimlogic.parse_table(path.read_text(), str(path)) == pytest.approx(FALLING, abs=1e-6)


def test_bench_that_does_not_compile_fails(tmp_path):
    bench = tmp_path / "broken_tb.sv"
    bench.write_text("module broken_tb;\n    initial $display(\"failures = 0\");\n")
    with pytest.raises(trimlogic.LogicError, match="iverilog failed on broken_tb.sv"):
        trimlogic.simulate(bench, tmp_path, "broken", "failures")


def test_search_bench_without_table_fails(tmp_path):
    with pytest.raises(trimlogic.LogicError):
        trimlogic.simulate(trimlogic.SEARCH_BENCH, tmp_path, "trim_search", "failures",
                           [f"+table={tmp_path / 'missing.txt'}"])

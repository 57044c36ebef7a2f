"""Trim search logic against monotonic frequency maps."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import trim_search  # noqa: E402


def falling(top, step=1.0078):
    return lambda code: top / step ** code


@pytest.mark.parametrize("top", [8.9e6, 9.6e6, 10.2e6, 11.0e6, 12.9e6])
def test_search_keeps_the_nearer_code(top):
    law = falling(top)
    code, hertz, seen = trim_search.binary_search(law)
    nearest = min(range(64), key=lambda c: abs(law(c) / 8e6 - 1))
    assert code == nearest
    assert hertz == law(code)
    assert len(seen) <= 8


def test_half_step_targets_from_both_sides():
    # target a third and two thirds of a step below code 20
    step = 1.0078
    for offset, expected in ((1 / 3, 20), (2 / 3, 21)):
        top = 8e6 * step ** offset
        code, _, _ = trim_search.binary_search(lambda c, top=top: top / step ** (c - 20))
        assert code == expected


def test_search_stops_at_the_ends():
    assert trim_search.binary_search(falling(7.0e6))[0] == 0
    assert trim_search.binary_search(falling(20e6))[0] == 63


def test_deck_carries_code_supply_and_temperature(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/tmp/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/tmp/cells.spice")
    text = trim_search.deck(17, 1.62, -40)
    assert ".param code=17" in text
    assert ".param vdd=1.62" in text
    assert ".temp -40" in text
    assert "v(clk)=0.81" in text

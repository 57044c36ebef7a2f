"""weirtrim oscillator model"""

from .core import (CODES, Conveyor, Params, bench_fixture, characteristic_polynomial, frequencies, ideal,
                   nearest_code, oscillation, residual)
from .corner import read_corner, write_corner

__all__ = ["CODES", "Conveyor", "Params", "bench_fixture", "characteristic_polynomial", "frequencies", "ideal",
           "nearest_code", "oscillation", "read_corner", "residual", "write_corner"]

"""Corner file of the model"""

import math
import tomllib
from pathlib import Path

import numpy as np

from .core import CODES, CONVEYOR_KEYS, Conveyor, Params

FORMAT = "weirtrim-model-corner"
VERSION = 2


def _pairs(name, values):
    values = np.asarray(values, complex)
    return {f"{name}_re": values.real, f"{name}_im": values.imag}


def _text(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, (list, tuple, np.ndarray)):
        return "[" + ", ".join(_text(item) for item in value) + "]"
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return repr(float(value))


def write_corner(path, params):
    """Write params as a corner file (TOML)."""
    if params.running is None:
        raise ValueError("a corner file needs the running blocks around the core")
    info = {key: value for key, value in params.info.items() if isinstance(value, (str, int, float))}
    top = {"format": FORMAT, "version": VERSION, **info,
           "amplitude_v": params.amplitude, "loss_to_vmid": params.loss_to_vmid, "grid_hz": params.grid_hz}
    tables = {
        "core": {"c_ground_f": params.c_ground, "coupling_f": params.coupling, "r2_ohm": params.r2,
                 "cc_f": params.cc, "rs_ohm": params.rs, **_pairs("zvmid_ohm", params.zvmid)},
        "load": _pairs("y", params.load),
        "running": _pairs("y", params.running),
    }
    for name, conveyor in (("u1", params.u1), ("u2", params.u2)):
        table = {"sign": conveyor.sign}
        for key in CONVEYOR_KEYS:
            table.update(_pairs(key, getattr(conveyor, key)))
        tables[name] = table
    ladder = {"r1_ohm": params.r1}
    for index, key in enumerate(("y_top", "y_through", "y_vmid")):
        ladder.update(_pairs(key, params.ladder[:, :, index]))
    tables["ladder"] = ladder

    lines = ["# weirtrim model corner: block figures of one corner, admittances in S, on the grid below"]
    lines += [f"{key} = {_text(value)}" for key, value in top.items()]
    for name, table in tables.items():
        lines += ["", f"[{name}]"]
        lines += [f"{key} = {_text(value)}" for key, value in table.items()]
    Path(path).write_text("\n".join(lines) + "\n")


class _Reader:
    def __init__(self, path, data):
        self.path = path
        self.data = data

    def fail(self, message):
        raise ValueError(f"corner file {self.path}: {message}")

    def table(self, name):
        table = self.data.get(name)
        if not isinstance(table, dict):
            self.fail(f"table [{name}] is missing")
        return table

    def value(self, table, key, where):
        if key not in table:
            self.fail(f"{where}{key} is missing")
        return table[key]

    def number(self, table, key, where=""):
        value = self.value(table, key, where)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            self.fail(f"{where}{key} is not a finite number: {value!r}")
        return float(value)

    def array(self, table, key, shape, where=""):
        value = self.value(table, key, where)
        try:
            array = np.array(value, dtype=float)
        except (TypeError, ValueError):
            self.fail(f"{where}{key} is not an array of numbers")
        if array.shape != shape:
            self.fail(f"{where}{key} has shape {array.shape}, {shape} expected")
        if not np.all(np.isfinite(array)):
            self.fail(f"{where}{key} holds a value that is not finite")
        return array

    def complex(self, table, name, shape, where=""):
        return self.array(table, f"{name}_re", shape, where) + 1j * self.array(table, f"{name}_im", shape, where)


def read_corner(path):
    """Params from a corner file. A missing, garbled or incomplete file raises ValueError."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"corner file {path}: cannot be read ({error.strerror})") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"corner file {path}: not valid TOML ({error})") from None
    reader = _Reader(path, data)

    # check the header and the grid
    if data.get("format") != FORMAT or data.get("version") != VERSION:
        reader.fail(f'format must be "{FORMAT}" version {VERSION}')
    grid_value = reader.value(data, "grid_hz", "")
    points = len(grid_value) if isinstance(grid_value, list) else 0
    if points < 2:
        reader.fail("grid_hz needs two or more frequencies")
    grid = reader.array(data, "grid_hz", (points,))
    if np.any(np.diff(grid) <= 0) or grid[0] <= 0:
        reader.fail("grid_hz must rise and be positive")
    amplitude = reader.number(data, "amplitude_v")
    loss_to_vmid = reader.value(data, "loss_to_vmid", "")
    if not isinstance(loss_to_vmid, bool):
        reader.fail("loss_to_vmid must be true or false")

    # read the passive core
    core = reader.table("core")
    c_ground = reader.array(core, "c_ground_f", (5,), "core.")
    coupling = reader.array(core, "coupling_f", (5, 5), "core.")
    r2 = reader.number(core, "r2_ohm", "core.")
    if r2 <= 0:
        reader.fail("core.r2_ohm must be positive")
    cc = reader.number(core, "cc_f", "core.")
    if cc < 0:
        reader.fail("core.cc_f must not be negative")
    rs = reader.number(core, "rs_ohm", "core.")
    if rs < 0:
        reader.fail("core.rs_ohm must not be negative")
    zvmid = reader.complex(core, "zvmid_ohm", (points,), "core.")

    # read the conveyors
    conveyors = []
    for name, sign in (("u1", -1), ("u2", 1)):
        table = reader.table(name)
        if reader.number(table, "sign", f"{name}.") != sign:
            reader.fail(f"{name}.sign must be {sign}")
        values = {key: reader.complex(table, key, (points,), f"{name}.") for key in CONVEYOR_KEYS}
        conveyors.append(Conveyor(sign, **values))

    # read the next stages and the ladder
    load = reader.complex(reader.table("load"), "y", (2, points, 3, 3), "load.")
    running = reader.complex(reader.table("running"), "y", (2, points, 5, 5), "running.")
    ladder_table = reader.table("ladder")
    r1 = reader.array(ladder_table, "r1_ohm", (CODES,), "ladder.")
    if np.any(r1 <= 0):
        reader.fail("ladder.r1_ohm must be positive at every code")
    ladder = np.stack([reader.complex(ladder_table, key, (CODES, points), "ladder.")
                       for key in ("y_top", "y_through", "y_vmid")], axis=-1)

    known = {"format", "version", "amplitude_v", "loss_to_vmid", "grid_hz", "core", "load", "running", "u1", "u2",
             "ladder"}
    info = {key: value for key, value in data.items() if key not in known}
    for key, value in info.items():
        if not isinstance(value, (str, int, float)):
            reader.fail(f"unknown entry {key}")
    return Params(grid, conveyors[0], conveyors[1], c_ground, coupling, r2, r1, ladder, load, zvmid, cc=cc, rs=rs,
                  running=running, loss_to_vmid=loss_to_vmid, amplitude=amplitude, info=info)

"""Oscillator model"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
if not (ROOT / "model" / "__init__.py").exists():
    # Skip when the tests are copied without the model package beside them.
    pytest.skip("no model package beside these tests", allow_module_level=True)
sys.path.insert(0, str(ROOT))
import model  # noqa: E402
from model import core, netlist  # noqa: E402
from model.compare import bench_method, read_codes  # noqa: E402


def graded(top=9.0e6, step=1.0078, c1=2.2e-12, c2=1.8e-12, r2=9e3):
    """Ideal core whose R1 makes f fall by one step a code from top at code 0."""
    hertz = top / step ** np.arange(64)
    r1 = 1 / ((2 * np.pi * hertz) ** 2 * c1 * c2 * r2)
    return core.ideal(c1, c2, r1, r2)


def test_forty_picofarads_with_four_kilohms():
    params = model.ideal(40e-12, 40e-12, 4e3, 4e3)
    table = model.frequencies(params)
    assert table.shape == (64,)
    assert table[17] == pytest.approx(0.995e6, rel=5e-4)
    assert table[0] == pytest.approx(1 / (2 * np.pi * 40e-12 * 4e3), rel=1e-7)


def test_residual_changes_sign_when_capacitors_swap():
    grows = model.residual(model.ideal(2.2e-12, 1.8e-12, 9e3, 9e3))
    decays = model.residual(model.ideal(1.8e-12, 2.2e-12, 9e3, 9e3))
    assert grows == pytest.approx((1.8 - 2.2) / 1.8, rel=1e-6)
    assert decays == pytest.approx((2.2 - 1.8) / 2.2, rel=1e-6)


def test_residual_is_zero_with_the_needed_loss():
    params = model.ideal(2.2e-12, 1.8e-12, 9e3, 9e3)
    needed = (2.2 / 1.8 - 1) / 9e3
    assert model.residual(params, loss=needed) == pytest.approx(0, abs=1e-9)
    assert model.residual(params, loss=2 * needed) == pytest.approx(needed * 9e3, rel=1e-6)


@pytest.mark.parametrize("alpha1, alpha2", [(0.98, 1.02), (1.02, 0.98)])
def test_nodal_solution_follows_the_characteristic_polynomial(alpha1, alpha2):
    c1, c2, r1, r2 = 2.2e-12, 1.8e-12, 7e3, 9e3
    params = core.ideal(c1, c2, r1, r2, alpha1, alpha2)
    hertz, loss = core.oscillation(params, 5)
    expected_loss = (alpha2 * c1 / c2 - 1) / r2
    a, b, c = core.characteristic_polynomial(c1, c2, r1, r2, alpha1, alpha2, expected_loss, expected_loss)
    assert b == pytest.approx(0, abs=1e-30)
    assert loss == pytest.approx(expected_loss, rel=1e-6)
    assert hertz == pytest.approx(np.sqrt(c / a) / (2 * np.pi), rel=1e-7)


@pytest.mark.parametrize("alpha1, alpha2", [(1.0, 1.0), (0.98, 1.02)])
def test_nodal_solution_with_cc_follows_the_characteristic_polynomial(alpha1, alpha2):
    c1, c2, r1, r2, cc = 2.2e-12, 1.8e-12, 7e3, 9e3, 0.4e-12
    hertz, loss = core.oscillation(core.ideal(c1, c2, r1, r2, alpha1, alpha2, cc), 5)
    a, b, c = core.characteristic_polynomial(c1, c2, r1, r2, alpha1, alpha2, loss, loss, cc)
    assert abs(b) < 1e-9 * c2
    assert hertz == pytest.approx(np.sqrt(c / a) / (2 * np.pi), rel=1e-7)
    # the s term vanishes where (C2 R2 + R2 Cc (alpha1 - alpha2)) Gl = alpha2 C1 - C2 - R2 Cc alpha1 / R1
    expected_loss = (alpha2 * c1 - c2 - r2 * cc * alpha1 / r1) / (r2 * (c2 + cc * (alpha1 - alpha2)))
    assert loss == pytest.approx(expected_loss, rel=1e-6)


def test_cc_raises_f_and_lowers_the_loss_when_c1_exceeds_c2():
    c1, c2, r1, r2 = 2.2e-12, 1.8e-12, 7e3, 9e3
    plain = core.oscillation(core.ideal(c1, c2, r1, r2), 5)
    lead = core.oscillation(core.ideal(c1, c2, r1, r2, cc=0.4e-12), 5)
    assert lead[0] == pytest.approx(plain[0] / np.sqrt(1 + 0.4 * (1.8 - 2.2) / (2.2 * 1.8)), rel=1e-7)
    assert lead[1] < plain[1]


def test_passives_recover_r2_cc_and_rs():
    from model import bench
    omega = 2 * np.pi * bench.GRID_HZ
    r2, cc, rs = 9e3, 1e-12, 2.8e3
    through = 1 / r2 + 1j * omega * cc / (1 + 1j * omega * rs * cc)
    rest = np.zeros((omega.size, 5, 5), complex)
    rest[:, core.X2, core.N1] = rest[:, core.N1, core.X2] = -through
    rest[:, core.X2, core.X2] = rest[:, core.N1, core.N1] = through
    _, _, found_r2, found_cc, found_rs = bench.passives(rest)
    assert found_r2 == pytest.approx(r2, rel=1e-6)
    assert found_cc == pytest.approx(cc, rel=1e-6)
    assert found_rs == pytest.approx(rs, rel=1e-6)


def test_running_capacitance_at_n1_adds_to_c1():
    c1, c2, r1, r2 = 2.2e-12, 1.8e-12, 7e3, 9e3
    params = core.ideal(c1, c2, r1, r2)
    omega = 2 * np.pi * params.grid_hz
    params.running[:, :, core.N1, core.N1] += 1j * omega * 0.1e-12
    assert core.oscillation(params, 5)[0] == pytest.approx(core.oscillation(core.ideal(c1 + 0.1e-12, c2, r1, r2), 5)[0],
                                                           rel=1e-9)
    # the core bench's fixture leaves the running blocks out
    assert core.bench_fixture(params).running is None


def test_twin_takes_the_loss_out_of_the_frequency():
    c1, c2, r1, r2 = 2.2e-12, 1.8e-12, 7e3, 9e3
    a, b, c = core.characteristic_polynomial(c1, c2, r1, r2, 1.0, 1.0, 50e-6, 50e-6)
    assert c == pytest.approx(1 / r1)
    a, b, c = core.characteristic_polynomial(c1, c2, r1, r2, 1.0, 1.0, 50e-6, 0.0)
    assert c == pytest.approx(1 / r1 - 50e-6)


def test_effective_capacitance_of_equal_capacitors_is_half():
    assert core.effective_capacitance(model.ideal(40e-12, 40e-12, 4e3, 4e3), 0) == pytest.approx(20e-12, rel=1e-5)


def test_period_jitter_known_answer():
    params = model.ideal(40e-12, 40e-12, 4e3, 4e3)
    noise = 1e-22
    hertz = 1 / (2 * np.pi * 40e-12 * 4e3)
    charge = 20e-12 * params.amplitude
    expected = np.sqrt(0.5 * noise / hertz / (2 * charge ** 2 * (2 * np.pi * hertz) ** 2))
    assert core.period_jitter(params, noise, code=0) == pytest.approx(expected, rel=1e-5)
    params.amplitude *= 2
    assert core.period_jitter(params, noise, code=0) == pytest.approx(expected / 2, rel=1e-5)


@pytest.mark.parametrize("offset, expected", [(1 / 3, 20), (2 / 3, 21)])
def test_nearest_code_from_half_steps(offset, expected):
    step = 1.0078
    params = graded(top=8e6 * step ** (20 + offset), step=step)
    code, hertz = model.nearest_code(params)
    assert code == expected
    assert hertz == pytest.approx(8e6 * step ** (20 + offset - code), rel=1e-6)


def test_nearest_code_stops_at_the_ends():
    assert model.nearest_code(graded(top=7e6))[0] == 0
    assert model.nearest_code(graded(top=20e6))[0] == 63


def test_conveyor_parameters_round_trip():
    rng = np.random.default_rng(7)
    for sign in (-1, 1):
        matrix = rng.normal(size=(4, 3, 3)) + 1j * rng.normal(size=(4, 3, 3))
        conveyor = core.Conveyor.from_admittance(sign, matrix)
        params = core.ideal(2e-12, 2e-12, 9e3, 9e3)
        rebuilt = np.zeros_like(matrix)
        for index in range(4):
            p = {key: getattr(conveyor, key)[index] for key in core.CONVEYOR_KEYS}
            rebuilt[index] = [
                [p["yy"], p["yyx"], p["yyz"]],
                [-p["beta"] / p["zx"], 1 / p["zx"], -p["betaz"] / p["zx"]],
                [p["yzd"] - sign * p["alpha"] * p["beta"] / p["zx"], sign * p["alpha"] / p["zx"],
                 p["yz"] - sign * p["alpha"] * p["betaz"] / p["zx"]],
            ]
        assert np.allclose(rebuilt, matrix, rtol=1e-12)
        assert params.u1.sign == -1 and params.u2.sign == 1


def test_bench_fixture_holds_vmid_through_twenty_ohm():
    params = core.bench_fixture(model.ideal(2.2e-12, 1.8e-12, 9e3, 9e3))
    assert not params.loss_to_vmid
    assert np.allclose(params.zvmid, 20)
    # vmid's 20 ohm lowers f, since R1 grows by it
    assert model.frequencies(params)[0] < model.frequencies(model.ideal(2.2e-12, 1.8e-12, 9e3, 9e3))[0]


# Corner files


@pytest.fixture
def corner(tmp_path):
    path = tmp_path / "corner.toml"
    params = graded()
    params.info = {"corner": "tt", "netlist": "extracted"}
    model.write_corner(path, params)
    return path


def test_corner_file_round_trip(corner):
    params = model.read_corner(corner)
    assert params.info["corner"] == "tt"
    assert np.allclose(model.frequencies(params), model.frequencies(graded()), rtol=1e-12)


def test_missing_corner_file_is_rejected(tmp_path):
    with pytest.raises(ValueError, match="cannot be read"):
        model.read_corner(tmp_path / "absent.toml")


def test_garbled_corner_file_is_rejected(corner):
    text = corner.read_text()
    corner.write_text(text.replace("r2_ohm = ", "r2_ohm = [", 1))
    with pytest.raises(ValueError, match="not valid TOML"):
        model.read_corner(corner)


def test_truncated_corner_file_is_rejected(corner):
    text = corner.read_text()
    corner.write_text(text[: len(text) // 2].rsplit("\n", 1)[0] + "\n")
    with pytest.raises(ValueError, match="missing|shape"):
        model.read_corner(corner)


def test_corner_file_needs_the_running_blocks(tmp_path):
    params = core.bench_fixture(graded())
    with pytest.raises(ValueError, match="running blocks"):
        model.write_corner(tmp_path / "corner.toml", params)


@pytest.mark.parametrize("field, message", [
    ("cc_f", "core.cc_f is missing"),
    ("rs_ohm", "core.rs_ohm is missing"),
    ("r2_ohm", "core.r2_ohm is missing"),
    ("alpha_re", "u1.alpha_re is missing"),
    ("r1_ohm", "ladder.r1_ohm is missing"),
    ("grid_hz", "grid_hz is missing"),
])
def test_corner_file_with_a_field_missing_is_rejected(corner, field, message):
    lines = corner.read_text().splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith(f"{field} = "))
    corner.write_text("\n".join(lines[:index] + lines[index + 1:]) + "\n")
    with pytest.raises(ValueError, match=message):
        model.read_corner(corner)


@pytest.mark.parametrize("old, new, message", [
    ("r2_ohm = ", "r2_ohm = nan #", "not a finite number"),
    ("r2_ohm = ", "r2_ohm = 0.0 #", "must be positive"),
    ('format = "weirtrim-model-corner"', 'format = "other"', "format must be"),
    ("c_ground_f = [", "c_ground_f = [1.0, ", "shape"),
    ("r1_ohm = [", "r1_ohm = [-1.0, ", "shape"),
    ("sign = -1", "sign = 1", "u1.sign must be -1"),
    ("cc_f = ", "cc_f = -1e-13 #", "must not be negative"),
    ("version = 2", "version = 1", "format must be"),
])
def test_corner_file_with_a_bad_value_is_rejected(corner, old, new, message):
    text = corner.read_text()
    assert old in text
    corner.write_text(text.replace(old, new, 1))
    with pytest.raises(ValueError, match=message):
        model.read_corner(corner)


def test_running_blocks_of_one_comparator_state_are_rejected(tmp_path):
    params = graded()
    params.running = params.running[:1]
    model.write_corner(tmp_path / "corner.toml", params)
    with pytest.raises(ValueError, match="running.y_re has shape"):
        model.read_corner(tmp_path / "corner.toml")


def test_zeros_are_never_read_for_a_ladder_row(corner):
    lines = corner.read_text().splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith("y_top_re = "))
    rows = lines[index].split("], [")
    lines[index] = "], [".join(rows[:-1]) + "]]"
    corner.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="ladder.y_top_re has shape"):
        model.read_corner(corner)


def test_table_command(corner):
    done = subprocess.run([sys.executable, "-m", "model.table", str(corner)], cwd=ROOT,
                          capture_output=True, text=True, check=True)
    lines = done.stdout.splitlines()
    assert len(lines) == 64
    code, hertz = lines[0].split()
    assert int(code) == 0 and float(hertz) == pytest.approx(9.0e6, rel=1e-6)
    code, hertz = lines[63].split()
    assert int(code) == 63 and float(hertz) == pytest.approx(9.0e6 / 1.0078 ** 63, rel=1e-6)


def test_table_command_fails_on_a_garbled_file(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("format = \n")
    done = subprocess.run([sys.executable, "-m", "model.table", str(path)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "not valid TOML" in done.stderr


def test_bench_method_is_exact_where_the_admittance_is_linear_in_the_twin():
    # with vmid ideal the twin enters the admittance at n1 linearly
    params = model.ideal(2.2e-12, 1.8e-12, 7e3, 9e3)
    exact = core.oscillation(params, 3)
    solved = bench_method(params, 3, (48e-6, 67e-6))
    assert solved[0] == pytest.approx(exact[0], rel=1e-6)
    assert solved[1] == pytest.approx(exact[1], rel=1e-4)


def test_core_bench_table_is_read_and_a_short_one_refused(tmp_path):
    rows = "\n".join(f"{code}\t{8e6 / 1.0078 ** code:.6e}\t{5e-5:.6e}" for code in range(64))
    path = tmp_path / "codes.txt"
    path.write_text("Index   natural         needed\n" + rows + "\n")
    natural, needed = read_codes(path)
    assert natural[63] == pytest.approx(8e6 / 1.0078 ** 63, rel=1e-6)
    path.write_text("Index   natural         needed\n" + "\n".join(rows.splitlines()[:40]) + "\n")
    with pytest.raises(ValueError, match="40 codes found"):
        read_codes(path)


# The core's netlist split into its blocks

PORTS = "n1 n2 x1 x2 vmid " + " ".join(netlist.SELECT) + " vdd vss nbias pbias"
EXTRACTED = f"""* osc_core, extracted
.subckt osc_core {PORTS}
X1 xu1_a n1 xu1_tail vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=7 l=1
X2 x1 xu1_a vss vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=3 l=0.5
X3 n2 xu1_a vss vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=3 l=0.5
X4 xu2_a n2 xu2_tail vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=7 l=1
X5 n2 xu2_a vss vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=6 l=0.5
X6 x1 net_7 vss sky130_fd_pr__res_high_po w=1.05 l=1
X7 net_7 xr1_tap0 vss sky130_fd_pr__res_high_po w=1.05 l=1
X8 xr1_tap0 sel_hi0 vmid vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=8 l=0.15
X9 x2 net_9 vss sky130_fd_pr__res_high_po w=1.02 l=1
X10 net_9 n1 vss sky130_fd_pr__res_high_po w=1.02 l=1
X11 n1 vss sky130_fd_pr__cap_mim_m3_1 l=9.95 w=9.95
Cw0 n1 n2 1.3e-14
Cw1 xu1_a xr1_tap0 1e-17
Cw2 n1 xr1_tap0 2e-17
.ends osc_core
"""


def blocks_of(text):
    found = netlist.subckts(text)
    return {name: body for name, (_, body) in found.items()}


def test_extracted_core_splits_by_block():
    text, kind = netlist.split(EXTRACTED)
    assert kind == "extracted"
    blocks = blocks_of(text)
    assert "X1 xu1_a y xu1_tail vdd" in blocks["wt_u1"][0]
    assert blocks["wt_u1"][1].startswith("X2 x xu1_a")
    assert blocks["wt_u1"][2].startswith("X3 z xu1_a")
    # the CCII+ has Y and Z on n2: the gate is Y, the drain is Z
    assert blocks["wt_u2"][0].startswith("X4 xu2_a y xu2_tail")
    assert blocks["wt_u2"][1].startswith("X5 z xu2_a")
    # the unnamed net of the ladder's fixed part joins the ladder, and R2's stays with the core
    assert any(line.startswith("X6 top net_7") for line in blocks["wt_ladder"])
    assert any(line.startswith("X9 x2 net_9") for line in blocks["wt_rest"])
    assert "Cw0 n1 n2 1.3e-14" in blocks["wt_rest"]
    # a wire between two blocks, and one to a net the ladder has no port for, go to ground
    assert "Cw1 xu1_a vss 1e-17" in blocks["wt_u1"]
    assert "Cw2 vss xr1_tap0 2e-17" in blocks["wt_ladder"]


def test_schematic_core_splits_by_instance():
    text, kind = netlist.split((ROOT / "cells/osc_core.spice").read_text() + "\n"
                               + (ROOT / "cells/ccii_n.spice").read_text() + "\n"
                               + (ROOT / "cells/ccii_p.spice").read_text() + "\n"
                               + (ROOT / "cells/r1_ladder.spice").read_text())
    assert kind == "schematic"
    blocks = blocks_of(text)
    assert blocks["wt_u1"] == ["xu1 y x x z vdd vss nbias pbias ccii_n"]
    assert blocks["wt_u2"] == ["xu2 y x x z vdd vss nbias pbias ccii_p"]
    assert blocks["wt_ladder"][0].startswith("xr1 top vmid sel_hi0")
    assert sum("cap_mim_m3_1" in line for line in blocks["wt_rest"]) == 23
    assert sum("res_high_po" in line for line in blocks["wt_rest"]) == 17


LOOP = """.subckt amp_loop n1 x1 vmid vss
xcupper n1 gate sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
xloss n1 gate vmid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends amp_loop
"""


def test_inner_net_is_brought_out_as_a_port():
    text = netlist.with_ports(LOOP, "amp_loop", ["gate"], "wt_loop")
    ports, body = netlist.subckts(text)["wt_loop"]
    assert ports == ["n1", "x1", "vmid", "vss", "gate"]
    assert len(body) == 2
    with pytest.raises(netlist.NetlistError, match="no inner net"):
        netlist.with_ports(LOOP, "amp_loop", ["hold"], "wt_loop")


def test_loss_device_is_found_in_its_cell():
    nets, name, parameters = netlist.device(LOOP, "amp_loop", "xloss")
    assert nets == ["n1", "gate", "vmid", "vss"]
    assert name == "sky130_fd_pr__nfet_01v8_lvt"
    assert "l=1.4" in parameters


def test_loss_gate_is_found_on_the_sweep_and_held_at_its_ends():
    from model.bench import gate_for
    gates = np.linspace(0.6, 1.8, 241)
    conductances = np.clip(60e-6 * (gates - 1.0), 0, None)
    assert gate_for(30e-6, gates, conductances) == pytest.approx(1.5, abs=1e-9)
    assert gate_for(-5e-6, gates, conductances) == pytest.approx(0.6)
    assert gate_for(1e-3, gates, conductances) == pytest.approx(1.8)


def test_netlist_without_the_core_is_refused():
    with pytest.raises(netlist.NetlistError, match="no osc_core"):
        netlist.split(".subckt other a b\nr1 a b 1k\n.ends other\n")


def test_device_joining_two_blocks_is_refused():
    broken = EXTRACTED.replace("X5 n2 xu2_a vss", "X5 n2 xu2_a xu1_a")
    with pytest.raises(netlist.NetlistError, match="joins the blocks"):
        netlist.split(broken)


# Trim-yield spreads

sys.path.insert(0, str(ROOT / "tools"))
import trim_yield  # noqa: E402


def test_res_high_po_piece_known_answer():
    head, body, head_sigma, body_sigma = trim_yield.piece(1.02)
    assert head == pytest.approx(345.8312 / 1.1758, rel=1e-6)
    assert body == pytest.approx(325.0 * 1.247 / 1.02, rel=1e-6)
    assert head_sigma == pytest.approx(0.063 / np.sqrt(1.02), rel=1e-6)
    assert body_sigma == pytest.approx(0.0206 / np.sqrt(1.02), rel=1e-6)


def test_spread_draws_the_kit_sigma_of_r2():
    spread = trim_yield.Spread()
    rng = np.random.default_rng(3)
    draws = [spread.draw(rng) for _ in range(4000)]
    head, body, head_sigma, body_sigma = trim_yield.piece(1.02)
    expected = np.hypot(head * head_sigma, body * body_sigma) / (head + body) / np.sqrt(13)
    assert np.std([d["r2"] for d in draws]) == pytest.approx(expected, rel=0.05)
    assert np.std([d["alpha1"] for d in draws]) == pytest.approx(0.059 / np.sqrt(2), rel=0.05)
    # the fixed part dominates R1 at code 0, so its spread is largest there
    assert np.std([d["r1"][0] for d in draws]) > np.std([d["r1"][63] for d in draws])


@pytest.mark.parametrize("name", ["r1", "r2", "alpha1"])
def test_drawn_factors_move_f_as_the_polynomial_does(name):
    params = graded()
    draw = {"r1": np.ones(64), "r2": 1.0, "alpha1": 1.0, "alpha2": 1.0, "c1": 1.0, "c2": 1.0}
    draw[name] = draw[name] * 1.02
    ratio = core.oscillation(trim_yield.apply(params, draw), 30)[0] / core.oscillation(params, 30)[0]
    # omega^2 C1 C2 R2 = alpha1 / R1 + (alpha1 - alpha2) Gl, with Gl = (alpha2 C1 / C2 - 1) / R2
    loss = (2.2 / 1.8 - 1) / params.r2
    expected = {"r1": np.sqrt(1 / 1.02), "r2": np.sqrt(1 / 1.02),
                "alpha1": np.sqrt(1.02 + 0.02 * loss * params.r1[30])}[name]
    assert ratio == pytest.approx(expected, rel=1e-6)

"""Block benches of the model"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import core
from .core import CODES, Conveyor, Params
from .corner import read_corner, write_corner
from .netlist import PORTS, NetlistError, device, split, with_ports

ROOT = Path(__file__).resolve().parents[1]
GRID_HZ = np.arange(3e6, 15.5e6, 1e6)
VCM = 0.59
R1_LOAD = 9e3
R2_LOAD = 9e3
LATCH_HIGH = 0.87
LATCH_LOW = 0.355
AMPLITUDE = 0.1
GATE_SWEEP = (0.6, 1.8, 0.005)
LOSS_PROBE_V = 0.002
COMPARATOR_OFFSET = 0.03
GATE_PASSES = 3
BOLTZMANN = 1.380649e-23


class BenchError(Exception):
    """A simulation failed or gave no usable figure."""


def bias_subckt():
    return """* bias of one block, as the core bench feeds it
.subckt wt_bias vdd nbias pbias
inb vdd nbias 10u
xnb nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnm pmir nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vpm pbias pmir 0
.ends wt_bias
"""


def header(title, extra=()):
    lines = [title,
             f'.include "{os.environ["SIGNOFF_HEADER"]}"',
             f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
             '.include "blocks.spice"']
    lines += list(extra)
    lines += [f".param vdd={float(os.environ['SIGNOFF_VDD'])}", f".temp {float(os.environ['SIGNOFF_TEMP'])}",
              "vsup vdd 0 {vdd}", f"vcm cm 0 {VCM}", "vpre pre 0 0"]
    return lines


def ac_line():
    return f"ac lin {GRID_HZ.size} {GRID_HZ[0]:.6g} {GRID_HZ[-1]:.6g}"


def conveyor_lines(block, drive):
    """One conveyor with every port held at its DC point through a bias tee, port drive driven."""
    tag = f"{block}{drive}"
    load = R1_LOAD if block == "u1" else R2_LOAD
    lines = [f"xb_{tag} vdd nb_{tag} pb_{tag} wt_bias",
             f"xd_{tag} py_{tag} px_{tag} pz_{tag} vdd 0 nb_{tag} pb_{tag} wt_{block}",
             f"rl_{tag} dx_{tag} cm {load}"]
    for port, dc in (("y", "cm"), ("x", f"dx_{tag}"), ("z", "cm")):
        lines += [f"lt{port}_{tag} p{port}_{tag} {dc} 10",
                  f"ct{port}_{tag} p{port}_{tag} a{port}_{tag} 1",
                  f"va{port}_{tag} a{port}_{tag} 0 dc 0 ac {1 if port == drive else 0}"]
    return lines


def load_lines(drive, state):
    """Next stages on n1, x1 and x2 as the core bench has them: comparator running, amplitude loop off.

    With its inputs equal the comparator's operating point can land on the balanced, unstable one of its
    latch, so the latch is set by nodeset to one side (state 0, right high, clk low) or the other.
    """
    tag = f"l{state}{drive}"
    high, low = (LATCH_HIGH, LATCH_LOW) if state == 0 else (LATCH_LOW, LATCH_HIGH)
    lines = [f".nodeset v(xcomp_{tag}.left)={low} v(xcomp_{tag}.right)={high}",
             f"xb_{tag} vdd nb_{tag} pb_{tag} wt_bias",
             f"xcomp_{tag} px2_{tag} pn1_{tag} vdd pre vdd 0 nb_{tag} pb_{tag} clk_{tag} comparator",
             f"cclk_{tag} clk_{tag} 0 50f",
             f"vvamp_{tag} vs_{tag} 0 0.69",
             f"rvamp_{tag} vs_{tag} vamp_{tag} 10k",
             f"xloop_{tag} pn1_{tag} px1_{tag} cm vamp_{tag} pre 0 0 vdd 0 nb_{tag} pb_{tag} 0 0 0 0 0 0 0 0 amp_loop"]
    for port in ("n1", "x1", "x2"):
        lines.append(f"va{port}_{tag} p{port}_{tag} 0 dc {VCM} ac {1 if port == drive else 0}")
    return lines


def rest_lines(drive):
    """C1, C2, R2 and the wires of the core, every port held, one driven."""
    tag = f"r{drive}"
    nets = []
    for port in PORTS["rest"]:
        if port in core.NODES:
            nets.append(f"p{port}_{tag}")
        else:
            nets.append({"vdd": "vdd", "vss": "0"}.get(port, "0"))
    lines = [f"xd_{tag} " + " ".join(nets) + " wt_rest"]
    for port in core.NODES:
        lines.append(f"va{port}_{tag} p{port}_{tag} 0 dc {VCM} ac {1 if port == drive else 0}")
    return lines


def vmid_lines():
    """vmid_buf running, its sense ports closed, a test current into vmid."""
    return [
        "iref sref 0 10u",
        "xsref sref sref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58",
        "xsout ibias sref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58",
        "xbias ibias vdd vdd 0 mnb mpb bias",
        "xbuf vdd 0 vdd pre mnb mpb mvmid mvamp mn1 mn2 mvmid mn1 mn2 mx0 mx0 mx1 mx1 mx2 mx2 vmid_buf",
        "cmn1 mn1 0 2.2p",
        "cmn2 mn2 0 1.8p",
        "iz 0 mvmid dc 0 ac 1",
    ]


def blocks_deck():
    lines = header("weirtrim model: conveyors, core passives and vmid")
    for block in ("u1", "u2"):
        for drive in ("y", "x", "z"):
            lines += conveyor_lines(block, drive)
    for drive in core.NODES:
        lines += rest_lines(drive)
    lines += vmid_lines()
    vectors = []
    for block in ("u1", "u2"):
        vectors += [f"i(va{port}_{block}{drive})" for drive in "yxz" for port in "yxz"]
    vectors += [f"i(va{port}_r{drive})" for drive in core.NODES for port in core.NODES]
    vectors.append("v(mvmid)")
    lines += [".control", "set wr_singlescale", "set wr_vecnames", ac_line(),
              "wrdata blocks " + " ".join(vectors), ".endc", ".end"]
    return "\n".join(lines) + "\n", vectors


def load_deck():
    """Next stages alone, in a deck of their own: in a large deck the operating point falls back on
    stepping, which drops the nodesets that latch the comparators."""
    lines = header("weirtrim model: comparator and amplitude loop on n1, x1 and x2")
    for state in (0, 1):
        for drive in ("n1", "x1", "x2"):
            lines += load_lines(drive, state)
    vectors = [f"i(va{port}_l{state}{drive})" for state in (0, 1) for drive in ("n1", "x1", "x2")
               for port in ("n1", "x1", "x2")]
    latches = " ".join(f"v(xcomp_l{state}{drive}.left) v(xcomp_l{state}{drive}.right)"
                       for state in (0, 1) for drive in ("n1", "x1", "x2"))
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "op", f"print {latches}", ac_line(),
              "wrdata load " + " ".join(vectors), ".endc", ".end"]
    return "\n".join(lines) + "\n", vectors


def running_lines(gate):
    """The macro's blocks around the core, enabled and out of pre, the loss gate held at its running level
    through 10 H, since with the core's nodes driven from sources the integrator would otherwise drift."""
    return ["iref bref 0 10u",
            "xpref bref bref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58",
            "xpout ibias bref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58",
            "ven en_int 0 {vdd}",
            "vsettle settle 0 0",
            "xbias ibias en_int vdd 0 nbias pbias bias",
            "xbuf vdd 0 en_int pre nbias pbias vmid vamp n1 n2 vmid n1 n2 fvf0 fvf0 fvf1 fvf1 fvf2 fvf2 vmid_buf",
            "xloop n1 x1 vmid vamp pre settle en_int vdd 0 nbias pbias 0 0 0 0 0 0 0 0 gate wt_loop",
            "xcomp x2 n1 en_int pre vdd 0 nbias pbias clk comparator",
            "cclk clk 0 50f",
            "cwvmid vmid 0 20f",
            "cwnbias nbias 0 10f",
            "cwpbias pbias 0 10f",
            f"vgate gate_dc 0 {gate:.6f}",
            "lgate gate_dc gate 10"]


def running_deck(state, gate):
    """The running blocks' admittance on n1, n2, x1, x2 and vmid.

    The four core nodes are held at vmid's level through 10 H and driven through 1 F. vmid is left to
    vmid_buf at DC and driven through 1 F, so its own output impedance is part of the measured admittance.
    In this deck the operating point falls back on gmin stepping, which drops nodesets, so x2 is also held
    a little above or below n1 to set the latch.
    """
    high, low = (LATCH_HIGH, LATCH_LOW) if state == 0 else (LATCH_LOW, LATCH_HIGH)
    offset = COMPARATOR_OFFSET if state == 0 else -COMPARATOR_OFFSET
    lines = header(f"weirtrim model: running blocks around the core, comparator state {state}")
    lines += [f".nodeset v(xcomp.left)={low} v(xcomp.right)={high}"] + running_lines(gate)
    for port in core.NODES:
        if port == "x2":
            lines += [f"voffset offset vmid {offset}", "lx2 x2 offset 10"]
        elif port != "vmid":
            lines.append(f"l{port} {port} vmid 10")
        lines += [f"c{port} {port} a{port} 1", f"va{port} a{port} 0 dc 0 ac 0"]
    vectors = [f"i(va{port})" for port in core.NODES]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "op",
              "print v(vmid) v(vamp) v(xcomp.left) v(xcomp.right) v(xloop.bn) v(nbias)"]
    for drive in core.NODES:
        lines += [f"alter @va{drive}[acmag] = 1", ac_line(), f"wrdata running{state}_{drive} " + " ".join(vectors),
                  f"alter @va{drive}[acmag] = 0", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", vectors


def gate_deck(model, parameters):
    """One loss device from vmid, as vmid_buf sets it at this supply, to a few millivolts above it, its
    gate swept. vmid follows the supply, so a fixed source level would misplace the device's Vgs."""
    lines = header("weirtrim model: loss device conductance against its gate") + vmid_lines()
    lines += [f"xdev drain gate mvmid 0 {model} " + " ".join(parameters),
              f"vdrain drain mvmid {LOSS_PROBE_V}",
              "vgate gate 0 1.2"]
    low, high, step = GATE_SWEEP
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"dc vgate {low} {high} {step}",
              "wrdata gate i(vdrain)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ladder_deck():
    lines = header("weirtrim model: R1 ladder admittance at every code",
                   [f'.include "{ROOT}/benches/sel_static.inc"'])
    select = "sel_hi0 sel_hi1 sel_hi2 sel_hi3 sel_hi4 sel_hi5 sel_hi6 sel_hi7 " \
             "sel_lo0 sel_lo1 sel_lo2 sel_lo3 sel_lo4 sel_lo5 sel_lo6 sel_lo7"
    lines += [f"xa ta ma {select} 0 wt_ladder", f"vta ta 0 dc {VCM} ac 1", f"vma ma 0 dc {VCM} ac 0",
              f"xb tb mb {select} 0 wt_ladder", f"vtb tb 0 dc {VCM} ac 0", f"vmb mb 0 dc {VCM} ac 1",
              f"xr tr mr {select} 0 wt_ladder", f"itr 0 tr 10u", f"vmr mr 0 dc {VCM}"]
    codes = " ".join(str(code) for code in range(CODES))
    # drive one end at a time, since both copies share the sel lines
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"foreach code {codes}",
              "  alterparam code = $code", "  reset", "  op", f"  let r1 = (v(tr) - {VCM}) / 10u",
              "  echo \"ladder_r1 $code $&r1\"",
              "  alter @vta[acmag] = 1", "  alter @vmb[acmag] = 0", "  " + ac_line(),
              "  wrdata ladder_top_$code i(vta) i(vma)",
              "  alter @vta[acmag] = 0", "  alter @vmb[acmag] = 1", "  " + ac_line(),
              "  wrdata ladder_vmid_$code i(vtb) i(vmb)", "  destroy all", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_deck(loss, frequency):
    """osc_core at code 32 in the core bench's fixture, n1 held through a noiseless 100 ohm."""
    lines = header("weirtrim model: noise of the core at code 32",
                   [f'.include "{ROOT}/benches/sel_static.inc"'])
    select = "sel_hi0 sel_hi1 sel_hi2 sel_hi3 sel_hi4 sel_hi5 sel_hi6 sel_hi7 " \
             "sel_lo0 sel_lo1 sel_lo2 sel_lo3 sel_lo4 sel_lo5 sel_lo6 sel_lo7"
    lines += [".param code=32",
              "xbias vdd nbias pbias wt_bias",
              "rvmid cm vmid 20",
              f"vdrive drive 0 dc {VCM} ac 1",
              "rdrive drive n1 100 noisy=0",
              f"vhold hold 0 {VCM}",
              "lhold hold n2 10",
              f"rloss n1 0 {1 / loss:.6g} noisy=0",
              f"rtwin x1 vmid {1 / loss:.6g} noisy=0",
              f"xcore n1 n2 x1 x2 vmid {select} vdd 0 nbias pbias osc_core",
              "xcomp x2 n1 vdd pre vdd 0 nbias pbias clk comparator",
              "cclk clk 0 50f",
              "vvamp vs 0 0.69",
              "rvamp vs vamp 10k",
              "xloop n1 x1 vmid vamp pre 0 0 vdd 0 nbias pbias 0 0 0 0 0 0 0 0 amp_loop"]
    low, high = 0.98 * frequency, 1.02 * frequency
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"ac lin 3 {low:.8g} {high:.8g}", "wrdata transfer v(n1)",
              f"noise v(n1) vdrive lin 3 {low:.8g} {high:.8g}", "setplot noise1",
              "wrdata density onoise_spectrum", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode:
        raise BenchError(f"{name}: ngspice exited with {done.returncode}; see {folder / name}.log")
    bad = [line for line in log.splitlines()
           if re.match(r"\s*error", line, re.I) or "aborted" in line or "Timestep too small" in line]
    if bad:
        raise BenchError(f"{name}: {bad[0].strip()}; see {folder / name}.log")
    return log


def read_columns(path, vectors, points):
    """Complex vectors of a wrdata file with one scale column and re, im columns for each vector."""
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path.name}: {error}") from None
    if data.shape != (points, 1 + 2 * len(vectors)) or not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name}: {data.shape} values, {(points, 1 + 2 * len(vectors))} expected")
    values = data[:, 1::2] + 1j * data[:, 2::2]
    return {vector: values[:, index] for index, vector in enumerate(vectors)}


def port_current(values, name):
    """Current into a port from its test source, whose own current flows from + to - inside it."""
    return -values[f"i({name})"]


def measure_blocks(folder):
    text, vectors = blocks_deck()
    run(folder, "blocks", text)
    values = read_columns(folder / "blocks", vectors, GRID_HZ.size)
    text, load_vectors = load_deck()
    log = run(folder, "load", text)
    values.update(read_columns(folder / "load", load_vectors, GRID_HZ.size))

    # refuse a comparator left on the balanced point of its latch
    for state in (0, 1):
        for drive in ("n1", "x1", "x2"):
            found = {side: re.search(rf"v\(xcomp_l{state}{drive}\.{side}\) = (\S+)", log) for side in ("left", "right")}
            if not all(found.values()):
                raise BenchError(f"load: the latch of comparator l{state}{drive} was not printed")
            split = float(found["right"][1]) - float(found["left"][1])
            if split * (1 if state == 0 else -1) < 0.1:
                raise BenchError(f"load: comparator l{state}{drive} did not latch ({split:+.3f} V)")

    conveyors = {}
    for block, sign in (("u1", -1), ("u2", 1)):
        matrix = np.zeros((GRID_HZ.size, 3, 3), complex)
        for column, drive in enumerate("yxz"):
            for row, port in enumerate("yxz"):
                matrix[:, row, column] = port_current(values, f"va{port}_{block}{drive}")
        conveyors[block] = Conveyor.from_admittance(sign, matrix)

    load = np.zeros((2, GRID_HZ.size, 3, 3), complex)
    for state in (0, 1):
        for column, drive in enumerate(("n1", "x1", "x2")):
            for row, port in enumerate(("n1", "x1", "x2")):
                load[state, :, row, column] = port_current(values, f"va{port}_l{state}{drive}")

    rest = np.zeros((GRID_HZ.size, 5, 5), complex)
    for column, drive in enumerate(core.NODES):
        for row, port in enumerate(core.NODES):
            rest[:, row, column] = port_current(values, f"va{port}_r{drive}")
    return conveyors, load, rest, values["v(mvmid)"]


def measure_running(folder, state, gate):
    text, vectors = running_deck(state, gate)
    log = run(folder, f"running{state}", text)
    found = {side: re.search(rf"v\(xcomp\.{side}\) = (\S+)", log) for side in ("left", "right")}
    vmid = re.search(r"^v\(vmid\) = (\S+)", log, re.M)
    if not all(found.values()) or not vmid:
        raise BenchError(f"running{state}: the operating point was not printed")
    split = float(found["right"][1]) - float(found["left"][1])
    if split * (1 if state == 0 else -1) < 0.1:
        raise BenchError(f"running{state}: the comparator did not latch ({split:+.3f} V)")
    matrix = np.zeros((GRID_HZ.size, 5, 5), complex)
    for column, drive in enumerate(core.NODES):
        values = read_columns(folder / f"running{state}_{drive}", vectors, GRID_HZ.size)
        for row, port in enumerate(core.NODES):
            matrix[:, row, column] = port_current(values, f"va{port}")
    return matrix, float(vmid[1])


def measure_gate(folder, netlist):
    """Loss device conductance (S) against its gate voltage, from a DC sweep."""
    _, model, parameters = device(netlist, "amp_loop", "xloss")
    run(folder, "gate", gate_deck(model, parameters))
    try:
        data = np.loadtxt(folder / "gate", skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"gate: {error}") from None
    low, high, step = GATE_SWEEP
    if data.shape != (round((high - low) / step) + 1, 2) or not np.all(np.isfinite(data)):
        raise BenchError(f"gate: {data.shape} values")
    return data[:, 0], -data[:, 1] / LOSS_PROBE_V


def gate_for(loss, gates, conductances):
    """Gate voltage at which the loss device has a conductance, the end of the swept range beyond it.

    Where the core needs less loss than the device gives at the bottom of the sweep, the running blocks
    alone damp it more than it can make up, and the gate is left at the bottom.
    """
    rising = np.maximum.accumulate(conductances)
    if not rising[0] < loss < rising[-1]:
        end = gates[0] if loss <= rising[0] else gates[-1]
        print(f"model.bench: code 32 needs {loss * 1e6:.1f} uS of loss, outside the loss device's range; "
              f"gate held at {end:.3f} V", flush=True)
        return float(end)
    return float(np.interp(loss, rising, gates))


def passives(rest):
    """C to ground, coupling C, R2, Cc and Rs of the core's own passives, from their admittances.

    Between x2 and n1 the core has R2 in parallel with Cc in series with Rs, whose admittance is
    Y = 1 / R2 + j w Cc / (1 + j w Rs Cc). Its real part is 1 / R2 + w Rs Cc Im(Y), which is linear in
    1 / R2 and Rs Cc, so both are fitted over the grid; Cc then follows from Im(Y) near 8 MHz. All of the
    capacitance between n1 and x2 is taken as Cc, since its wiring cannot be told apart."""
    index = int(np.argmin(abs(GRID_HZ - 8e6)))
    omega = 2 * np.pi * GRID_HZ[index]
    matrix = rest[index]
    through = -rest[:, core.X2, core.N1]
    omegas = 2 * np.pi * GRID_HZ
    (g2, rc), *_ = np.linalg.lstsq(np.column_stack([np.ones_like(omegas), omegas * through.imag]),
                                   through.real, rcond=None)
    r2 = 1 / g2
    cc = through[index].imag * (1 + (omega * rc) ** 2) / omega
    rs = max(rc / cc, 0.0)
    coupling = np.zeros((5, 5))
    for a in range(5):
        for b in range(5):
            if a != b:
                coupling[a, b] = -matrix[a, b].imag / omega
    c_ground = matrix.sum(axis=1).imag / omega
    coupling = np.triu(coupling, 1)
    coupling[core.N1, core.X2] = 0.0
    return c_ground, coupling, r2, cc, rs


def measure_ladder(folder):
    log = run(folder, "ladder", ladder_deck())
    r1 = np.full(CODES, np.nan)
    for code, value in re.findall(r"^ladder_r1 (\d+) (\S+)", log, re.M):
        r1[int(code)] = float(value)
    if not np.all(np.isfinite(r1)):
        raise BenchError("ladder: the DC resistance of some code is missing")
    ladder = np.zeros((CODES, GRID_HZ.size, 3), complex)
    for code in range(CODES):
        values = read_columns(folder / f"ladder_top_{code}", ["i(vta)", "i(vma)"], GRID_HZ.size)
        values.update(read_columns(folder / f"ladder_vmid_{code}", ["i(vtb)", "i(vmb)"], GRID_HZ.size))
        ladder[code, :, 0] = port_current(values, "vta")
        ladder[code, :, 1] = (values["i(vma)"] + values["i(vtb)"]) / 2
        ladder[code, :, 2] = port_current(values, "vmb")
    return r1, ladder


def jitter(folder, params, temperature):
    """Period jitter estimate at code 32 from the core's noise at n1.

    .noise gives the voltage noise at n1 with n1 held through a noiseless 100 ohm, so the noise current
    there is that voltage over 100 ohm in parallel with the core. The loss device and its twin add
    4kTG each, as channels at zero drain voltage. The comparator's own noise is left out.
    """
    fixture = core.bench_fixture(params)
    frequency, loss = core.oscillation(fixture, 32)
    run(folder, "noise", noise_deck(loss, frequency))
    transfer = read_columns(folder / "transfer", ["v(n1)"], 3)["v(n1)"][1]
    try:
        density = np.loadtxt(folder / "density", skiprows=1, ndmin=2)[1, 1]
    except (OSError, ValueError, IndexError) as error:
        raise BenchError(f"noise: {error}") from None
    if not np.isfinite(density) or density <= 0:
        raise BenchError(f"noise: output noise {density} at n1")
    impedance = abs(100 * transfer)
    kelvin = temperature + 273.15
    current = (density / impedance) ** 2 + 2 * 4 * BOLTZMANN * kelvin * loss
    return core.period_jitter(fixture, current), np.sqrt(current), core.effective_capacitance(fixture)


def summary(params):
    """Block figures near 8 MHz, for the printed table."""
    grid = params.grid_hz
    f8 = 8e6
    figures = {}
    for index, conveyor in ((1, params.u1), (2, params.u2)):
        p = conveyor.at(grid, f8)
        low = conveyor.at(grid, grid[0])
        figures[f"rx{index}_ohm"] = low["zx"].real
        figures[f"alpha{index}"] = abs(p["alpha"])
        figures[f"xphase{index}_deg"] = np.degrees(np.angle(p["beta"]))
        figures[f"zphase{index}_deg"] = np.degrees(np.angle(p["alpha"]))
        figures[f"gz{index}_us"] = p["yz"].real * 1e6
        figures[f"cz{index}_ff"] = p["yz"].imag / (2 * np.pi * f8) * 1e15
    figures["c1_pf"] = params.c_ground[core.N1] * 1e12
    figures["c2_pf"] = params.c_ground[core.N2] * 1e12
    figures["r2_kohm"] = params.r2 / 1e3
    figures["cc_pf"] = params.cc * 1e12
    figures["rs_kohm"] = params.rs / 1e3
    figures["r1_code32_kohm"] = params.r1[32] / 1e3
    figures["zvmid_ohm"] = abs(core.interpolate(grid, params.zvmid, f8))
    for state in (0, 1):
        admittance = core.interpolate(grid, params.load[state, :, 0, 0], f8)
        figures[f"cload{state}_n1_ff"] = admittance.imag / (2 * np.pi * f8) * 1e15
    for state in (0, 1):
        admittance = core.interpolate(grid, params.running[state, :, core.N1, core.N1], f8)
        figures[f"crun{state}_n1_ff"] = admittance.imag / (2 * np.pi * f8) * 1e15
    return figures


def corner_params(folder, netlist, corner, vdd, temperature, workers=2):
    """Simulate the blocks of one corner in folder, write its corner file, and read it back."""
    blocks, kind = split(netlist)
    loop = with_ports(netlist, "amp_loop", ["gate"], "wt_loop")
    (folder / "blocks.spice").write_text(bias_subckt() + "\n" + blocks + "\n" + loop)
    print(f"model.bench: {kind} osc_core split into its conveyors, ladder and passives", flush=True)

    # simulate the blocks, the ladder and the loss device
    with ThreadPoolExecutor(max_workers=workers) as pool:
        blocks_job = pool.submit(measure_blocks, folder)
        ladder_job = pool.submit(measure_ladder, folder)
        gate_job = pool.submit(measure_gate, folder, netlist)
        conveyors, load, rest, zvmid = blocks_job.result()
        r1, ladder = ladder_job.result()
        gates, conductances = gate_job.result()
    print("model.bench: block benches done", flush=True)

    c_ground, coupling, r2, cc, rs = passives(rest)
    info = {"corner": corner, "netlist": kind, "vdd_v": vdd, "temp_c": temperature}
    params = Params(GRID_HZ, conveyors["u1"], conveyors["u2"], c_ground, coupling, r2, r1, ladder, load,
                    zvmid, cc=cc, rs=rs, loss_to_vmid=True, amplitude=AMPLITUDE, info=info)

    # set the loss gate where code 32 needs it, first from the core bench's next stages and vmid_buf
    gate = gate_for(core.oscillation(params, 32)[1], gates, conductances)
    for attempt in range(GATE_PASSES):
        print(f"model.bench: loss gate held at {gate:.4f} V for the running blocks", flush=True)

        # simulate the running blocks with the comparator latched each way
        with ThreadPoolExecutor(max_workers=workers) as pool:
            jobs = [pool.submit(measure_running, folder, state, gate) for state in (0, 1)]
            (running0, vmid), (running1, _) = (job.result() for job in jobs)
        params.running = np.stack([running0, running1])
        held = float(np.interp(gate, gates, conductances))
        params.info.update(gate_v=gate, vmid_v=vmid, gate_loss_s=held)

        # move the gate to the loss that the running blocks leave code 32 needing
        if attempt < GATE_PASSES - 1:
            gate = gate_for(held + core.oscillation(params, 32)[1], gates, conductances)

    # write the corner file and read it back
    path = folder / f"corner_{corner}.toml"
    write_corner(path, params)
    print(f"model.bench: corner file {path}", flush=True)
    return read_corner(path)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    temperature = float(os.environ["SIGNOFF_TEMP"])
    try:
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        params = corner_params(folder, netlist, corner, float(os.environ["SIGNOFF_VDD"]), temperature)
        table = core.frequencies(params)
        code, hertz = core.nearest_code(params)
        fixture = core.bench_fixture(params)
        bench_f32, bench_loss = core.oscillation(fixture, 32)
        sigma, current, tank = jitter(folder, params, temperature)
    except (BenchError, NetlistError, ValueError, KeyError, OSError) as error:
        sys.exit(f"model.bench: {error}")

    steps = 100 * (table[:-1] / table[1:] - 1)
    with open(folder / "table.txt", "w") as out:
        out.writelines(f"{index} {value:.6f}\n" for index, value in enumerate(table))
    figures = {
        "f_mhz": table[32] / 1e6,
        "code": code,
        "f_code_mhz": hertz / 1e6,
        "f_code0_mhz": table[0] / 1e6,
        "f_code63_mhz": table[63] / 1e6,
        "max_step_pct": steps.max(),
        "min_step_pct": steps.min(),
        "f_bench_mhz": bench_f32 / 1e6,
        "loss_us": bench_loss * 1e6,
        "residual": core.residual(params, 32),
        "gate_v": params.info["gate_v"],
        "loss_run_us": (params.info["gate_loss_s"] + core.oscillation(params, 32)[1]) * 1e6,
        "jitter_ps": sigma * 1e12,
        "noise_pa": current * 1e12,
        "tank_pf": tank * 1e12,
        **summary(params),
    }
    print("# model figures: f at code 32 with the running blocks around the core, f_bench with the core bench's "
          "fixture; jitter_ps is an estimate from .noise")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()

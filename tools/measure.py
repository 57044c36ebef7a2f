#!/usr/bin/env python3
"""Clock and envelope measurements on ngspice waveforms."""

import math
import os
import sys
from pathlib import Path

import numpy as np

SETTLE_TOLERANCE = 0.02


class MeasureError(Exception):
    """A waveform is missing, garbled or too short for the measurement."""


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if len(names) < 2:
        raise MeasureError(f"{path}: no header of vector names")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers") from None
        if len(values) != len(names):
            raise MeasureError(f"{path}:{number}: {len(values)} values under {len(names)} names")
        rows.append(values)
    if len(rows) < 3:
        raise MeasureError(f"{path}: fewer than three samples")
    table = np.array(rows)
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) < 0):
        raise MeasureError(f"{path}: non-finite values or time running backwards")
    return {name: table[:, index] for index, name in enumerate(names)}


def crossings(time, value, level, rising=True):
    """Times at which value crosses level in one direction, by linear interpolation."""
    above = value > level
    found = np.flatnonzero(above[1:] != above[:-1]) if len(value) > 1 else np.array([], int)
    found = found[above[found + 1] == rising]
    t0, t1, v0, v1 = time[found], time[found + 1], value[found], value[found + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def window(times, start, stop):
    return times[(times >= start) & (times <= stop)]


def frequency(time, value, level, start, stop):
    """Mean frequency over the whole periods inside [start, stop]."""
    first, last, periods = whole_periods(time, value, level, start, stop)
    return periods / (last - first)


def duty(time, value, level, start, stop):
    """High time over period, in percent, over the whole periods inside [start, stop]."""
    rises = window(crossings(time, value, level, True), start, stop)
    falls = window(crossings(time, value, level, False), start, stop)
    if len(rises) < 3:
        raise MeasureError(f"only {len(rises)} rising edges between {start:g} and {stop:g} s")
    high = 0.0
    for first, last in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < last)]
        if len(inside) != 1:
            raise MeasureError(f"{len(inside)} falling edges in the period from {first:g} s")
        high += inside[0] - first
    return 100 * high / (rises[-1] - rises[0])


def settle_time(time, value, level, start, tolerance=SETTLE_TOLERANCE, final_periods=8):
    """Time from start until every later period lies within tolerance of the final period."""
    edges = crossings(time, value, level)
    edges = edges[edges >= start]
    if len(edges) < final_periods + 3:
        raise MeasureError(f"only {len(edges)} rising edges after {start:g} s")
    periods = np.diff(edges)
    final = float(np.median(periods[-final_periods:]))
    outside = np.flatnonzero(np.abs(periods / final - 1) > tolerance)
    if len(outside) and outside[-1] >= len(periods) - final_periods:
        raise MeasureError("the clock has not settled by the end of the run")
    first_good = outside[-1] + 1 if len(outside) else 0
    return edges[first_good] - start


def harmonics_dbc(time, value, fundamental, start, stop, count=9):
    """Total harmonic distortion of value in dBc, from an FFT over whole periods inside [start, stop]."""
    cycles = math.floor((stop - start) * fundamental)
    if cycles < 4:
        raise MeasureError(f"only {cycles} whole periods for the FFT")
    points = 64 * cycles
    grid = start + np.arange(points) * (cycles / fundamental) / points
    if grid[0] < time[0] or grid[-1] > time[-1]:
        raise MeasureError("the FFT window lies outside the waveform")
    samples = np.interp(grid, time, value)
    spectrum = np.abs(np.fft.rfft(samples - samples.mean()))
    fundamental_bin = spectrum[cycles]
    harmonics = [spectrum[cycles * order] for order in range(2, count + 1) if cycles * order < len(spectrum)]
    if fundamental_bin <= 0:
        raise MeasureError("no fundamental in the FFT window")
    return 10 * math.log10(max(sum(h * h for h in harmonics), 1e-30) / fundamental_bin ** 2)


def read_codes(path):
    """Natural frequency and the loss needed at codes 0 to 63, from the table that the trimstep bench prints."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    rows = {}
    for line in path.read_text().split("\n"):
        words = line.split()
        if len(words) != 3 or not words[0].isdigit():
            continue
        try:
            rows[int(words[0])] = (float(words[1]), float(words[2]))
        except ValueError:
            raise MeasureError(f"{path}: garbled row {line!r}") from None
    if sorted(rows) != list(range(64)):
        raise MeasureError(f"{path}: {len(rows)} codes instead of 0 to 63")
    return [rows[code][0] for code in range(64)], [rows[code][1] for code in range(64)]


def steps_pct(frequencies):
    """Percent change from each code to the next, positive where frequency falls as the code rises."""
    return [100 * (low / high - 1) for low, high in zip(frequencies, frequencies[1:])]


def envelope(time, value, start, stop):
    """Peak of each half-period swing about the mean, as (time, amplitude) pairs."""
    chosen = (time >= start) & (time <= stop)
    t, v = time[chosen], value[chosen]
    if len(t) < 10:
        raise MeasureError("too few samples for an envelope")
    middle = v.mean()
    rises = crossings(t, v, middle)
    if len(rises) < 3:
        raise MeasureError("too few cycles for an envelope")
    result = []
    for first, last in zip(rises[:-1], rises[1:]):
        part = (t >= first) & (t < last)
        result.append(((first + last) / 2, (v[part].max() - v[part].min()) / 2))
    return np.array(result)


def overshoot_pct(envelope_points, step_time):
    """Largest excursion of the envelope past its final value after a step, as percent of the step's size."""
    before = envelope_points[envelope_points[:, 0] < step_time]
    after = envelope_points[envelope_points[:, 0] > step_time]
    if len(before) < 3 or len(after) < 12:
        raise MeasureError("too few envelope points around the step")
    initial = np.median(before[-3:, 1])
    final = np.median(after[-8:, 1])
    size = final - initial
    if abs(size) < 1e-4:
        raise MeasureError("the step moved the envelope by less than 0.1 mV")
    excursion = (after[:, 1] - final) * np.sign(size)
    return 100 * max(0.0, excursion.max()) / abs(size)


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def corner_vdd():
    """The run's supply, from which every logic threshold is taken."""
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise MeasureError("SIGNOFF_VDD is not set")
    try:
        vdd = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD is not a number: {text!r}") from None
    if not 1.0 < vdd < 2.5:
        raise MeasureError(f"SIGNOFF_VDD of {vdd} V is outside any supply of the macro")
    return vdd


def whole_periods(time, value, level, start, stop):
    """First and last rising crossings inside [start, stop] and the number of periods between them."""
    rises = window(crossings(time, value, level), start, stop)
    if len(rises) < 3:
        raise MeasureError(f"only {len(rises)} rising edges between {start:g} and {stop:g} s")
    period = (rises[-1] - rises[0]) / (len(rises) - 1)
    if rises[0] - start > 2 * period or stop - rises[-1] > 2 * period:
        raise MeasureError(f"the clock stops or starts inside the window from {start:g} to {stop:g} s")
    return rises[0], rises[-1], len(rises) - 1


def average(time, value, first, last):
    """Mean of value from first to last, with both ends interpolated."""
    inside = (time > first) & (time < last)
    t = np.concatenate([[first], time[inside], [last]])
    v = np.concatenate([[np.interp(first, time, value)], value[inside], [np.interp(last, time, value)]])
    return np.trapezoid(v, t) / (last - first)


def clock(folder):
    """Frequency, duty, supply current and swings at codes 0, 32 and 63."""
    vdd = corner_vdd()
    level = vdd / 2
    for code in (0, 32, 63):
        wave = read_wrdata(folder / f"clock_{code}")
        time, clk = wave["time"], wave["v(clk)"]
        stop = time[-1]
        start = stop - 3.0e-6
        try:
            first, last, periods = whole_periods(time, clk, level, start, stop)
        except MeasureError as error:
            # print no number for this code, so its rows read as not measured while the others are judged
            print(f"measure.py: code {code}: {error}", file=sys.stderr)
            for name in ("f_mhz" if code == 32 else f"f_code{code}_mhz", "idd_ua", "duty_pct"):
                report(name, math.nan)
            continue
        hz = periods / (last - first)
        report("f_mhz" if code == 32 else f"f_code{code}_mhz", hz / 1e6)

        # supply current over whole periods, the ibias pin included
        supply = -wave["i(vsup)"] + wave["i(vib)"]
        report("idd_ua", 1e6 * average(time, supply, first, last))
        report("duty_pct", duty(time, clk, level, start, stop))
        report("thd_dbc", harmonics_dbc(time, wave["v(xdut.n1)"], hz, start, stop))

        # swings against the headroom window
        chosen = time >= start
        across = wave["v(xdut.x2)"] - wave["v(xdut.n1)"]
        report(f"x2n1_mean_mv_code{code}", 1e3 * average(time, across, first, last))
        report(f"n1_amp_mv_code{code}", 1e3 * (np.ptp(wave["v(xdut.n1)"][chosen]) / 2))
        for node, label in (("v(xdut.n2)", "n2"), ("v(xdut.x2)", "x2")):
            report(f"{label}_max_v_code{code}", wave[node][chosen].max())
            report(f"{label}_min_v_code{code}", wave[node][chosen].min())


def startup(folder):
    """Settling of the end codes from the rise of en, and the state at the fall of pre and at 4 us."""
    vdd = corner_vdd()
    level = vdd / 2
    for code in (0, 63):
        wave = read_wrdata(folder / f"startup_{code}")
        time, clk = wave["time"], wave["v(clk)"]
        enable = crossings(time, wave["v(en)"], level)
        pre_end = crossings(time, wave["v(xdut.pre)"], level, rising=False)
        if not len(enable) or not len(pre_end):
            raise MeasureError("en never rose or pre never fell")
        try:
            report("t_settle_us", 1e6 * settle_time(time, clk, level, enable[0]))
        except MeasureError as error:
            # print no number, so the row reads as not measured rather than met
            print(f"measure.py: code {code}: {error}", file=sys.stderr)
            report("t_settle_us", math.nan)
        try:
            report("duty_pct", duty(time, clk, level, time[-1] - 3.0e-6, time[-1]))
        except MeasureError as error:
            print(f"measure.py: code {code}: {error}", file=sys.stderr)
            report("duty_pct", math.nan)
        late = time > time[-1] - 3.0e-6
        n1_late = wave["v(xdut.n1)"][late]
        report("n1_amp_mv", 1e3 * np.ptp(n1_late) / 2)
        report(f"n1_offset_mv_code{code}", 1e3 * (n1_late.mean() - wave["v(xdut.vmid)"][late].mean()))
        at = pre_end[0]
        vmid = np.interp(at, time, wave["v(xdut.vmid)"])
        report(f"pre_end_us_code{code}", 1e6 * (at - enable[0]))
        report(f"n1_preset_mv_code{code}", 1e3 * (np.interp(at, time, wave["v(xdut.n1)"]) - vmid))
        report(f"n2_preset_mv_code{code}", 1e3 * (np.interp(at, time, wave["v(xdut.n2)"]) - vmid))
        report(f"vmid_at_pre_v_code{code}", vmid)
        report(f"vmid_final_v_code{code}", wave["v(xdut.vmid)"][-1])
        gate = wave.get("v(xdut.xloop.gate)")
        if gate is not None:
            report(f"loss_gate_pre_v_code{code}", np.interp(at, time, gate))
            report(f"loss_gate_4us_v_code{code}", np.interp(enable[0] + 4e-6, time, gate))


def trimstep(folder):
    """Largest and smallest step between adjacent codes, from the core's natural frequency at each."""
    found, needed = read_codes(folder / "codes.txt")
    dead = [code for code, hertz in enumerate(found) if not hertz > 0]
    report("dead_codes", len(dead))
    if dead:
        # a code with no crossing leaves no step to judge, so the row must read as not measured
        report("max_step_pct", math.nan)
        report("min_step_pct", math.nan)
        return
    steps = steps_pct(found)
    report("max_step_pct", max(abs(step) for step in steps))
    report("min_step_pct", min(steps))
    report("f_code0_mhz", found[0] / 1e6)
    report("f_code32_mhz", found[32] / 1e6)
    report("f_code63_mhz", found[-1] / 1e6)
    report("loss_max_us", 1e6 * max(needed))
    report("loss_min_us", 1e6 * min(needed))


def pulse_widths(time, clock, enable, level):
    """High widths, and low widths between two highs while enable stays high, in seconds."""
    rises, falls = crossings(time, clock, level, True), crossings(time, clock, level, False)
    highs, lows = [], []
    for rise in rises:
        after = falls[falls > rise]
        if len(after):
            highs.append(after[0] - rise)
    for fall in falls:
        later = rises[rises > fall]
        if len(later):
            span = (time >= fall) & (time <= later[0])
            if np.all(enable[span] > level):
                lows.append(later[0] - fall)
    if len(highs) < 3 or len(lows) < 3:
        raise MeasureError(f"only {len(highs)} high and {len(lows)} low pulses")
    return np.array(highs), np.array(lows)


def pulses(folder):
    """Shortest clock pulses, as percent of the median period, over enable and disable."""
    level = corner_vdd() / 2
    wave = read_wrdata(folder / "pulses")
    time, clk = wave["time"], wave["v(clk)"]
    highs, lows = pulse_widths(time, clk, wave["v(en)"], level)
    period = float(np.median(np.diff(crossings(time, clk, level))))
    report("min_pulse_pct", 100 * min(highs.min(), lows.min()) / period)
    report("min_high_pct", 100 * highs.min() / period)
    report("min_low_pct", 100 * lows.min() / period)
    report("high_pulses", len(highs))


MOVE_TIME = 8.0e-6
MOVE_GAP = 1.0e-6


def codemove(folder):
    """How long the clock runs after the select lines move from code 32 (the move time of sel_move.inc)."""
    level = corner_vdd() / 2
    for code in (16, 48):
        wave = read_wrdata(folder / f"move_{code}")
        time, clk = wave["time"], wave["v(clk)"]
        rises = crossings(time, clk, level)
        before = rises[rises < MOVE_TIME]
        if len(before) < 2 or MOVE_TIME - before[-1] > MOVE_GAP:
            raise MeasureError(f"code {code}: the clock at code 32 is not running when the select lines move")

        # the clock stops at the first gap of a microsecond without a rising edge, or at the end of the run
        edges = np.concatenate([[before[-1]], rises[rises >= MOVE_TIME], [time[-1]]])
        gaps = np.flatnonzero(np.diff(edges) > MOVE_GAP)
        stop = edges[gaps[0]] if len(gaps) else edges[-2]
        report("hold_us", 1e6 * (stop - MOVE_TIME))
        report(f"hold_us_code{code}", 1e6 * (stop - MOVE_TIME))
        late = time >= time[-1] - 3.0e-6
        report(f"n1_amp_mv_code{code}", 1e3 * np.ptp(wave["v(xdut.n1)"][late]) / 2)
        if not len(gaps):
            report(f"f_mhz_code{code}", frequency(time, clk, level, time[-1] - 3.0e-6, time[-1]) / 1e6)


HOLD_START = 20.0e-6


def hold(folder):
    """The clock at code 32 over 20 us to the end, counted as the trim search counts it, and its longest gap."""
    level = corner_vdd() / 2
    wave = read_wrdata(folder / "hold_32")
    time, clk = wave["time"], wave["v(clk)"]
    stop = time[-1]
    rises = crossings(time, clk, level)
    if stop < HOLD_START + 10.0e-6:
        raise MeasureError(f"the run ends at {1e6 * stop:.3g} us, too soon after {1e6 * HOLD_START:.0f} us")
    inside = rises[rises >= HOLD_START]

    # the search counts edges over its window, while the median period gives the frequency of the running clock
    count_hz = len(inside) / (stop - HOLD_START)
    edges = np.concatenate([[HOLD_START], inside, [stop]])
    report("f_count_mhz", count_hz / 1e6)
    report("gap_us", 1e6 * float(np.diff(edges).max()))
    if len(inside) >= 3:
        period_hz = 1 / float(np.median(np.diff(inside)))
        report("f_period_mhz", period_hz / 1e6)
        report("count_err_pct", 100 * (count_hz / period_hz - 1))
    else:
        # a clock with no periods to take a median of has no running frequency
        report("f_period_mhz", math.nan)
        report("count_err_pct", math.nan)
    late = time >= stop - 3.0e-6
    report("n1_amp_mv", 1e3 * np.ptp(wave["v(xdut.n1)"][late]) / 2)


LOOP_HEADROOM = 0.1
LOOP_SETTLE_CYCLES = 16
LOOP_RUNNING = 2.0e-6


def loop_waveform(path, names):
    """Named columns of one amploop wrdata file, checked for length and order."""
    wave = read_wrdata(path)
    missing = [name for name in ["time"] + names if name not in wave]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    if len(wave["time"]) < 999:
        raise MeasureError(f"{path}: fewer than 999 rows")
    if np.any(np.diff(wave["time"]) <= 0):
        raise MeasureError(f"{path}: time not rising")
    return {name: wave[name] for name in ["time"] + names}


def loop_cycles(time, sine, others):
    """Per period of the sine: mid time, amplitude, and the mean of each other waveform."""
    middle = float(np.median(sine))
    rising = sine > middle
    found = np.flatnonzero(~rising[:-1] & rising[1:])
    if len(found) < 3 * LOOP_SETTLE_CYCLES:
        raise MeasureError(f"only {len(found)} periods of n1")
    edges = time[found] + (middle - sine[found]) * (time[found + 1] - time[found]) / (sine[found + 1] - sine[found])
    grid = np.linspace(0.0, 1.0, 64, endpoint=False)
    rows = []
    for first, last in zip(edges[:-1], edges[1:]):
        points = first + grid * (last - first)
        cycle = np.interp(points, time, sine)
        means = [np.interp(points, time, wave).mean() for wave in others]
        rows.append([0.5 * (first + last), 0.5 * (cycle.max() - cycle.min())] + means)
    return np.array(rows)


def loop_gain_fit(cycles, step_time):
    """Detector, integrator and plant gains fitted to the periods after a set-point step.

    Columns of cycles: time, amplitude, gate, detector error. The plant is d ln A/dt = kp (g - g0), the
    integrator dg/dt = kr de/dt + ki e + c, the detector tau de/dt + e = kd A + e0.
    """
    after = cycles[cycles[:, 0] > step_time + 0.2e-6]
    if len(after) < 3 * LOOP_SETTLE_CYCLES:
        raise MeasureError(f"only {len(after)} periods after the step")
    time, amplitude, gate, error = after.T
    rate = np.gradient(np.log(amplitude), time)
    gate_rate = np.gradient(gate, time)
    error_rate = np.gradient(error, time)
    ones = np.ones_like(time)

    # fit each block on its own
    (kp, _), *_ = np.linalg.lstsq(np.column_stack([gate, ones]), rate, rcond=None)
    (kr, ki, _), *_ = np.linalg.lstsq(np.column_stack([error_rate, error, ones]), gate_rate, rcond=None)
    (kd, tau, _), *_ = np.linalg.lstsq(np.column_stack([amplitude, -error_rate, ones]), error, rcond=None)
    level = float(np.median(amplitude[-LOOP_SETTLE_CYCLES:]))
    return {"kp": kp, "kr": kr, "ki": ki, "kd": kd, "tau": max(float(tau), 0.0), "amplitude": level}


def loop_margin(fit):
    """Crossover in Hz and phase margin in degrees of the loop built from the fitted blocks."""
    omega = 2 * np.pi * np.logspace(3, 8, 5001)
    s = 1j * omega
    detector = fit["kd"] / (1 + s * fit["tau"])
    integrator = (fit["kr"] * s + fit["ki"]) / s
    plant = fit["kp"] * fit["amplitude"] / s
    loop = -detector * integrator * plant
    if fit["kd"] * fit["ki"] * fit["kp"] >= 0:
        raise MeasureError("the fitted loop feeds back with the wrong sign")
    above = np.flatnonzero(np.abs(loop) >= 1)
    if not len(above) or above[-1] == len(omega) - 1 or above[0] != 0:
        raise MeasureError("the fitted loop gain does not cross unity inside 1 kHz to 100 MHz")
    index = above[-1]
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360 * np.round((phase[0] + 180) / 360)
    return omega[index] / (2 * np.pi), 180 + phase[index]


def loop_overshoot(cycles, step_time):
    """Envelope overshoot past its final value, in percent of the envelope's step, and both levels."""
    before = cycles[cycles[:, 0] < step_time, 1]
    after = cycles[cycles[:, 0] > step_time, 1]
    if len(before) < LOOP_SETTLE_CYCLES or len(after) < 3 * LOOP_SETTLE_CYCLES:
        raise MeasureError("too few periods around the step")
    initial = float(np.median(before[-LOOP_SETTLE_CYCLES:]))
    final = float(np.median(after[-LOOP_SETTLE_CYCLES:]))
    size = final - initial
    if abs(size) < 0.05 * abs(initial):
        raise MeasureError("the step moved the envelope by less than 5%")
    excursion = (after - final) * np.sign(size)
    return 100 * max(0.0, float(excursion.max())) / abs(size), initial, final


# envelope before a step, from a dead core to the large orbit that clips U1's X stage
LOOP_HELD = (0.03, 0.25)


def amploop(folder):
    """Overshoot, crossover and phase margin of the amplitude loop for a step up and a step down."""
    vdd = corner_vdd()
    names = ["v(n1)", "v(vmid)", "v(gup)", "v(gdn)", "v(xloop.gate)", "v(xloop.filt_det)", "v(xloop.filt_ref)", "i(vloop)"]
    for direction in ("up", "down"):
        wave = loop_waveform(folder / f"amploop_{direction}", names)
        time = wave["time"]

        # find the step at the switch drive, which closes one switch either way
        drive = wave["v(gup)"] + wave["v(gdn)"]
        closing = np.flatnonzero((drive[:-1] < vdd / 2) & (drive[1:] >= vdd / 2))
        if len(closing) != 1:
            raise MeasureError(f"{len(closing)} closings of a step switch instead of one")
        step_time = time[closing[0] + 1]
        error = wave["v(xloop.filt_det)"] - wave["v(xloop.filt_ref)"]
        cycles = loop_cycles(time, wave["v(n1)"], [wave["v(xloop.gate)"], error, wave["v(vmid)"], wave["i(vloop)"]])

        # report the step and its overshoot
        overshoot, initial, final = loop_overshoot(cycles, step_time)
        if not LOOP_HELD[0] < initial < LOOP_HELD[1] or not 0.1 < abs(final / initial - 1) < 0.6:
            raise MeasureError(f"no held envelope to step: {1e3 * initial:.3g} mV before the {direction} step "
                               f"and {1e3 * final:.3g} mV after it")
        print(f"amploop: {direction} step at {1e6 * step_time:.2f} us", flush=True)
        print(f"overshoot_pct = {overshoot:.6g}", flush=True)
        print(f"amp_before_mv_{direction} = {1e3 * initial:.6g}", flush=True)
        print(f"amp_after_mv_{direction} = {1e3 * final:.6g}", flush=True)
        print(f"step_pct_{direction} = {100 * (final / initial - 1):.6g}", flush=True)

        # report the loop from blocks fitted to the step response
        # The detector and the plant act on the envelope, which no AC run of the circuit can reach.
        fit = loop_gain_fit(cycles[:, :4], step_time)
        crossover, margin = loop_margin(fit)
        print(f"crossover_mhz = {crossover / 1e6:.6g}", flush=True)
        print(f"phase_margin_deg = {margin:.6g}", flush=True)
        print(f"plant_per_v_us_{direction} = {fit['kp'] / 1e6:.6g}", flush=True)
        print(f"detector_gain_{direction} = {fit['kd']:.6g}", flush=True)
        print(f"gm_r_{direction} = {fit['kr']:.6g}", flush=True)

        # report the gate, its margin below the OTA's ceiling, and the loop's current
        settled = cycles[:, 0] < step_time
        gate = float(np.median(cycles[settled, 2][-LOOP_SETTLE_CYCLES:]))
        print(f"loss_gate_v_{direction} = {gate:.6g}", flush=True)
        running = cycles[cycles[:, 0] > LOOP_RUNNING, 2]
        print(f"ota_margin_v = {vdd - LOOP_HEADROOM - running.max():.6g}", flush=True)
        print(f"loop_idd_ua = {1e6 * float(np.median(cycles[settled, 5][-LOOP_SETTLE_CYCLES:])):.6g}", flush=True)


BENCHES = ("clock", "startup", "trimstep", "amploop", "pulses", "codemove", "hold")


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        sys.exit(f"usage: measure.py {'|'.join(BENCHES)}")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        globals()[sys.argv[1]](folder)
    except MeasureError as error:
        sys.exit(f"measure.py: {error}")


if __name__ == "__main__":
    main()

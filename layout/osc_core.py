#!/usr/bin/env python3
# osc_core layout

import math
import re
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import devices as dv  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"

# widest finger of a transistor: wide enough that most devices keep their own width, since the models
# depend on it, and narrow enough that the input pairs split and interleave
FINGER_MAX = 8.0
ROW_GAP = 1.6
BLOCK_GAP = 8.0
BUS_WIDTH = (0.6, 1.2)
BUS_PITCH = 2.0

# signal buses and trunks alternate with supplies and biases, which keep them apart
BUSES = ["vdd", "n1", "vss", "n2", "nbias", "x1", "pbias", "x2", "x2l"]
QUIET = ["vss", "y", "vdd", "x", "xs", "nbias", "z", "pbias"]
SIGNALS = {"y", "x", "xs", "z"}


class Device:
    def __init__(self, name, nodes, model, values):
        self.name, self.nodes, self.model, self.values = name, nodes, model, values

    @property
    def kind(self):
        if "fet" in self.model:
            return "mos"
        if "res_" in self.model:
            return "res"
        if "cap_mim" in self.model:
            return "mim"
        return "other"

    def size(self, key):
        return float(re.sub("u$", "", self.values[key]))


def read_subckt(path, name):
    """Devices and ports of one .subckt, by instance name."""
    lines, joined = path.read_text().split("\n"), []
    for line in lines:
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    ports, found, inside = [], [], False
    for line in joined:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and words[1].lower() == name:
            ports, inside = [word.lower() for word in words[2:]], True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX":
            values = dict(word.lower().split("=", 1) for word in words if "=" in word)
            plain = [word.lower() for word in words[1:] if "=" not in word]
            found.append(Device(words[0].lower(), plain[:-1], plain[-1].replace("sky130_fd_pr__", ""), values))
    if not ports:
        sys.exit(f"osc_core.py: no .subckt {name} in {path}")
    return ports, found


# transistor rows

def finger_units(device, finger=None):
    """Split a transistor into fingers of equal width; four or more, if even, go in pairs that share their drain."""
    drain, gate, source, body = device.nodes
    width, length = device.size("w"), device.size("l")
    count = max(1, math.ceil(width / FINGER_MAX - 1e-9))
    if finger and abs(width / finger - round(width / finger)) < 0.01:
        count = round(width / finger)
    elif finger:
        sys.exit(f"osc_core.py: {device.name} (w={width}) is no whole number of {finger} um fingers")
    finger = dv.snap(width / count)
    count *= round(float(device.values.get("m", "1")))
    if count % 2 or count == 2:
        return finger, [[dv.Finger(device.name, source, gate, drain, length)] for _ in range(count)]
    return finger, [[dv.Finger(device.name, source, gate, drain, length), dv.Finger(device.name, drain, gate, source, length)]
                    for _ in range(count // 2)]


def interleave(groups):
    """Order the units of matched devices so that each device's centroid sits at the row's centre.

    groups holds one list of units per device. Half of each device's units go left, in turn, and are
    mirrored on the right; an odd unit left over goes to the middle.
    """
    slots, middle = [], []
    for number, units in enumerate(groups):
        half = len(units) // 2
        slots += [((index + 0.5) / half, number, unit) for index, unit in enumerate(units[:half])]
        middle += units[2 * half:]
    left = [unit for _, _, unit in sorted(slots, key=lambda slot: (slot[0], slot[1]))]
    right = [[finger.flipped() for finger in reversed(unit)] for unit in reversed(left)]
    return left + middle + right


def mos_groups(devices):
    """Transistors gathered into rows: one row for each model, finger width and body."""
    merged = {}
    for device in devices:
        if device.kind != "mos":
            continue
        key = (device.model, device.nodes[0], device.nodes[1], device.nodes[2], device.nodes[3], device.values["w"], device.values["l"])
        merged.setdefault(key, []).append(device)
    rows = {}
    for key, parallel in merged.items():
        units = []
        for device in parallel:
            finger, more = finger_units(device)
            units += more
        rows.setdefault((key[0], finger, key[4]), []).append(units)
    return rows


def threshold(model):
    return next((flavour for flavour in ("lvt", "hvt") if model.endswith(flavour)), "")


def dummy(kind, body, length):
    return [dv.Finger("dummy", body, body, body, length)]


def spread(names, loud):
    """Order tracks so that the loud nets sit as far apart as the quiet ones allow."""
    quiet = [net for net in names if net not in loud]
    noisy = [net for net in names if net in loud]
    if not noisy:
        return quiet
    step = (len(quiet) + 1) / (len(noisy) + 1)
    result = list(quiet)
    for number, net in reversed(list(enumerate(noisy))):
        result.insert(round(step * (number + 1)), net)
    return result


def draw_rows(canvas, rows, x0, y0, order, loud=()):
    """Stack transistor rows upward from y0; returns the terminals, each with its row's tracks, and the top."""
    terminals, y = [], y0
    for key in order:
        model, finger, body = key
        kind = "p" if model.startswith("pfet") else "n"
        units = interleave(rows[key])
        length = min(f.length for unit in units for f in unit)
        units = [dummy(kind, body, length)] + units + [dummy(kind, body, length)]
        gate_nets = spread(sorted({f.gate for unit in units for f in unit}), loud)
        sd_nets = spread(sorted({net for unit in units for f in unit for net in (f.left, f.right)} | {body}), loud)
        bottom_tracks = {net: y + 0.5 + i * dv.TRACK_PITCH for i, net in enumerate(reversed(gate_nets))}
        row_y = y + 0.5 + len(gate_nets) * dv.TRACK_PITCH + 0.75
        columns, _ = dv.mos_row(canvas, units, kind, threshold(model), finger, x0, row_y, body)
        top_tracks = {net: row_y + finger + 0.5 + i * dv.TRACK_PITCH for i, net in enumerate(sd_nets)}
        for x, net, role in columns:
            if role == "gate":
                terminals.append((x, row_y - 0.17, net, "down", bottom_tracks))
            else:
                terminals.append((x, row_y + finger - 0.02, net, "up", top_tracks))
        y = row_y + finger + 0.5 + len(sd_nets) * dv.TRACK_PITCH + ROW_GAP
    return terminals, y


def connect(canvas, terminals, trunks, spans=None):
    """Join terminals to tracks, and tracks to trunks, row by row. spans holds tracks already begun."""
    spans = {} if spans is None else spans
    for x, y, net, way, table in terminals:
        track = table[net]
        edge = track + 0.16 if way == "up" else track - 0.16
        canvas.box(dv.MET1, x - 0.115, y, x + 0.115, edge)
        dv.via1(canvas, x, track)
        low, high = spans.get((net, track), (x, x))
        spans[net, track] = (min(low, x), max(high, x))
    reach = {}
    for (net, track), (low, high) in spans.items():
        if net in trunks:
            high = max(high, trunks[net])
            dv.via2(canvas, trunks[net], track)
            bottom, top = reach.get(net, (track, track))
            reach[net] = (min(bottom, track), max(top, track))
        canvas.box(dv.MET2, low - 0.16, track - dv.TRACK_WIDTH / 2, high + 0.185, track + dv.TRACK_WIDTH / 2)
    return reach


def trunk_nets(terminals, ports):
    """Nets that need a trunk: ports, and nets on more than one track."""
    tracks = {}
    for _, _, net, _, table in terminals:
        tracks.setdefault(net, set()).add(table[net])
    return sorted(net for net, places in tracks.items() if len(places) > 1 or net in ports)


# passives inside a conveyor

def draw_passives(canvas, devices, x0, y0):
    """Each conveyor's compensation resistor and capacitor, side by side above its transistors."""
    terminals, x, tracks_above = [], x0, {}
    items = [device for device in devices if device.kind in ("res", "mim")]
    below = sorted({device.nodes[0] for device in items if device.kind == "res"} | {device.nodes[1] for device in items if device.kind == "mim"})
    above = sorted({device.nodes[1] for device in items if device.kind == "res"} | {device.nodes[0] for device in items if device.kind == "mim"})
    tracks_below = {net: y0 + 0.5 + i * dv.TRACK_PITCH for i, net in enumerate(below)}
    base = y0 + 0.5 + len(below) * dv.TRACK_PITCH + 1.5
    height = 0
    for device in items:
        if device.kind == "res":
            width, length = dv.snap(device.size("w")), device.size("l")
            (bx, by), (tx, ty) = dv.resistor(canvas, x, base, width, length)
            dv.resistor_implants(canvas, x, base, x + width, base + 2 * dv.HEAD + length)
            terminals.append((bx, by, device.nodes[0], "down", tracks_below))
            terminals.append((tx, ty, device.nodes[1], "up", tracks_above))
            height = max(height, 2 * dv.HEAD + length)
            x += width + 3.0
        else:
            side, long = dv.snap(device.size("w")), dv.snap(device.size("l"))
            dv.mim_unit(canvas, x + 0.5, base + 1.5, side, long)
            canvas.box(dv.MET3, x + 0.2, base + 0.5, x + side + 0.8, base + long + 1.8)
            # take the bottom plate down through a via stack below the capm
            dv.stack(canvas, x + 1.0, base + 0.85, 1, 3)
            terminals.append((x + 1.0, base + 0.85, device.nodes[1], "down", tracks_below))
            # bring the top plate up on a met4 tab beyond the met3 plate
            tab_y = base + long + 4.0
            canvas.box(dv.MET4, x + 1.0 - 0.2, base + 1.0 + long, x + 1.0 + 0.2, tab_y + 0.2)
            dv.stack(canvas, x + 1.0, tab_y, 1, 4)
            terminals.append((x + 1.0, tab_y, device.nodes[0], "up", tracks_above))
            height = max(height, long + 4.5)
            x += side + 3.0
    top = base + height + 0.5
    for i, net in enumerate(above):
        tracks_above[net] = top + 0.5 + i * dv.TRACK_PITCH
    return terminals, top + 0.5 + len(above) * dv.TRACK_PITCH + ROW_GAP, x


def conveyor(canvas, cell, x0, y0, nets):
    """One conveyor: transistor rows, its passives, and a trunk for every port and shared net.

    nets maps the conveyor's ports to the core's nets. Returns the port trunks {core net: [(x, bottom, top)]},
    the right edge and the top of the block.
    """
    ports, devices = read_subckt(CELLS / f"{cell}.spice", cell)
    rows = mos_groups(devices)
    order = sorted(rows, key=lambda key: (key[0].startswith("pfet"), key[2] != "vdd", key[0], key[1]))
    terminals, y = draw_rows(canvas, rows, x0, y0, order, SIGNALS)
    more, y, right = draw_passives(canvas, devices, x0, y)
    terminals += more
    widest = max([x for x, *_ in terminals] + [right])
    names = trunk_nets(terminals, ports)
    names.sort(key=lambda net: (net in ports, QUIET.index(net) if net in QUIET else len(QUIET), ports.index(net) if net in ports else 0))
    # share one trunk among ports that the core joins, and give signal ports a wider berth, to keep
    # coupling off n1, n2, x1 and x2
    trunks, x, shared = {}, widest + 2.0, {}
    for net in names:
        outer = nets[ports.index(net)] if net in ports else None
        if outer in shared:
            trunks[net] = shared[outer]
            continue
        loud = net in SIGNALS
        x += dv.TRUNK_PITCH if loud else 0.0
        trunks[net] = x
        if outer:
            shared[outer] = x
        x += dv.TRUNK_PITCH * (2 if loud else 1)
    reach = connect(canvas, terminals, trunks)
    top = y
    found = {}
    for net, place in trunks.items():
        bottom, high = reach[net]
        if net in ports:
            found.setdefault(nets[ports.index(net)], []).append((place, bottom, high))
        else:
            canvas.box(dv.MET3, place - dv.TRUNK_WIDTH / 2, bottom - 0.2, place + dv.TRUNK_WIDTH / 2, high + 0.2)
    return found, x, top


# capacitor array

def unit_counts(first, second):
    """Equal MIM units for C1 and C2: the smallest counts whose ratio keeps the areas within 0.2%, with units of 30 um or less."""
    for total in range(2, 200):
        for count in range(1, total):
            other = total - count
            if abs(count / other - first / second) / (first / second) < 0.002 and math.sqrt(first / count) <= 30:
                return count, other
    sys.exit("osc_core.py: no equal MIM unit fits C1 and C2")


def pattern(first, second, columns):
    """Place the units of C1 (1) and C2 (2) in rows that mirror left to right, alternating within each row."""
    total = first + second
    rows = math.ceil(total / columns)
    grid = [[0] * columns for _ in range(rows)]
    remaining = {1: first, 2: second}
    for row in range(rows):
        for column in range((columns + 1) // 2):
            mirror = columns - 1 - column
            want = 1 if (row + column) % 2 == 0 else 2
            need = 1 if mirror == column else 2
            if remaining[want] < need:
                want = 3 - want
            if remaining[want] < need:
                continue
            grid[row][column] = grid[row][mirror] = want
            remaining[want] -= need
    for row in range(rows):
        for column in range(columns):
            if grid[row][column] == 0:
                want = 1 if remaining[1] else 2
                grid[row][column] = want
                remaining[want] -= 1
    return grid


def split_capacitors(capacitors):
    """The grounded pair of the array, which share one bottom net, and every other capacitor."""
    tops = {}
    for device in capacitors:
        tops.setdefault(device.nodes[1], set()).add(device.nodes[0])
    ground = [net for net, names in tops.items() if len(names) == 2]
    if len(ground) != 1:
        sys.exit("osc_core.py: no pair of capacitors shares one bottom net")
    return [d for d in capacitors if d.nodes[1] == ground[0]], [d for d in capacitors if d.nodes[1] != ground[0]]


def lead_columns(count, columns):
    """Columns for the lead units in a row of their own, mirrored about the centre column."""
    if count > columns:
        sys.exit(f"osc_core.py: {count} lead units do not fit in one row of {columns}")
    order = sorted(range(columns), key=lambda column: (abs(column - (columns - 1) / 2), column))
    centre = [column for column in order if 2 * column == columns - 1]
    others = [column for column in order if 2 * column != columns - 1]
    return sorted((centre if count % 2 else []) + others[:count - count % 2])


def mim_array(canvas, x0, y0, capacitors):
    """C1 and C2 as equal units, their top plates joined on met4 buses in the gaps, which leave downward.

    Each unit has its own met3 bottom plate, joined to the others by narrow straps, so that the buses
    run over no grounded metal. A capacitor between two signals (the phase lead) gets a row of its own
    on top, with its own bottom plates, strapped to a met3 riser left of the array.
    """
    grounded, lead = split_capacitors(capacitors)
    plates = {}
    for device in grounded:
        plates[device.nodes[0]] = plates.get(device.nodes[0], 0.0) + device.size("w") * device.size("l")
    (first, area1), (second, area2) = list(plates.items())
    ground = grounded[0].nodes[1]
    count1, count2 = unit_counts(area1, area2)
    side = dv.snap(math.sqrt(area1 / count1))
    columns = 5
    grid = pattern(count1, count2, columns)
    gap, row_gap, bus = 4.0, 2.0, 0.6
    nets = {1: first, 2: second}
    bus_net = lambda gap_index: nets[1] if gap_index % 2 == 0 else nets[2]
    bus_x = lambda gap_index: x0 + 1.5 + gap / 2 + gap_index * (side + gap)
    base = y0 + 6.0
    top = base + len(grid) * (side + row_gap)
    right = x0 + 1.5 + gap + columns * (side + gap)
    for row, line in enumerate(grid):
        y = base + row_gap / 2 + row * (side + row_gap)
        for column, which in enumerate(line):
            x = x0 + 1.5 + gap + column * (side + gap)
            dv.mim_unit(canvas, x, y, side)
            canvas.box(dv.MET3, x - 0.3, y - 0.3, x + side + 0.3, y + side + 0.3)
            left = bus_net(column) == nets[which]
            reach = bus_x(column) if left else bus_x(column + 1)
            edge = x + dv.PLATE_INSET + 0.5 if left else x + side - dv.PLATE_INSET - 0.5
            canvas.box(dv.MET4, reach, y + side / 2 - 0.5, edge, y + side / 2 + 0.5)
        # strap the row's lower edge out to the spine on the left
        canvas.box(dv.MET3, x0, y - 0.3, right - gap - 0.3 + 0.6, y + 0.3)
    canvas.box(dv.MET3, x0, base - 0.5, x0 + 0.6, top - row_gap / 2 - 0.3 + 0.5)

    # add the lead row above, each top plate on the nearer bus of its net
    bus_top = {index: top - row_gap / 2 for index in range(columns + 1)}
    lead_riser = {}
    if lead:
        top_net, bottom_net = lead[0].nodes
        if any(device.nodes != lead[0].nodes for device in lead) or top_net not in nets.values():
            sys.exit("osc_core.py: the lead capacitor must join one net of the array to one other net")
        if any(abs(device.size("w") - side) > 0.01 or abs(device.size("l") - side) > 0.01 for device in lead):
            sys.exit(f"osc_core.py: the lead capacitor's units must be {side} um, as the array's")
        y = top + row_gap / 2
        riser_x = x0 - 1.0
        places = lead_columns(len(lead), columns)
        for column in places:
            x = x0 + 1.5 + gap + column * (side + gap)
            dv.mim_unit(canvas, x, y, side)
            canvas.box(dv.MET3, x - 0.3, y - 0.3, x + side + 0.3, y + side + 0.3)
            left = bus_net(column) == top_net
            reach = bus_x(column) if left else bus_x(column + 1)
            edge = x + dv.PLATE_INSET + 0.5 if left else x + side - dv.PLATE_INSET - 0.5
            canvas.box(dv.MET4, reach, y + side / 2 - 0.5, edge, y + side / 2 + 0.5)
            bus_top[column if left else column + 1] = y + side
        # strap the bottom plates over to the riser, which clears the end of the grounded spine
        last = x0 + 1.5 + gap + places[-1] * (side + gap)
        canvas.box(dv.MET3, riser_x - 0.2, y - 0.3, last + side + 0.3, y + 0.3)
        lead_riser[bottom_net] = (riser_x, y, y)
        top = y + side + row_gap / 2

    # take the buses down to two bars below the array, met3 for C2 and met4 for C1
    low_bar, high_bar = y0 + 1.0, y0 + 3.0
    for index in range(columns + 1):
        x = bus_x(index)
        end = low_bar if bus_net(index) == nets[1] else high_bar
        canvas.box(dv.MET4, x - bus / 2, end - 0.3, x + bus / 2, bus_top[index])
        if bus_net(index) == nets[2]:
            dv.via3(canvas, x, high_bar)
    firsts = [bus_x(index) for index in range(columns + 1) if bus_net(index) == nets[1]]
    seconds = [bus_x(index) for index in range(columns + 1) if bus_net(index) == nets[2]]
    canvas.box(dv.MET4, firsts[0] - 0.3, low_bar - 0.3, firsts[-1] + 0.3, low_bar + 0.3)
    canvas.box(dv.MET3, seconds[0] - 0.3, high_bar - 0.3, seconds[-1] + 0.3, high_bar + 0.3)
    dv.via3(canvas, firsts[1], low_bar)
    # hand over the risers to the buses below
    risers = {nets[1]: [(firsts[1], low_bar, low_bar)], nets[2]: [(seconds[0], high_bar, high_bar)], ground: [(x0 + 0.3, base - 0.3, base - 0.3)]}
    for net, place in lead_riser.items():
        risers.setdefault(net, []).append(place)
    return risers, right, top, (count1, count2, len(lead)), side


# resistor array and trim switches

def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def link(canvas, start, end, level):
    """A string node carried from one head to another: met3 down to a met2 run at level, and met3 on."""
    (xa, ya), (xb, yb) = start, end
    dv.stack(canvas, xa, ya, 1, 3)
    dv.stack(canvas, xb, yb, 1, 3)
    canvas.box(dv.MET3, xa - 0.2, level - 0.2, xa + 0.2, ya + 0.2)
    canvas.box(dv.MET3, xb - 0.2, min(level, yb) - 0.2, xb + 0.2, max(level, yb) + 0.2)
    dv.via2(canvas, xa, level)
    dv.via2(canvas, xb, level)
    canvas.box(dv.MET2, min(xa, xb) - 0.185, level - 0.15, max(xa, xb) + 0.185, level + 0.15)


def resistor_row(canvas, places, y, length, dummies):
    """Pieces at their x, with a dummy of the given width outside each end, and their shared implants."""
    height = 2 * dv.HEAD + length
    (left_width, left), (right_width, right) = dummies
    for x, width in places + [(left, left_width), (right, right_width)]:
        dv.resistor(canvas, x, y, width, length)
    for x, width in [(left, left_width), (right, right_width)]:
        canvas.box(dv.MET1, x + 0.05, y + 0.03, x + width - 0.05, y + height - 0.03)
    dv.resistor_implants(canvas, left, y, right + right_width, y + height)
    return {"bottom": dv.snap(y + 1.04, 0.01), "top": dv.snap(y + height - 1.04, 0.01)}


def ladder(canvas, x0, y_top, r2_devices, ladder_devices, avoid=()):
    """R2 and the ladder's resistors in one array, drawn downward from y_top above the trim switches.

    A head row holds R2 and the fixed part. Below it each select group has a row of its own, with one
    slot per column net, so that the switches of a column line up and the column net is one short
    vertical line. Every row ends in a dummy piece at each end. The column switches close the array.
    Risers and trunks keep clear of the x in avoid, where the blocks above come down to the buses.
    """
    # the core's own resistors (R2, then Rs) as series chains, split where a piece does not follow the last
    chains = []
    for piece in (d for d in r2_devices if d.kind == "res"):
        if chains and chains[-1][-1].nodes[1] == piece.nodes[0]:
            chains[-1].append(piece)
        else:
            chains.append([piece])
    string = [d for d in ladder_devices if d.kind == "res"]
    switches = [d for d in ladder_devices if d.kind == "mos"]
    ends = {net for piece in string for net in piece.nodes[:2]}
    taps = {d.nodes[0]: d for d in switches if d.nodes[0] in ends}
    column_switches = sorted((d for d in switches if d.nodes[0] not in ends), key=lambda d: natural(d.nodes[0]))
    groups = sorted({d.nodes[1] for d in taps.values()}, key=natural)
    columns = sorted({d.nodes[2] for d in taps.values()}, key=natural)
    if any(one.nodes[1] != other.nodes[0] for one, other in zip(string, string[1:])):
        sys.exit("osc_core.py: a resistor string is not written in series order")
    # a chain that ends where another begins is one string written out of order
    if any(one[-1].nodes[1] == other[0].nodes[0] for one in chains for other in chains if one is not other):
        sys.exit("osc_core.py: a resistor string is not written in series order")
    length = string[0].size("l")
    height = 2 * dv.HEAD + length
    finger = dv.snap(next(iter(taps.values())).size("w"))
    vt = threshold(switches[0].model)
    body = "vss"
    side_of = lambda index, end: ("bottom" if index % 2 == 0 else "top") if end == "b" else ("top" if index % 2 == 0 else "bottom")

    # place each piece that starts at a tap in that tap's row and column
    slot = {}
    for index, piece in enumerate(string):
        if piece.nodes[0] in taps:
            switch = taps[piece.nodes[0]]
            slot[index] = (groups.index(switch.nodes[1]), columns.index(switch.nodes[2]))
    order = sorted(slot.values())
    if order != [(row, column) for row in range(len(groups)) for column in range(len(columns))][:len(order)]:
        sys.exit("osc_core.py: the ladder's taps do not run row by row through the select groups")
    pitch = dv.snap(max(dv.snap(string[index].size("w")) for index in slot) + dv.RES_GAP + 0.6)
    start = x0 + 4.0
    boundary = lambda column: start + column * pitch
    line_x = lambda column: boundary(column) + 1.2
    terminals, found, lines = [], {}, {}

    # draw the head row of R2 and the fixed part, and link the string's first tap down
    y = y_top
    array_y = y - height
    fixed = len(chains)
    head = [(number, index, piece) for number, chain in enumerate(chains) for index, piece in enumerate(chain)]
    head += [(fixed, index, string[index]) for index in range(len(string)) if index not in slot]
    # each chain after the first starts 2 um clear of the one before
    gaps = {(number, index) for k, (number, index, _) in enumerate(head) if k and head[k - 1][0] != number}
    clear = lambda x: all(abs(x - other) > 0.9 for other in avoid)
    # slide the head row until its rising ends miss the risers from above
    for shift in [step * 0.25 for step in range(200)]:
        x, places, at = start + shift, [], {}
        for number, index, piece in head:
            width = dv.snap(piece.size("w"))
            if (number, index) in gaps:
                x += 2.0
            places.append((x, width))
            at[number, index] = (x, width)
            x += width + dv.RES_GAP
        rising = [at[number, index][0] + at[number, index][1] / 2 for number, index, piece in head
                  if (number, index - 1) not in at or ((number, index + 1) not in at and piece.nodes[1] not in taps)]
        if all(map(clear, rising)):
            break
    heads = resistor_row(canvas, places, array_y, length, ((places[0][1], start - 1.5 - places[0][1]), (places[-1][1], x + 1.0)))
    for number, index, piece in head:
        px, width = at[number, index]
        if (number, index + 1) in at:
            nx, nwidth = at[number, index + 1]
            canvas.box(dv.MET1, px + 0.05, heads[side_of(index, "b")] - 1.0, nx + nwidth - 0.05, heads[side_of(index, "b")] + 1.0)
        elif piece.nodes[1] in taps:
            tap_head = (dv.snap(px + width / 2, 0.01), heads[side_of(index, "b")])
        else:
            centre = dv.snap(px + width / 2, 0.01)
            dv.stack(canvas, centre, heads[side_of(index, "b")], 1, 3)
            found.setdefault(piece.nodes[1], []).append((centre, heads[side_of(index, "b")], heads[side_of(index, "b")]))
        if (number, index - 1) not in at:
            centre = dv.snap(px + width / 2, 0.01)
            dv.stack(canvas, centre, heads[side_of(index, "a")], 1, 3)
            found.setdefault(piece.nodes[0], []).append((centre, heads[side_of(index, "a")], heads[side_of(index, "a")]))
    carried = (tap_head, array_y - 1.2)
    y = array_y - 2.7
    right = x + 1.0 + places[-1][1]

    # draw one row for each select group
    for row, group in enumerate(groups):
        members = sorted((index for index, place in slot.items() if place[0] == row), key=lambda index: slot[index][1])
        array_y = y - height
        places = []
        for index in members:
            width = dv.snap(string[index].size("w"))
            places.append((dv.snap(boundary(slot[index][1]) + (pitch - width) / 2), width))
        last = len(columns) if row < len(groups) - 1 else slot[members[-1]][1] + 1
        heads = resistor_row(canvas, places, array_y, length,
                             ((places[0][1], start - 1.5 - places[0][1]), (places[-1][1], boundary(last) + 1.5)))
        drops = {}
        for (index, (px, width)) in zip(members, places):
            column = slot[index][1]
            b_side, a_side = side_of(index, "b"), side_of(index, "a")
            if index + 1 in slot and slot[index + 1][0] == row:
                nx, nwidth = places[members.index(index + 1)]
                canvas.box(dv.MET1, px + 0.05, heads[b_side] - 1.0, nx + nwidth - 0.05, heads[b_side] + 1.0)
                drops[string[index].nodes[1]] = (boundary(column + 1), heads[b_side])
            else:
                # reach a free end out to its slot's edge
                edge = boundary(column + 1)
                canvas.box(dv.MET1, px + width - 0.1, heads[b_side] - 1.0, edge + 0.13, heads[b_side] + 1.0)
                drops[string[index].nodes[1]] = (edge, heads[b_side])
            if index - 1 not in slot or slot[index - 1][0] != row:
                edge = boundary(column)
                canvas.box(dv.MET1, edge - 0.13, heads[a_side] - 1.0, px + 0.1, heads[a_side] + 1.0)
                drops[string[index].nodes[0]] = (edge, heads[a_side])
                link(canvas, carried[0], drops[string[index].nodes[0]], carried[1])

        # place the tap switches, each drain under its own join
        row_y = array_y - finger - 3.2
        units = []
        for index in members:
            for net in string[index].nodes[:2]:
                if net in taps and taps[net].nodes[1] == group and all(net != unit[0].left for unit in units):
                    switch = taps[net]
                    units.append([dv.Finger(switch.name, net, switch.nodes[1], switch.nodes[2], switch.size("l"))])
        units.sort(key=lambda unit: drops[unit[0].left][0])
        wanted = {number + 1: drops[unit[0].left][0] for number, unit in enumerate(units)}
        # keep the closing dummy clear of the last source's way to its column line
        wanted[len(units) + 1] = line_x(max(columns.index(unit[0].right) for unit in units)) + 1.0
        shortest = min(f.length for unit in units for f in unit)
        units = [dummy("n", body, shortest)] + units + [dummy("n", body, shortest)]
        placed, (_, row_right) = dv.mos_row(canvas, units, "n", vt, finger, x0, row_y, body, wanted)
        gate_nets = sorted({f.gate for unit in units for f in unit}, key=natural)
        gate_tracks = {net: row_y - 1.35 - number * dv.TRACK_PITCH for number, net in enumerate(gate_nets)}
        sd_tracks = {body: row_y + finger + 1.1}
        low = row_y + finger + 0.25
        for x, net, role in placed:
            if role == "gate":
                terminals.append((x, row_y - 0.17, net, "down", gate_tracks))
            elif net in sd_tracks:
                terminals.append((x, row_y + finger - 0.02, net, "up", sd_tracks))
            elif net in drops:
                # run a met3 tap wire from the drain up to its join
                canvas.box(dv.MET1, x - 0.115, row_y + finger - 0.02, x + 0.115, low + 0.16)
                dv.stack(canvas, x, low, 1, 3)
                tx, ty = drops[net]
                dv.stack(canvas, tx, ty, 1, 3)
                canvas.box(dv.MET3, x - 0.2, low - 0.2, x + 0.2, ty + 0.2)
            else:
                # bring the source over to its column line
                column = columns.index(net)
                canvas.box(dv.MET1, x - 0.115, row_y + finger - 0.02, x + 0.115, low + 0.16)
                canvas.box(dv.MET1, x - 0.115, low - 0.16, line_x(column) + 0.13, low + 0.16)
                dv.stack(canvas, line_x(column), low, 1, 3)
                top, bottom = lines.get(net, (low, low))
                lines[net] = (max(top, low), min(bottom, low))
        level = row_y - 1.35 - len(gate_nets) * dv.TRACK_PITCH - 0.3
        carried = ((boundary(len(columns)), drops[string[members[-1]].nodes[1]][1]), level)
        right = max(right, row_right, boundary(last) + 1.5 + places[-1][1])
        y = level - 1.5

    # place the column switches, each under its column line
    units, wanted = [], {}
    column_finger = finger
    for device in column_switches:
        column_finger, more = finger_units(device)
        fingers = [f for unit in more for f in unit]
        chain = [dv.Finger(device.name, device.nodes[0], device.nodes[1], device.nodes[2], fingers[0].length)]
        for _ in fingers[1:]:
            chain.append(chain[-1].flipped())
        wanted[len(units) + 1] = line_x(columns.index(device.nodes[0]))
        units.append(chain)
    sd_nets = sorted(columns, key=natural) + ["vmid", body]
    row_y = y - 0.5 - (len(sd_nets) - 1) * dv.TRACK_PITCH - 1.1 - column_finger
    shortest = min(f.length for unit in units for f in unit)
    units = [dummy("n", body, shortest)] + units + [dummy("n", body, shortest)]
    placed, (_, row_right) = dv.mos_row(canvas, units, "n", vt, column_finger, x0, row_y, body, wanted)
    sd_tracks = {net: row_y + column_finger + 1.1 + number * dv.TRACK_PITCH for number, net in enumerate(reversed(sd_nets))}
    gate_nets = sorted({f.gate for unit in units for f in unit}, key=natural)
    gate_tracks = {net: row_y - 1.35 - number * dv.TRACK_PITCH for number, net in enumerate(gate_nets)}
    for x, net, role in placed:
        if role == "gate":
            terminals.append((x, row_y - 0.17, net, "down", gate_tracks))
        else:
            terminals.append((x, row_y + column_finger - 0.02, net, "up", sd_tracks))
    for column, net in enumerate(columns):
        top, _ = lines[net]
        x = line_x(column)
        canvas.box(dv.MET3, x - 0.2, sd_tracks[net] - 0.2, x + 0.2, top + 0.2)
        dv.via2(canvas, x, sd_tracks[net])
    bottom = row_y - 1.35 - len(gate_nets) * dv.TRACK_PITCH
    right = max(right, row_right)

    # add trunks on the right for ports and for nets on more than one track
    ports = {"vss", "vmid"} | set(groups) | {d.nodes[1] for d in column_switches}
    counts = {}
    for _, _, net, _, table in terminals:
        counts.setdefault(net, set()).add(table[net])
    names = sorted((net for net, tracks in counts.items() if len(tracks) > 1 or net in ports), key=natural)
    trunks, x = {}, right + 2.0
    for net in names:
        while not clear(x):
            x += 0.1
        trunks[net] = x
        x += dv.TRUNK_PITCH
    reach = connect(canvas, terminals, trunks)
    for net, x in trunks.items():
        low, high = reach[net]
        if net in ports:
            found.setdefault(net, []).append((x, low, high))
        else:
            canvas.box(dv.MET3, x - dv.TRUNK_WIDTH / 2, low - 0.2, x + dv.TRUNK_WIDTH / 2, high + 0.2)
    return found, x, bottom


# whole core

def picture(gds, png):
    """A small picture of the drawn core in the kit's colours."""
    import os

    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if properties.exists():
        view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    width = 640
    view.save_image(str(png), width, int(width * box.height() / box.width()))
    print(f"osc_core.py: picture -> {png}", file=sys.stderr)


def main():
    arguments = [word for word in sys.argv[1:] if not word.startswith("--png=")]
    png = next((word.split("=", 1)[1] for word in sys.argv[1:] if word.startswith("--png=")), None)
    out = Path(arguments[0] if arguments else ROOT / "build/gds/osc_core.gds")
    ports, core = read_subckt(CELLS / "osc_core.spice", "osc_core")
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("osc_core")
    canvas = dv.Canvas(layout, top)

    # draw the conveyors and the capacitor array
    x, y = 0.0, 0.0
    risers = {}
    for call in [device for device in core if device.kind == "other" and device.model != "r1_ladder"]:
        print(f"osc_core.py: drawing {call.name} ({call.model})", file=sys.stderr)
        found, right, _ = conveyor(canvas, call.model, x, y, call.nodes)
        for net, places in found.items():
            risers.setdefault(net, []).extend(places)
        x = right + BLOCK_GAP
    print("osc_core.py: drawing the capacitor array", file=sys.stderr)
    more, right, _, (count1, count2, lead), side = mim_array(canvas, x, y, [device for device in core if device.kind == "mim"])
    for net, places in more.items():
        risers.setdefault(net, []).extend(places)

    # lay buses below the blocks, one per shared net
    buses = {net: -2.0 - i * BUS_PITCH for i, net in enumerate(BUSES)}
    floor = -2.0 - len(BUSES) * BUS_PITCH

    # draw the resistor array and switches below the buses
    r2 = [device for device in core if device.kind == "res"]
    ladder_call = next(device for device in core if device.model == "r1_ladder")
    ladder_ports, ladder_devices = read_subckt(CELLS / "r1_ladder.spice", "r1_ladder")
    rename = dict(zip(ladder_ports, ladder_call.nodes))
    for device in ladder_devices:
        device.nodes = [rename.get(node, node) for node in device.nodes]
    print("osc_core.py: drawing the resistor array and trim switches", file=sys.stderr)
    above = [x for places in risers.values() for x, _, _ in places]
    found, _, _ = ladder(canvas, 0.0, floor - 2.0, r2, ladder_devices, above)
    for net, places in found.items():
        risers.setdefault(net, []).extend(places)

    # join each block to its buses on met3, and label nets with no bus on their own trunk
    spans = {}
    for net, places in risers.items():
        for x, low, high in places:
            if net in buses:
                canvas.box(dv.MET3, x - dv.TRUNK_WIDTH / 2, min(low, buses[net]) - 0.2, x + dv.TRUNK_WIDTH / 2, max(high, buses[net]) + 0.2)
                dv.via3(canvas, x, buses[net])
                left, far = spans.get(net, (x, x))
                spans[net] = (min(left, x), max(far, x))
            else:
                canvas.box(dv.MET3, x - dv.TRUNK_WIDTH / 2, low - 0.2, x + dv.TRUNK_WIDTH / 2, high + 0.2)
                canvas.label(dv.MET3, net, x, high)
    for net, y in buses.items():
        left, far = spans[net]
        half = BUS_WIDTH[net in ("vdd", "vss")] / 2
        canvas.box(dv.MET4, left - 1.0, y - half, far + 1.0, y + half)
        canvas.label(dv.MET4, net, left - 0.5, y)

    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    box = top.dbbox()
    if png:
        picture(out, png)
    print(f"osc_core.py: C1 {count1} and C2 {count2} units and Cc {lead} units of {side} um, core {box.width():.1f} x {box.height():.1f} um -> {out}", file=sys.stderr)


if __name__ == "__main__":
    main()

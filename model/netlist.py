"""osc_core split into the blocks that the model's benches simulate"""

import re

SELECT = [f"sel_hi{i}" for i in range(8)] + [f"sel_lo{i}" for i in range(8)]
SUPPLY = ["vdd", "vss", "nbias", "pbias"]
TOP = ["n1", "n2", "x1", "x2", "vmid"]
PORTS = {
    "u1": ["y", "x", "z"] + SUPPLY,
    "u2": ["y", "x", "z"] + SUPPLY,
    "ladder": ["top", "vmid"] + SELECT + ["vss"],
    "rest": TOP + SUPPLY + SELECT,
}
SCHEMATIC_CELLS = {"ccii_n": "u1", "ccii_p": "u2", "r1_ladder": "ladder"}
PREFIX = {"xu1_": "u1", "xu2_": "u2", "xr1_": "ladder"}
MOSFET = re.compile(r"sky130_fd_pr__[np]fet")


class NetlistError(Exception):
    """The core's netlist cannot be split into its blocks."""


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip() if not raw.startswith("*") else ""
        if not line.strip():
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subckts(text):
    """Every subcircuit of a netlist: name -> (ports, body lines)."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            found[current] = ([w for w in words[2:] if "=" not in w], [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(line)
    return found


def element(line):
    """(name, nets, model or value, parameters) of one element line."""
    words = line.split()
    name = words[0]
    if name[0].lower() == "c":
        return name, words[1:3], words[3], words[4:]
    if name[0].lower() != "x":
        raise NetlistError(f"unexpected element in osc_core: {line}")
    plain = [w for w in words[1:] if "=" not in w]
    return name, plain[:-1], plain[-1], [w for w in words[1:] if "=" in w]


def split_schematic(body, cells):
    blocks = {name: [] for name in PORTS}
    for line in body:
        name, nets, model, parameters = element(line)
        block = SCHEMATIC_CELLS.get(model.lower())
        if block is None:
            blocks["rest"].append(line)
            continue
        ports = cells[model.lower()][0]
        rename = {"y": "y", "x": "x", "xs": "x", "z": "z", "top": "top"}
        mapped = [rename.get(port, net) for port, net in zip(ports, nets)]
        blocks[block].append(" ".join([name] + mapped + [model] + parameters))
    return blocks


def split_extracted(body):
    elements = [element(line) for line in body]
    ports = set(TOP + SUPPLY + SELECT)
    owner = {}
    for _, nets, _, _ in elements:
        for net in nets:
            for prefix, block in PREFIX.items():
                if net.startswith(prefix):
                    owner[net] = block

    # give unnamed nets the block of the devices that reach them
    changed = True
    while changed:
        changed = False
        for name, nets, _, _ in elements:
            if name[0].lower() == "c":
                continue
            blocks = {owner[net] for net in nets if net in owner}
            if len(blocks) > 1:
                raise NetlistError(f"{name} joins the blocks {sorted(blocks)}")
            if blocks:
                block = blocks.pop()
                for net in nets:
                    if net not in ports and net not in owner:
                        owner[net] = block
                        changed = True

    # place every element, with the block's own port names
    blocks = {name: [] for name in PORTS}
    for name, nets, model, parameters in elements:
        candidates = [owner[net] for net in nets if net in owner]
        block = candidates[0] if candidates else "rest"
        mapped = []
        for position, net in enumerate(nets):
            if net in owner and owner[net] != block:
                net = "vss"
            elif net in ports:
                net = top_net(block, net, position, model)
            mapped.append(net)
        blocks[block].append(" ".join([name] + mapped + [model] + parameters))
    return blocks


def top_net(block, net, position, model):
    """A net of the core as the block's subcircuit calls it; a net the block has no port for is grounded."""
    if block == "rest":
        return net
    if block == "ladder":
        return {"x1": "top"}.get(net, net if net in PORTS["ladder"] else "vss")
    if net in SUPPLY:
        return net
    if block == "u1":
        return {"n1": "y", "x1": "x", "n2": "z"}.get(net, "vss")
    gate = MOSFET.search(model) is not None and position == 1
    return {"n2": "y" if gate else "z", "x2": "x"}.get(net, "vss")


def split(text):
    """Subcircuits wt_u1, wt_u2, wt_ladder and wt_rest of the osc_core in a netlist, and its kind."""
    cells = subckts(text)
    if "osc_core" not in cells:
        raise NetlistError("the netlist holds no osc_core")
    ports, body = cells["osc_core"]
    if ports != TOP + SELECT + SUPPLY[:2] + SUPPLY[2:]:
        raise NetlistError(f"osc_core has unexpected ports {ports}")
    schematic = any(element(line)[2].lower() in SCHEMATIC_CELLS for line in body if line[0].lower() == "x")
    blocks = split_schematic(body, cells) if schematic else split_extracted(body)
    for block in ("u1", "u2", "ladder"):
        if not blocks[block]:
            raise NetlistError(f"osc_core holds nothing of the block {block}")
    text = []
    for block, lines in blocks.items():
        text += [f".subckt wt_{block} " + " ".join(PORTS[block])] + lines + [f".ends wt_{block}", ""]
    return "\n".join(text), ("schematic" if schematic else "extracted")


def with_ports(text, cell, nets, name):
    """A copy of one subcircuit, renamed, with some of its inner nets brought out as extra ports."""
    cells = subckts(text)
    if cell not in cells:
        raise NetlistError(f"the netlist holds no {cell}")
    ports, body = cells[cell]
    for net in nets:
        if net in ports or not any(net in line.split() for line in body):
            raise NetlistError(f"{cell} has no inner net {net}")
    return "\n".join([f".subckt {name} " + " ".join(ports + list(nets))] + body + [f".ends {name}", ""])


def device(text, cell, instance):
    """(nets, model, parameters) of one instance inside a subcircuit."""
    cells = subckts(text)
    for line in cells.get(cell, ([], []))[1]:
        if line.split()[0].lower() == instance:
            _, nets, model, parameters = element(line)
            return nets, model, parameters
    raise NetlistError(f"{cell} holds no {instance}")

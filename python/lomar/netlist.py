# ------------------------------------------------------------------------------
# netlist.py -- devices and capacitors of a cell netlist
# ------------------------------------------------------------------------------

"""Reads the subcircuits of an ngspice netlist, schematic or extracted, so that
the model can find a cell's devices by what they connect to."""

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

MOS_PATTERN = re.compile(r"sky130_fd_pr__([np])fet_01v8(_lvt)?$")
RES_PATTERN = re.compile(r"sky130_fd_pr__res_high_po(_(\d)p(\d+))?$")


class NetlistError(Exception):
    """The netlist lacks what the model needs."""


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: dict

    @property
    def kind(self):
        if MOS_PATTERN.match(self.model):
            return "mos"
        if RES_PATTERN.match(self.model):
            return "res"
        if self.model.startswith("sky130_fd_pr__cap_mim"):
            return "mim"
        return "other"

    def mos_type(self):
        match = MOS_PATTERN.match(self.model)
        return match.group(1) if match else None

    def channel(self):
        """Drain and source, in either order."""
        return {self.nodes[0], self.nodes[2]}

    def gate(self):
        return self.nodes[1]

    def resistor_geometry(self):
        """(w, l) in um of a res_high_po device."""
        match = RES_PATTERN.match(self.model)
        if match.group(1):
            width = float(f"{match.group(2)}.{match.group(3)}")
        else:
            width = float(self.params["w"])
        return width, float(self.params["l"])


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)   # (node, node, farad)

    def mos(self, gate=None, channel=None, polarity=None):
        """MOS devices with this gate and a channel terminal on each listed node."""
        found = []
        for device in self.devices:
            if device.kind != "mos":
                continue
            if gate is not None and device.gate() != gate:
                continue
            if channel is not None and not set(channel) <= device.channel():
                continue
            if polarity is not None and device.mos_type() != polarity:
                continue
            found.append(device)
        return found

    def on_node(self, node):
        """MOS devices with a channel terminal on node."""
        return [device for device in self.devices if device.kind == "mos" and node in device.channel()]


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def logical_lines(text):
    """Lines with continuations joined and comments removed."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.lower())
    if not match:
        raise NetlistError(f"not a number: {text}")
    scale = {None: 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(match.group(1)) * scale[match.group(2)]


def read(path):
    """Every subcircuit of the file, by name."""
    cells, current = {}, None
    for line in logical_lines(Path(path).read_text()):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = Subcircuit(words[1], [word for word in words[2:] if "=" not in word])
            cells[current.name] = current
        elif keyword == ".ends":
            current = None
        elif current is None or keyword.startswith("."):
            continue
        elif keyword.startswith("x"):
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            current.devices.append(Device(words[0].lower(), plain[:-1], plain[-1], params))
        elif keyword.startswith("c") and len(words) >= 4:
            current.capacitors.append((words[1], words[2], spice_number(words[3])))
    return cells


def cell(cells, name):
    if name not in cells:
        raise NetlistError(f"the netlist has no subcircuit {name}")
    return cells[name]


# ------------------------------------------------------------------------------
# Resistor networks
# ------------------------------------------------------------------------------

def resistance(subcircuit, start, end, ohms):
    """Resistance between two nodes of the cell's res_high_po network.

    ohms maps a (w, l) geometry to its resistance. Devices with both ends on one
    node (dummies) carry nothing."""
    edges = []
    for device in subcircuit.devices:
        if device.kind != "res" or device.nodes[0] == device.nodes[1]:
            continue
        edges.append((device.nodes[0], device.nodes[1], 1 / ohms[device.resistor_geometry()]))
    nodes = sorted({node for edge in edges for node in edge[:2]})
    if start not in nodes or end not in nodes:
        raise NetlistError(f"{subcircuit.name}: no resistor reaches {start} or {end}")
    index = {node: number for number, node in enumerate(nodes)}
    laplacian = np.zeros((len(nodes), len(nodes)))
    for plus, minus, conductance in edges:
        a, b = index[plus], index[minus]
        laplacian[a, a] += conductance
        laplacian[b, b] += conductance
        laplacian[a, b] -= conductance
        laplacian[b, a] -= conductance

    # ground the end and drive 1 A into the start, within the end's own network
    reachable = connected(edges, end)
    if start not in reachable:
        raise NetlistError(f"{subcircuit.name}: {start} has no resistor path to {end}")
    keep = [index[node] for node in nodes if node in reachable and node != end]
    current = np.zeros(len(nodes))
    current[index[start]] = 1.0
    voltages = np.linalg.solve(laplacian[np.ix_(keep, keep)], current[keep])
    return float(voltages[keep.index(index[start])])


def connected(edges, node):
    reached, frontier = {node}, [node]
    while frontier:
        here = frontier.pop()
        for plus, minus, _ in edges:
            for a, b in ((plus, minus), (minus, plus)):
                if a == here and b not in reached:
                    reached.add(b)
                    frontier.append(b)
    return reached


def geometries(subcircuit):
    return sorted({device.resistor_geometry() for device in subcircuit.devices
                   if device.kind == "res" and device.nodes[0] != device.nodes[1]})

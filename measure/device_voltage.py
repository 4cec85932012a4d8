import math
from dataclasses import dataclass

import numpy as np

THIN_OXIDE = {"sg13_lv_nmos", "sg13_lv_pmos"}

# kit cells with no transistor inside
PASSIVE = {"rppd", "rsil", "rhigh", "cparasitic", "cap_cmim", "cap_rfcmim"}


@dataclass
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str


@dataclass
class Stress:
    device: Device
    pair: str
    volts: float
    time: float


def _cards(text):
    cards = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not cards:
                raise ValueError(f"line {number}: continuation with nothing before it")
            cards[-1] = (cards[-1][0], cards[-1][1] + " " + stripped[1:])
            continue
        cards.append((number, stripped))
    return cards


def read_subcircuits(texts):
    """Subcircuit name to (ports, instance cards), lower case, from netlist texts."""
    subcircuits = {}
    for text in texts:
        current = None
        for number, card in _cards(text):
            words = card.lower().split()
            if words[0] == ".subckt":
                if current is not None:
                    raise ValueError(f"line {number}: .subckt inside {current[0]}")
                ports = [word for word in words[2:] if "=" not in word]
                current = (words[1], ports, [])
            elif words[0] == ".ends":
                if current is None:
                    raise ValueError(f"line {number}: .ends with no .subckt")
                subcircuits[current[0]] = (current[1], current[2])
                current = None
            elif current is not None and not words[0].startswith("."):
                current[2].append((number, words))
        if current is not None:
            raise ValueError(f"subcircuit {current[0]} has no .ends")
    return subcircuits


def _instance(words, number):
    nodes = []
    for word in words[1:]:
        if "=" in word:
            break
        nodes.append(word)
    if len(nodes) < 2:
        raise ValueError(f"line {number}: instance {words[0]} names no subcircuit")
    return nodes[:-1], nodes[-1]


def _node(path, name, ports):
    if name == "0":
        return "0"
    if name in ports:
        return ports[name]
    return f"{path}.{name}"


def _collect(subcircuits, path, cell, ports, devices):
    for number, words in subcircuits[cell][1]:
        if not words[0].startswith("x"):
            continue
        nodes, model = _instance(words, number)
        name = f"{path}.{words[0]}"
        if model in THIN_OXIDE:
            if len(nodes) != 4:
                raise ValueError(f"line {number}: {words[0]} has {len(nodes)} nodes, a transistor has 4")
            drain, gate, source = (_node(path, node, ports) for node in nodes[:3])
            devices.append(Device(name, model, drain, gate, source))
        elif model in subcircuits:
            inner_ports, _ = subcircuits[model]
            if len(inner_ports) != len(nodes):
                raise ValueError(f"line {number}: {words[0]} gives {len(nodes)} nodes to {model} of {len(inner_ports)} ports")
            mapping = {port: _node(path, node, ports) for port, node in zip(inner_ports, nodes)}
            _collect(subcircuits, name, model, mapping, devices)
        elif model not in PASSIVE:
            raise ValueError(f"line {number}: {words[0]} is an instance of unknown cell {model}")


def devices(subcircuits, top, paths):
    """Thin-oxide transistors under each instance path, with their nodes as ngspice names.

    top is the bench's instance card of the macro; every path starts with its name.
    """
    words = top.lower().split()
    nodes, cell = _instance(words, 0)
    if cell not in subcircuits:
        raise ValueError(f"the top instance is of unknown cell {cell}")
    found = []
    for path in paths:
        parts = path.lower().split(".")
        if parts[0] != words[0]:
            raise ValueError(f"{path} is not under {words[0]}")
        inner_ports, _ = subcircuits[cell]
        mapping = {port: node for port, node in zip(inner_ports, nodes)}
        here, current = parts[0], cell
        for part in parts[1:]:
            cards = [(number, card) for number, card in subcircuits[current][1] if card[0] == part]
            if not cards:
                raise ValueError(f"{path}: no instance {part} in {current}")
            number, card = cards[0]
            child_nodes, child = _instance(card, number)
            if child not in subcircuits:
                raise ValueError(f"{path}: {part} is of unknown cell {child}")
            child_ports, _ = subcircuits[child]
            mapping = {port: _node(here, node, mapping) for port, node in zip(child_ports, child_nodes)}
            here, current = f"{here}.{part}", child
        before = len(found)
        _collect(subcircuits, here, current, mapping, found)
        if len(found) == before:
            raise ValueError(f"{path} holds no thin-oxide transistor")
    return found


def nodes_of(found):
    return sorted({node for device in found for node in (device.drain, device.gate, device.source) if node != "0"})


def worst(found, table):
    """Each device's largest gate-source, gate-drain or drain-source voltage, largest first.

    table maps 'v(node)' to its waveform and holds the scale 'time'.
    """
    time = table.get("time")
    if time is None:
        raise ValueError("the waveforms have no time scale")

    def wave(node):
        if node == "0":
            return np.zeros_like(time)
        key = f"v({node})"
        if key not in table:
            raise ValueError(f"no waveform of node {node}")
        return table[key]

    stresses = []
    for device in found:
        drain, gate, source = wave(device.drain), wave(device.gate), wave(device.source)
        for pair, difference in (("gs", gate - source), ("gd", gate - drain), ("ds", drain - source)):
            index = int(np.argmax(np.abs(difference)))
            volts = float(abs(difference[index]))
            if not math.isfinite(volts):
                raise ValueError(f"{device.name}: voltage {pair} is not finite")
            stresses.append(Stress(device, pair, volts, float(time[index])))
    if not stresses:
        raise ValueError("no device to judge")
    stresses.sort(key=lambda stress: stress.volts, reverse=True)
    return stresses


def excursion(table, nodes, start, stop, vdd):
    """Largest distance of each static node from the rail it sits on between start and stop, largest first."""
    time = table.get("time")
    if time is None:
        raise ValueError("the waveforms have no time scale")
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise ValueError(f"no sample between {start} and {stop}")
    found = []
    for node in nodes:
        key = f"v({node})"
        if key not in table:
            raise ValueError(f"no waveform of node {node}")
        wave = table[key][inside]
        if not np.all(np.isfinite(wave)):
            raise ValueError(f"node {node} is not finite")
        rail = vdd if wave.mean() > vdd / 2 else 0.0
        found.append((float(np.max(np.abs(wave - rail))), node, rail))
    found.sort(reverse=True)
    return found

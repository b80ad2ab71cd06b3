"""MOS terminal-voltage rating"""

import itertools
from dataclasses import dataclass

from jetsam.measure import MeasureError, read_table

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
TERMINALS = ("drain", "gate", "source", "bulk")
GROUND = ("0", "gnd")

# kit devices without MOS terminals, passed over
OTHER_DEVICES = {"bondpad", "cap_cmim", "cap_rfcmim", "cparasitic", "dantenna", "ddnwpsub", "diodevdd_2kv",
                 "diodevdd_4kv", "diodevss_2kv", "diodevss_4kv", "dpantenna", "dpwdnw", "isolbox", "npn13g2",
                 "npn13g2_5t", "npn13g2l", "npn13g2l_5t", "npn13g2v", "npn13g2v_5t", "ntap1", "pnpmpa", "ptap1",
                 "rhigh", "rparasitic", "rppd", "rsil", "schottky_nbl1"}

# element letters that carry no MOS terminal
PASSIVE = set("rclkvi")


@dataclass(frozen=True)
class Stress:
    """The largest voltage between two terminals of one device, where and when it occurs"""
    volts: float
    instance: str
    device: str
    model: str
    pair: tuple
    nets: tuple
    time: float

    def __str__(self):
        return (f"{self.volts:.4g} V {self.pair[0]} to {self.pair[1]} of {self.instance}.{self.device} "
                f"({self.model}), {self.nets[0]} against {self.nets[1]}, at {self.time * 1e9:.4g} ns")


@dataclass(frozen=True)
class Device:
    """One lv MOS device, its terminal vectors in the order drain, gate, source, bulk (None for ground)"""
    instance: str
    device: str
    model: str
    nets: tuple


# spice text as statements

def statements(path, what):
    """(line number, words) of each statement, continuation lines joined and comments dropped"""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read the {what} ({error.strerror})") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: the {what} is not text") from None
    found = []
    for number, line in enumerate(lines, 1):
        text = line.split(";", 1)[0].split(" $ ", 1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not found:
                raise MeasureError(f"{path}, line {number}: a continuation line opens the {what}")
            found[-1][1].extend(text[1:].lower().split())
            continue
        found.append((number, text.lower().split()))
    return found


def positional(words):
    """Words of an element line before its parameters; a bare word after a parameter is a fault"""
    named = [i for i, word in enumerate(words) if "=" in word]
    if named and any("=" not in word for word in words[named[0]:]):
        return None
    return words[:named[0]] if named else words


# the cells' netlist and the deck's instances

def read_netlist(path):
    """{subcircuit: (ports, [(line number, words)])} of a netlist"""
    subcircuits, current = {}, None
    for number, words in statements(path, "cells' netlist"):
        if words[0] == ".subckt":
            if current is not None:
                raise MeasureError(f"{path}, line {number}: .subckt inside {current}")
            ports = positional([word for word in words[1:] if word != "params:"])
            if not ports:
                raise MeasureError(f"{path}, line {number}: .subckt without a name")
            current = ports[0]
            subcircuits[current] = (ports[1:], [])
        elif words[0] == ".ends":
            if current is None:
                raise MeasureError(f"{path}, line {number}: .ends outside a subcircuit")
            current = None
        elif current is not None and not words[0].startswith("."):
            subcircuits[current][1].append((number, words))
    if current is not None:
        raise MeasureError(f"{path}: subcircuit {current} has no .ends")
    return subcircuits


def read_instances(path):
    """{instance: (nodes, subcircuit)} of the deck's top-level X lines"""
    instances, skipping = {}, None
    for number, words in statements(path, "deck"):
        if words[0] in (".subckt", ".control"):
            skipping = words[0]
        elif skipping and words[0] == {".subckt": ".ends", ".control": ".endc"}[skipping]:
            skipping = None
        elif not skipping and words[0].startswith("x"):
            fields = positional(words)
            if not fields or len(fields) < 3:
                raise MeasureError(f"{path}, line {number}: cannot read the instance {' '.join(words)}")
            instances[fields[0]] = (fields[1:-1], fields[-1])
    return instances


def vector(net, scope):
    """Vector of a net inside scope (empty at the top level, xdut. inside xdut), None for ground"""
    if net in GROUND:
        return None
    return f"v({scope}{net})"


def expand(subcircuits, name, connections, instance, prefix, found, netlist):
    """Add the MOS devices of one subcircuit placed at instance.prefix, its ports tied to connections"""
    ports, lines = subcircuits[name]
    for number, words in lines:
        where = f"{netlist}, line {number}"
        letter = words[0][0]
        if letter in PASSIVE:
            continue
        if letter not in "xm":
            raise MeasureError(f"{where}: cannot read the device line {' '.join(words)}")
        fields = positional(words)
        if not fields or len(fields) < 3:
            raise MeasureError(f"{where}: cannot read the device line {' '.join(words)}")
        element, nodes, model = fields[0], fields[1:-1], fields[-1]
        nets = tuple(connections[node] if node in connections else vector(node, f"{instance}.{prefix}")
                     for node in nodes)
        if model in MOS_MODELS:
            if len(nodes) != 4:
                raise MeasureError(f"{where}: {model} {element} has {len(nodes)} terminals, not 4")
            found.append(Device(instance, f"{prefix}{element}", model, nets))
        elif letter == "x" and model in subcircuits:
            inner_ports = subcircuits[model][0]
            if len(nodes) != len(inner_ports):
                raise MeasureError(f"{where}: {element} ties {len(nodes)} nodes to the {len(inner_ports)} ports "
                                   f"of {model}")
            expand(subcircuits, model, dict(zip(inner_ports, nets)), instance, f"{prefix}{element}.", found, netlist)
        elif letter == "x" and model in OTHER_DEVICES:
            continue
        else:
            raise MeasureError(f"{where}: {element} is a {model}, which is neither an lv MOS device, another kit "
                               "device nor a subcircuit of the netlist")
    return found


def devices(netlist, deck, instances):
    """Every sg13_lv_nmos and sg13_lv_pmos of the instances, with the vectors of its drain, gate, source and bulk"""
    if not instances:
        raise MeasureError("no instance to rate")
    subcircuits = read_netlist(netlist)
    placed = read_instances(deck)
    found = []
    for instance in (name.lower() for name in instances):
        if instance not in placed:
            raise MeasureError(f"{deck}: no instance {instance}")
        nodes, name = placed[instance]
        if name not in subcircuits:
            raise MeasureError(f"{netlist}: no subcircuit {name}, which {instance} places")
        ports = subcircuits[name][0]
        if len(nodes) != len(ports):
            raise MeasureError(f"{deck}: {instance} ties {len(nodes)} nodes to the {len(ports)} ports of {name}")
        connections = dict(zip(ports, (vector(node, "") for node in nodes)))
        mine = expand(subcircuits, name, connections, instance, "", [], netlist)
        if not mine:
            raise MeasureError(f"{netlist}: {name}, placed as {instance}, holds no sg13_lv_nmos or sg13_lv_pmos")
        found.extend(mine)
    return found


def needed_vectors(found):
    """The vectors that a table must hold to rate the devices, in a stable order"""
    return sorted({net for device in found for net in device.nets if net is not None})


# the largest voltage across each device

def waveform(table, net, length):
    if net is None:
        return [0.0] * length
    bare = net[2:-1]
    for name in (net, bare):
        if name in table:
            return table[name]
    raise MeasureError(f"the waveform table has no vector {net}; it has {', '.join(table)}")


def device_stress(table, found):
    """The worst pair of terminals of each device, in the order of found"""
    time = table[next(iter(table))]
    cache = {}

    def across(first, second):
        key = (first, second)
        if key not in cache:
            a, b = waveform(table, first, len(time)), waveform(table, second, len(time))
            worst, where = -1.0, 0
            for i, (x, y) in enumerate(zip(a, b)):
                if abs(x - y) > worst:
                    worst, where = abs(x - y), i
            cache[key] = (worst, time[where])
        return cache[key]

    stresses = []
    for device in found:
        best = None
        for (i, first), (j, second) in itertools.combinations(enumerate(device.nets), 2):
            volts, when = across(first, second)
            if best is None or volts > best.volts:
                best = Stress(volts, device.instance, device.device, device.model, (TERMINALS[i], TERMINALS[j]),
                              (first or "0", second or "0"), when)
        stresses.append(best)
    return stresses


def terminal_max(table_path, netlist, deck, instances):
    """The largest voltage between any two terminals of any lv MOS device of the instances, over the table"""
    found = devices(netlist, deck, instances)
    table = read_table(table_path)
    try:
        stresses = device_stress(table, found)
    except MeasureError as error:
        raise MeasureError(f"{table_path}: {error}") from None
    return max(stresses, key=lambda stress: stress.volts)

# Extracted netlist reduction

import hashlib
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import AnofitError

EXTRACTED = Path("build/extracted/comparator.spice")
REDUCED = Path("build/reduced/comparator.spice")
SUPPLIES = ("vdd", "vss")
BOUND = 0.01
PIECE = "__"
# Leaves of the tie search before the naming gives up
LEAVES = 4096


@dataclass
class Device:
    name: str
    nodes: list
    rest: str


@dataclass
class Netlist:
    title: str
    subckt: str
    ends: str
    devices: list
    resistors: list
    capacitors: list


def _value(word, line, source):
    try:
        value = float(word)
    except ValueError:
        raise AnofitError(f"{source}: line {line}: value {word!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise AnofitError(f"{source}: line {line}: value {word!r} is not a positive number")
    return value


def parse(text, source="netlist"):
    """Devices, resistors and capacitors of one flat subcircuit as Magic and signoff extract write it."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise AnofitError(f"{source}: the first line is not a title line")
    netlist = Netlist(lines[0], "", "", [], [], [])
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if netlist.subckt:
                raise AnofitError(f"{source}: line {number}: a second .subckt")
            netlist.subckt = line.strip()
        elif head == ".ends":
            netlist.ends = line.strip()
        elif not netlist.subckt or netlist.ends:
            raise AnofitError(f"{source}: line {number}: {words[0]} outside the subcircuit")
        elif line.startswith("+"):
            raise AnofitError(f"{source}: line {number}: continuation lines are not read")
        elif head[0] == "x":
            if len(words) < 6 or "=" in "".join(words[1:6]):
                raise AnofitError(f"{source}: line {number}: a device needs four pins and a model")
            netlist.devices.append(Device(words[0], words[1:5], " ".join(words[5:])))
        elif head[0] in "rc":
            if len(words) != 4:
                raise AnofitError(f"{source}: line {number}: {words[0]} needs two nodes and a value")
            if words[1] == words[2]:
                raise AnofitError(f"{source}: line {number}: {words[0]} joins {words[1]} to itself")
            element = (words[1], words[2], _value(words[3], number, source))
            (netlist.resistors if head[0] == "r" else netlist.capacitors).append(element)
        else:
            raise AnofitError(f"{source}: line {number}: element {words[0]} is not a device, resistor or capacitor")
    if not netlist.subckt or not netlist.ends:
        raise AnofitError(f"{source}: no .subckt and .ends pair")
    if not netlist.devices:
        raise AnofitError(f"{source}: no devices")
    return netlist


def net_of(node):
    return node.split(PIECE)[0]


def _nodes(netlist):
    nodes = set()
    for device in netlist.devices:
        nodes.update(device.nodes)
    for first, second, _ in netlist.resistors + netlist.capacitors:
        nodes.update((first, second))
    ports = netlist.subckt.split()[2:]
    nodes.update(ports)
    return nodes


def _check_nets(netlist, source):
    nodes = _nodes(netlist)
    nets = {net_of(node) for node in nodes}
    for net in sorted(nets):
        if net not in nodes:
            raise AnofitError(f"{source}: net {net} has pieces but no node named {net}")
    for first, second, value in netlist.resistors:
        if net_of(first) != net_of(second):
            raise AnofitError(f"{source}: a resistor of {value:g} Ohm joins nets {net_of(first)} and {net_of(second)}")

    # Find every piece that no resistor joins to its net's main node
    joined = _components(nodes, netlist.resistors)
    for device in netlist.devices:
        for pin, node in enumerate(device.nodes):
            if joined[node] != joined[net_of(node)]:
                raise AnofitError(
                    f"{source}: device {device.name} pin {pin + 1} is on {node}, which no resistor joins to "
                    f"{net_of(node)}, so the reduction would drop it from its net"
                )
    for node in sorted(nodes):
        if joined[node] != joined[net_of(node)]:
            raise AnofitError(f"{source}: {node} is not joined to {net_of(node)} by any resistor")
    return nets


def _components(nodes, resistors):
    parent = {node: node for node in nodes}

    def find(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for first, second, _ in resistors:
        parent[find(first)] = find(second)
    return {node: find(node) for node in nodes}


# Canonical names

def _refine(colours, neighbours):
    """Colour refinement: a node's colour takes in its neighbours' colours with the element kinds and values, until
    the classes no longer split. Colours are ranks of sorted signatures, so they do not depend on input order."""
    count = len(set(colours.values()))
    while True:
        signatures = {
            node: (colours[node], tuple(sorted((kind, value, colours[other]) for kind, value, other in neighbours[node])))
            for node in colours
        }
        ranks = {signature: rank for rank, signature in enumerate(sorted(set(signatures.values())))}
        colours = {node: ranks[signature] for node, signature in signatures.items()}
        if len(ranks) == count:
            return colours
        count = len(ranks)


def _names(colours, pieces):
    """NET__k names of the pieces, numbered in order of colour within each net."""
    by_net = {}
    for node in pieces:
        by_net.setdefault(net_of(node), []).append(node)
    names = {}
    for net, members in by_net.items():
        for index, node in enumerate(sorted(members, key=lambda node: colours[node])):
            names[node] = f"{net}{PIECE}{index}"
    return names


def _text(netlist, names):
    def rename(node):
        return names.get(node, node)

    lines = [" ".join([device.name] + [rename(node) for node in device.nodes] + [device.rest]) for device in netlist.devices]
    for prefix, elements in (("Rw", netlist.resistors), ("Cw", netlist.capacitors)):
        ordered = sorted(tuple(sorted((rename(first), rename(second)))) + (value,) for first, second, value in elements)
        lines += [f"{prefix}{index} {first} {second} {value!r}" for index, (first, second, value) in enumerate(ordered)]
    return "\n".join(lines)


def canonical_names(netlist, source="netlist"):
    """Names of every piece (NET__k), the same for any numbering of Magic's pieces and any order of its R and C
    lines. Pieces start from their device pins and capacitors and take in their neighbours' names with the values of
    the resistors to them. Pieces that refinement cannot tell apart are tried in turn, and the naming that gives the
    smallest netlist text is taken."""
    nodes = _nodes(netlist)
    pieces = sorted(node for node in nodes if PIECE in node)
    pins = {node: [] for node in nodes}
    for index, device in enumerate(netlist.devices):
        for pin, node in enumerate(device.nodes):
            pins[node].append((index, pin))
    neighbours = {node: [] for node in nodes}
    for kind, elements in (("r", netlist.resistors), ("c", netlist.capacitors)):
        for first, second, value in elements:
            neighbours[first].append((kind, value, second))
            neighbours[second].append((kind, value, first))

    start = {
        node: ("piece", net_of(node), tuple(sorted(pins[node]))) if PIECE in node else ("main", node, ())
        for node in nodes
    }
    ranks = {signature: rank for rank, signature in enumerate(sorted(set(start.values())))}
    colours = _refine({node: ranks[signature] for node, signature in start.items()}, neighbours)

    best = [None, None]
    leaves = [0]

    def search(colours):
        classes = {}
        for node in pieces:
            classes.setdefault(colours[node], []).append(node)
        tied = [members for _, members in sorted(classes.items()) if len(members) > 1]
        if not tied:
            leaves[0] += 1
            if leaves[0] > LEAVES:
                raise AnofitError(f"{source}: more than {LEAVES} namings of pieces that refinement cannot tell apart")
            names = _names(colours, pieces)
            text = _text(netlist, names)
            if best[0] is None or text < best[0]:
                best[:] = [text, names]
            return
        # Single out each member of the first tied class in turn, below the rest of its class
        for node in tied[0]:
            marked = {other: 2 * colour + (0 if other == node else 1) for other, colour in colours.items()}
            search(_refine(marked, neighbours))

    search(colours)
    return best[1]


def renamed(netlist, names):
    def rename(node):
        return names.get(node, node)

    return Netlist(
        netlist.title, netlist.subckt, netlist.ends,
        [Device(device.name, [rename(node) for node in device.nodes], device.rest) for device in netlist.devices],
        [(rename(first), rename(second), value) for first, second, value in netlist.resistors],
        [(rename(first), rename(second), value) for first, second, value in netlist.capacitors],
    )


# Reduction of one net's resistor mesh

def _conductances(nodes, resistors):
    index = {node: position for position, node in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)))
    for first, second, value in resistors:
        i, j = index[first], index[second]
        conductance = 1.0 / value
        matrix[i, i] += conductance
        matrix[j, j] += conductance
        matrix[i, j] -= conductance
        matrix[j, i] -= conductance
    return matrix


def _inverse(matrix):
    """Inverse of a symmetric positive definite matrix by Gauss-Jordan elimination, or None when it is singular.
    Only elementwise operations are used, not BLAS, so every machine gets the same bits and the same reduction."""
    size = len(matrix)
    work = matrix.copy()
    inverse = np.eye(size)
    for k in range(size):
        pivot = work[k, k]
        if not pivot > 0:
            return None
        work[k] = work[k] / pivot
        inverse[k] = inverse[k] / pivot
        factors = work[:, k].copy()
        factors[k] = 0.0
        work -= np.multiply.outer(factors, work[k])
        inverse -= np.multiply.outer(factors, inverse[k])
    return inverse


def _grounded(nodes, resistors):
    """The inverse of the conductance matrix grounded at the first node, bordered with zeros for that node."""
    size = len(nodes)
    full = np.zeros((size, size))
    if size > 1:
        if not _joined(nodes, resistors):
            return None
        inverse = _inverse(_conductances(nodes, resistors)[1:, 1:])
        if inverse is None:
            return None
        full[1:, 1:] = inverse
    return full


def _resistances(grounded):
    diagonal = np.diag(grounded)
    return diagonal[:, None] + diagonal[None, :] - 2 * grounded


def effective_resistances(nodes, resistors):
    """Effective resistance between every two nodes, or None when the resistors leave a node unjoined."""
    grounded = _grounded(nodes, resistors)
    return None if grounded is None else _resistances(grounded)


def _joined(nodes, resistors):
    roots = _components(nodes, resistors)
    return len(set(roots.values())) == 1


def largest_change(reference, trial):
    upper = np.triu_indices(len(reference), 1)
    if not len(upper[0]):
        return 0.0
    return float(np.max(np.abs(trial[upper] - reference[upper]) / reference[upper]))


def reduce_net(net, resistors, bound=BOUND):
    """The resistors of one net that stay: tried largest first, then by their end nodes, each removed only where the
    effective resistance between every two of the net's nodes stays within bound of the original's."""
    if not resistors:
        return [], 0.0
    nodes = sorted({node for first, second, _ in resistors for node in (first, second)}, key=lambda node: (node != net, node))
    if nodes[0] != net:
        raise AnofitError(f"net {net}: no resistor reaches its main node")
    grounded = _grounded(nodes, resistors)
    if grounded is None:
        raise AnofitError(f"net {net}: the resistors do not join every piece")
    reference = _resistances(grounded)
    upper = np.triu_indices(len(nodes), 1)
    base = reference[upper]
    index = {node: position for position, node in enumerate(nodes)}

    # Try each removal as a rank-one change of the grounded inverse
    kept = sorted(
        (tuple(sorted((first, second))) + (value,) for first, second, value in resistors),
        key=lambda element: (-element[2], element[0], element[1]),
    )
    removed = set()
    for position, (first, second, value) in enumerate(kept):
        conductance = 1.0 / value
        i, j = index[first], index[second]
        across = grounded[i, i] + grounded[j, j] - 2 * grounded[i, j]
        # Removing a resistor raises the resistance across it by g R / (1 - g R), past the bound here
        if conductance * across * (1 + bound) > bound:
            continue
        scale = conductance / (1.0 - conductance * across)
        column = grounded[:, i] - grounded[:, j]
        rise = scale * (column[:, None] - column[None, :]) ** 2
        current = _resistances(grounded)
        if np.max(np.abs(current[upper] + rise[upper] - base) / base) <= bound:
            grounded = grounded + scale * np.multiply.outer(column, column)
            removed.add(position)
    remaining = [element for position, element in enumerate(kept) if position not in removed]

    # Check the result against the original from a fresh inverse
    final = effective_resistances(nodes, remaining)
    if final is None:
        raise AnofitError(f"net {net}: the reduction left a piece unjoined")
    worst = largest_change(reference, final)
    if worst > bound * (1 + 1e-6):
        raise AnofitError(f"net {net}: the reduced mesh moves an effective resistance by {100 * worst:.4f} %, "
                          f"past the {100 * bound:g} % bound")
    return remaining, worst


@dataclass
class Reduction:
    text: str
    removed: dict
    worst: dict


def reduce(text, source="netlist", supplies=SUPPLIES, bound=BOUND):
    """The netlist with canonical piece names and reduced supply meshes. Its header names the digest of the
    extraction after canonical naming, so two builds of one layout give one file."""
    netlist = parse(text, source)
    nets = _check_nets(netlist, source)
    for supply in supplies:
        if supply not in nets:
            raise AnofitError(f"{source}: no supply net {supply}")
    netlist = renamed(netlist, canonical_names(netlist, source))
    digest = hashlib.sha256(_text(netlist, {}).encode()).hexdigest()

    removed, worst, kept = {}, {}, []
    for supply in supplies:
        own = [element for element in netlist.resistors if net_of(element[0]) == supply]
        remaining, worst[supply] = reduce_net(supply, own, bound)
        removed[supply] = (len(own) - len(remaining), len(own))
        kept += remaining
        print(f"reduce: {supply}: removed {len(own) - len(remaining)} of {len(own)} resistors, largest change of "
              f"effective resistance {100 * worst[supply]:.3f} %", flush=True)
    kept += [element for element in netlist.resistors if net_of(element[0]) not in supplies]
    netlist.resistors = kept

    header = [
        f"* {netlist.subckt.split()[1]}, Magic's extraction reduced by anofit",
        "* Generated by `anofit reduce`. Do not edit: run the command again.",
        f"* extraction sha256 {digest} after canonical naming",
        f"* removed within {100 * bound:g} % of every effective resistance: "
        + ", ".join(f"{net} {count} of {total} resistors" for net, (count, total) in removed.items()),
        "* largest change of effective resistance: " + ", ".join(f"{net} {100 * change:.3f} %" for net, change in worst.items()),
    ]
    body = [netlist.subckt, _text(netlist, {}), netlist.ends, ""]
    return Reduction("\n".join(header + body), removed, worst)


def run(netlist_path=EXTRACTED, out=REDUCED):
    netlist_path, out = Path(netlist_path), Path(out)
    try:
        data = netlist_path.read_bytes()
    except FileNotFoundError:
        raise AnofitError(f"{netlist_path}: no such netlist (run 'make extract')") from None
    try:
        text = data.decode()
    except UnicodeDecodeError:
        raise AnofitError(f"{netlist_path}: not a text file") from None
    print(f"reduce: reading {netlist_path} (sha256 {hashlib.sha256(data).hexdigest()[:16]})", flush=True)
    result = reduce(text, str(netlist_path))
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(result.text)
    print(f"reduce: wrote {out}", flush=True)
    return result

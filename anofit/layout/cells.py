# Device cells from the kit's generators

import re
from collections import defaultdict

from .. import AnofitError
from .geometry import Cell
from .magic import run_magic

# Device kind: polarity, the generator in the kit's Magic library, its gate layer and its tap layers
DEVICES = {
    "nfet_g5v0d10v5": ("n", "sky130::sky130_fd_pr__nfet_g5v0d10v5", "mvnmos", ("mvpsd", "mvpsc")),
    "pfet_g5v0d10v5": ("p", "sky130::sky130_fd_pr__pfet_g5v0d10v5", "mvpmos", ("mvnsd", "mvnsc")),
}


def polarity(kind):
    if kind not in DEVICES:
        raise AnofitError(f"no generator for device {kind}")
    return DEVICES[kind][0]


def tap_layers(kind):
    return DEVICES[kind][3]


def cell_key(kind, w, l, nf, gate_top):
    return (kind, round(w, 3), round(l, 3), nf, gate_top)


def cell_name(kind, w, l, nf, gate_top):
    size = f"w{w:g}_l{l:g}_nf{nf}_{'top' if gate_top else 'bottom'}".replace(".", "p")
    return f"{kind}_{size}"


def generate_cells(keys, folder):
    lines = ["drc off", "load anofit_scratch -silent"]
    for index, (kind, w, l, nf, gate_top) in enumerate(keys):
        polarity(kind)
        top, bottom = (1, 0) if gate_top else (0, 1)
        # Name each cell by its sizes, because the generator's own names are drawn at random and can repeat
        lines += [
            "box 0 0 0 0",
            f"magic::gencell {DEVICES[kind][1]} v{index} w {w} l {l} nf {nf} m 1 guard 0 "
            f"full_metal 1 topc {top} botc {bottom}",
            f"cellname rename [instance list celldef v{index}] {cell_name(kind, w, l, nf, gate_top)}",
            f'puts "ANOFIT CELL {index} [instance list celldef v{index}]"',
        ]
    lines += ["writeall force", 'puts "ANOFIT DONE"', "quit -noprompt"]
    script = folder / "cells.tcl"
    script.write_text("\n".join(lines) + "\n")
    text = run_magic(script, folder, "cells.log")
    names = {}
    for match in re.finditer(r"^ANOFIT CELL (\d+) (\S+)$", text, re.M):
        names[int(match.group(1))] = match.group(2)
    cells = {}
    for index, key in enumerate(keys):
        if index not in names:
            raise AnofitError(f"magic made no cell for device {key}")
        if names[index] != cell_name(*key):
            raise AnofitError(f"magic named the cell of device {key} {names[index]}, not {cell_name(*key)}")
        cells[key] = read_cell(key, names[index], folder / f"{names[index]}.mag")
    return cells


def _mag_rects(path):
    layers = defaultdict(list)
    layer = None
    for line in path.read_text().splitlines():
        if line.startswith("<< "):
            layer = line[3:-3].strip()
        elif line.startswith("rect ") and layer:
            layers[layer].append(tuple(int(v) for v in line.split()[1:5]))
    return layers


def _merge(rects):
    groups = []
    for rect in rects:
        touching = [g for g in groups if any(
            rect[0] <= o[2] and o[0] <= rect[2] and rect[1] <= o[3] and o[1] <= rect[3] for o in g)]
        merged = [rect]
        for g in touching:
            merged += g
            groups.remove(g)
        groups.append(merged)
    return [(min(r[0] for r in g), min(r[1] for r in g), max(r[2] for r in g), max(r[3] for r in g)) for g in groups]


def read_cell(key, name, path):
    if not path.exists():
        raise AnofitError(f"magic wrote no {path.name}")
    layers = _mag_rects(path)
    gate_layer = DEVICES[key[0]][2]
    if not layers.get(gate_layer):
        raise AnofitError(f"{path.name} has no {gate_layer} gate")
    diff = (min(r[1] for r in layers[gate_layer]), max(r[3] for r in layers[gate_layer]))
    metal = _merge(layers.get("metal1", []) + layers.get("viali", []))
    height = diff[1] - diff[0]
    strips = sorted((m for m in metal if m[3] - m[1] >= 0.9 * height), key=lambda m: m[0])
    gates = sorted((m for m in metal if m[3] - m[1] < 0.9 * height), key=lambda m: m[0])
    nf = key[3]
    if len(strips) != nf + 1 or not gates:
        raise AnofitError(f"{path.name}: found {len(strips)} source and drain strips and {len(gates)} gate pads "
                          f"for {nf} fingers")
    everything = [r for rects in layers.values() for r in rects]
    box = (min(r[0] for r in everything), min(r[1] for r in everything),
           max(r[2] for r in everything), max(r[3] for r in everything))
    return Cell(key, name, box, diff, strips, gates)

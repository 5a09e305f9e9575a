# Comparator layout

import re
import shutil
import subprocess
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from . import AnofitError, kit
from .comparator import NMOS, PMOS, devices

UNIT = 200  # Magic internal units per um (sky130A, magscale 1 2)


def u(um):
    return int(round(um * UNIT))


# Rules and pitches, in internal units
VIA1 = u(0.26)
VIA2 = u(0.28)
TRACK_W = u(0.26)
SLOT = u(0.42)
SLOT_EDGE = u(0.15)
PAIR_SLOT = u(0.80)
M3_W = u(0.40)
M3_PITCH = u(0.80)
STUB_W = u(0.26)
DEV_SPACE = u(0.45)
STEP_SPACE = u(1.10)
RAIL_H = u(0.60)
TAP_GAP = u(0.45)
NWELL_MARGIN = u(0.40)
WELL_GAP = u(1.40)
TRACK_GAP = u(0.30)
RING_W = u(0.60)
ROW_MARGIN = u(0.60)

SUPPLY = {NMOS: "vss", PMOS: "vdd"}
TAP = {NMOS: ("mvpsd", "mvpsc"), PMOS: ("mvnsd", "mvnsc")}
GENERATOR = {NMOS: "sky130::sky130_fd_pr__nfet_g5v0d10v5", PMOS: "sky130::sky130_fd_pr__pfet_g5v0d10v5"}

# Floorplan: bands from bottom to top. Each row has segments: a group centered over a pair block (its right half
# drawn mirrored), devices placed next along the row, or devices on the pitch shared by the two latch rows. The long
# devices stand at the left end, so that the clock buffer and the enable logic sit next to the latch.
BANDS = (
    ("edge", ((NMOS, (("center", "pp", ("mn_fold_dp", "mn_fold_mp", "mn_eq", "mn_fold_mn", "mn_fold_dn")),)),
              (PMOS, (("center", "pn", ("mp_load_p", "mp_load_n")),)))),
    ("pairs", ()),
    ("latch_n", ((NMOS, (("next", ("mn_tail", "mn_tail_switch")),
                         ("aligned", ("mn_enb", "mn_nor_a", "mn_nor_b", "mn_ckb", "mn_ck", "mn_eqd")),
                         ("center", "pn", ("mn_outp", "mn_lx_p", "mn_lin_p", "mn_ltail", "mn_lin_n", "mn_lx_n",
                                           "mn_outn")))),)),
    ("latch_p", ((PMOS, (("next", ("mp_tail", "mp_tail_switch", "mp_eqd")),
                         ("aligned", ("mp_enb", "mp_nor_a", "mp_nor_b", "mp_ckb", "mp_ck")),
                         ("center", "pn", ("mp_outp", "mp_rst_xp", "mp_rst_lp", "mp_lx_p", "mp_eq", "mp_lx_n",
                                           "mp_rst_ln", "mp_rst_xn", "mp_outn")))),)),
)
# Nets routed as mirror images of each other, and the block whose centre is the axis
MIRRORED = {"ap": ("an", "pn"), "xp": ("xn", "pn"), "lp": ("ln", "pn"), "outp": ("outn", "pn"), "fp": ("fn", "pp")}
PAIR_NETS = {"pn": ("tn", "an", "ap"), "pp": ("tp", "fp", "fn")}
PORT_TOP = ("clk", "outp", "outn", "vdd")
PORT_BOTTOM = ("vss",)


@dataclass
class Shape:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int


@dataclass
class Cell:
    """Geometry of one generated device, in its own coordinates."""

    key: tuple
    name: str = ""
    box: tuple = (0, 0, 0, 0)
    diff: tuple = (0, 0)
    strips: list = field(default_factory=list)
    gates: list = field(default_factory=list)

    @property
    def width(self):
        return self.box[2] - self.box[0]


@dataclass
class Placed:
    name: str
    cell: Cell
    x: int
    y: int
    drain: str = ""
    gate: str = ""
    source: str = ""
    swapped: bool = False

    def strip(self, index):
        x0, y0, x1, y1 = self.cell.strips[index]
        return (x0 + self.x, y0 + self.y, x1 + self.x, y1 + self.y)

    def strip_nets(self):
        for index in range(len(self.cell.strips)):
            yield index, self.source if (index % 2 == 0) != self.swapped else self.drain

    def gate_span(self):
        boxes = [(x0 + self.x, y0 + self.y, x1 + self.x, y1 + self.y) for x0, y0, x1, y1 in self.cell.gates]
        return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))

    @property
    def left(self):
        return self.x + self.cell.box[0]

    @property
    def right(self):
        return self.x + self.cell.box[2]


@dataclass
class Track:
    """A horizontal metal2 wire of one net in one slot group."""

    net: str
    group: str
    y: int = 0
    x0: int = 0
    x1: int = 0
    slots: tuple = ()
    points: list = field(default_factory=list)
    fixed: bool = False
    columns: list = field(default_factory=list)


class Drawing:
    def __init__(self):
        self.shapes = []
        self.labels = []
        self.instances = []

    def rect(self, layer, x0, y0, x1, y1):
        if x1 < x0:
            x0, x1 = x1, x0
        if y1 < y0:
            y0, y1 = y1, y0
        self.shapes.append(Shape(layer, x0, y0, x1, y1))

    def via1(self, x, y):
        half = VIA1 // 2
        self.rect("m1", x - half, y - half - u(0.04), x + half, y + half + u(0.04))
        self.rect("via1", x - half, y - half, x + half, y + half)

    def via2(self, x, y):
        half = VIA2 // 2
        self.rect("m2", x - half - u(0.05), y - half, x + half + u(0.05), y + half)
        self.rect("via2", x - half, y - half, x + half, y + half)


def run_magic(script, folder, log_name):
    rcfile = kit.magicrc()
    log = folder / log_name
    try:
        result = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name],
            cwd=folder, capture_output=True, text=True, timeout=900, stdin=subprocess.DEVNULL, env=kit.environment(),
        )
    except FileNotFoundError:
        raise AnofitError("magic is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise AnofitError(f"magic did not finish {script.name} within 900 s") from None
    log.write_text(result.stdout + result.stderr)
    text = result.stdout + result.stderr
    if result.returncode != 0 or "ANOFIT DONE" not in text or "ANOFIT ERROR" in text:
        tail = "\n".join(text.strip().splitlines()[-12:])
        raise AnofitError(f"magic failed on {script.name} (log {log}):\n{tail}")
    return text


# Device generation
def cell_key(kind, w, l, nf, gate_top):
    return (kind, round(w, 3), round(l, 3), nf, gate_top)


def generate_cells(keys, folder):
    lines = ["drc off", "load anofit_scratch -silent"]
    for index, (kind, w, l, nf, gate_top) in enumerate(keys):
        top, bottom = (1, 0) if gate_top else (0, 1)
        lines += [
            "box 0 0 0 0",
            f"magic::gencell {GENERATOR[kind]} v{index} w {w} l {l} nf {nf} m 1 guard 0 "
            f"full_metal 1 topc {top} botc {bottom}",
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
    kind = key[0]
    gate_layer = "mvnmos" if kind == NMOS else "mvpmos"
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


# Floorplan
def spacing(left, right):
    # The thick-oxide marker leaves a notch between neighbours of unequal width
    same = left.diff[1] - left.diff[0] == right.diff[1] - right.diff[0]
    return DEV_SPACE if same else STEP_SPACE


def fingers(group):
    if group.name in ("input_n", "input_p"):
        return 2
    return 2 if group.w > 4.0 else 1


class Layout:
    def __init__(self, groups):
        self.groups = groups
        self.devices = {d.name: d for d in devices({n: g.count for n, g in groups.items()})}
        self.drawing = Drawing()
        self.placed = []
        self.tracks = []
        self.columns = {}
        self.ties = defaultdict(list)
        self.rails = defaultdict(list)

    def key_of(self, name):
        group = self.groups[self.devices[name].group]
        nf = fingers(group)
        return cell_key(group.device, group.w / nf, group.l, nf, True)

    # Cells needed
    def keys(self):
        keys = set()
        for band, rows in BANDS:
            for kind, segments in rows:
                for name in (n for _, *rest in segments for n in rest[-1]):
                    keys.add(self.key_of(name))
        for group_name in ("input_n", "input_p"):
            group = self.groups[group_name]
            for top in (True, False):
                keys.add(cell_key(group.device, group.w / 2, group.l, 2, top))
                keys.add(cell_key(group.device, group.w / 2, group.l, 1, top))
        return sorted(keys, key=str)

    def place(self, name, cell, x, y):
        device = self.devices.get(name)
        placed = Placed(name, cell, x, y)
        if device:
            placed.drain, placed.gate, placed.source = device.drain, device.gate, device.source
        self.placed.append(placed)
        self.drawing.instances.append((name, cell.name, x, y))
        return placed

    # Rows of devices above tap rails; the rows of one band share its tracks
    def place_row(self, band, kind, segments, y0, cells, centers, aligned_x0):
        def cell_of(name):
            if self.devices[name].kind != kind:
                raise AnofitError(f"{name} is not a {kind} and cannot stand in a {kind} row")
            return cells[self.key_of(name)]

        def gaps(cells_in_order):
            return [spacing(a, b) for a, b in zip(cells_in_order, cells_in_order[1:])]

        y_diff = y0 + RAIL_H + TAP_GAP
        row = []
        x = None
        span = None
        for mode, *rest in segments:
            names = rest[-1]
            items = [(name, cell_of(name)) for name in names]
            if mode == "center":
                spaces = gaps([c for _, c in items])
                width = sum(c.width for _, c in items) + sum(spaces)
                left = centers[rest[0]] - width // 2
                if x is not None and left < x:
                    raise AnofitError(f"the centred group of {band} overlaps the devices before it")
                half = len(items) // 2
                for index, (name, cell) in enumerate(items):
                    placed = self.place(name, cell, left - cell.box[0], y_diff - cell.diff[0])
                    # Draw the right half as the mirror image of the left
                    if index >= len(items) - half:
                        placed.swapped = not placed.swapped
                    row.append(placed)
                    left = placed.right + (spaces[index] if index < len(spaces) else 0)
                x = row[-1].right
                span = (row[-len(items)].left, row[-1].right)
            elif mode == "next":
                for name, cell in items:
                    gap = gaps([row[-1].cell, cell])[0] if row else ROW_MARGIN
                    start = (x if x is not None else -gap) + gap
                    placed = self.place(name, cell, start - cell.box[0], y_diff - cell.diff[0])
                    row.append(placed)
                    x = placed.right
            else:
                pitch, start = aligned_x0
                if x is not None and start < x + STEP_SPACE:
                    raise AnofitError(f"the shared-pitch devices of {band} overlap the devices before them")
                for index, (name, cell) in enumerate(items):
                    center = start + index * pitch + pitch // 2
                    placed = self.place(name, cell, center - (cell.box[0] + cell.box[2]) // 2, y_diff - cell.diff[0])
                    row.append(placed)
                    x = placed.right
        x0 = min(p.left for p in row) - ROW_MARGIN
        x1 = max(p.right for p in row) + ROW_MARGIN
        return {"kind": kind, "row": row, "x0": x0, "x1": x1, "span": span, "y_diff": y_diff}

    def band_rows(self, band, rows, y0):
        y_diff = y0 + RAIL_H + TAP_GAP
        over = defaultdict(list)
        gates = defaultdict(list)
        for info in rows:
            kind, row, x0, x1 = info["kind"], info["row"], info["x0"], info["x1"]
            supply = SUPPLY[kind]
            self.tap_rect(kind, x0, y0, x1, y0 + RAIL_H)
            self.rails[supply].append((x0, y0, x1, y0 + RAIL_H))

            # Supply strips run down to the rail
            for placed in row:
                for index, net in placed.strip_nets():
                    if net == supply:
                        sx0, sy0, sx1, sy1 = placed.strip(index)
                        self.drawing.rect("m1", sx0, y0 + RAIL_H - u(0.15), sx1, sy0 + u(0.05))
                    else:
                        over[net].append((placed, index))
                gates[placed.gate].append(placed)
            if kind == PMOS:
                top_cell = max(p.y + p.cell.box[3] for p in row)
                self.drawing.rect("nwell", x0 - NWELL_MARGIN, y0 - NWELL_MARGIN, x1 + NWELL_MARGIN,
                                  top_cell + u(0.1))

        # Over-device tracks for the other source and drain nets
        for net, pins in over.items():
            heights = [p.strip(i)[3] - p.strip(i)[1] for p, i in pins]
            most = min((h - 2 * SLOT_EDGE) // SLOT for h in heights)
            points = []
            for placed, index in pins:
                sx0, sy0, sx1, sy1 = placed.strip(index)
                points.append(("strip", (sx0 + sx1) // 2, sy0))
            self.tracks.append(Track(net, f"{band}.over", slots=tuple(
                y_diff + SLOT_EDGE + k * SLOT for k in range(most + 1)), points=points))

        # Gate channel above the rows
        pad_top = max(p.gate_span()[3] for info in rows for p in info["row"])
        base = pad_top + u(0.35)
        for net, pins in gates.items():
            points = []
            for placed in pins:
                gx0, gy0, gx1, gy1 = placed.gate_span()
                points.append(("gate_up", (gx0 + gx1) // 2, gy1, gx0, gx1))
            self.tracks.append(Track(net, f"{band}.channel", slots=tuple(base + k * SLOT for k in range(16)),
                                     points=points))
        spans = [info["span"] for info in rows if info["span"]]
        return {"x0": min(i["x0"] for i in rows), "x1": max(i["x1"] for i in rows), "y0": y0, "channel": base,
                "band": band, "kinds": [i["kind"] for i in rows], "spans": spans}

    def tap_rect(self, kind, x0, y0, x1, y1):
        diff, contact = TAP[kind]
        inset = u(0.12)
        self.drawing.rect(diff, x0, y0, x1, y1)
        self.drawing.rect(contact, x0 + inset, y0 + inset, x1 - inset, y1 - inset)
        self.drawing.rect("viali", x0 + inset, y0 + inset, x1 - inset, y1 - inset)
        self.drawing.rect("li", x0 + u(0.04), y0 + u(0.04), x1 - u(0.04), y1 - u(0.04))
        self.drawing.rect("m1", x0 + u(0.06), y0 + u(0.06), x1 - u(0.06), y1 - u(0.06))

    # Input pair: two rows of unit devices in a tap ring, gates facing a shared channel
    def pair_width(self, kind, group, cells):
        unit = cells[cell_key(kind, group.w / 2, group.l, 2, True)].width
        dummy = cells[cell_key(kind, group.w / 2, group.l, 1, True)].width
        return 2 * (RING_W + TAP_GAP) + 4 * unit + 2 * dummy + 5 * DEV_SPACE

    def pair_channel(self, kind, group, y0, cells):
        ybase = y0 + RING_W + TAP_GAP
        tops = []
        for nf in (1, 2):
            cell = cells[cell_key(kind, group.w / 2, group.l, nf, True)]
            tops.append(ybase - cell.diff[0] + max(g[3] for g in cell.gates))
        return max(tops) + u(0.40)

    def pair(self, name, kind, group, x0, y0, cells, inputs, drains, tail, channel0):
        wf = group.w / 2
        unit_top, unit_bottom = cells[cell_key(kind, wf, group.l, 2, True)], cells[cell_key(kind, wf, group.l, 2, False)]
        dummy_top, dummy_bottom = cells[cell_key(kind, wf, group.l, 1, True)], cells[cell_key(kind, wf, group.l, 1, False)]
        patterns = ("DABBAD", "DBAABD")
        inside = x0 + RING_W + TAP_GAP
        supply = SUPPLY[kind]
        ybase = y0 + RING_W + TAP_GAP
        rows = []
        units = {0: 0, 1: 0}

        def place_pair_row(pattern, unit, dummy, y_diff):
            x = inside
            placed_row = []
            for letter in pattern:
                placed = self.pair_device(name, kind, letter, units, inputs, supply,
                                          dummy if letter == "D" else unit, x, y_diff)
                placed_row.append(placed)
                x = placed.right + DEV_SPACE
            return placed_row

        # Lower row with gates on top, upper row with gates below in the mirrored pattern
        lower = place_pair_row(patterns[0], unit_top, dummy_top, ybase)
        x_end = lower[-1].right
        channel1 = channel0 + PAIR_SLOT
        pad_bottom_rel = min(min(g[1] for g in c.gates) - c.diff[0] for c in (unit_bottom, dummy_bottom))
        upper = place_pair_row(patterns[1], unit_bottom, dummy_bottom, channel1 + u(0.40) - pad_bottom_rel)
        rows = (lower, upper)
        top_diff = max(p.y + p.cell.diff[1] for p in upper)
        x1 = x_end + TAP_GAP + RING_W
        y1 = top_diff + TAP_GAP + RING_W

        # Tap ring
        self.tap_rect(kind, x0, y0, x1, y0 + RING_W)
        self.tap_rect(kind, x0, y1 - RING_W, x1, y1)
        self.tap_rect(kind, x0, y0, x0 + RING_W, y1)
        self.tap_rect(kind, x1 - RING_W, y0, x1, y1)
        self.rails[supply].append((x0, y0, x1, y1))
        if kind == PMOS:
            self.drawing.rect("nwell", x0 - NWELL_MARGIN, y0 - NWELL_MARGIN, x1 + NWELL_MARGIN, y1 + NWELL_MARGIN)

        # Tie each dummy's strips and gate to the ring with narrow metal1 bars
        for row in rows:
            for placed in (row[0], row[-1]):
                strips = [placed.strip(i) for i in range(len(placed.cell.strips))]
                gx0, gy0, gx1, gy1 = placed.gate_span()
                ym = (strips[0][1] + strips[0][3]) // 2
                xm = (gx0 + gx1) // 2
                if placed is row[0]:
                    self.drawing.rect("m1", x0 + RING_W - u(0.1), ym - u(0.25), strips[-1][2], ym + u(0.25))
                else:
                    self.drawing.rect("m1", strips[0][0], ym - u(0.25), x1 - RING_W + u(0.1), ym + u(0.25))
                self.drawing.rect("m1", xm - u(0.25), min(gy0, ym), xm + u(0.25), max(gy1, ym))

        # Bridge the two gate pads of each unit
        for row in rows:
            for placed in row[1:-1]:
                gx0, gy0, gx1, gy1 = placed.gate_span()
                self.drawing.rect("m1", gx0, gy0, gx1, gy1)

        center = (x0 + x1) // 2
        block = {"name": name, "kind": kind, "x0": x0, "x1": x1, "y0": y0, "y1": y1, "rows": rows,
                 "center": center, "channel": (channel0, channel1), "inputs": inputs, "drains": drains, "tail": tail}
        return block

    def pair_device(self, name, kind, letter, units, inputs, supply, cell, x, y_diff):
        if letter == "D":
            units["dummy"] = units.get("dummy", 0) + 1
            placed = self.place(f"{name}_dummy_{units['dummy']}", cell, x - cell.box[0], y_diff - cell.diff[0])
            placed.drain = placed.gate = placed.source = supply
            return placed
        index = "AB".index(letter)
        units[index] += 1
        device = f"{'mn' if kind == NMOS else 'mp'}_{inputs[index]}_{units[index]}"
        return self.place(device, cell, x - cell.box[0], y_diff - cell.diff[0])

    def pair_routes(self, block):
        lower, upper = block["rows"]
        inputs, drains, tail = block["inputs"], block["drains"], block["tail"]
        x_left = block["x0"] + RING_W // 2
        x_right = block["x1"] - RING_W // 2
        # Slots over the rows, counted from the outer edge of each row
        lower_base = min(p.y + p.cell.diff[0] for p in lower)
        upper_top = max(p.y + p.cell.diff[1] for p in upper)
        lower_slots = {tail: lower_base + SLOT_EDGE, drains[0]: lower_base + SLOT_EDGE + 3 * SLOT,
                       drains[1]: lower_base + SLOT_EDGE + 5 * SLOT}
        upper_slots = {tail: upper_top - SLOT_EDGE, drains[1]: upper_top - SLOT_EDGE - 3 * SLOT,
                       drains[0]: upper_top - SLOT_EDGE - 5 * SLOT}
        for row, slots in ((lower, lower_slots), (upper, upper_slots)):
            for net, y in slots.items():
                points = []
                for placed in row[1:-1]:
                    for index, strip_net in placed.strip_nets():
                        if strip_net == net:
                            sx0, sy0, sx1, sy1 = placed.strip(index)
                            points.append(("strip_at", (sx0 + sx1) // 2, y))
                self.tracks.append(Track(net, f"{block['name']}.over", y=y, x0=x_left, x1=x_right,
                                         points=points, fixed=True))
        # Gate stubs into the shared channel: the upper slot is inputs[0]
        channel0, channel1 = block["channel"]
        slot_of = {inputs[1]: channel0, inputs[0]: channel1}
        for row, up in ((lower, True), (upper, False)):
            for placed in row[1:-1]:
                gx0, gy0, gx1, gy1 = placed.gate_span()
                y = slot_of[placed.gate]
                # Lower stubs sit outward of each unit's centre and upper ones inward, so none overlap
                xm = (gx0 + gx1) // 2
                outward = 1 if xm > block["center"] else -1
                xm += outward * u(0.4) * (1 if up else -1)
                if up:
                    self.drawing.rect("m1", xm - STUB_W // 2, gy1 - u(0.05), xm + STUB_W // 2, y)
                else:
                    self.drawing.rect("m1", xm - STUB_W // 2, y, xm + STUB_W // 2, gy0 + u(0.05))
                self.drawing.via1(xm, y)
        return slot_of


def place(groups, cells):
    """Place and route in a few passes, shrinking each gate channel to the slots that the routing used."""
    reserve = None
    for attempt in range(8):
        layout = Layout(groups)
        try:
            plan = build(layout, cells, reserve)
        except ChannelFull as full:
            band, reserved = full.args
            reserve = dict(reserve or {})
            reserve[band] = reserved + 1
            continue
        used = {name: info["used"] for name, info in plan["bands"].items() if "used" in info}
        if used == reserve:
            break
        reserve = used
    else:
        raise AnofitError("the gate channels did not settle in 8 routing passes")
    return layout, plan


def extent(plan):
    """Width and height of the placement in um, before Magic draws it."""
    bands = plan["bands"].values()
    return ((plan["x_max"] - plan["x_min"]) / UNIT,
            (max(band["top"] for band in bands) - min(band["bottom"] for band in bands)) / UNIT)


def draw(groups, out_dir, block="comparator"):
    print(f"layout: kit {kit.root() / kit.NAME}")
    out_dir = Path(out_dir)
    for stale in (out_dir / f"{block}.mag", out_dir / f"{block}.gds"):
        stale.unlink(missing_ok=True)
    cells_dir = out_dir / "cells"
    if cells_dir.exists():
        shutil.rmtree(cells_dir)
    cells_dir.mkdir(parents=True)
    layout = Layout(groups)
    print(f"layout: generating {len(layout.keys())} device cells with the kit's generators")
    cells = generate_cells(layout.keys(), cells_dir)
    layout, plan = place(groups, cells)
    script = write_script(layout, plan, out_dir, block)
    print(f"layout: drawing {block} with Magic ({len(layout.drawing.shapes)} shapes, "
          f"{len(layout.drawing.instances)} devices)")
    text = run_magic(script, out_dir, f"{block}.log")
    match = re.search(r"ANOFIT DRC (\d+)", text)
    bbox = re.search(r"ANOFIT BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)", text)
    if not match or not bbox:
        raise AnofitError(f"magic's log {out_dir / (block + '.log')} has no DRC count or bounding box")
    x0, y0, x1, y1 = (int(v) / UNIT for v in bbox.groups())
    print(f"layout: {x1 - x0:.2f} x {y1 - y0:.2f} um = {(x1 - x0) * (y1 - y0):.0f} um2")
    print(f"layout: Magic DRC count {match.group(1)} (signoff's DRC is the judge)")
    for path in (out_dir / f"{block}.gds", out_dir / f"{block}.mag"):
        if not path.exists():
            raise AnofitError(f"magic wrote no {path}")
    print(f"layout: wrote {out_dir / (block + '.gds')} and {out_dir / (block + '.mag')}")
    return out_dir / f"{block}.gds"


# Placement and routing
class ChannelFull(Exception):
    pass


def lead_end(layout, cells):
    """Where the shared pitch starts: past the devices placed before it in either row."""
    start = ROW_MARGIN
    for band, rows in BANDS:
        for kind, segments in rows:
            if not any(mode == "aligned" for mode, *_ in segments):
                continue
            x, previous = None, None
            for mode, *rest in segments:
                if mode == "aligned":
                    if x is not None:
                        start = max(start, x + STEP_SPACE)
                    break
                if mode != "next":
                    raise AnofitError(f"a {mode} segment of {band} stands before the shared pitch")
                for name in rest[-1]:
                    cell = cells[layout.key_of(name)]
                    x = (x + spacing(previous, cell) if x is not None else 0) + cell.width
                    previous = cell
    return start


def build(layout, cells, reserve=None):
    groups = layout.groups

    # Fix the pair blocks' x first: the other rows centre their groups on them
    p_width = layout.pair_width(PMOS, groups["input_p"], cells)
    n_x0 = p_width + WELL_GAP + NWELL_MARGIN
    n_width = layout.pair_width(NMOS, groups["input_n"], cells)
    centers = {"pn": n_x0 + n_width // 2, "pp": p_width // 2}

    # Shared pitch of the digital devices next to the latch
    aligned = [n for band, rows in BANDS for kind, segments in rows for mode, *rest in segments
               if mode == "aligned" for n in rest[-1]]
    pitch = max(cells[layout.key_of(name)].width for name in aligned) + DEV_SPACE
    aligned_x0 = (pitch, lead_end(layout, cells))

    # Move both pairs right until the left ends of the latch rows fit before their centred groups
    shift = 0
    for band, rows_spec in BANDS:
        for kind, segments in rows_spec:
            modes = [mode for mode, *_ in segments]
            if "center" not in modes or modes.index("center") == 0:
                continue
            lead = Layout(groups).place_row(band, kind, segments[:modes.index("center")], 0, cells, centers,
                                            aligned_x0)
            _, block, names = segments[modes.index("center")]
            items = [cells[layout.key_of(name)] for name in names]
            width = sum(c.width for c in items) + sum(spacing(a, b) for a, b in zip(items, items[1:]))
            end = max(p.right for p in lead["row"]) + STEP_SPACE
            shift = max(shift, end - (centers[block] - width // 2))
    p_x0 = shift
    n_x0 += shift
    centers = {name: x + shift for name, x in centers.items()}

    # Move the NMOS pair right until the rows that share a band keep the well spacing between them
    for attempt in range(4):
        probe = Layout(groups)
        deficit = 0
        for band, rows_spec in BANDS:
            rows = sorted((probe.place_row(band, kind, segments, 0, cells, centers, aligned_x0)
                           for kind, segments in rows_spec), key=lambda info: info["x0"])
            for left, right in zip(rows, rows[1:]):
                if left["kind"] != right["kind"]:
                    deficit = max(deficit, WELL_GAP + NWELL_MARGIN - (right["x0"] - left["x1"]))
        if deficit <= 0:
            break
        n_x0 += deficit
        centers["pn"] += deficit
    else:
        raise AnofitError("the rows of a band keep overlapping the well spacing")
    layout.centers = centers

    y = 0
    bands = {}
    for band, rows_spec in BANDS:
        if band != "pairs":
            rows = []
            for kind, segments in rows_spec:
                rows.append(layout.place_row(band, kind, segments, y, cells, centers, aligned_x0))
            info = layout.band_rows(band, rows, y)
            kind = PMOS if PMOS in info["kinds"] else NMOS
            # Reserve two channel slots for each gate net of the row, or what the last pass used
            count = 2 * len({t.net for t in layout.tracks if t.group == f"{band}.channel"}) + 2
            if reserve and band in reserve:
                count = min(count, reserve[band])
            info["reserved"] = count
            info["top"] = info["channel"] + count * SLOT
            info["bottom"] = y - (NWELL_MARGIN if kind == PMOS else 0)
            bands[band] = info
            y = info["top"] + (WELL_GAP if kind == PMOS else u(0.6))
            continue
        channel0 = max(layout.pair_channel(NMOS, groups["input_n"], y, cells),
                       layout.pair_channel(PMOS, groups["input_p"], y, cells))
        nblock = layout.pair("pn", NMOS, groups["input_n"], n_x0, y, cells, ("inp", "inn"), ("an", "ap"), "tn",
                             channel0)
        pblock = layout.pair("pp", PMOS, groups["input_p"], p_x0, y, cells, ("inp", "inn"), ("fp", "fn"), "tp",
                             channel0)
        layout.pair_routes(nblock)
        slot_of = layout.pair_routes(pblock)
        if slot_of != {"inn": nblock["channel"][0], "inp": nblock["channel"][1]}:
            raise AnofitError("the two pair blocks' gate channels are not aligned")
        for net, yy in slot_of.items():
            layout.tracks.append(Track(net, "pairs.inputs", y=yy, x0=-u(0.2), x1=nblock["x1"] - RING_W // 2,
                                       fixed=True, points=[]))
        bands["pairs"] = {"top": max(nblock["y1"], pblock["y1"]) + NWELL_MARGIN, "bottom": y - NWELL_MARGIN,
                          "blocks": {"pn": nblock, "pp": pblock}, "x0": p_x0 - NWELL_MARGIN, "x1": nblock["x1"]}
        y = bands["pairs"]["top"] + WELL_GAP
    layout.bands = bands

    # Every transistor of the topology stands in the floorplan exactly once
    names = [p.name for p in layout.placed if "_dummy_" not in p.name]
    missing = sorted(set(layout.devices) - set(names))
    twice = sorted({n for n in names if names.count(n) > 1})
    if missing or twice:
        raise AnofitError(f"the floorplan misses {', '.join(missing) or 'nothing'} and repeats "
                          f"{', '.join(twice) or 'nothing'}")
    x_min = min(b["x0"] for b in bands.values())
    x_max = max(b["x1"] for b in bands.values())
    choose_columns(layout, bands, x_min, x_max)
    assign_tracks(layout, bands)
    draw_routes(layout, bands, x_min, x_max)
    return {"bands": bands, "x_min": x_min, "x_max": x_max}


def _band_of(track):
    group = track.group.split(".")[0]
    return "pairs" if group in ("pn", "pp", "pairs") else group


def _partner(net):
    for first, (second, block) in MIRRORED.items():
        if net == first:
            return second, block
        if net == second:
            return first, block
    return None, None


class Columns:
    """Metal3 columns, each a list [x, y0, y1] that the tracks it joins will stretch."""

    def __init__(self):
        self.taken = []

    def free(self, x, y0, y1):
        return all(abs(x - cx) >= M3_PITCH or y1 + M3_PITCH <= cy0 or cy1 + M3_PITCH <= y0
                   for cx, cy0, cy1 in self.taken)

    def claim(self, x, y0, y1):
        self.taken.append((x, y0, y1))
        return [x, None, None]


def choose_columns(layout, bands, x_min, x_max):
    """Pick every metal3 column before any track is given a slot."""
    tracks = defaultdict(list)
    for track in layout.tracks:
        tracks[track.net].append(track)
    top = bands["latch_p"]["top"]
    columns = Columns()
    layout.columns = defaultdict(list)
    layout.supply_x = {"vss": (x_min + u(0.4), x_max - u(1.2)), "vdd": (x_min + u(1.2), x_max - u(0.4))}
    for pair in layout.supply_x.values():
        for x in pair:
            columns.claim(x, -u(1), top + u(1))
    order = [b for b, *_ in BANDS]

    def extent(names, net):
        y0 = min(bands[b]["bottom"] for b in names)
        y1 = max(bands[b]["top"] for b in names)
        if net in PORT_TOP:
            y1 = top
        if net in PORT_BOTTOM:
            y0 = 0
        return y0, y1

    def search(start, y0, y1, low, high, axis=None):
        for step in range(400):
            for x in (start + step * (M3_PITCH // 4), start - step * (M3_PITCH // 4)):
                if not low <= x <= high or not columns.free(x, y0, y1):
                    continue
                if axis is None:
                    return x, None
                mirror = 2 * axis - x
                if (x - axis) * (start - axis) < 0:
                    continue
                if abs(mirror - x) >= M3_PITCH and low <= mirror <= high and columns.free(mirror, y0, y1):
                    return x, mirror
        return None, None

    def place(net, partner, x, mirror, y0, y1):
        for this, where in ((net, x), (partner, mirror)):
            if this is not None:
                column = columns.claim(where, y0, y1)
                layout.columns[this].append(column)
                yield this, column

    def median(points):
        xs = sorted(p[1] for p in points if p[0] == "strip") or sorted(p[1] for p in points)
        return xs[len(xs) // 2]

    # Pair nets: a mirrored pair of columns joins the two rows of each block
    for name, block in bands["pairs"]["blocks"].items():
        offsets = {block["tail"]: u(1.2), block["drains"][0]: u(2.4), block["drains"][1]: u(3.6)}
        for net, offset in offsets.items():
            fixed = [t for t in tracks[net] if t.fixed]
            y0, y1 = min(t.y for t in fixed), max(t.y for t in fixed)
            for x in (block["center"] - offset, block["center"] + offset):
                if not columns.free(x, y0, y1):
                    raise AnofitError(f"the pair column of {net} collides with another column")
                column = columns.claim(x, y0, y1)
                layout.columns[net].append(column)
                for track in fixed:
                    track.columns.append(column)

    # Pair nets leave their block through one landing column above and one below
    done = set()
    for name, nets in PAIR_NETS.items():
        block = bands["pairs"]["blocks"][name]
        low, high = block["x0"] + u(1.0), block["x1"] - u(1.0)
        for net in nets:
            if net in done:
                continue
            partner, _ = _partner(net)
            for side in ("below", "above"):
                names = [b for b in {_band_of(t) for t in tracks[net] if not t.fixed}
                         if (order.index(b) < order.index("pairs")) == (side == "below")]
                if not names:
                    continue
                generic = [t for t in tracks[net] if _band_of(t) in names]
                y0, y1 = extent(names + ["pairs"], net)
                start = min(max(median([p for t in generic for p in t.points]), low), high)
                x, mirror = search(start, y0, y1, low, high, block["center"] if partner else None)
                if x is None:
                    raise AnofitError(f"no free landing column for net {net} {side} its pair block")
                for this, column in place(net, partner, x, mirror, y0, y1):
                    fixed = [t for t in tracks[this] if t.fixed]
                    landing = min(fixed, key=lambda t: t.y) if side == "below" else max(fixed, key=lambda t: t.y)
                    for track in [landing] + [t for t in tracks[this] if not t.fixed and _band_of(t) in names]:
                        track.columns.append(column)
            done.update({net, partner})

    # Gates on a supply: their channel tracks run to that supply's column at the left edge
    for net in ("vdd", "vss"):
        for track in tracks[net]:
            if not track.group.endswith(".channel"):
                raise AnofitError(f"a {net} track in {track.group} has no way to its supply")
            column = [layout.supply_x[net][0], None, None]
            track.columns.append(column)
            layout.ties[net].append(column)

    # Every other net on more than one track, and every port
    for net in sorted(tracks):
        if net in ("inp", "inn", "vdd", "vss") or net in done:
            continue
        if len(tracks[net]) < 2 and net not in PORT_TOP + PORT_BOTTOM:
            continue
        partner, axis_block = _partner(net)
        names = sorted({_band_of(t) for t in tracks[net]} | ({_band_of(t) for t in tracks[partner]}
                                                               if partner else set()))
        y0, y1 = extent(names, net)
        axis = bands["pairs"]["blocks"][axis_block]["center"] if partner else None
        # The search starts over the net's drivers, so that a net serving a mirrored group crosses it in the channel
        start = median([p for t in tracks[net] for p in t.points])
        x, mirror = search(start, y0, y1, x_min + u(1.2), x_max - u(1.2), axis)
        if x is None:
            raise AnofitError(f"no free metal3 column for net {net}")
        for this, column in place(net, partner, x, mirror, y0, y1):
            for track in tracks[this]:
                track.columns.append(column)
        done.update({net, partner})


def assign_tracks(layout, bands):
    """Give each net of a row one slot over the devices and one in the gate channel."""
    for band, info in bands.items():
        if band == "pairs":
            continue
        for group in (f"{band}.over", f"{band}.channel"):
            tracks = [t for t in layout.tracks if t.group == group]
            spans = info.get("spans") if group.endswith(".channel") else None
            if spans:
                fill_mirrored_channel(tracks, spans, group)
            else:
                fill(tracks, group)
        channel = [t for t in layout.tracks if t.group == f"{band}.channel"]
        info["used"] = (max(t.y for t in channel) - info["channel"]) // SLOT + 1
        if max(t.y for t in channel) + SLOT > info["top"]:
            raise ChannelFull(band, info["reserved"])


def _span_of(track, cover=None):
    xs = [p[1] for p in track.points] + [c[0] for c in track.columns]
    if cover:
        xs += list(cover)
    return min(xs) - VIA2, max(xs) + VIA2


def _fits(used, y, x0, x1):
    return all(x1 + TRACK_GAP <= a or b + TRACK_GAP <= x0 for a, b in used[y])


def fill(tracks, group, used=None, lowest=None):
    """Left-edge assignment, most constrained first, mirrored pairs in one slot where they fit."""
    used = used if used is not None else defaultdict(list)
    by_net = {t.net: t for t in tracks}
    units, seen = [], set()
    for track in tracks:
        if track.net in seen:
            continue
        partner, _ = _partner(track.net)
        unit = [track] + ([by_net[partner]] if partner in by_net else [])
        seen.update(t.net for t in unit)
        units.append(unit)
    units.sort(key=lambda unit: (min(len(t.slots) for t in unit), min(p[1] for p in unit[0].points)))
    while units:
        unit = units.pop(0)
        spans = [_span_of(t) for t in unit]
        apart = all(s1[1] + TRACK_GAP <= s2[0] or s2[1] + TRACK_GAP <= s1[0]
                    for i, s1 in enumerate(spans) for s2 in spans[i + 1:])
        slots = [y for y in unit[0].slots if all(y in t.slots for t in unit) and (lowest is None or y >= lowest)]
        for y in slots:
            if apart and all(_fits(used, y, a, b) for a, b in spans):
                for track, (a, b) in zip(unit, spans):
                    track.y, track.x0, track.x1 = y, a, b
                    used[y].append((a, b))
                break
        else:
            if len(unit) > 1:
                # Mirrored tracks that cannot share a slot take the nearest free ones apart
                units[:0] = [[track] for track in unit]
                continue
            taken = "; ".join(f"{t.net} {t.x0 / UNIT:.1f}-{t.x1 / UNIT:.1f} at {t.y / UNIT:.2f}"
                              for t in tracks if t.x1 > t.x0)
            raise AnofitError(f"no free slot for {unit[0].net} {spans[0][0] / UNIT:.1f}-{spans[0][1] / UNIT:.1f} "
                              f"in {group}, where {taken}")
    return used


def fill_mirrored_channel(tracks, spans, group):
    """Channel over mirrored groups: every neighbour and crossing of a mirrored pair has its mirror image.

    Over each group the pairs nest around one net that serves the whole group (the clock where there is one), so
    each net of a pair runs beside the mirror of its partner's neighbour. An empty slot on either side of that net
    keeps its swing off the pairs. The other nets that serve the whole group follow above two empty slots, and tracks
    that merely pass go on top above one more."""
    slots = list(tracks[0].slots) if tracks else []
    used = defaultdict(list)
    placed = set()
    top = 0
    for span in spans:
        inside = [t for t in tracks if t.net not in placed and any(span[0] <= p[1] <= span[1] for p in t.points)]
        names = {t.net for t in inside}
        single = sorted((t for t in inside if _partner(t.net)[0] not in names),
                        key=lambda t: (t.net != "ck", t.net))
        pairs = []
        for track in sorted(inside, key=lambda t: t.net):
            partner, _ = _partner(track.net)
            if partner in names and track.net < partner:
                pairs.append((track, next(t for t in inside if t.net == partner)))
        center = single[:1]
        middle = [None] + center + [None] if center and pairs else center
        order = [a for a, _ in pairs] + middle + [b for _, b in reversed(pairs)]
        others = [t for t in single if t not in center]
        # Stack this group's tiers from the lowest slot where all of them fit
        plan = [(track, offset) for offset, track in enumerate(order) if track]
        gap = 2 if order and others else 0
        plan += [(track, len(order) + gap + offset) for offset, track in enumerate(others)]
        for base in range(len(slots)):
            if base + len(order) + gap + len(others) > len(slots):
                raise AnofitError(f"the channel tiers of {group} do not fit")
            if all(_fits(used, slots[base + offset], *_span_of(track, span)) for track, offset in plan):
                break
        level = base
        for track, offset in plan:
            track.y, (track.x0, track.x1) = slots[base + offset], _span_of(track, span)
            used[track.y].append((track.x0, track.x1))
            placed.add(track.net)
            level = base + offset + 1
        top = max(top, level)
    rest = [t for t in tracks if t.net not in placed]
    passing = [t for t in rest if any(_span_of(t)[0] < b and a < _span_of(t)[1] for a, b in spans)]
    aside = [t for t in rest if t not in passing]
    fill(aside, group, used)
    if passing:
        fill(passing, group, used, lowest=slots[top + 1] if top + 1 < len(slots) else None)


def draw_routes(layout, bands, x_min, x_max):
    drawing = layout.drawing
    top = bands["latch_p"]["top"]

    # Tracks, vias and the stubs of the gate channels
    for track in layout.tracks:
        for column in track.columns:
            if not track.x0 - u(0.01) <= column[0] <= track.x1 + u(0.01):
                raise AnofitError(f"a column of {track.net} misses its track in {track.group}")
            drawing.via2(column[0], track.y)
            column[1] = track.y if column[1] is None else min(column[1], track.y)
            column[2] = track.y if column[2] is None else max(column[2], track.y)
        drawing.rect("m2", track.x0, track.y - TRACK_W // 2, track.x1, track.y + TRACK_W // 2)
        for point in track.points:
            if point[0] == "strip":
                drawing.via1(point[1], track.y)
            elif point[0] == "strip_at":
                drawing.via1(point[1], point[2])
            elif point[0] == "gate_up":
                _, xm, pad_top, gx0, gx1 = point
                drawing.rect("m1", xm - STUB_W // 2, pad_top - u(0.05), xm + STUB_W // 2, track.y)
                drawing.via1(xm, track.y)

    # Columns, stretched to the edge for ports
    for net, columns in layout.columns.items():
        for column in columns:
            x, y0, y1 = column
            if y0 is None:
                raise AnofitError(f"the metal3 column of {net} reaches no track")
            if net in PORT_TOP:
                column[2] = y1 = top
            if net in PORT_BOTTOM:
                column[1] = y0 = 0
            drawing.rect("m3", x - M3_W // 2, y0 - VIA2 // 2 - u(0.05), x + M3_W // 2, y1 + VIA2 // 2 + u(0.05))

    # Supplies: each rail or ring joins its net's column on a side that no rail of the other net blocks
    sides = defaultdict(list)
    joined = set()
    for net in ("vss", "vdd"):
        other = [r for n, rails in layout.rails.items() if n != net for r in rails]
        for rx0, ry0, rx1, ry1 in layout.rails[net]:
            ym = ry0 + RING_W // 2 if ry1 - ry0 > RAIL_H + u(0.1) else (ry0 + ry1) // 2
            options = []
            for side, x, near in ((0, layout.supply_x[net][0], rx0 + RING_W // 2),
                                  (1, layout.supply_x[net][1], rx1 - RING_W // 2)):
                low, high = min(x, near), max(x, near)
                if not any(oy0 <= ym <= oy1 and ox0 < high and low < ox1 for ox0, oy0, ox1, oy1 in other):
                    options.append((high - low, side, x, near))
            if not options:
                raise AnofitError(f"a {net} rail at y = {ym / UNIT:.2f} um is walled in by the other supply")
            # A rail open at both ends joins the two columns of its net
            for _, side, x, near in options:
                drawing.rect("m1", min(x, near) - u(0.2), ym - u(0.2), max(x, near) + u(0.2), ym + u(0.2))
                drawing.via1(x, ym)
                drawing.rect("m2", x - u(0.2), ym - u(0.2), x + u(0.2), ym + u(0.2))
                drawing.via2(x, ym)
                sides[(net, side)].append(ym)
            if len(options) == 2:
                joined.add(net)
    for net, ties in layout.ties.items():
        sides[(net, 0)] += [y for _, y, _ in ties]
    for net in ("vss", "vdd"):
        for side in (0, 1):
            ys = sides.get((net, side))
            if not ys:
                continue
            x = layout.supply_x[net][side]
            y0, y1 = min(ys), max(ys)
            if not layout.columns[net]:
                if net in PORT_BOTTOM:
                    y0 = 0
                if net in PORT_TOP:
                    y1 = top
            drawing.rect("m3", x - M3_W // 2, y0 - u(0.2), x + M3_W // 2, y1 + u(0.2))
            layout.columns[net].append([x, y0, y1])
    for net in ("vss", "vdd"):
        if len(layout.columns[net]) > 1 and net not in joined:
            raise AnofitError(f"{net} has a column at each edge and no rail that joins them")

    # Port labels on metal3 at the edge, or on the input tracks at the left
    for net in PORT_TOP + PORT_BOTTOM:
        x, y0, y1 = layout.columns[net][0]
        y = y1 if net in PORT_TOP else y0
        drawing.labels.append((net, "m3", x - M3_W // 2, y - u(0.1), x + M3_W // 2, y + u(0.1)))
    for track in layout.tracks:
        if track.group == "pairs.inputs":
            drawing.labels.append((track.net, "m2", track.x0, track.y - TRACK_W // 2, track.x0 + u(0.4),
                                   track.y + TRACK_W // 2))


def write_script(layout, plan, out_dir, block):
    drawing = layout.drawing
    lines = ["drc off", "snap internal", "addpath cells", f"load {block} -silent", "box 0 0 0 0"]
    for name, cell, x, y in drawing.instances:
        lines += [f"box position {x} {y}", f"getcell {cell} child 0 0", f"identify {name}"]
    for shape in drawing.shapes:
        lines.append(f"box values {shape.x0} {shape.y0} {shape.x1} {shape.y1}")
        lines.append(f"paint {shape.layer}")
    for index, (net, layer, x0, y0, x1, y1) in enumerate(drawing.labels, start=1):
        lines += [f"box values {x0} {y0} {x1} {y1}", f"label {net} c {layer}", f"port make {index}"]
    lines += [
        "select top cell",
        'set bb [box values]',
        'puts "ANOFIT BBOX [lindex $bb 0] [lindex $bb 1] [lindex $bb 2] [lindex $bb 3]"',
        "drc on", "drc check", "drc catchup",
        'set why [drc listall why]',
        'set n 0',
        'foreach {rule boxes} $why { incr n [llength $boxes]; puts "ANOFIT RULE [llength $boxes] $rule"; foreach b [lrange $boxes 0 7] { puts "ANOFIT AT $b" } }',
        'puts "ANOFIT DRC $n"',
        f"save {block}",
        f"gds write {block}.gds",
        'puts "ANOFIT DONE"',
        "quit -noprompt",
    ]
    script = out_dir / f"{block}.tcl"
    script.write_text("\n".join(lines) + "\n")
    return script

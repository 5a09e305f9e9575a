# Rows, rails, rings and common-centroid pairs

from collections import defaultdict

from .. import AnofitError
from .cells import cell_key, polarity, tap_layers
from .geometry import (DEV_SPACE, HVI_LEAST, NWELL_MARGIN, PAIR_SLOT, RAIL_H, RING_W, ROW_MARGIN, SLOT, SLOT_EDGE,
                       STEP_SPACE, STUB_W, TAP_GAP, UNDER_EDGE, UNDER_SLOT, Placed, Track, u)

SUPPLY = {"n": "vss", "p": "vdd"}


def supply(kind):
    return SUPPLY[polarity(kind)]


def spacing(left, right):
    # The kit grows the thick-oxide marker of a diffusion narrower than 0.47 um to 0.84 um inside its cell, but the
    # marker that joins two neighbours follows the diffusion itself, so such a device leaves a notch next to it
    heights = [cell.diff[1] - cell.diff[0] for cell in (left, right)]
    return STEP_SPACE if min(heights) < HVI_LEAST else DEV_SPACE


def device(layout, name, cell, x, y, nets=None):
    """Place one generated cell; its nets come from the layout's devices unless given."""
    placed = Placed(name, cell, x, y)
    if nets is None and name in layout.devices:
        nets = layout.devices[name][1:]
    if nets:
        placed.drain, placed.gate, placed.source = nets
    layout.placed.append(placed)
    layout.drawing.instances.append((name, cell.name, x, y))
    return placed


def tap_rail(layout, kind, x0, y0, x1, y1):
    diff, contact = tap_layers(kind)
    inset = u(0.12)
    drawing = layout.drawing
    net = supply(kind)
    drawing.rect(diff, x0, y0, x1, y1, net)
    drawing.rect(contact, x0 + inset, y0 + inset, x1 - inset, y1 - inset, net)
    drawing.rect("viali", x0 + inset, y0 + inset, x1 - inset, y1 - inset, net)
    drawing.rect("li", x0 + u(0.04), y0 + u(0.04), x1 - u(0.04), y1 - u(0.04), net)
    drawing.rect("m1", x0 + u(0.06), y0 + u(0.06), x1 - u(0.06), y1 - u(0.06), net)


def tap_ring(layout, kind, x0, y0, x1, y1):
    tap_rail(layout, kind, x0, y0, x1, y0 + RING_W)
    tap_rail(layout, kind, x0, y1 - RING_W, x1, y1)
    tap_rail(layout, kind, x0, y0, x0 + RING_W, y1)
    tap_rail(layout, kind, x1 - RING_W, y0, x1, y1)
    layout.rails[supply(kind)].append((x0, y0, x1, y1))
    if polarity(kind) == "p":
        layout.drawing.rect("nwell", x0 - NWELL_MARGIN, y0 - NWELL_MARGIN, x1 + NWELL_MARGIN, y1 + NWELL_MARGIN,
                            supply(kind))


def diffusion_base(y0, under):
    """Bottom of the diffusion in a row on a rail at y0, with under slots between the rail and the devices."""
    return y0 + RAIL_H + TAP_GAP + under * UNDER_SLOT


def row(layout, label, kind, segments, y0, cell_of, under=0, start=0):
    """Devices in a row above a rail at y0, left to right by segment.

    A segment is ("center", axis, names): centred on x = axis with its right half drawn mirrored; ("next", None,
    names): each after the one before; or ("aligned", centres, names): each on its centre, None for an empty one.
    The first device of a row that starts with "next" stands at start."""

    def gaps(cells_in_order):
        return [spacing(a, b) for a, b in zip(cells_in_order, cells_in_order[1:])]

    y_diff = diffusion_base(y0, under)
    placed_row = []
    x = None
    span = None
    for mode, where, names in segments:
        items = []
        for name in names:
            if name is None:
                items.append((None, None))
                continue
            if name not in layout.devices:
                raise AnofitError(f"the floorplan places {name}, which the topology does not have")
            if layout.kind(name) != kind:
                raise AnofitError(f"{name} is not a {kind} and cannot stand in a {kind} row")
            items.append((name, cell_of(name)))
        if mode == "center":
            spaces = gaps([c for _, c in items])
            width = sum(c.width for _, c in items) + sum(spaces)
            left = where - width // 2
            if x is not None and left < x:
                raise AnofitError(f"the centred group of {label} overlaps the devices before it")
            half = len(items) // 2
            for index, (name, cell) in enumerate(items):
                placed = device(layout, name, cell, left - cell.box[0], y_diff - cell.diff[0])
                # Draw the right half as the mirror image of the left. A device with an odd number of strips (an
                # even number of fingers) is its own mirror image, so only one with an even number swaps its nets.
                if index >= len(items) - half and len(cell.strips) % 2 == 0:
                    placed.swapped = not placed.swapped
                placed_row.append(placed)
                left = placed.right + (spaces[index] if index < len(spaces) else 0)
            x = placed_row[-1].right
            span = (placed_row[-len(items)].left, placed_row[-1].right)
        elif mode == "next":
            for name, cell in items:
                gap = gaps([placed_row[-1].cell, cell])[0] if placed_row else 0
                left = x + gap if x is not None else start
                placed = device(layout, name, cell, left - cell.box[0], y_diff - cell.diff[0])
                placed_row.append(placed)
                x = placed.right
        elif mode == "aligned":
            for center, (name, cell) in zip(where, items):
                if name is None:
                    continue
                left = center - (cell.width + 1) // 2
                if placed_row and left < placed_row[-1].right + spacing(placed_row[-1].cell, cell):
                    raise AnofitError(f"{name} stands too close to {placed_row[-1].name} in {label}")
                placed = device(layout, name, cell, left - cell.box[0], y_diff - cell.diff[0])
                placed_row.append(placed)
                x = placed.right
        else:
            raise AnofitError(f"{label}: no kind of segment {mode!r}")
    if not placed_row:
        raise AnofitError(f"{label}: a row without devices")
    x0 = min(p.left for p in placed_row) - ROW_MARGIN
    x1 = max(p.right for p in placed_row) + ROW_MARGIN
    return {"kind": kind, "row": placed_row, "x0": x0, "x1": x1, "span": span, "y_diff": y_diff}


def band(layout, name, rows, y0, under=0):
    """Rails under the rows of one band, supply strips down to them, and the band's tracks: the other source and
    drain nets over the devices or in the under slots, the gate nets in a channel above."""
    y_diff = diffusion_base(y0, under)
    over = defaultdict(list)
    gates = defaultdict(list)

    # One rail under neighbouring rows of one kind
    rails = []
    for info in sorted(rows, key=lambda info: info["x0"]):
        if rails and rails[-1][0] == info["kind"] and info["x0"] <= rails[-1][2] + u(2):
            rails[-1][2] = max(rails[-1][2], info["x1"])
        else:
            rails.append([info["kind"], info["x0"], info["x1"]])
    for kind, x0, x1 in rails:
        tap_rail(layout, kind, x0, y0, x1, y0 + RAIL_H)
        layout.rails[supply(kind)].append((x0, y0, x1, y0 + RAIL_H))
        if polarity(kind) == "p":
            top_cell = max(p.y + p.cell.box[3] for info in rows for p in info["row"] if info["kind"] == kind)
            layout.drawing.rect("nwell", x0 - NWELL_MARGIN, y0 - NWELL_MARGIN, x1 + NWELL_MARGIN, top_cell + u(0.1),
                                supply(kind))

    for info in rows:
        kind, placed_row = info["kind"], info["row"]
        net_of_rail = supply(kind)

        # Supply strips run down to the rail
        for placed in placed_row:
            for index, net in placed.strip_nets():
                if net == net_of_rail:
                    sx0, sy0, sx1, sy1 = placed.strip(index)
                    layout.drawing.rect("m1", sx0, y0 + RAIL_H - u(0.15), sx1, sy0 + u(0.05), net)
                else:
                    over[net].append((placed, index))
            gates[placed.gate].append(placed)

            # Bridge the gate pads of a device of several fingers
            if len(placed.cell.gates) > 1:
                layout.drawing.rect("m1", *placed.gate_span(), placed.gate)

    # Over-device slots first, then the under slots nearest the devices
    under_slots = tuple(y_diff - UNDER_EDGE - k * UNDER_SLOT for k in range(under))
    for net, pins in over.items():
        heights = [p.strip(i)[3] - p.strip(i)[1] for p, i in pins]
        most = min((h - 2 * SLOT_EDGE) // SLOT for h in heights)
        points = []
        for placed, index in pins:
            sx0, sy0, sx1, sy1 = placed.strip(index)
            points.append(("strip", (sx0 + sx1) // 2, sy0, sx0, sx1))
        slots = tuple(y_diff + SLOT_EDGE + k * SLOT for k in range(most + 1)) + under_slots
        layout.tracks.append(Track(net, f"{name}.over", slots=slots, points=points))

    # Gate channel above the rows
    pad_top = max(p.gate_span()[3] for info in rows for p in info["row"])
    base = pad_top + u(0.35)
    for net, pins in gates.items():
        points = []
        for placed in pins:
            gx0, gy0, gx1, gy1 = placed.gate_span()
            points.append(("gate_up", (gx0 + gx1) // 2, gy1, gx0, gx1))
        slots = tuple(base + k * SLOT for k in range(4 * len(gates) + 8))
        layout.tracks.append(Track(net, f"{name}.channel", slots=slots, points=points))
    spans = [info["span"] for info in rows if info["span"]]
    return {"x0": min(i["x0"] for i in rows), "x1": max(i["x1"] for i in rows), "y0": y0, "channel": base,
            "band": name, "kinds": [i["kind"] for i in rows], "spans": spans, "under": under}


# Common-centroid pair: two rows of unit devices in a tap ring, gates facing a shared channel
PATTERNS = ("DABBAD", "DBAABD")


def pair_keys(kind, w, l):
    """Cells of a pair block: units of two fingers and one-finger dummies, gates up and down."""
    return [cell_key(kind, w / 2, l, nf, top) for top in (True, False) for nf in (2, 1)]


def pair_width(kind, w, l, cells, least=0):
    """Width of a pair block, widened to least with equal room inside both ends of its ring."""
    unit = cells[cell_key(kind, w / 2, l, 2, True)].width
    dummy = cells[cell_key(kind, w / 2, l, 1, True)].width
    return max(2 * (RING_W + TAP_GAP) + 4 * unit + 2 * dummy + 5 * DEV_SPACE, least)


def pair_channel(kind, w, l, y0, cells):
    ybase = y0 + RING_W + TAP_GAP
    tops = []
    for nf in (1, 2):
        cell = cells[cell_key(kind, w / 2, l, nf, True)]
        tops.append(ybase - cell.diff[0] + max(g[3] for g in cell.gates))
    return max(tops) + u(0.40)


def common_centroid_pair(layout, name, kind, w, l, x0, y0, cells, units, inputs, drains, tail, channel0, least=0):
    """Units of sides A and B (units maps "A" and "B" to their four device names) in the patterns DABBAD and
    DBAABD, each row ended by dummies, in a tap ring at least as wide as least; returns the block with its rows,
    axis and channel."""
    wf = w / 2
    unit_top, unit_bottom = cells[cell_key(kind, wf, l, 2, True)], cells[cell_key(kind, wf, l, 2, False)]
    dummy_top, dummy_bottom = cells[cell_key(kind, wf, l, 1, True)], cells[cell_key(kind, wf, l, 1, False)]
    for side in "AB":
        if len(units[side]) != 4:
            raise AnofitError(f"the pair {name} needs four units of side {side}, not {len(units[side])}")
        for unit in units[side]:
            if unit not in layout.devices:
                raise AnofitError(f"the floorplan places {unit}, which the topology does not have")
    width = pair_width(kind, w, l, cells, least)
    inside = x0 + RING_W + TAP_GAP + (width - pair_width(kind, w, l, cells)) // 2
    net_of_ring = supply(kind)
    ybase = y0 + RING_W + TAP_GAP
    taken = {"A": 0, "B": 0, "D": 0}

    def place_pair_row(pattern, unit, dummy, y_diff):
        x = inside
        placed_row = []
        for letter in pattern:
            cell = dummy if letter == "D" else unit
            taken[letter] += 1
            if letter == "D":
                placed = device(layout, f"{name}_dummy_{taken['D']}", cell, x - cell.box[0], y_diff - cell.diff[0],
                                (net_of_ring, net_of_ring, net_of_ring))
            else:
                placed = device(layout, units[letter][taken[letter] - 1], cell, x - cell.box[0],
                                y_diff - cell.diff[0])
            placed_row.append(placed)
            x = placed.right + DEV_SPACE
        return placed_row

    # Lower row with gates on top, upper row with gates below in the mirrored pattern
    lower = place_pair_row(PATTERNS[0], unit_top, dummy_top, ybase)
    x_end = x0 + width - RING_W - TAP_GAP
    channel1 = channel0 + PAIR_SLOT
    pad_bottom_rel = min(min(g[1] for g in c.gates) - c.diff[0] for c in (unit_bottom, dummy_bottom))
    upper = place_pair_row(PATTERNS[1], unit_bottom, dummy_bottom, channel1 + u(0.40) - pad_bottom_rel)
    rows = (lower, upper)
    top_diff = max(p.y + p.cell.diff[1] for p in upper)
    x1 = x_end + TAP_GAP + RING_W
    y1 = top_diff + TAP_GAP + RING_W
    tap_ring(layout, kind, x0, y0, x1, y1)

    # Tie each dummy's strips and gate to the ring with narrow metal1 bars
    drawing = layout.drawing
    for placed_row in rows:
        for placed in (placed_row[0], placed_row[-1]):
            strips = [placed.strip(i) for i in range(len(placed.cell.strips))]
            gx0, gy0, gx1, gy1 = placed.gate_span()
            ym = (strips[0][1] + strips[0][3]) // 2
            if placed is placed_row[0]:
                drawing.rect("m1", x0 + RING_W - u(0.1), ym - u(0.25), strips[-1][2], ym + u(0.25), supply(kind))
            else:
                drawing.rect("m1", strips[0][0], ym - u(0.25), x1 - RING_W + u(0.1), ym + u(0.25), supply(kind))
            # A short gate leaves no room for the bar to it between the strips, so there the bar spans both strips
            room = strips[1][0] - strips[0][2]
            if room >= u(0.5) + 2 * u(0.14):
                xm = (strips[0][2] + strips[1][0]) // 2
                drawing.rect("m1", xm - u(0.25), min(gy0, ym), xm + u(0.25), max(gy1, ym), supply(kind))
            else:
                drawing.rect("m1", strips[0][0], min(gy0, ym), strips[-1][2], max(gy1, ym), supply(kind))

    # Bridge the two gate pads of each unit
    for placed_row in rows:
        for placed in placed_row[1:-1]:
            gx0, gy0, gx1, gy1 = placed.gate_span()
            drawing.rect("m1", gx0, gy0, gx1, gy1, placed.gate)

    block = {"name": name, "kind": kind, "x0": x0, "x1": x1, "y0": y0, "y1": y1, "rows": rows,
             "center": (x0 + x1) // 2, "channel": (channel0, channel1), "inputs": inputs, "drains": drains,
             "tail": tail}
    _pair_routes(layout, block)
    return block


def _pair_routes(layout, block):
    lower, upper = block["rows"]
    inputs, drains, tail = block["inputs"], block["drains"], block["tail"]
    x_left = block["x0"] + RING_W // 2
    x_right = block["x1"] - RING_W // 2

    # Slots over the rows, counted from the outer edge of each row. The two drains stand as far apart as the
    # diffusion lets them, up to 4 slots, since their coupling counts twice for a differential signal.
    lower_base = min(p.y + p.cell.diff[0] for p in lower)
    upper_top = max(p.y + p.cell.diff[1] for p in upper)
    height = min(p.cell.diff[1] - p.cell.diff[0] for p in lower + upper)
    apart = max(2, min(4, (height - 2 * SLOT_EDGE) // SLOT - 3))
    lower_slots = {tail: lower_base + SLOT_EDGE, drains[0]: lower_base + SLOT_EDGE + 3 * SLOT,
                   drains[1]: lower_base + SLOT_EDGE + (3 + apart) * SLOT}
    upper_slots = {tail: upper_top - SLOT_EDGE, drains[1]: upper_top - SLOT_EDGE - 3 * SLOT,
                   drains[0]: upper_top - SLOT_EDGE - (3 + apart) * SLOT}
    for placed_row, slots in ((lower, lower_slots), (upper, upper_slots)):
        for net, y in slots.items():
            points = []
            for placed in placed_row[1:-1]:
                for index, strip_net in placed.strip_nets():
                    if strip_net == net:
                        sx0, sy0, sx1, sy1 = placed.strip(index)
                        if not sy0 + SLOT_EDGE <= y <= sy1 - SLOT_EDGE:
                            raise AnofitError(f"the pair {block['name']} is too narrow for its {net} slot")
                        points.append(("strip_at", (sx0 + sx1) // 2, y))
            layout.tracks.append(Track(net, f"{block['name']}.over", y=y, x0=x_left, x1=x_right,
                                       points=points, fixed=True))

    # Gate stubs into the shared channel: the upper slot is inputs[0]
    channel0, channel1 = block["channel"]
    slot_of = {inputs[1]: channel0, inputs[0]: channel1}
    for placed_row, up in ((lower, True), (upper, False)):
        for placed in placed_row[1:-1]:
            gx0, gy0, gx1, gy1 = placed.gate_span()
            y = slot_of[placed.gate]
            # Lower stubs sit outward of each unit's centre and upper ones inward, so none overlap
            xm = (gx0 + gx1) // 2
            outward = 1 if xm > block["center"] else -1
            xm += outward * u(0.4) * (1 if up else -1)
            if up:
                layout.drawing.rect("m1", xm - STUB_W // 2, gy1 - u(0.05), xm + STUB_W // 2, y, placed.gate)
            else:
                layout.drawing.rect("m1", xm - STUB_W // 2, y, xm + STUB_W // 2, gy0 + u(0.05), placed.gate)
            layout.drawing.via1(xm, y, placed.gate)
    block["slots"] = slot_of

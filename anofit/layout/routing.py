# Tracks, columns and supplies

from collections import defaultdict

from .. import AnofitError
from .geometry import M3_PITCH, M3_W, RAIL_H, RING_W, SLOT, TRACK_GAP, TRACK_W, UNDER_SLOT, UNIT, VIA1, VIA2, u


class NoSlot(AnofitError):
    """A net found no slot in a slot group; the floorplan can widen that group and try again."""

    def __init__(self, group, net, message):
        super().__init__(message)
        self.group = group
        self.net = net


class ChannelFull(Exception):
    pass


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

    def search(self, start, y0, y1, low, high, axis=None):
        """The nearest free x to start, and its mirror about axis when one is given."""
        for step in range(400):
            for x in (start + step * (M3_PITCH // 4), start - step * (M3_PITCH // 4)):
                if not low <= x <= high or not self.free(x, y0, y1):
                    continue
                if axis is None:
                    return x, None
                mirror = 2 * axis - x
                if (x - axis) * (start - axis) < 0:
                    continue
                if abs(mirror - x) >= M3_PITCH and low <= mirror <= high and self.free(mirror, y0, y1):
                    return x, mirror
        return None, None


def _median(points):
    xs = sorted(p[1] for p in points if p[0] == "strip") or sorted(p[1] for p in points)
    return xs[len(xs) // 2]


def choose_columns(layout, bands, order, x_min, x_max, top, ports_top, ports_bottom):
    """Pick every metal3 column before any track is given a slot.

    The band whose entry holds "blocks" is the band of pair blocks: each block's tail and drains get mirrored
    columns between its two rows, and leave the block through one landing column above and one below."""
    tracks = defaultdict(list)
    for track in layout.tracks:
        tracks[track.net].append(track)
    columns = Columns()
    layout.columns = defaultdict(list)
    layout.supply_x = {"vss": (x_min + u(0.4), x_max - u(1.2)), "vdd": (x_min + u(1.2), x_max - u(0.4))}
    for pair in layout.supply_x.values():
        for x in pair:
            columns.claim(x, -u(1), top + u(1))

    def extent(names, net):
        y0 = min(bands[b]["bottom"] for b in names)
        y1 = max(bands[b]["top"] for b in names)
        if net in ports_top:
            y1 = top
        if net in ports_bottom:
            y0 = 0
        return y0, y1

    def place(net, partner, x, mirror, y0, y1):
        for this, where in ((net, x), (partner, mirror)):
            if this is not None:
                column = columns.claim(where, y0, y1)
                layout.columns[this].append(column)
                yield this, column

    done = set()
    pair_bands = [name for name in order if "blocks" in bands[name]]
    for band_name in pair_bands:
        blocks = bands[band_name]["blocks"]

        # Pair nets: a mirrored pair of columns joins the two rows of each block
        for block in blocks.values():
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
        for block in blocks.values():
            low, high = block["x0"] + u(1.0), block["x1"] - u(1.0)
            for net in (block["tail"], *block["drains"]):
                if net in done:
                    continue
                partner, _ = layout.partner(net)
                for side in ("below", "above"):
                    names = [b for b in {layout.band_of(t) for t in tracks[net] if not t.fixed}
                             if (order.index(b) < order.index(band_name)) == (side == "below")]
                    if not names:
                        continue
                    generic = [t for t in tracks[net] if layout.band_of(t) in names]
                    y0, y1 = extent(names + [band_name], net)
                    start = min(max(_median([p for t in generic for p in t.points]), low), high)
                    x, mirror = columns.search(start, y0, y1, low, high, block["center"] if partner else None)
                    if x is None:
                        raise AnofitError(f"no free landing column for net {net} {side} its pair block")
                    for this, column in place(net, partner, x, mirror, y0, y1):
                        fixed = [t for t in tracks[this] if t.fixed]
                        landing = (min(fixed, key=lambda t: t.y) if side == "below"
                                   else max(fixed, key=lambda t: t.y))
                        for track in [landing] + [t for t in tracks[this]
                                                  if not t.fixed and layout.band_of(t) in names]:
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
        if net in ("vdd", "vss") or net in done or all(t.fixed for t in tracks[net]):
            continue
        if len(tracks[net]) < 2 and net not in ports_top + ports_bottom:
            continue
        partner, axis_block = layout.partner(net)
        names = sorted({layout.band_of(t) for t in tracks[net]} | ({layout.band_of(t) for t in tracks[partner]}
                                                                   if partner else set()))
        y0, y1 = extent(names, net)
        axis = None
        if partner:
            axis = next(b["blocks"][axis_block]["center"] for b in bands.values()
                        if axis_block in b.get("blocks", {}))
        # The search starts over the net's drivers, so that a net serving a mirrored group crosses it in the channel
        start = _median([p for t in tracks[net] for p in t.points])
        x, mirror = columns.search(start, y0, y1, x_min + u(1.2), x_max - u(1.2), axis)
        if x is None:
            raise AnofitError(f"no free metal3 column for net {net}")
        for this, column in place(net, partner, x, mirror, y0, y1):
            for track in tracks[this]:
                track.columns.append(column)
        done.update({net, partner})


def assign_tracks(layout, bands):
    """Give each net of a row one slot over the devices and one in the gate channel."""
    for band_name, info in bands.items():
        if "blocks" in info:
            continue
        for group in (f"{band_name}.over", f"{band_name}.channel"):
            tracks = [t for t in layout.tracks if t.group == group]
            spans = info.get("spans") if group.endswith(".channel") else None
            if spans:
                fill_mirrored_channel(layout, tracks, spans, group)
            else:
                fill(layout, tracks, group)
        channel = [t for t in layout.tracks if t.group == f"{band_name}.channel"]
        info["used"] = (max(t.y for t in channel) - info["channel"]) // SLOT + 1
        if max(t.y for t in channel) + SLOT > info["top"]:
            raise ChannelFull(band_name, info["reserved"])


def _span_of(track, cover=None):
    xs = [p[1] for p in track.points] + [c[0] for c in track.columns]
    if cover:
        xs += list(cover)
    return min(xs) - VIA2, max(xs) + VIA2


def _fits(used, y, x0, x1):
    return all(x1 + TRACK_GAP <= a or b + TRACK_GAP <= x0 for a, b in used[y])


def fill(layout, tracks, group, used=None, lowest=None):
    """Left-edge assignment, most constrained first, mirrored pairs in one slot where they fit."""
    used = used if used is not None else defaultdict(list)
    by_net = {t.net: t for t in tracks}
    units, seen = [], set()
    for track in tracks:
        if track.net in seen:
            continue
        partner, _ = layout.partner(track.net)
        unit = [track] + ([by_net[partner]] if partner in by_net else [])
        seen.update(t.net for t in unit)
        units.append(unit)
    units.sort(key=lambda unit: (min(len(t.slots) for t in unit), min(p[1] for p in unit[0].points)))
    placed = {}
    while units:
        unit = units.pop(0)
        spans = [_span_of(t) for t in unit]
        apart = all(s1[1] + TRACK_GAP <= s2[0] or s2[1] + TRACK_GAP <= s1[0]
                    for i, s1 in enumerate(spans) for s2 in spans[i + 1:])
        slots = [y for y in unit[0].slots if all(y in t.slots for t in unit) and (lowest is None or y >= lowest)]
        if len(unit) == 1:
            # A net whose mirror partner is already placed takes a slot that is not next to the partner's, over the
            # devices or under them, where the two run side by side, if one is free: their coupling counts twice for
            # a differential signal
            partner = placed.get(layout.partner(unit[0].net)[0])
            if partner is not None:
                beside = [y for y in slots if abs(y - partner.y) in (SLOT, UNDER_SLOT) and spans[0][0] < partner.x1
                          and partner.x0 < spans[0][1]]
                slots = [y for y in slots if y not in beside] + beside
        for y in slots:
            if apart and all(_fits(used, y, a, b) for a, b in spans):
                for track, (a, b) in zip(unit, spans):
                    track.y, track.x0, track.x1 = y, a, b
                    used[y].append((a, b))
                    placed[track.net] = track
                break
        else:
            if len(unit) > 1:
                # Mirrored tracks that cannot share a slot take the nearest free ones apart
                units[:0] = [[track] for track in unit]
                continue
            taken = "; ".join(f"{t.net} {t.x0 / UNIT:.1f}-{t.x1 / UNIT:.1f} at {t.y / UNIT:.2f}"
                              for t in tracks if t.x1 > t.x0)
            raise NoSlot(group, unit[0].net, f"no free slot for {unit[0].net} {spans[0][0] / UNIT:.1f}-"
                         f"{spans[0][1] / UNIT:.1f} in {group}, where {taken}")
    return used


def fill_mirrored_channel(layout, tracks, spans, group):
    """Channel over mirrored groups: every neighbour and crossing of a mirrored pair has its mirror image.

    Over each group the pairs nest around one net that serves the whole group (one of layout.channel_centre where
    there is one), so each net of a pair runs beside the mirror of its partner's neighbour. An empty slot on either
    side of that net keeps its swing off the pairs, and without such a net an empty slot parts the innermost pair.
    The other nets that serve the whole group follow above two empty slots, and tracks that merely pass go on top
    above one more."""
    slots = list(tracks[0].slots) if tracks else []
    used = defaultdict(list)
    placed = set()
    top = 0
    for span in spans:
        inside = [t for t in tracks if t.net not in placed and any(span[0] <= p[1] <= span[1] for p in t.points)]
        names = {t.net for t in inside}
        single = sorted((t for t in inside if layout.partner(t.net)[0] not in names),
                        key=lambda t: (t.net not in layout.channel_centre, t.net))
        pairs = []
        for track in sorted(inside, key=lambda t: t.net):
            partner, _ = layout.partner(track.net)
            if partner in names and track.net < partner:
                pairs.append((track, next(t for t in inside if t.net == partner)))
        center = single[:1]
        # the innermost pair keeps an empty slot between its nets where no net serves the group
        middle = [None] + center + [None] if center and pairs else center or ([None] if pairs else [])
        order = [a for a, _ in pairs] + middle + [b for _, b in reversed(pairs)]
        others = [t for t in single if t not in center]
        # Stack this group's tiers from the lowest slot where all of them fit
        plan = [(track, offset) for offset, track in enumerate(order) if track]
        gap = 2 if order and others else 0
        plan += [(track, len(order) + gap + offset) for offset, track in enumerate(others)]
        for base in range(len(slots)):
            if base + len(order) + gap + len(others) > len(slots):
                raise NoSlot(group, plan[0][0].net, f"the channel tiers of {group} do not fit")
            if all(_fits(used, slots[base + offset], *_span_of(track, span)) for track, offset in plan):
                break
        level = base
        # Every gate stub of the nest rises from the devices below to the nest's top track, so that the stubs of
        # each net cross under every other track of the nest, as those of its mirror partner do
        nest_top = slots[base + len(order) - 1] if order else 0
        for track, offset in plan:
            track.y, (track.x0, track.x1) = slots[base + offset], _span_of(track, span)
            if offset < len(order):
                track.reach = nest_top
            used[track.y].append((track.x0, track.x1))
            placed.add(track.net)
            level = base + offset + 1
        top = max(top, level)
    rest = [t for t in tracks if t.net not in placed]
    passing = [t for t in rest if any(_span_of(t)[0] < b and a < _span_of(t)[1] for a, b in spans)]
    aside = [t for t in rest if t not in passing]
    fill(layout, aside, group, used)
    if passing:
        fill(layout, passing, group, used, lowest=slots[top + 1] if top + 1 < len(slots) else None)


def draw_routes(layout, top, ports_top, ports_bottom, port_groups):
    """Tracks, vias, stubs, columns and supply joins; labels on the ports at the edges and on the tracks of
    port_groups at their left ends."""
    drawing = layout.drawing

    # Tracks, vias and the stubs of the gate channels
    for track in layout.tracks:
        reach = max(track.y, track.reach)
        for column in track.columns:
            if not track.x0 - u(0.01) <= column[0] <= track.x1 + u(0.01):
                raise AnofitError(f"a column of {track.net} misses its track in {track.group}")
            drawing.via2(column[0], track.y, track.net)
            column[1] = track.y if column[1] is None else min(column[1], track.y)
            column[2] = track.y if column[2] is None else max(column[2], track.y)
        drawing.rect("m2", track.x0, track.y - TRACK_W // 2, track.x1, track.y + TRACK_W // 2, track.net)
        for point in track.points:
            if point[0] == "strip":
                _, xm, strip_bottom, sx0, sx1 = point
                # A track in an under slot reaches its strip through a metal1 extension below the diffusion
                if track.y < strip_bottom:
                    drawing.rect("m1", sx0, track.y - VIA1 // 2 - u(0.04), sx1, strip_bottom + u(0.05), track.net)
                drawing.via1(xm, track.y, track.net)
            elif point[0] == "strip_at":
                drawing.via1(point[1], point[2], track.net)
            elif point[0] == "gate_up":
                _, xm, pad_top, gx0, gx1 = point
                drawing.rect("m1", xm - u(0.13), pad_top - u(0.05), xm + u(0.13), reach, track.net)
                drawing.via1(xm, track.y, track.net)
                if reach > track.y:
                    # the end as wide as the via's landing, at the top of the nest
                    drawing.rect("m1", xm - VIA1 // 2, reach - VIA1 // 2 - u(0.04), xm + VIA1 // 2,
                                 reach + VIA1 // 2 + u(0.04), track.net)

    # Columns, stretched to the edge for ports
    for net, columns in layout.columns.items():
        for column in columns:
            x, y0, y1 = column
            if y0 is None:
                raise AnofitError(f"the metal3 column of {net} reaches no track")
            if net in ports_top:
                column[2] = y1 = top
            if net in ports_bottom:
                column[1] = y0 = 0
            drawing.rect("m3", x - M3_W // 2, y0 - VIA2 // 2 - u(0.05), x + M3_W // 2, y1 + VIA2 // 2 + u(0.05), net)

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
                drawing.rect("m1", min(x, near) - u(0.2), ym - u(0.2), max(x, near) + u(0.2), ym + u(0.2), net)
                drawing.via1(x, ym, net)
                drawing.rect("m2", x - u(0.2), ym - u(0.2), x + u(0.2), ym + u(0.2), net)
                drawing.via2(x, ym, net)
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
                if net in ports_bottom:
                    y0 = 0
                if net in ports_top:
                    y1 = top
            drawing.rect("m3", x - M3_W // 2, y0 - u(0.2), x + M3_W // 2, y1 + u(0.2), net)
            layout.columns[net].append([x, y0, y1])
    for net in ("vss", "vdd"):
        if len(layout.columns[net]) > 1 and net not in joined:
            raise AnofitError(f"{net} has a column at each edge and no rail that joins them")

    # Port labels on metal3 at the edge, or on the port tracks at the left
    for net in ports_top + ports_bottom:
        x, y0, y1 = layout.columns[net][0]
        y = y1 if net in ports_top else y0
        drawing.labels.append((net, "m3", x - M3_W // 2, y - u(0.1), x + M3_W // 2, y + u(0.1)))
    for track in layout.tracks:
        if track.group in port_groups:
            drawing.labels.append((track.net, "m2", track.x0, track.y - TRACK_W // 2, track.x0 + u(0.4),
                                   track.y + TRACK_W // 2))

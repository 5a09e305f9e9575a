# Comparator floorplan

from .. import AnofitError
from ..comparator import NMOS, PMOS, devices
from .cells import cell_key
from .geometry import M3_PITCH, NWELL_MARGIN, RING_W, ROW_MARGIN, SLOT, WELL_GAP, Layout, Track, u
from .primitives import band, common_centroid_pair, pair_channel, pair_keys, pair_width, row, spacing
from .routing import assign_tracks, choose_columns, draw_routes

# Bands from bottom to top. Each row has segments: a group centred over a pair block (its right half drawn
# mirrored), devices placed next along the row from the left, or devices on positions shared by the two latch rows.
# The long devices (the tail limiters and mp_eqd, the slow pull-up of eqd) stand in rows of their own at the left
# end of the latch bands, on rails of their own. The hold detector's pull-down stands between the shared positions
# and the NMOS latch, and the rest of the hold logic after the latch groups, where the bands have room.
BANDS = (
    ("edge", ((NMOS, (("center", "pp", ("mn_fold_dp", "mn_fold_mp", "mn_eq", "mn_fold_mn", "mn_fold_dn")),)),
              (PMOS, (("center", "pn", ("mp_load_p", "mp_load_n")),)))),
    ("pairs", ()),
    ("latch_n", ((NMOS, (("next", None, ("mn_tail", "mn_tail_switch")),)),
                 (NMOS, (("aligned", None, ("mn_eqd", "mn_enb", "mn_nor_a", "mn_nor_b", "mn_ckb", "mn_ck")),
                         ("next", None, ("mn_hold",)),
                         ("center", "pn", ("mn_outp", "mn_lx_p", "mn_lin_p", "mn_ltail", "mn_lin_n", "mn_lx_n",
                                           "mn_outn")),
                         ("next", None, ("mn_holdb", "mn_hold_diode")))))),
    ("latch_p", ((PMOS, (("next", None, ("mp_tail", "mp_eqd", "mp_tail_switch")),)),
                 (PMOS, (("aligned", None, ("mp_hold", "mp_enb", "mp_nor_a", "mp_nor_b", "mp_ckb", "mp_ck")),
                         ("center", "pn", ("mp_outp", "mp_rst_xp", "mp_rst_lp", "mp_lx_p", "mp_eq", "mp_lx_n",
                                           "mp_rst_ln", "mp_rst_xn", "mp_outn")),
                         ("next", None, ("mp_holdb",)))))),
)
# The pair blocks: group, kind, gate nets of sides A and B, drains and tail
PAIRS = {
    "pn": ("input_n", NMOS, ("inp", "inn"), ("an", "ap"), "tn"),
    "pp": ("input_p", PMOS, ("inp", "inn"), ("fp", "fn"), "tp"),
}
# Nets routed as mirror images of each other, and the block whose centre is the axis
MIRRORED = {"ap": ("an", "pn"), "xp": ("xn", "pn"), "lp": ("ln", "pn"), "outp": ("outn", "pn"), "fp": ("fn", "pp")}
# A pair block is at least wide enough for the mirrored columns that join its rows (1.2, 2.4 and 3.6 um either
# side of its axis), the landing columns of its nets above and below beyond them, and 1 um inside its ring
PAIR_LEAST_WIDTH = 2 * (u(3.6) + 3 * M3_PITCH + u(1.0) + RING_W)
# The net that the mirrored pairs of a gate channel nest around, where the group has it
CHANNEL_CENTRE = ("ck",)
PORT_TOP = ("clk", "outp", "outn", "vdd")
PORT_BOTTOM = ("vss",)
INPUTS = "pairs.inputs"


def fingers(group):
    if group.name in ("input_n", "input_p"):
        return 2
    return 2 if group.w > 4.0 else 1


def _unit_names(kind, inputs, count):
    prefix = "mn" if kind == NMOS else "mp"
    return {side: [f"{prefix}_{net}_{index}" for index in range(1, count + 1)] for side, net in zip("AB", inputs)}


def row_names():
    return [name for _, rows in BANDS for _, segments in rows for _, _, names in segments for name in names if name]


def keys(groups):
    """Every device cell that the floorplan needs."""
    plan = Floorplan(groups, {})
    found = {plan.key_of(name) for name in row_names()}
    for group_name, kind, *_ in PAIRS.values():
        group = groups[group_name]
        found.update(pair_keys(kind, group.w, group.l))
    return sorted(found, key=str)


class Floorplan:
    def __init__(self, groups, cells):
        self.groups = groups
        self.cells = cells
        found = devices({n: g.count for n, g in groups.items()})
        self.group_of = {d.name: d.group for d in found}
        self.topology = {d.name: (d.kind, d.drain, d.gate, d.source) for d in found}

    def key_of(self, name):
        if name not in self.group_of:
            raise AnofitError(f"the floorplan places {name}, which the topology does not have")
        group = self.groups[self.group_of[name]]
        nf = fingers(group)
        return cell_key(group.device, group.w / nf, group.l, nf, True)

    def cell_of(self, name):
        return self.cells[self.key_of(name)]

    def new_layout(self):
        layout = Layout(self.topology, MIRRORED)
        layout.group_band.update({name: "pairs" for name in PAIRS})
        layout.channel_centre = CHANNEL_CENTRE
        return layout

    def segments(self, segments, centers, aligned):
        resolved = []
        for mode, where, names in segments:
            if mode == "center":
                where = centers[where]
            elif mode == "aligned":
                where = aligned
            resolved.append((mode, where, names))
        return resolved

    def aligned_centers(self):
        """Centres of the shared positions of the digital devices next to the latch.

        Each position stands as close to the one before as the devices of every row allow (the wider spacing
        where neighbours differ in height), and the first one past the long row of its band."""
        rows = []
        for band_name, rows_spec in BANDS:
            before = None
            for kind, segments in rows_spec:
                aligned = [names for mode, _, names in segments if mode == "aligned"]
                if aligned:
                    rows.append((before, [self.cell_of(n) if n else None for n in aligned[0]]))
                elif all(mode == "next" for mode, *_ in segments):
                    before = row(self.new_layout(), band_name, kind, segments, 0, self.cell_of)["row"][-1]
        count = max(len(cells) for _, cells in rows)
        last = [(before.right, before.cell) if before else (ROW_MARGIN, None) for before, _ in rows]
        centers = []
        for index in range(count):
            center = 0
            for (right, cell), (_, cells) in zip(last, rows):
                if index < len(cells) and cells[index]:
                    gap = spacing(cell, cells[index]) if cell else 0
                    center = max(center, right + gap + (cells[index].width + 1) // 2)
            for number, (_, cells) in enumerate(rows):
                if index < len(cells) and cells[index]:
                    last[number] = (center + cells[index].width - (cells[index].width + 1) // 2, cells[index])
            centers.append(center)
        return centers

    def build(self, reserve=None, under=None):
        groups, cells = self.groups, self.cells
        reserve, under = reserve or {}, under or {}
        layout = self.new_layout()

        # Fix the pair blocks' x first: the other rows centre their groups on them
        widths = {name: pair_width(kind, groups[group].w, groups[group].l, cells, PAIR_LEAST_WIDTH)
                  for name, (group, kind, *_) in PAIRS.items()}
        n_x0 = widths["pp"] + WELL_GAP + NWELL_MARGIN
        centers = {"pn": n_x0 + widths["pn"] // 2, "pp": widths["pp"] // 2}

        aligned = self.aligned_centers()

        # Move both pairs right until the shared pitch ends before the centred groups
        shift = 0
        for band_name, rows_spec in BANDS:
            for kind, segments in rows_spec:
                modes = [mode for mode, *_ in segments]
                if "center" not in modes or modes.index("center") == 0:
                    continue
                lead = row(self.new_layout(), band_name, kind,
                           self.segments(segments[:modes.index("center")], centers, aligned), 0, self.cell_of)
                _, block, names = segments[modes.index("center")]
                items = [self.cell_of(name) for name in names]
                width = sum(c.width for c in items) + sum(spacing(a, b) for a, b in zip(items, items[1:]))
                end = lead["row"][-1].right + spacing(lead["row"][-1].cell, items[0])
                shift = max(shift, end - (centers[block] - width // 2))
        p_x0 = shift
        n_x0 += shift
        centers = {name: x + shift for name, x in centers.items()}

        # Move the NMOS pair right until the rows that share a band keep the well spacing between them
        for attempt in range(4):
            probe = self.new_layout()
            deficit = 0
            for band_name, rows_spec in BANDS:
                placed = sorted((row(probe, band_name, kind, self.segments(segments, centers, aligned), 0,
                                     self.cell_of) for kind, segments in rows_spec), key=lambda info: info["x0"])
                for left, right in zip(placed, placed[1:]):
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
        for band_name, rows_spec in BANDS:
            if band_name != "pairs":
                count_under = under.get(band_name, 0)
                rows = [row(layout, band_name, kind, self.segments(segments, centers, aligned), y, self.cell_of,
                            under=count_under) for kind, segments in rows_spec]
                info = band(layout, band_name, rows, y, under=count_under)
                kind = PMOS if PMOS in info["kinds"] else NMOS
                # Reserve two channel slots for each gate net of the row, or what the last pass used
                count = 2 * len({t.net for t in layout.tracks if t.group == f"{band_name}.channel"}) + 2
                if band_name in reserve:
                    count = min(count, reserve[band_name])
                info["reserved"] = count
                info["top"] = info["channel"] + count * SLOT
                info["bottom"] = y - (NWELL_MARGIN if kind == PMOS else 0)
                bands[band_name] = info
                y = info["top"] + (WELL_GAP if kind == PMOS else u(0.6))
                continue
            channel0 = max(pair_channel(kind, groups[group].w, groups[group].l, y, cells)
                           for group, kind, *_ in PAIRS.values())
            blocks = {}
            for name, x0 in (("pn", n_x0), ("pp", p_x0)):
                group, kind, inputs, drains, tail = PAIRS[name]
                blocks[name] = common_centroid_pair(
                    layout, name, kind, groups[group].w, groups[group].l, x0, y, cells,
                    _unit_names(kind, inputs, groups[group].count), inputs, drains, tail, channel0,
                    PAIR_LEAST_WIDTH)
            slot_of = blocks["pp"]["slots"]
            if slot_of != blocks["pn"]["slots"]:
                raise AnofitError("the two pair blocks' gate channels are not aligned")
            nblock, pblock = blocks["pn"], blocks["pp"]
            for net, yy in slot_of.items():
                layout.tracks.append(Track(net, INPUTS, y=yy, x0=-u(0.2), x1=nblock["x1"] - RING_W // 2,
                                           fixed=True, points=[]))
            bands["pairs"] = {"top": max(nblock["y1"], pblock["y1"]) + NWELL_MARGIN, "bottom": y - NWELL_MARGIN,
                              "blocks": blocks, "x0": p_x0 - NWELL_MARGIN, "x1": nblock["x1"]}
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
        order = [name for name, _ in BANDS]
        top = bands[order[-1]]["top"]
        choose_columns(layout, bands, order, x_min, x_max, top, PORT_TOP, PORT_BOTTOM)
        assign_tracks(layout, bands)
        draw_routes(layout, top, PORT_TOP, PORT_BOTTOM, (INPUTS,))
        return layout, {"bands": bands, "x_min": x_min, "x_max": x_max}

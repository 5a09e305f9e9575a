# Comparator floorplan

from .. import AnofitError
from ..comparator import NMOS, PMOS, devices
from .cells import cell_key
from .geometry import DEV_SPACE, NWELL_MARGIN, RING_W, ROW_MARGIN, SLOT, STEP_SPACE, WELL_GAP, Layout, Track, u
from .primitives import band, common_centroid_pair, pair_channel, pair_keys, pair_width, row, spacing
from .routing import assign_tracks, choose_columns, draw_routes

# Bands from bottom to top. Each row has segments: a group centred over a pair block (its right half drawn
# mirrored), devices placed next along the row from the left, or devices on the pitch shared by the two latch rows.
# The long devices (the tail limiters and the slow pull-up of eqd) stand in rows of their own at the left end of
# the latch bands, on rails of their own, so that the latch rows hold only the latch, the clock buffer and the logic.
BANDS = (
    ("edge", ((NMOS, (("center", "pp", ("mn_fold_dp", "mn_fold_mp", "mn_eq", "mn_fold_mn", "mn_fold_dn")),)),
              (PMOS, (("center", "pn", ("mp_load_p", "mp_load_n")),)))),
    ("pairs", ()),
    ("latch_n", ((NMOS, (("next", None, ("mn_tail", "mn_tail_switch")),)),
                 (NMOS, (("aligned", None, ("mn_enb", "mn_nor_a", "mn_nor_b", "mn_ckb", "mn_ck", "mn_eqd")),
                         ("center", "pn", ("mn_outp", "mn_lx_p", "mn_lin_p", "mn_ltail", "mn_lin_n", "mn_lx_n",
                                           "mn_outn")))))),
    ("latch_p", ((PMOS, (("next", None, ("mp_tail", "mp_tail_switch", "mp_eqd")),)),
                 (PMOS, (("aligned", None, ("mp_enb", "mp_nor_a", "mp_nor_b", "mp_ckb", "mp_ck")),
                         ("center", "pn", ("mp_outp", "mp_rst_xp", "mp_rst_lp", "mp_lx_p", "mp_eq", "mp_lx_n",
                                           "mp_rst_ln", "mp_rst_xn", "mp_outn")))))),
)
# The pair blocks: group, kind, gate nets of sides A and B, drains, tail, and the unit names of each side
PAIRS = {
    "pn": ("input_n", NMOS, ("inp", "inn"), ("an", "ap"), "tn"),
    "pp": ("input_p", PMOS, ("inp", "inn"), ("fp", "fn"), "tp"),
}
# Nets routed as mirror images of each other, and the block whose centre is the axis
MIRRORED = {"ap": ("an", "pn"), "xp": ("xn", "pn"), "lp": ("ln", "pn"), "outp": ("outn", "pn"), "fp": ("fn", "pp")}
PORT_TOP = ("clk", "outp", "outn", "vdd")
PORT_BOTTOM = ("vss",)
INPUTS = "pairs.inputs"


def fingers(group):
    if group.name in ("input_n", "input_p"):
        return 2
    return 2 if group.w > 4.0 else 1


def topology(groups):
    return {d.name: (d.kind, d.drain, d.gate, d.source) for d in devices({n: g.count for n, g in groups.items()})}


def _unit_names(kind, inputs, count):
    prefix = "mn" if kind == NMOS else "mp"
    return {side: [f"{prefix}_{net}_{index}" for index in range(1, count + 1)] for side, net in zip("AB", inputs)}


def row_names(bands=BANDS):
    return [name for _, rows in bands for _, segments in rows for _, _, names in segments for name in names]


def keys(groups):
    """Every device cell that the floorplan needs."""
    group_of = {d.name: d.group for d in devices({n: g.count for n, g in groups.items()})}
    found = set()
    for name in row_names():
        if name not in group_of:
            raise AnofitError(f"the floorplan places {name}, which the topology does not have")
        group = groups[group_of[name]]
        nf = fingers(group)
        found.add(cell_key(group.device, group.w / nf, group.l, nf, True))
    for group_name, kind, *_ in PAIRS.values():
        group = groups[group_name]
        found.update(pair_keys(kind, group.w, group.l))
    return sorted(found, key=str)


class Floorplan:
    def __init__(self, groups, cells):
        self.groups = groups
        self.cells = cells
        self.group_of = {d.name: d.group for d in devices({n: g.count for n, g in groups.items()})}

    def cell_of(self, name):
        if name not in self.group_of:
            raise AnofitError(f"the floorplan places {name}, which the topology does not have")
        group = self.groups[self.group_of[name]]
        nf = fingers(group)
        return self.cells[cell_key(group.device, group.w / nf, group.l, nf, True)]

    def new_layout(self):
        layout = Layout(topology(self.groups), MIRRORED)
        layout.group_band.update({name: "pairs" for name in PAIRS})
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

    def lead_end(self):
        """Where the shared pitch starts: past the rows that stand before it in the same bands."""
        start = ROW_MARGIN
        for band_name, rows in BANDS:
            for kind, segments in rows:
                if any(mode == "aligned" for mode, *_ in segments):
                    break
                if any(mode != "next" for mode, *_ in segments):
                    continue
                lead = row(self.new_layout(), band_name, kind, segments, 0, self.cell_of)
                start = max(start, lead["x1"] - ROW_MARGIN + STEP_SPACE)
        return start

    def build(self, reserve=None, under=None):
        groups, cells = self.groups, self.cells
        reserve, under = reserve or {}, under or {}
        layout = self.new_layout()

        # Fix the pair blocks' x first: the other rows centre their groups on them
        widths = {name: pair_width(kind, groups[group].w, groups[group].l, cells)
                  for name, (group, kind, *_) in PAIRS.items()}
        n_x0 = widths["pp"] + WELL_GAP + NWELL_MARGIN
        centers = {"pn": n_x0 + widths["pn"] // 2, "pp": widths["pp"] // 2}

        # Shared pitch of the digital devices next to the latch
        aligned_names = [n for _, rows in BANDS for _, segments in rows for mode, _, names in segments
                         if mode == "aligned" for n in names]
        pitch = max(self.cell_of(name).width for name in aligned_names) + DEV_SPACE
        aligned = (pitch, self.lead_end())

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
                end = max(p.right for p in lead["row"]) + STEP_SPACE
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
                    _unit_names(kind, inputs, groups[group].count), inputs, drains, tail, channel0)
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

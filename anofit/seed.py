# Equation-based seed

import hashlib
import math
from pathlib import Path

from . import AnofitError, equations as eq, runner, sizes
from .comparator import GROUPS, NMOS, PMOS

# Design targets of the plan, tighter than the limits so that sampled figures keep a margin
TARGET_SIGMA = 2.9e-3
TARGET_PAIR_SIGMA = 2.05e-3
TARGET_NOISE = 0.42e-3
TARGET_ENERGY = 3.2e-12
TARGET_GAIN = 5.0

# Threshold spread per um of the kit's mismatch model (sw_mm_vth0), V um
A_VT = {NMOS: 8.2e-3, PMOS: 12e-3}

BOLTZMANN = 1.380649e-23
GAMMA = 1.0
OVERDRIVE = 1e-3
PAIR_UNITS = 4
MAX_UNIT_WIDTH = 9.0
LENGTH_STEP = 0.5
PREAMP_ON = 50e-9

# Gate capacitance times this gives the switched capacitance with drains and wiring
SWITCHED_FACTOR = 2.0

# Groups that switch rail to rail once a cycle
SWITCHED = ("latch_tail", "latch_n", "latch_p", "latch_reset", "out_n", "out_p", "clk_n", "clk_p", "enable_n",
            "enable_p", "nor_p", "delay_n", "delay_p", "equalize_p", "equalize_n", "hold_n", "hold_p", "holdb_n",
            "holdb_p")
SEEDED = ("input_n", "input_p", "load_p", "fold_n", "latch_in")

COMMAND = "anofit seed comparator"


def _digest(path):
    try:
        return "sha256:" + hashlib.sha256(Path(path).read_bytes()).hexdigest()
    except FileNotFoundError:
        raise AnofitError(f"{path}: no such file") from None


def _ceil(value, step):
    return round(math.ceil(value / step - 1e-9) * step, 2)


class Record:
    """Sizes with the equation and numbers that chose each one."""

    def __init__(self):
        self.groups = {}
        self.figures = {}
        self.topology = {}
        self.inputs = {}
        self.placement = ""

    def size(self, group, key, value, method, equation):
        self.groups.setdefault(group, {})[key] = {"value": value, "method": method, "equation": equation}

    def figure(self, name, value, unit, equation):
        self.figures[name] = {"value": value, "unit": unit, "equation": equation}


def _at_density(table, length, vds, id_w):
    """Operating point of a device at a current density, from the gate-voltage sweep."""
    points = [table.at_vgs(length, vds, vgs) for vgs in table.vgs if vgs > 0]
    densities = [point["id_w"] for point in points]
    if not densities or id_w < min(densities) or id_w > max(densities):
        raise AnofitError(f"{id_w:.3g} A/um at L = {length} um lies outside the table")
    for low, high in zip(points, points[1:]):
        if low["id_w"] <= id_w <= high["id_w"]:
            share = (math.log(id_w) - math.log(low["id_w"])) / (math.log(high["id_w"]) - math.log(low["id_w"]))
            return {key: low[key] + share * (high[key] - low[key]) for key in low}
    raise AnofitError(f"the current density of the table does not rise with the gate voltage at L = {length} um")


def _gate(groups, nmos, pmos, vdd):
    """Gate capacitance of the groups that switch rail to rail, at full gate voltage; lengths past the table's
    ends take its end."""
    gate = 0.0
    for name in SWITCHED:
        group = groups[name]
        table = nmos if group.device == NMOS else pmos
        length = min(max(group.l, float(table.lengths[0])), float(table.lengths[-1]))
        gate += table.at_vgs(length, vdd / 2, vdd)["cgg_w"] * group.w * group.count
    return gate


def latch_node(groups, nmos, pmos, vdd):
    """Operating points of the cross-coupled pair at half the supply and the capacitance of one latch node: the
    gate capacitance of the pair times SWITCHED_FACTOR, which stands for the junctions and wiring left out."""
    cross_n, cross_p = groups["latch_n"], groups["latch_p"]
    at_n = nmos.at_vgs(cross_n.l, vdd / 2, vdd / 2)
    at_p = pmos.at_vgs(cross_p.l, vdd / 2, vdd / 2)
    return at_n, at_p, SWITCHED_FACTOR * (at_n["cgg_w"] * cross_n.w + at_p["cgg_w"] * cross_p.w)


def _regeneration(groups, nmos, pmos, vdd, gain):
    """Time constant and decision time of the cross-coupled pair at half the supply, each with its printed form."""
    cross_n, cross_p = groups["latch_n"], groups["latch_p"]
    at_n, at_p, c_node = latch_node(groups, nmos, pmos, vdd)
    gm_latch = at_n["gm_id"] * at_n["id_w"] * cross_n.w + at_p["gm_id"] * at_p["id_w"] * cross_p.w
    return (eq.solve(eq.TAU, eq.T, C=c_node, g_m_latch=gm_latch),
            eq.solve(eq.DECISION, eq.T, C=c_node, g_m_latch=gm_latch, V_dd=vdd, A_v=gain, V_in=OVERDRIVE))


def _pair(record, group, device):
    sigma_device = A_VT[device]
    area, form = eq.solve(eq.PAIR_AREA, eq.WL, A_vt=sigma_device, sigma=TARGET_PAIR_SIGMA)
    record.size(group, "count", PAIR_UNITS, "seed",
                "4 units a side, the common-centroid pattern of the pair block")
    length = _ceil(area / (PAIR_UNITS * MAX_UNIT_WIDTH), LENGTH_STEP)
    record.size(group, "l", length, "rounding",
                f"L = WL / (count x {MAX_UNIT_WIDTH} um) rounded up to {LENGTH_STEP} um, where {form} (um^2, A_vt in V um)")
    width, form = eq.solve(eq.UNIT_WIDTH, eq.W, WL=area, count=PAIR_UNITS, L=length)
    record.size(group, "w", _ceil(width, sizes.GRID_UM), "seed", form + f", rounded up to {sizes.GRID_UM} um")
    return PAIR_UNITS * _ceil(width, sizes.GRID_UM), length


def _mirror(record, group, device, table, current, gm_target, gm_in, share, vds):
    """Smallest length whose device, at the g_m asked, stays inside its share of the offset."""
    gm_id = gm_target / current
    for length in (value for value in table.lengths if value >= sizes.MIN_L_UM):
        point = table.at_gm_id(length, vds, gm_id)
        width = _ceil(current / point["id_w"], sizes.GRID_UM)
        if width < sizes.MIN_W_UM:
            continue
        sigma, form = eq.solve(eq.REFERRED, eq.sigma, A_vt=A_VT[device], WL=width * length, g_m_dev=gm_target,
                               g_m_in=gm_in)
        if sigma <= share:
            record.size(group, "count", 1, "seed", "one device a side")
            record.size(group, "l", float(length), "seed",
                        f"shortest table length with {form} within the {share * 1e3:.3g} mV share")
            record.size(group, "w", width, "seed",
                        f"W = I / (I_D/W) = {current:.4g} A / {point['id_w']:.4g} A/um at g_m/I_D = {gm_id:.4g} 1/V")
            return width, float(length), sigma, point
    raise AnofitError(f"no table length keeps {group} within its {share * 1e3:.3g} mV share of the offset")


def seed(limits=runner.LIMITS, tables_folder="build/tables", sizes_path="designs/comparator/sizes.toml",
         load_table=None):
    """Seed sizes and figures at the typical corner; returns the record."""
    if load_table is None:
        from . import tables
        load_table = lambda device, corner: tables.load(device, corner, folder=tables_folder)
    corner = runner.corner("tt", limits)
    carried = sizes.load(sizes_path)
    nmos, pmos = load_table(NMOS, corner.name), load_table(PMOS, corner.name)
    vdd = corner.vdd
    temp_k = corner.temp + 273.15
    record = Record()

    # Input pairs from their offset shares
    _pair(record, "input_n", NMOS)
    width_p, length_p = _pair(record, "input_p", PMOS)

    # Switched capacitance of the latch and logic, from gate capacitance at vdd
    switched = SWITCHED_FACTOR * _gate(carried, nmos, pmos, vdd)
    record.figure("switched_capacitance_ff", switched * 1e15, "fF",
                  f"C = {SWITCHED_FACTOR} x sum of gate capacitance of the groups {', '.join(SWITCHED)}")

    # Preamplifier current from what the energy target leaves
    energy_switch, _ = eq.solve(eq.ENERGY, eq.E, I=0, V_dd=vdd, T=PREAMP_ON, C=switched)
    current, form = eq.solve(eq.ENERGY, eq.I, E=TARGET_ENERGY, V_dd=vdd, T=PREAMP_ON, C=switched)
    if current <= 0:
        raise AnofitError(f"the switched capacitance alone uses {energy_switch * 1e12:.3g} pJ of the "
                          f"{TARGET_ENERGY * 1e12:.3g} pJ target")
    record.figure("preamp_current_ua", current * 1e6, "uA", form)

    # PMOS tail carries a quarter: its current is folded, so it costs twice
    side = current / 4 / 2
    point_p = _at_density(pmos, length_p, 1.0, side / width_p)
    gm_in = point_p["gm_id"] * side
    record.figure("gm_id_input_p", point_p["gm_id"], "1/V", f"table, I_D/W = {side / width_p:.4g} A/um")

    # Load and folding mirror from the gain target and the rest of the offset
    share = math.sqrt((TARGET_SIGMA**2 - TARGET_PAIR_SIGMA**2) / 3)
    gm_load = gm_in / TARGET_GAIN
    width_load, length_load, sigma_load, point_load = _mirror(
        record, "load_p", PMOS, pmos, side, gm_load, gm_in, share, 1.3)
    width_fold, length_fold, sigma_fold, point_fold = _mirror(
        record, "fold_n", NMOS, nmos, side, gm_load, gm_in, share, 1.0)
    gain, form = eq.solve(eq.GAIN, eq.A_v, g_m_in=gm_in, g_m_load=point_load["gm_id"] * side)
    record.figure("gain", gain, "", form)

    # Latch input pair behind the gain
    area, form = eq.solve(eq.LATCH_REFERRED, eq.WL, A_vt=A_VT[NMOS], sigma=share, A_v=gain)
    length_latch = 1.0
    record.size("latch_in", "count", 1, "seed", "one device a side")
    record.size("latch_in", "l", length_latch, "seed", "twice the least length, so the pair is not short-channel")
    width_latch = _ceil(area / length_latch, sizes.GRID_UM)
    record.size("latch_in", "w", width_latch, "seed", f"W = WL / L with {form}")
    sigma_latch, _ = eq.solve(eq.LATCH_REFERRED, eq.sigma, A_vt=A_VT[NMOS], WL=width_latch * length_latch, A_v=gain)

    # Offset at the low end, where the PMOS pair works alone
    sigma_pair, _ = eq.solve(eq.PAIR_SIGMA, eq.sigma, A_vt=A_VT[PMOS], WL=width_p * length_p)
    total, form = eq.solve(eq.TOTAL_OFFSET, eq.sigma, sigma_pair=sigma_pair, sigma_fold=sigma_fold,
                           sigma_load=sigma_load, sigma_latch=sigma_latch)
    record.figure("offset_sigma_mv", total * 1e3, "mV", form)

    # Noise over the output pole
    c_out = (point_load["cgg_w"] * width_load + nmos.at_vgs(length_latch, vdd / 2, 1.8)["cgg_w"] * width_latch)
    noise, form = eq.solve(eq.NOISE, eq.sigma, k_B=BOLTZMANN, T_K=temp_k, gamma=GAMMA, g_m_in=gm_in,
                           g_m_load=gm_load, g_m_fold=point_fold["gm_id"] * side, C_out=c_out)
    record.figure("noise_mv", noise * 1e3, "mV rms", form)

    # Regeneration of the cross-coupled pair at half the supply
    (tau, form_tau), (decision, form) = _regeneration(carried, nmos, pmos, vdd, gain)
    record.figure("regeneration_tau_ns", tau * 1e9, "ns", form_tau)
    record.figure("decision_time_ns", decision * 1e9, "ns", form)

    # Energy, and the dynamic preamplifier at the same noise
    energy, form = eq.solve(eq.ENERGY, eq.E, I=current, V_dd=vdd, T=PREAMP_ON, C=switched)
    record.figure("energy_pj", energy * 1e12, "pJ", form)
    swing = 2 * TARGET_GAIN / point_p["gm_id"]
    capacitance, form_c = eq.solve(eq.DYNAMIC_CAPACITANCE, eq.C, k_B=BOLTZMANN, T_K=temp_k, gamma=GAMMA,
                                   gm_id=point_p["gm_id"], Delta_V=swing, sigma=TARGET_NOISE)
    dynamic, form = eq.solve(eq.DYNAMIC_ENERGY, eq.E, C=capacitance, Delta_V=swing, V_dd=vdd)
    record.figure("dynamic_preamp_energy_pj", dynamic * 1e12, "pJ", f"{form}, where {form_c}")
    record.topology = {
        "preamplifier": "static",
        "reason": (f"the static preamplifier meets the {TARGET_ENERGY * 1e12:.3g} pJ target at "
                   f"{energy * 1e12:.3g} pJ, so it is kept. The dynamic integrator would need "
                   f"{(energy_switch + dynamic) * 1e12:.3g} pJ, but its outputs swing by {swing:.3g} V during "
                   "evaluation, so the latch sees a moving common mode, and it is the alternative only when the "
                   "energy target cannot be met"),
    }

    # Carry the rest with their own records
    for name, group in carried.items():
        if name in SEEDED:
            continue
        for key in ("w", "l", "count"):
            record.size(name, key, getattr(group, key), group.method, group.calculation)
    record.inputs = {"limits": _digest(limits), "sizes": _digest(sizes_path),
                     "tables": _digest(Path(tables_folder) / "manifest.toml")}
    return record


def _quote(text):
    return '"' + str(text).replace("\\", "\\\\").replace('"', '\\"') + '"'


def _number(value):
    return repr(round(float(value), 6)) if not isinstance(value, int) else str(value)


def write(record, path):
    """Write the record as TOML that the size reader accepts."""
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text(record))
    return path


def place(record, cells_dir):
    """Add the area and wiring of the record's own sizes; a placement that fails is written down, not dropped."""
    try:
        placed = placement(sizes.parse(text(record), "the seed"), cells_dir)
    except AnofitError as error:
        record.placement = f"failed: {error}"
        return False
    record.placement = "placed"
    record.figure("area_um2", placed["area_um2"], "um2", "width x height of the layout module's placement")
    record.figure("wiring_ff", placed["wiring_ff"], "fF",
                  "area and perimeter capacitance of the placement's li, m1, m2 and m3 shapes, from the kit's "
                  "Magic extraction rules")
    return True


def text(record):
    """The record as TOML that the size reader accepts."""
    lines = [f"# Generated by '{COMMAND}'; edit the equations in anofit/seed.py, not this file", ""]
    lines += ["[record]", f"command = {_quote(COMMAND)}", "", "[record.inputs]"]
    lines += [f"{_quote(name)} = {_quote(digest)}" for name, digest in sorted(record.inputs.items())]
    lines += ["", "[topology]"] + [f"{key} = {_quote(value)}" for key, value in record.topology.items()]
    if record.placement:
        lines += ["", "[placement]", f"status = {_quote(record.placement)}"]
    for name, figure in record.figures.items():
        lines += ["", f"[figure.{name}]", f"value = {_number(figure['value'])}", f"unit = {_quote(figure['unit'])}",
                  f"equation = {_quote(figure['equation'])}"]
    for name in GROUPS:
        if name not in record.groups:
            raise AnofitError(f"the seed has no sizes for group {name}")
        entry = record.groups[name]
        device = GROUPS[name][0]
        methods = sorted({entry[key]["method"] for key in ("w", "l", "count")})
        method = "seed" if "seed" in methods else methods[0]
        lines += ["", f"[group.{name}]", f"device = {_quote(device)}"]
        lines += [f"{key} = {_number(entry[key]['value'])}" for key in ("w", "l", "count")]
        reasons = list(dict.fromkeys(entry[key]["equation"] for key in ("w", "l", "count")))
        lines += [f"method = {_quote(method)}", f"calculation = {_quote('; '.join(reasons))}"]
        for key in ("w", "l", "count"):
            lines += ["", f"[group.{name}.size.{key}]", f"method = {_quote(entry[key]['method'])}",
                      f"equation = {_quote(entry[key]['equation'])}"]
    return "\n".join(lines) + "\n"


def _bisect(function, low, high, steps=60):
    """Root of a function that changes sign between low and high."""
    f_low = function(low)
    if f_low * function(high) > 0:
        return None
    for _ in range(steps):
        middle = (low + high) / 2
        if function(middle) * f_low > 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def _tail(pair_table, pair, tail_table, tail, vcm, vdd, kind):
    """Tail current and the pair's operating point, the tail limiter having its gate on the far rail."""
    width = pair.w * pair.count
    vds_pair = 1.0

    def current(node):
        vds = node if kind == NMOS else vdd - node
        return tail_table.at_vgs(tail.l, max(vds, float(tail_table.vds[0])), vdd)["id_w"] * tail.w

    def mismatch(node):
        gate = vcm - node if kind == NMOS else node - vcm
        try:
            point = _at_density(pair_table, pair.l, vds_pair, current(node) / 2 / width)
        except AnofitError:
            return 1.0 if current(node) / 2 / width < 1e-15 else -1.0
        return gate - point["vgs"]

    span = (float(tail_table.vds[0]), vcm - 0.05) if kind == NMOS else (vcm + 0.05, vdd - float(tail_table.vds[0]))
    node = _bisect(mismatch, *span)
    if node is None:
        return 0.0, None
    total = current(node)
    return total, _at_density(pair_table, pair.l, vds_pair, total / 2 / width)


# Nets that swing rail to rail once a cycle
SWITCHED_NETS = ("clk", "ckb", "ck", "tl", "xp", "xn", "lp", "ln", "outp", "outn", "en1", "en", "enb", "eqd", "hold",
                 "holdb")


def evaluate(groups, nmos, pmos, vdd, vcm, wiring=None):
    """The seed's equations at given sizes and common mode; figures in the units of the benches. wiring maps
    a net to its wiring capacitance; the switched nets' share is added to the switched capacitance."""
    figures = {}
    tail_n, point_n = _tail(nmos, groups["input_n"], nmos, groups["tail_n"], vcm, vdd, NMOS)
    tail_p, point_p = _tail(pmos, groups["input_p"], pmos, groups["tail_p"], vcm, vdd, PMOS)
    gm_n = point_n["gm_id"] * tail_n / 2 if point_n else 0.0
    gm_p = point_p["gm_id"] * tail_p / 2 if point_p else 0.0
    if gm_n + gm_p <= 0:
        raise AnofitError(f"neither pair conducts at {vcm} V common mode")
    figures["tail_n_ua"], figures["tail_p_ua"] = tail_n * 1e6, tail_p * 1e6

    # Folding mirror and loads at their currents
    load, fold = groups["load_p"], groups["fold_n"]
    load_current = tail_n / 2 + tail_p / 2
    gm_load = _at_density(pmos, load.l, 1.5, load_current / load.w)["gm_id"] * load_current
    gm_fold = _at_density(nmos, fold.l, 1.0, tail_p / 2 / fold.w)["gm_id"] * tail_p / 2 if tail_p > 0 else 0.0
    gain, _ = eq.solve(eq.GAIN_BOTH, eq.A_v, g_m_n=gm_n, g_m_p=gm_p, g_m_load=gm_load)
    figures["gain"] = gain

    # Offset of the block
    def spread(group):
        return math.sqrt(2) * A_VT[group.device] / math.sqrt(group.w * group.l * group.count)

    latch = groups["latch_in"]
    sigma_latch, _ = eq.solve(eq.LATCH_REFERRED, eq.sigma, A_vt=A_VT[NMOS], WL=latch.w * latch.l * latch.count,
                              A_v=gain)
    sigma, form = eq.solve(eq.OFFSET_BOTH, eq.sigma, s_n=spread(groups["input_n"]), s_p=spread(groups["input_p"]),
                           s_fold=spread(fold), s_load=spread(load), g_m_n=gm_n, g_m_p=gm_p, g_m_fold=gm_fold,
                           g_m_load=gm_load, sigma_latch=sigma_latch)
    figures["offset_sigma_mv"] = sigma * 1e3

    # Switched capacitance and energy
    switched = SWITCHED_FACTOR * _gate(groups, nmos, pmos, vdd) + sum((wiring or {}).get(net, 0.0) for net in SWITCHED_NETS)
    figures["switched_capacitance_ff"] = switched * 1e15
    energy, _ = eq.solve(eq.ENERGY, eq.E, I=tail_n + 2 * tail_p, V_dd=vdd, T=PREAMP_ON, C=switched)
    figures["energy_pj"] = energy * 1e12

    # Regeneration from the cross-coupled pair at half the supply
    _, (decision, _) = _regeneration(groups, nmos, pmos, vdd, gain)
    figures["decision_time_ns"] = decision * 1e9
    return figures


def placement(groups, cells_dir):
    """Area and wiring capacitance from the layout module's placement, before Magic draws it."""
    from . import layout

    drawn, plan = layout.place_sizes(groups, cells_dir)
    width, height = layout.extent(plan)
    capacitance = wiring_capacitance(drawn.drawing.shapes, layout.UNIT)
    return {"area_um2": width * height, "wiring_ff": capacitance * 1e15,
            "nets": net_wiring(drawn, layout.UNIT, layout.TRACK_W, layout.M3_W)}


def net_wiring(drawn, unit, track_width, column_width, tech=None):
    """Capacitance of each net's metal2 tracks and metal3 columns, in F; stubs and cells are left out."""
    values = layer_capacitance(tech)
    nets = {}
    for track in drawn.tracks:
        length = (track.x1 - track.x0) / unit
        area, perimeter = values["m2"]
        nets[track.net] = nets.get(track.net, 0.0) + (length * track_width / unit * area + 2 * length * perimeter) * 1e-18
    for net, columns in drawn.columns.items():
        for x, y0, y1 in columns:
            if y0 is None or y1 is None:
                continue
            length = (y1 - y0) / unit
            area, perimeter = values["m3"]
            nets[net] = nets.get(net, 0.0) + (length * column_width / unit * area + 2 * length * perimeter) * 1e-18
    return nets


# Routing layers and their names in the kit's Magic extraction rules
WIRING_LAYERS = {"li": "locali", "m1": "metal1", "m2": "metal2", "m3": "metal3"}


def layer_capacitance(tech=None):
    """Area (aF/um^2) and perimeter (aF/um) capacitance of each routing layer to substrate, the first
    (nominal) extraction style of the kit's Magic technology file."""
    from . import kit

    path = Path(tech) if tech else kit.root() / kit.NAME / "libs.tech/magic/sky130A.tech"
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise AnofitError(f"{path}: no such file") from None
    values = {}
    for layer, name in WIRING_LAYERS.items():
        found = {}
        for kind in ("defaultareacap", "defaultperimeter"):
            for line in text.splitlines():
                words = line.split()
                if len(words) == 4 and words[0] == kind and words[2] == name:
                    try:
                        found[kind] = float(words[3])
                    except ValueError:
                        raise AnofitError(f"{path}: {line.strip()!r} has no number") from None
                    break
            else:
                raise AnofitError(f"{path}: no {kind} line for {name}")
        values[layer] = (found["defaultareacap"], found["defaultperimeter"])
    return values


def wiring_capacitance(shapes, unit, tech=None):
    """Capacitance to substrate of the routing shapes, in F; overlaps are counted twice."""
    values = layer_capacitance(tech)
    total = 0.0
    for shape in shapes:
        if shape.layer not in values:
            continue
        width, height = (shape.x1 - shape.x0) / unit, (shape.y1 - shape.y0) / unit
        area, perimeter = values[shape.layer]
        total += (width * height * area + 2 * (width + height) * perimeter) * 1e-18
    return total

# Layout: device cells, rows and routing drawn by Magic from a block's floorplan

import re
import shutil
from pathlib import Path

from .. import AnofitError, bounds, kit
from . import comparator
from .cells import generate_cells, read_cell
from .geometry import M3_W, TRACK_W, UNIT, Shape
from .magic import run_magic, write_script
from .routing import ChannelFull, NoSlot

FLOORPLANS = {"comparator": comparator}
PASSES = 16


def floorplan(block):
    if block not in FLOORPLANS:
        raise AnofitError(f"no floorplan for block {block}")
    return FLOORPLANS[block]


def bounds_path(block):
    return Path("designs") / block / "bounds.toml"


def keys(groups, block="comparator"):
    return floorplan(block).keys(groups)


def place(groups, cells, block="comparator", limits=None):
    """Place and route in a few passes: each gate channel shrinks to the slots that the routing used, and a band
    whose source and drain nets find no slot over the devices gets one more under slot. Sizes outside the block's
    bounds stop it."""
    bounds.check(groups, limits if limits is not None else bounds.load(bounds_path(block)))
    return _place(groups, cells, block)


def _place(groups, cells, block):
    plan = floorplan(block).Floorplan(groups, cells)
    reserve, under = {}, {}
    last = None
    for attempt in range(PASSES):
        try:
            layout, placement = plan.build(reserve, under)
        except ChannelFull as full:
            band_name, reserved = full.args
            reserve[band_name] = reserved + 1
            continue
        except NoSlot as missing:
            band_name, kind = missing.group.split(".")
            if kind != "over":
                raise
            under[band_name] = under.get(band_name, 0) + 1
            last = missing
            continue
        used = {name: info["used"] for name, info in placement["bands"].items() if "used" in info}
        if all(reserve.get(name) == count for name, count in used.items()):
            return layout, placement
        reserve = used
    if last is not None:
        raise AnofitError(f"no placement in {PASSES} passes, and the last net without a slot was {last.net}: {last}")
    raise AnofitError(f"the gate channels did not settle in {PASSES} routing passes")


def place_sizes(groups, cells_dir, block="comparator", limits=None):
    """Generate the device cells of a size set into an empty cells_dir, then place and route it."""
    limits = limits if limits is not None else bounds.load(bounds_path(block))
    bounds.check(groups, limits)

    # Start from an empty folder, because every cell is written anew
    cells_dir = Path(cells_dir)
    if cells_dir.exists():
        shutil.rmtree(cells_dir)
    cells_dir.mkdir(parents=True)
    needed = keys(groups, block)
    print(f"layout: generating {len(needed)} device cells with the kit's generators")
    cells = generate_cells(needed, cells_dir)
    return _place(groups, cells, block)


def extent(placement):
    """Width and height of the placement in um, before Magic draws it."""
    bands = placement["bands"].values()
    return ((placement["x_max"] - placement["x_min"]) / UNIT,
            (max(band["top"] for band in bands) - min(band["bottom"] for band in bands)) / UNIT)


def draw(groups, out_dir, block="comparator", limits=None):
    print(f"layout: kit {kit.root() / kit.NAME}")
    out_dir = Path(out_dir)
    for stale in (out_dir / f"{block}.mag", out_dir / f"{block}.gds"):
        stale.unlink(missing_ok=True)
    layout, placement = place_sizes(groups, out_dir / "cells", block, limits)
    width, height = extent(placement)
    print(f"layout: placed {block} in {width:.2f} x {height:.2f} um")
    script = write_script(layout.drawing, out_dir, block)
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

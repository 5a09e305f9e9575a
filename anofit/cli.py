# anofit command line

import argparse
import sys
from pathlib import Path

from . import AnofitError, netlist, sizes

BLOCKS = ("comparator",)


def _sizes_path(block):
    return Path("designs") / block / "sizes.toml"


def cmd_netlist(args):
    source = args.sizes or _sizes_path(args.block)
    groups = sizes.load(source)
    out = Path(args.out or Path("build/designs") / args.block / f"{args.block}.spice")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(netlist.spice(groups, str(source)))
    print(f"netlist: {len(groups)} device groups from {source} -> {out}")


def cmd_layout(args):
    from . import layout

    source = args.sizes or _sizes_path(args.block)
    groups = sizes.load(source)
    out = Path(args.out or "build/layout")
    layout.draw(groups, out, args.block)


def parser():
    top = argparse.ArgumentParser(prog="anofit", description="sizes analog blocks on sky130")
    commands = top.add_subparsers(dest="command", required=True)

    make = commands.add_parser("netlist", help="write the schematic netlist from sizes.toml")
    make.add_argument("block", choices=BLOCKS)
    make.add_argument("--sizes", help="size file (default designs/BLOCK/sizes.toml)")
    make.add_argument("--out", help="netlist to write (default build/designs/BLOCK/BLOCK.spice)")
    make.set_defaults(run=cmd_netlist)

    draw = commands.add_parser("layout", help="write the Magic script and draw the layout")
    draw.add_argument("block", choices=BLOCKS)
    draw.add_argument("--sizes", help="size file (default designs/BLOCK/sizes.toml)")
    draw.add_argument("--out", help="layout folder (default build/layout)")
    draw.set_defaults(run=cmd_layout)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        args.run(args)
    except AnofitError as error:
        print(f"anofit: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())

# Process kit

import os
from pathlib import Path

from . import AnofitError

DEFAULT_ROOT = "/opt/pdk"
NAME = "sky130A"
LIBRARY = "libs.tech/combined/sky130.lib.spice"
MAGICRC = "libs.tech/magic/sky130A.magicrc"

# The deck line that every committed deck carries, with its section after it
DECK_LIBRARY = f"$PDK_ROOT/{NAME}/{LIBRARY}"


def root():
    """The kit root: PDK_ROOT when it is set, else the default, checked before any tool runs."""
    value = os.environ.get("PDK_ROOT")
    folder = Path(value) if value else Path(DEFAULT_ROOT)
    told = f"PDK_ROOT is {value}" if value else f"PDK_ROOT is unset, so the default {DEFAULT_ROOT} was tried"
    for part in (LIBRARY, MAGICRC):
        path = folder / NAME / part
        if not path.is_file():
            raise AnofitError(f"the {NAME} kit is not found: no {path} ({told}; set PDK_ROOT to the folder that holds {NAME})")
    return folder


def library():
    return root() / NAME / LIBRARY


def magicrc():
    return root() / NAME / MAGICRC


def environment(**extra):
    """The environment for a tool that anofit starts, with the kit root that anofit uses."""
    return dict(os.environ, PDK_ROOT=str(root()), PDK=NAME, **extra)

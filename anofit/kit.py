# Process kit

import os
import tempfile
from pathlib import Path

from . import AnofitError

DEFAULT_ROOT = "/opt/pdk"
NAME = "sky130A"
LIBRARY = "libs.tech/combined/sky130.lib.spice"
MAGICRC = "libs.tech/magic/sky130A.magicrc"
SPINIT = "libs.tech/ngspice/spinit"

# Folder of the .spiceinit that every ngspice run of anofit reads, under the working folder
USERINIT = Path("build/ngspice")

# The deck line that every committed deck carries, with its section after it
DECK_LIBRARY = f"$PDK_ROOT/{NAME}/{LIBRARY}"


def _told():
    value = os.environ.get("PDK_ROOT")
    return f"PDK_ROOT is {value}" if value else f"PDK_ROOT is unset, so the default {DEFAULT_ROOT} was tried"


def root():
    """The kit root: PDK_ROOT when it is set, else the default, checked before any tool runs."""
    value = os.environ.get("PDK_ROOT")
    folder = Path(value) if value else Path(DEFAULT_ROOT)
    told = _told()
    for part in (LIBRARY, MAGICRC):
        path = folder / NAME / part
        if not path.is_file():
            raise AnofitError(f"the {NAME} kit is not found: no {path} ({told}; set PDK_ROOT to the folder that holds {NAME})")
    return folder


def library():
    return root() / NAME / LIBRARY


def magicrc():
    return root() / NAME / MAGICRC


def spinit():
    """The kit's own ngspice start-up file, which sets ngbehavior=hsa and ng_nomodcheck."""
    path = root() / NAME / SPINIT
    if not path.is_file():
        raise AnofitError(f"the {NAME} kit has no ngspice start-up file: no {path} ({_told()}; set PDK_ROOT to a "
                          f"complete {NAME} kit)")
    return path


def userinit(folder=USERINIT):
    """Write the kit's spinit as .spiceinit into folder, unless it is there already, and return the absolute folder."""
    text = spinit().read_bytes()
    folder = Path(folder).resolve()
    target = folder / ".spiceinit"
    if target.is_file() and target.read_bytes() == text:
        return folder

    # Write beside it and rename, because a parallel run may be reading the old file
    folder.mkdir(parents=True, exist_ok=True)
    with tempfile.NamedTemporaryFile(dir=folder, prefix=".spiceinit.", delete=False) as partial:
        partial.write(text)
    os.chmod(partial.name, 0o644)
    os.replace(partial.name, target)
    return folder


def environment(**extra):
    """The environment for a tool that anofit starts, with the kit root that anofit uses."""
    return dict(os.environ, PDK_ROOT=str(root()), PDK=NAME, **extra)


def ngspice_environment(**extra):
    """The environment for ngspice, which then reads the kit's spinit from SPICE_USERINIT_DIR."""
    # ngspice prefers a .spiceinit in its working folder to this one, so a run folder must hold none. It reads none
    # from HOME while the variable is set.
    return environment(SPICE_USERINIT_DIR=str(userinit()), **extra)

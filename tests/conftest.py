# Shared test fixtures

import os
import subprocess
import sys
from pathlib import Path

import pytest

from anofit import kit

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "build" / "designs" / "comparator" / "comparator.spice"
EXTRACTED = ROOT / "build" / "extracted" / "comparator.spice"
LOG_TAIL = 20


def build(command):
    print(f"tests: running {' '.join(command)}", flush=True)
    result = subprocess.run(
        command, cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True, env=kit.environment()
    )
    if result.returncode:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-LOG_TAIL:])
        pytest.fail(f"{' '.join(command)} failed with exit {result.returncode}:\n{tail}", pytrace=False)


# Run from the repository root, where the decks' relative paths hold
@pytest.fixture(scope="module")
def project_root():
    previous = Path.cwd()
    os.chdir(ROOT)
    yield
    os.chdir(previous)


# Build afresh, so a netlist left from an older layout is never judged
@pytest.fixture(scope="session")
def schematic_netlist():
    build([sys.executable, "-m", "anofit", "netlist", "comparator"])
    return SCHEMATIC


@pytest.fixture(scope="session")
def extracted_netlist(schematic_netlist):
    EXTRACTED.unlink(missing_ok=True)
    build([sys.executable, "-m", "anofit", "layout", "comparator"])
    build(["signoff", "extract", "signoff/comparator.toml", "comparator"])
    if not EXTRACTED.exists():
        pytest.fail(f"signoff extract ended without writing {EXTRACTED}", pytrace=False)
    return EXTRACTED

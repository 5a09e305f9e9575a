# Shared test fixtures

import fcntl
import os
import subprocess
from pathlib import Path

import pytest

from anofit import kit

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "build" / "designs" / "comparator" / "comparator.spice"
EXTRACTED = ROOT / "build" / "extracted" / "comparator.spice"
REDUCED = ROOT / "build" / "reduced" / "comparator.spice"
BUILD_LOCK = ROOT / "build" / "tests.lock"
LOG_TAIL = 20


# Each test worker runs one ngspice at a time, so the workers together keep one run a core
def pytest_configure(config):
    if os.environ.get("PYTEST_XDIST_WORKER") and "ANOFIT_WORKERS" not in os.environ:
        os.environ["ANOFIT_WORKERS"] = "1"


def make(target):
    """Make a build target under a lock, so that test workers never write one path twice."""
    BUILD_LOCK.parent.mkdir(parents=True, exist_ok=True)
    with open(BUILD_LOCK, "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        print(f"tests: make {target}", flush=True)
        result = subprocess.run(
            ["make", "-s", target], cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True,
            env=kit.environment(),
        )
    if result.returncode:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-LOG_TAIL:])
        pytest.fail(f"make {target} failed with exit {result.returncode}:\n{tail}", pytrace=False)


# Run from the repository root, where the decks' relative paths hold
@pytest.fixture(scope="module")
def project_root():
    previous = Path.cwd()
    os.chdir(ROOT)
    yield
    os.chdir(previous)


# make builds again whatever is older than its inputs, so a netlist left from an older layout is never judged
@pytest.fixture(scope="session")
def schematic_netlist():
    make("netlist")
    return SCHEMATIC


def built(target, path):
    make(target)
    if not path.exists():
        pytest.fail(f"make {target} ended without writing {path}", pytrace=False)
    return path


@pytest.fixture(scope="session")
def extracted_netlist():
    return built("extract", EXTRACTED)


@pytest.fixture(scope="session")
def reduced_netlist():
    return built("reduce", REDUCED)

# Size file errors

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

# case file, a word the message must carry
BAD = [
    ("missing_key.toml", "key l is missing"),
    ("negative_width.toml", "not positive"),
    ("off_grid_width.toml", "grid"),
    ("narrow_width.toml", "below"),
    ("unknown_device.toml", "nokit_nfet"),
    ("unknown_group.toml", "unknown group spare_p"),
    ("missing_group.toml", "group enable_p is missing"),
    ("not_toml.toml", "not valid TOML"),
    # absent.toml is never written
    ("absent.toml", "no such file"),
]


def netlist(sizes, out):
    command = [sys.executable, "-m", "anofit", "netlist", "comparator", "--out", str(out)]
    if sizes is not None:
        command += ["--sizes", str(sizes)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("case, words", BAD, ids=[case for case, _ in BAD])
def test_bad_sizes_stop_with_one_line(case, words, tmp_path):
    out = tmp_path / "comparator.spice"
    result = netlist(CASES / case, out)

    assert result.returncode == 2, result.stderr
    lines = result.stderr.splitlines()
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith("anofit: ")
    assert words in lines[0]
    assert not out.exists()


def test_committed_sizes_give_netlist(tmp_path):
    out = tmp_path / "comparator.spice"
    result = netlist(None, out)

    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    assert ".subckt comparator" in out.read_text()


def test_dump_reads_back():
    print("sizes: a dumped size set reads back equal, quotes and backslashes included")
    import dataclasses

    from anofit import sizes as sizes_module

    groups = sizes_module.load(Path(__file__).resolve().parent.parent / "designs/comparator/sizes.toml")
    groups["clk_n"] = dataclasses.replace(groups["clk_n"], calculation='a "quoted" \\ note')
    assert sizes_module.parse(sizes_module.dump(groups, "test")) == groups

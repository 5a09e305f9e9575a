# Layout command errors

import os
import subprocess
import sys
from pathlib import Path

import pytest

from anofit import AnofitError
from anofit.layout import read_cell

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
FIXTURES = Path(__file__).resolve().parent / "fixtures"


def layout(out, env):
    command = [sys.executable, "-m", "anofit", "layout", "comparator", "--out", str(out)]
    return subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)


def fake_magic(folder, body):
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "magic"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(0o755)
    return folder


def environment(path):
    env = dict(os.environ)
    env["PATH"] = f"{path}{os.pathsep}{env.get('PATH', '')}"
    return env


def test_magic_failure_stops_with_log_tail(tmp_path):
    print("layout: a Magic that fails must stop the command with its log's last lines")
    out = tmp_path / "layout"
    out.mkdir()
    (out / "comparator.gds").write_text("left from an older run")
    bin_dir = fake_magic(tmp_path / "bin", "echo reading the kit\necho 'Error: cannot open sky130A.tech'\nexit 1\n")
    result = layout(out, environment(bin_dir))

    assert result.returncode == 2, result.stderr
    assert result.stderr.startswith("anofit: magic failed")
    assert "cannot open sky130A.tech" in result.stderr
    assert not (out / "comparator.gds").exists()


def test_magic_that_stops_early_fails(tmp_path):
    print("layout: a Magic run that never reaches its last line is a failure, not a partial layout")
    out = tmp_path / "layout"
    bin_dir = fake_magic(tmp_path / "bin", "echo drawing\nexit 0\n")
    result = layout(out, environment(bin_dir))

    assert result.returncode == 2, result.stderr
    assert "magic failed" in result.stderr
    assert not (out / "comparator.gds").exists()


def test_missing_magic_fails(tmp_path):
    print("layout: no magic on PATH")
    env = dict(os.environ)
    env["PATH"] = str(tmp_path)
    result = layout(tmp_path / "layout", env)

    assert result.returncode == 2
    assert "magic is not on PATH" in result.stderr


def test_garbled_device_cell_fails():
    print("layout: a device cell without its gate layer")
    with pytest.raises(AnofitError, match="no mvnmos gate"):
        read_cell(("nfet_g5v0d10v5", 1.0, 0.5, 1, True), "garbled", CASES / "garbled_device.mag")


def test_device_cell_with_wrong_strips_fails():
    print("layout: a device cell whose strips do not fit its fingers")
    with pytest.raises(AnofitError, match="source and drain strips"):
        read_cell(("nfet_g5v0d10v5", 1.0, 0.5, 2, True), "one_finger", FIXTURES / "one_finger_device.mag")


def test_one_finger_cell_reads():
    print("layout: the strips and gate pad of a one-finger cell")
    cell = read_cell(("nfet_g5v0d10v5", 1.0, 0.5, 1, True), "one_finger", FIXTURES / "one_finger_device.mag")

    assert len(cell.strips) == 2
    assert cell.strips[0][0] < cell.strips[1][0]
    assert len(cell.gates) == 1
    assert cell.gates[0][1] > cell.diff[1]


def test_floorplan_without_a_device_fails(tmp_path, monkeypatch):
    print("layout: a transistor of the topology left out of the floorplan")
    from anofit import layout as layout_module, sizes
    from anofit.layout import comparator as floorplan

    groups = sizes.load(ROOT / "designs/comparator/sizes.toml")
    cells = layout_module.generate_cells(layout_module.keys(groups), tmp_path)
    shortened = []
    for band, rows in floorplan.BANDS:
        new_rows = []
        for kind, segments in rows:
            new_rows.append((kind, tuple((mode, where, tuple(n for n in names if n != "mn_eqd"))
                                         for mode, where, names in segments)))
        shortened.append((band, tuple(new_rows)))
    monkeypatch.setattr(floorplan, "BANDS", tuple(shortened))
    with pytest.raises(AnofitError, match="misses mn_eqd"):
        floorplan.Floorplan(groups, cells).build()

# Kit root

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from anofit import AnofitError, kit

ROOT = Path(__file__).resolve().parents[1]
DECKS = sorted(
    [*ROOT.glob("designs/*/benches/*.sp"), *ROOT.glob("designs/*/checks/*.sp"), *ROOT.glob("doc/probes/*.sp"),
     ROOT / "tests" / "cases" / "smoke.sp"]
)


def anofit(arguments, env, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "anofit", *arguments], cwd=cwd, env=env, capture_output=True, text=True)


def without_kit(**settings):
    env = {key: value for key, value in os.environ.items() if key not in ("PDK_ROOT", "PDK")}
    env.update(settings)
    return env


def fake_tool(folder, name):
    """A tool on PATH that leaves a mark when it is started."""
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / name
    script.write_text(f"#!/bin/sh\ntouch {folder / (name + '.started')}\nexit 1\n")
    script.chmod(0o755)
    return folder / (name + ".started")


def stub_kit(folder):
    for part in (kit.LIBRARY, kit.MAGICRC):
        path = folder / kit.NAME / part
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("* stub\n")
    return folder


def test_empty_kit_folder_fails(tmp_path):
    print("kit: an empty folder as PDK_ROOT")
    empty = tmp_path / "empty"
    empty.mkdir()
    result = anofit(["kit"], without_kit(PDK_ROOT=str(empty)))

    assert result.returncode == 2
    assert f"PDK_ROOT is {empty}" in result.stderr
    assert str(empty / kit.NAME / kit.LIBRARY) in result.stderr


def test_nokit_fails(tmp_path):
    print("kit: PDK_ROOT names a folder called nokit")
    result = anofit(["kit"], without_kit(PDK_ROOT=str(tmp_path / "nokit")))

    assert result.returncode == 2
    assert "the sky130A kit is not found" in result.stderr
    assert str(tmp_path / "nokit") in result.stderr


def test_unset_uses_default(monkeypatch, tmp_path):
    print("kit: PDK_ROOT unset takes the default")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    monkeypatch.setattr(kit, "DEFAULT_ROOT", str(stub_kit(tmp_path / "default")))
    assert kit.root() == tmp_path / "default"
    assert kit.library() == tmp_path / "default" / "sky130A" / kit.LIBRARY
    assert kit.environment()["PDK_ROOT"] == str(tmp_path / "default")


def test_unset_default_missing_names_it(monkeypatch, tmp_path):
    print("kit: PDK_ROOT unset and no kit at the default")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    monkeypatch.setattr(kit, "DEFAULT_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(AnofitError, match="PDK_ROOT is unset, so the default .*nokit was tried"):
        kit.root()


def test_unset_command_prints_default():
    print("kit: `anofit kit` with PDK_ROOT unset on this machine")
    result = anofit(["kit"], without_kit())
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == kit.DEFAULT_ROOT


def test_layout_stops_before_magic(tmp_path):
    print("kit: the layout command stops before Magic starts")
    started = fake_tool(tmp_path / "bin", "magic")
    empty = tmp_path / "empty"
    empty.mkdir()
    env = without_kit(PDK_ROOT=str(empty), PATH=f"{tmp_path / 'bin'}{os.pathsep}{os.environ['PATH']}")
    result = anofit(["layout", "comparator", "--out", str(tmp_path / "layout")], env)

    assert result.returncode == 2
    assert "PDK_ROOT" in result.stderr and str(empty) in result.stderr
    assert not started.exists()


def test_make_signoff_stops_before_signoff(tmp_path):
    print("kit: make signoff stops with anofit's error before signoff starts")
    started = fake_tool(tmp_path / "bin", "signoff")
    env = without_kit(PDK_ROOT=str(tmp_path / "nokit"), PATH=f"{tmp_path / 'bin'}{os.pathsep}{os.environ['PATH']}")
    result = subprocess.run(["make", "-s", "signoff"], cwd=ROOT, env=env, capture_output=True, text=True)

    assert result.returncode != 0
    assert "the sky130A kit is not found" in result.stderr
    assert not started.exists()


def test_layout_with_pdk_root_unset(tmp_path):
    print("kit: the layout command with PDK_ROOT unset hands the default root to Magic")
    result = anofit(["layout", "comparator", "--out", str(tmp_path / "layout")], without_kit())
    assert result.returncode == 0, result.stderr[-2000:]
    assert (tmp_path / "layout" / "comparator.gds").is_file()


# the kit's start-up file
def test_spinit_command_copies_kit_file(monkeypatch):
    print("kit: `anofit spinit` writes build/ngspice/.spiceinit as the kit's spinit and prints the folder")
    result = anofit(["spinit"], os.environ)
    assert result.returncode == 0, result.stderr
    folder = Path(result.stdout.strip())
    assert folder == ROOT / "build" / "ngspice"
    assert (folder / ".spiceinit").read_bytes() == kit.spinit().read_bytes()
    monkeypatch.chdir(ROOT)
    assert kit.ngspice_environment()["SPICE_USERINIT_DIR"] == str(folder)


def test_stale_spiceinit_is_rewritten(tmp_path):
    print("kit: a .spiceinit that differs from the kit's spinit is written again")
    (tmp_path / ".spiceinit").write_text("set ngbehavior=ps\n")
    assert kit.userinit(tmp_path) == tmp_path
    assert (tmp_path / ".spiceinit").read_bytes() == kit.spinit().read_bytes()
    assert [path.name for path in tmp_path.iterdir()] == [".spiceinit"]


def test_spinit_follows_kit_root(monkeypatch, tmp_path):
    print("kit: the .spiceinit is copied from the kit that PDK_ROOT names")
    nokit = stub_kit(tmp_path / "nokit")
    spinit = nokit / kit.NAME / kit.SPINIT
    spinit.parent.mkdir(parents=True)
    spinit.write_text("set ngbehavior=hsa\n")
    monkeypatch.setenv("PDK_ROOT", str(nokit))
    folder = kit.userinit(tmp_path / "ngspice")
    assert (folder / ".spiceinit").read_text() == "set ngbehavior=hsa\n"


def test_missing_spinit_fails(tmp_path):
    print("kit: `anofit spinit` with a kit that lacks its spinit")
    nokit = stub_kit(tmp_path / "nokit")
    result = anofit(["spinit"], without_kit(PDK_ROOT=str(nokit)), cwd=tmp_path)

    assert result.returncode == 2
    assert "the sky130A kit has no ngspice start-up file" in result.stderr
    assert str(nokit / kit.NAME / kit.SPINIT) in result.stderr
    assert f"PDK_ROOT is {nokit}" in result.stderr
    assert not (tmp_path / "build").exists()


# decks run alone
@pytest.mark.parametrize("deck", DECKS, ids=lambda path: str(path.relative_to(ROOT)))
def test_deck_takes_library_from_kit_root(deck):
    print(f"kit: the .lib line of {deck.relative_to(ROOT)}")
    lines = [line.split() for line in deck.read_text().splitlines() if line.lower().startswith(".lib")]
    assert len(lines) == 1
    assert lines[0][1] == kit.DECK_LIBRARY
    assert lines[0][1].replace("$PDK_ROOT", str(kit.root())) == str(kit.library())


def test_no_deck_names_a_kit_path():
    print("kit: no committed source names the kit's folder")
    pattern = re.compile(re.escape(kit.DEFAULT_ROOT) + r"/")
    sources = [*ROOT.glob("designs/**/*.sp"), *ROOT.glob("doc/probes/*"), *ROOT.glob("tests/cases/*")]
    named = [str(path.relative_to(ROOT)) for path in sources if path.is_file() and pattern.search(path.read_text())]
    assert named == []

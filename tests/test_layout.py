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


# Placement at the bounds
def _at(groups, name, key, value):
    import dataclasses

    changed = dict(groups)
    changed[name] = dataclasses.replace(groups[name], **{key: value})
    return changed


def _bound_cases():
    from anofit import bounds, sizes

    limits = bounds.load(ROOT / "designs/comparator/bounds.toml")
    today = sizes.load(ROOT / "designs/comparator/sizes.toml")
    return limits, today, bounds.cases(limits, today, sizes.load(ROOT / "designs/comparator/seed.toml"))


@pytest.fixture(scope="module")
def bound_cells(tmp_path_factory):
    from anofit import layout as layout_module

    limits, today, cases = _bound_cases()
    needed = sorted({key for groups in cases.values() for key in layout_module.keys(groups)}, key=str)
    print(f"layout: generating {len(needed)} device cells for {len(cases)} placements")
    cells = layout_module.generate_cells(needed, tmp_path_factory.mktemp("bound_cells"))
    return limits, today, cases, cells


def test_every_bound_places(bound_cells):
    from anofit import layout as layout_module

    limits, _, cases, cells = bound_cells
    failed = []
    for name, groups in cases.items():
        try:
            _, placement = layout_module.place(groups, cells, limits=limits)
        except AnofitError as error:
            failed.append(f"{name}: {error}")
            continue
        width, height = layout_module.extent(placement)
        print(f"layout: {name} placed in {width:.2f} x {height:.2f} um")
    assert not failed, "\n".join(failed)


@pytest.mark.parametrize("name, key, step", [("input_n", "w", 0.01), ("fold_n", "w", -0.01),
                                             ("delay_p", "l", 0.01), ("tail_n", "l", -0.01)])
def test_size_past_its_bound_stops(bound_cells, name, key, step):
    from anofit import layout as layout_module

    limits, today, _, cells = bound_cells
    end = 1 if step > 0 else 0
    value = round(limits[name][key][end] + step, 2)
    print(f"layout: {name} {key} = {value} um, just past its bound")
    with pytest.raises(AnofitError, match=f"group {name}: {key} = {value:g} um is outside its bounds"):
        layout_module.place(_at(today, name, key, value), cells, limits=limits)


def test_floorplan_device_missing_from_topology(bound_cells, monkeypatch):
    print("layout: a floorplan that places a transistor the topology does not have")
    from anofit import layout as layout_module
    from anofit.layout import comparator as floorplan

    limits, today, _, cells = bound_cells
    band, rows = floorplan.BANDS[-1]
    kind, segments = rows[-1]
    mode, where, names = segments[0]
    grown = rows[:-1] + ((kind, ((mode, where, names + ("mp_spare",)),) + segments[1:]),)
    monkeypatch.setattr(floorplan, "BANDS", floorplan.BANDS[:-1] + ((band, grown),))
    with pytest.raises(AnofitError, match="places mp_spare, which the topology does not have"):
        layout_module.place(today, cells, limits=limits)
    with pytest.raises(AnofitError, match="places mp_spare, which the topology does not have"):
        layout_module.keys(today)


def test_cell_names_follow_sizes():
    print("layout: every cell key has a name of its own")
    from anofit.layout.cells import cell_name

    keys = [("nfet_g5v0d10v5", 0.42, 0.5, 1, True), ("nfet_g5v0d10v5", 0.42, 0.5, 1, False),
            ("nfet_g5v0d10v5", 4.2, 0.5, 1, True), ("nfet_g5v0d10v5", 0.42, 5.0, 1, True),
            ("nfet_g5v0d10v5", 0.42, 0.5, 2, True), ("pfet_g5v0d10v5", 0.42, 0.5, 1, True)]
    names = [cell_name(*key) for key in keys]
    assert len(set(names)) == len(names), names


def test_layout_command_stops_at_a_size_past_its_bound(tmp_path):
    print("layout: the command stops before Magic on a size past its bound, naming the group")
    past = tmp_path / "sizes.toml"
    text = (ROOT / "designs/comparator/sizes.toml").read_text()
    past.write_text(text.replace("w = 0.42\nl = 20.0", "w = 1.01\nl = 20.0", 1))
    command = [sys.executable, "-m", "anofit", "layout", "comparator", "--sizes", str(past), "--out",
               str(tmp_path / "layout")]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)

    assert result.returncode == 2, result.stderr
    assert "group tail_n: w = 1.01 um is outside its bounds 0.42 to 1 um" in result.stderr
    assert not (tmp_path / "layout" / "cells").exists()


def _mirror_misses(layout, placement):
    """Columns of each mirrored pair of nets and devices of each centred group that have no mirror image."""
    from anofit.layout import comparator as floorplan

    blocks = placement["bands"]["pairs"]["blocks"]
    misses = []
    for first, (second, block) in floorplan.MIRRORED.items():
        axis = blocks[block]["center"]
        xs = sorted(column[0] for net in (first, second) for column in layout.columns[net])
        mirrored = sorted(2 * axis - x for x in xs)
        if any(abs(a - b) > 1 for a, b in zip(xs, mirrored)):
            misses.append(f"columns of {first} and {second}")
    placed = {p.name: p for p in layout.placed}
    for band, rows in floorplan.BANDS:
        for _, segments in rows:
            for mode, block, names in segments:
                if mode != "center":
                    continue
                axis = blocks[block]["center"]
                for left, right in zip(names, reversed(names)):
                    if abs(placed[left].left + placed[right].right - 2 * axis) > 1:
                        misses.append(f"{left} and {right} in {band}")
                    # the strips' nets, read from the axis outward on both sides, are mirror images; a one-finger
                    # device on the axis itself (the latch tail) has its drain strip on one side and is left out
                    if left == right:
                        continue
                    mirror = {**{a: b for a, (b, _) in floorplan.MIRRORED.items()},
                              **{b: a for a, (b, _) in floorplan.MIRRORED.items()}}
                    nets = [mirror.get(net, net) for _, net in placed[left].strip_nets()]
                    if nets != [net for _, net in placed[right].strip_nets()][::-1]:
                        misses.append(f"the strips of {left} and {right} in {band}")

    # in each gate channel the gate stubs of both nets of a pair that drives a centred group reach one height, the
    # top of their nest
    for band, info in placement["bands"].items():
        if "channel" not in info or "blocks" in info:
            continue
        gates = {layout.devices[name][2] for name_, rows in floorplan.BANDS if name_ == band for _, segments in rows
                 for mode, _, names in segments if mode == "center" for name in names}
        for first, (second, _) in floorplan.MIRRORED.items():
            if first not in gates:
                continue
            tops = [max((s.y1 for s in layout.drawing.shapes if s.net == net and s.layer == "m1"
                         and info["channel"] <= s.y1 <= info["top"]), default=None) for net in (first, second)]
            if tops[0] != tops[1]:
                misses.append(f"the gate stubs of {first} and {second} in {band}")
    return misses


def test_mirror_symmetry_at_every_bound(bound_cells):
    print("layout: mirrored nets' columns and centred groups keep their mirror images at every bound case")
    from anofit import layout as layout_module

    limits, _, cases, cells = bound_cells
    found = []
    for name, groups in cases.items():
        layout, placement = layout_module.place(groups, cells, limits=limits)
        found += [f"{name}: {miss}" for miss in _mirror_misses(layout, placement)]
    assert not found, "\n".join(found)


class _Pair:
    """A stand-in layout whose only mirrored pair is ap and an."""

    def partner(self, net):
        return {"ap": ("an", None), "an": ("ap", None)}.get(net, (None, None))


@pytest.mark.parametrize("pitch_name", ["SLOT", "UNDER_SLOT"])
def test_mirror_partner_skips_the_next_slot(pitch_name):
    from anofit.layout import geometry, routing

    pitch = getattr(geometry, pitch_name)
    slots = tuple(-k * pitch for k in range(3))
    # two tracks over the same span cannot share a slot; the second must not take the one next to the first
    tracks = [geometry.Track(net, "band.over", slots=slots, points=[("strip", geometry.u(a)), ("strip", geometry.u(b))])
              for net, a, b in (("ap", 1.0, 3.0), ("an", 1.2, 2.8))]
    routing.fill(_Pair(), tracks, "band")
    placed = {track.net: track.y for track in tracks}
    print(f"layout: {pitch_name} slots {[y / geometry.UNIT for y in slots]}, placed at "
          f"{ {net: y / geometry.UNIT for net, y in placed.items()} }")
    assert abs(placed["ap"] - placed["an"]) == 2 * pitch

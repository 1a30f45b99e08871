import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import implants  # noqa: E402

SLIP = ROOT / "tests" / "slips" / "tap_implant.patch"
DRAWN = ["cdac", "preamp", "strongarm", "sr_latch", "bias"]


def write(path, shapes):
    """A one-cell GDS of {layer: [(x1, y1, x2, y2)]} in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for layer, boxes in shapes.items():
        index = layout.layer(*layer)
        for box in boxes:
            cell.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def tap_case(path, margin):
    """A 10 um tap strip, 0.44 um tall, its implant margin beyond the long sides."""
    return write(path, {implants.TAP: [(0, 0, 10, 0.44)],
                        implants.NSDM: [(-0.125, -margin, 10.125, 0.44 + margin)]})


def rounded(found):
    return sorted((rule, round(x, 3), round(y, 3)) for rule, x, y in found)


# KNOWN ANSWERS
def test_tap_at_the_rule_passes(tmp_path):
    assert implants.check(tap_case(tmp_path / "tap.gds", 0.125)) == []


@pytest.mark.parametrize("margin", [0.105, 0.06])
def test_short_tap_implant_is_found_on_both_sides(tmp_path, margin):
    found = rounded(implants.check(tap_case(tmp_path / "tap.gds", margin)))
    assert [rule for rule, _, _ in found] == ["nsd.5b", "nsd.5b"]
    assert [(x, y) for _, x, y in found] == [pytest.approx((5.0, -margin / 2), abs=0.001),
                                              pytest.approx((5.0, 0.44 + margin / 2), abs=0.001)]


def test_short_diffusion_implant_is_found_on_its_side(tmp_path):
    # the left side is 0.1 um short, the right side exactly at the rule
    path = write(tmp_path / "diff.gds", {implants.DIFF: [(0, 0, 1, 4)],
                                         implants.PSDM: [(-0.1, -0.125, 1.125, 4.125)]})
    assert rounded(implants.check(path)) == [("psd.5a", -0.05, 2.0)]


def test_right_side_short_is_not_reported_on_the_left(tmp_path):
    path = write(tmp_path / "diff.gds", {implants.DIFF: [(0, 0, 1, 4)],
                                         implants.PSDM: [(-0.125, -0.125, 1.1, 4.125)]})
    assert rounded(implants.check(path)) == [("psd.5a", 1.05, 2.0)]


def test_butting_edge_needs_no_enclosure(tmp_path):
    # P+ diffusion butting an N+ tap, the implants meeting on the shared edge
    path = write(tmp_path / "butt.gds", {implants.DIFF: [(0, 0, 2, 1)], implants.TAP: [(2, 0, 2.5, 1)],
                                         implants.PSDM: [(-0.125, -0.125, 2, 1.125)],
                                         implants.NSDM: [(2, -0.125, 2.625, 1.125)]})
    assert implants.check(path) == []


def test_uncovered_diffusion_is_found(tmp_path):
    path = write(tmp_path / "bare.gds", {implants.DIFF: [(0, 0, 1, 1)], implants.TAP: [(3, 0, 3.5, 1)],
                                         implants.NSDM: [(2.875, -0.125, 3.625, 1.125)]})
    assert rounded(implants.check(path)) == [("n/psd.9", 0.5, 0.5)]


# MISSING OR GARBLED INPUT
def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit, match="no such file"):
        implants.check(tmp_path / "none.gds")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout\n" * 10)
    with pytest.raises(SystemExit):
        implants.check(path)


def test_layout_without_devices_fails(tmp_path):
    path = write(tmp_path / "empty.gds", {implants.NSDM: [(0, 0, 1, 1)]})
    with pytest.raises(SystemExit, match="no diffusion or tap"):
        implants.check(path)


def test_command_fails_on_a_violation(tmp_path):
    good, bad = tap_case(tmp_path / "good.gds", 0.125), tap_case(tmp_path / "bad.gds", 0.105)
    for paths, code in (([good], 0), ([good, bad], 1), ([bad, good], 1)):
        done = subprocess.run([sys.executable, str(ROOT / "layout" / "implants.py"), *map(str, paths)],
                              capture_output=True, text=True, timeout=60)
        assert done.returncode == code, done.stdout + done.stderr


# PLANTED SLIP
def test_planted_tap_implant_is_caught(tmp_path):
    assert shutil.which("patch"), "patch is not installed"
    for folder in ("layout", "spice"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    subprocess.run(["patch", "-p1", "-i", str(SLIP)], cwd=tmp_path, check=True, capture_output=True)
    gds = tmp_path / "cdac.gds"
    subprocess.run([sys.executable, str(tmp_path / "layout" / "cdac.py"), str(gds)], check=True, timeout=120)
    found = rounded(implants.check(gds))
    assert found == [("nsd.5b", 66.75, 17.127), ("nsd.5b", 66.75, 17.672),
                     ("psd.5b", 66.75, -2.173), ("psd.5b", 66.75, -1.628)]


# DRAWN CELLS
@pytest.mark.parametrize("cell", DRAWN)
def test_drawn_cell_meets_the_implant_rules(cell):
    assert implants.check(ROOT / "build" / f"{cell}.gds") == []

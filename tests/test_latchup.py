# ----------------------------------------------------------------------------
# test_latchup.py: reach of N+ parts to substrate ties
# ----------------------------------------------------------------------------
import math
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import latchup  # noqa: E402

FAULT = ROOT / "tests" / "cases" / "faults" / "latchup_strip_short.patch"


def layout(path, shapes):
    """One cell named top with (layer, x0, y0, x1, y1) rectangles."""
    cell = gdstk.Cell("top")
    for (layer, datatype), x0, y0, x1, y1 in shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    library = gdstk.Library()
    library.add(cell)
    library.write_gds(str(path))
    return path


def tie(x0, y0, x1, y1):
    return [(latchup.ACTIV, x0, y0, x1, y1), (latchup.PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)]


def n_plus(x0, y0, x1, y1):
    return [(latchup.ACTIV, x0, y0, x1, y1)]


def slack(distance):
    """Largest overshoot of the reported reach: one step and the polygon's shortfall."""
    return latchup.RESOLUTION + distance * (1 - math.cos(math.pi / latchup.SIDES)) + 0.001


# ----------------------------------------------------------------------------
# hand cases
# ----------------------------------------------------------------------------
def test_far_corner_of_a_long_device_is_measured(tmp_path):
    # The tie lies 1 um from the device's near end, so the kit's deck passes it.
    path = layout(tmp_path / "top.gds", n_plus(0, 0, 10, 50) + tie(-2, 0, -1, 1))
    reach, where, parts, ties = latchup.farthest(path, "top")
    assert math.hypot(11, 49) < reach <= math.hypot(11, 49) + slack(50)
    assert (parts, ties) == (1, 1)
    assert len(where) == 1 and where[0].x > 9 and where[0].y > 49


def test_tie_along_the_device_meets_the_rule(tmp_path):
    path = layout(tmp_path / "top.gds", n_plus(0, 0, 10, 50) + tie(-2, 0, -1, 50))
    reach, _, _, _ = latchup.farthest(path, "top")
    assert 11 < reach <= 11 + slack(11)


def test_two_ties_leave_the_middle_farthest(tmp_path):
    path = layout(tmp_path / "top.gds",
                  n_plus(0, 0, 10, 41) + tie(-1, -2, 11, -1) + tie(-1, 42, 11, 43))
    reach, where, _, _ = latchup.farthest(path, "top")
    assert 21.5 - 0.01 < reach <= 21.5 + slack(21.5)
    assert where and all(abs(point.y - 20.5) < 0.1 for point in where)


def test_wells_and_blocks_hold_no_n_plus(tmp_path):
    shapes = (n_plus(0, 0, 5, 5) + tie(-2, 0, -1, 1)
              + n_plus(100, 0, 105, 5) + [(latchup.NWELL, 99, -1, 106, 6)]
              + n_plus(200, 0, 205, 5) + [(latchup.PWELL_BLOCK, 199, -1, 206, 6)]
              + n_plus(300, 0, 305, 5) + [(latchup.NSD_BLOCK, 299, -1, 306, 6)])
    path = layout(tmp_path / "top.gds", shapes)
    reach, _, parts, _ = latchup.farthest(path, "top")
    assert parts == 1
    assert reach < 8


def test_n_plus_without_a_tie_fails(tmp_path):
    path = layout(tmp_path / "top.gds", n_plus(0, 0, 5, 5))
    with pytest.raises(latchup.LayoutError):
        latchup.farthest(path, "top")


def test_missing_cell_and_missing_file_fail(tmp_path, monkeypatch, capsys):
    path = layout(tmp_path / "top.gds", n_plus(0, 0, 5, 5) + tie(-2, 0, -1, 1))
    with pytest.raises(latchup.LayoutError):
        latchup.farthest(path, "other")
    monkeypatch.setattr(latchup, "GDS", tmp_path)
    assert latchup.main(["absent"]) == 1
    assert "missing" in capsys.readouterr().out


def test_main_fails_on_a_miss_and_passes_a_fit(tmp_path, monkeypatch):
    monkeypatch.setattr(latchup, "GDS", tmp_path)
    layout(tmp_path / "top.gds", n_plus(0, 0, 10, 50) + tie(-2, 0, -1, 1))
    assert latchup.main(["top"]) == 1
    layout(tmp_path / "top.gds", n_plus(0, 0, 10, 50) + tie(-2, 0, -1, 50))
    assert latchup.main(["top"]) == 0


# ----------------------------------------------------------------------------
# planted fault on a copy of the layout scripts
# ----------------------------------------------------------------------------
def test_short_substrate_strip_misses_the_rule(tmp_path):
    devices = ROOT / "build" / "gds" / "devices.gds"
    assert devices.is_file(), "draw the kit's devices first (make gds)"
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    (tmp_path / "build" / "gds").mkdir(parents=True)
    shutil.copy(devices, tmp_path / "build" / "gds")
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path, check=True)
    subprocess.run([sys.executable, "layout/bgr_amp.py"], cwd=tmp_path, check=True)
    reach, _, _, _ = latchup.farthest(tmp_path / "build" / "gds" / "bgr_amp.gds", "bgr_amp")
    assert reach > latchup.LIMIT

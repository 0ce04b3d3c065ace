import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from lundet import latchup

ROOT = Path(__file__).resolve().parents[1]
CORE = ROOT / "build" / "gds" / "rfcore.gds"


def write_gds(path, activ=(), psd=(), nwell=(), digisub=()):
    """A one-cell layout from rectangles given in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for layer, boxes in ((latchup.ACTIV, activ), (latchup.PSD, psd), (latchup.NWELL, nwell),
                         (latchup.DIGISUB, digisub)):
        index = layout.layer(*layer)
        for box in boxes:
            cell.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def tie(x, y, size=0.3):
    """Activ and pSD of a tie whose lower left corner of Activ is at (x, y)."""
    return (x, y, x + size, y + size), (x - 0.07, y - 0.07, x + size + 0.07, y + size + 0.07)


# THE DRAWN CORE

def test_core_holds_lu_b():
    assert CORE.is_file(), f"{CORE} is missing: run make layout"
    name, worst, misses = latchup.measure(CORE)
    assert name == "rfcore"
    assert misses == []
    assert worst <= latchup.LU_B_UM


def test_core_without_the_upper_tail_tie_fails(tmp_path):
    """The planted fault: the tie over the tail row's gates left out of a copy of the script."""
    for tool in ("magic", "patch"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
    assert rc.is_file(), f"{rc} is missing"
    (tmp_path / "layout").mkdir()
    shutil.copy(ROOT / "layout" / "rfcore.tcl", tmp_path / "layout")
    patch = ROOT / "tests" / "faults" / "tail_tie_missing.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, check=True)
    (tmp_path / "gds").mkdir()
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "../layout/rfcore.tcl"],
                            cwd=tmp_path / "gds", stdin=subprocess.DEVNULL, capture_output=True, text=True)
    gds = tmp_path / "gds" / "rfcore.gds"
    assert result.returncode == 0 and gds.is_file(), result.stdout[-2000:] + result.stderr[-2000:]
    name, worst, misses = latchup.measure(gds)
    assert worst > latchup.LU_B_UM
    assert misses, "the tail row's upper ends should be out of a tie's reach"
    assert all(box[1] > 15.0 for box in misses), misses


# THE MEASUREMENT ON WRITTEN CASES

def test_tall_device_with_one_tie_misses_its_far_end(tmp_path):
    activ, psd = tie(0.0, 0.0, 1.0)
    gds = write_gds(tmp_path / "tall.gds", activ=[activ, (0.0, 2.0, 5.0, 26.0)], psd=[psd])
    name, worst, misses = latchup.measure(gds)
    assert worst == pytest.approx((4.0 ** 2 + 25.0 ** 2) ** 0.5, abs=0.05)
    assert len(misses) == 1
    left, bottom, right, top = misses[0]
    assert (left, right, top) == (0.0, 5.0, 26.0)
    assert 20.5 < bottom < 21.1


@pytest.mark.parametrize("offset, passes", [(13.8, True), (14.3, False)])
def test_reach_is_round(tmp_path, offset, passes):
    """A small device off a tie's corner on the diagonal, its far corner 19.80 um away or 20.51 um,
    both within 20 um along each axis."""
    activ, psd = tie(-0.3, -0.3)
    gds = write_gds(tmp_path / "corner.gds", activ=[activ, (offset, offset, offset + 0.2, offset + 0.2)],
                    psd=[psd])
    name, worst, misses = latchup.measure(gds)
    assert worst == pytest.approx((2 * (offset + 0.2) ** 2) ** 0.5, abs=0.05)
    assert (misses == []) is passes


def test_nwell_activ_is_not_counted(tmp_path):
    activ, psd = tie(0.0, 0.0)
    far = (0.0, 40.0, 2.0, 42.0)
    gds = write_gds(tmp_path / "nwell.gds", activ=[activ, far, (0.0, 5.0, 2.0, 7.0)], psd=[psd],
                    nwell=[(-1.0, 39.0, 3.0, 43.0)])
    name, worst, misses = latchup.measure(gds)
    assert misses == []
    assert worst < 8.0


@pytest.mark.parametrize("case", ["no tie", "digisub", "no activ"])
def test_layouts_it_cannot_judge_fail(tmp_path, case):
    activ, psd = tie(0.0, 0.0)
    device = (0.0, 5.0, 2.0, 7.0)
    boxes = {
        "no tie": dict(activ=[device]),
        "digisub": dict(activ=[activ, device], psd=[psd], digisub=[(-5.0, -5.0, 10.0, 10.0)]),
        "no activ": dict(psd=[psd]),
    }[case]
    gds = write_gds(tmp_path / "case.gds", **boxes)
    with pytest.raises(latchup.LatchupError):
        latchup.measure(gds)


def test_command_exit_status(tmp_path):
    activ, psd = tie(0.0, 0.0, 1.0)
    gds = write_gds(tmp_path / "tall.gds", activ=[activ, (0.0, 2.0, 5.0, 26.0)], psd=[psd])
    result = subprocess.run([sys.executable, "-m", "lundet.latchup", str(gds)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "1 parts beyond" in result.stdout
    missing = subprocess.run([sys.executable, "-m", "lundet.latchup", str(tmp_path / "none.gds")], cwd=ROOT,
                             capture_output=True, text=True)
    assert missing.returncode == 2

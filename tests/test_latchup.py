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


def write_gds(path, devices=(), ties=(), nwell=(), digisub=()):
    """A one-cell layout from rectangles given in um: devices are N+Activ, and each tie is a dict
    from tie()."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")

    def draw(layer, box):
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))

    for box in devices:
        draw(latchup.ACTIV, box)
    for box in nwell:
        draw(latchup.NWELL, box)
    for box in digisub:
        draw(latchup.DIGISUB, box)
    for parts in ties:
        for layer in ("activ", "psd", "cont", "metal1"):
            if parts.get(layer):
                draw({"activ": latchup.ACTIV, "psd": latchup.PSD, "cont": latchup.CONT,
                      "metal1": latchup.METALS[0]}[layer], parts[layer])
        if parts.get("label"):
            x1, y1, x2, y2 = parts["metal1"]
            text = db.DText(parts["label"], db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2)))
            cell.shapes(layout.layer(latchup.METALS[0][0], latchup.TEXT)).insert(text)
    layout.write(str(path))
    return path


def tie(x, y, size=0.3, contact=True, label="VSS"):
    """A tie whose Activ has its lower left corner at (x, y): pSD around it, a contact and
    Metal1 on it, and a label on the Metal1."""
    parts = {"activ": (x, y, x + size, y + size),
             "psd": (x - 0.07, y - 0.07, x + size + 0.07, y + size + 0.07),
             "metal1": (x, y, x + size, y + size), "label": label}
    if contact:
        centre_x, centre_y = x + size / 2, y + size / 2
        parts["cont"] = (centre_x - 0.08, centre_y - 0.08, centre_x + 0.08, centre_y + 0.08)
    return parts


# THE DRAWN CORE

def test_core_holds_lu_b():
    assert CORE.is_file(), f"{CORE} is missing: run make layout"
    name, worst, misses = latchup.measure(CORE)
    assert name == "rfcore"
    assert misses == []
    assert worst <= latchup.LU_B_UM


def draw_patched(tmp_path, patch_name):
    """Magic's drawing of a copy of the core's script with a planted fault applied."""
    for tool in ("magic", "patch"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
    assert rc.is_file(), f"{rc} is missing"
    (tmp_path / "layout").mkdir()
    shutil.copy(ROOT / "layout" / "rfcore.tcl", tmp_path / "layout")
    patch = ROOT / "tests" / "faults" / patch_name
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, check=True)
    (tmp_path / "gds").mkdir()
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "../layout/rfcore.tcl"],
                            cwd=tmp_path / "gds", stdin=subprocess.DEVNULL, capture_output=True, text=True)
    gds = tmp_path / "gds" / "rfcore.gds"
    assert result.returncode == 0 and gds.is_file(), result.stdout[-2000:] + result.stderr[-2000:]
    return gds


@pytest.mark.parametrize("patch_name", ["tail_tie_missing.patch", "tail_tie_floating.patch"],
                         ids=["tie left out", "tie's vias left out"])
def test_core_with_a_planted_tie_fault_fails(tmp_path, patch_name):
    """The planted faults: the tie over the tail row's gates left out of a copy of the script, or
    its vias left out so that it floats on its own Metal1."""
    gds = draw_patched(tmp_path, patch_name)
    name, worst, misses = latchup.measure(gds)
    assert worst > latchup.LU_B_UM
    assert misses, "the tail row's upper ends should be out of a grounded tie's reach"
    assert all(box[1] > 15.0 for box in misses), misses


# THE MEASUREMENT ON WRITTEN CASES

def test_tall_device_with_one_tie_misses_its_far_end(tmp_path):
    gds = write_gds(tmp_path / "tall.gds", devices=[(0.0, 2.0, 5.0, 26.0)], ties=[tie(0.0, 0.0, 1.0)])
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
    gds = write_gds(tmp_path / "corner.gds", devices=[(offset, offset, offset + 0.2, offset + 0.2)],
                    ties=[tie(-0.3, -0.3)])
    name, worst, misses = latchup.measure(gds)
    assert worst == pytest.approx((2 * (offset + 0.2) ** 2) ** 0.5, abs=0.05)
    assert (misses == []) is passes


def test_nwell_activ_is_not_counted(tmp_path):
    far = (0.0, 40.0, 2.0, 42.0)
    gds = write_gds(tmp_path / "nwell.gds", devices=[far, (0.0, 5.0, 2.0, 7.0)], ties=[tie(0.0, 0.0)],
                    nwell=[(-1.0, 39.0, 3.0, 43.0)])
    name, worst, misses = latchup.measure(gds)
    assert misses == []
    assert worst < 8.0


def test_only_ties_joined_to_vss_count(tmp_path):
    """Near the device, a tie with no contact and a tie labelled VDD; the tie on VSS is 30 um off."""
    device = (0.0, 30.0, 2.0, 32.0)
    ties = [tie(0.0, 0.0), tie(0.0, 27.0, contact=False), tie(1.0, 27.0, label="VDD")]
    gds = write_gds(tmp_path / "floating.gds", devices=[device], ties=ties)
    name, worst, misses = latchup.measure(gds)
    assert worst > 30.0
    assert len(misses) == 1
    name, worst, misses = latchup.measure(gds, ground="VDD")
    assert worst < 5.0 and misses == []


@pytest.mark.parametrize("case", ["no tie", "no tie on VSS", "no label", "digisub", "no activ"])
def test_layouts_it_cannot_judge_fail(tmp_path, case):
    device = (0.0, 5.0, 2.0, 7.0)
    boxes = {
        "no tie": dict(devices=[device], ties=[dict(metal1=(0.0, 0.0, 0.3, 0.3), label="VSS")]),
        "no tie on VSS": dict(devices=[device], ties=[tie(0.0, 0.0, label="VDD")]),
        "no label": dict(devices=[device], ties=[tie(0.0, 0.0, label=None)]),
        "digisub": dict(devices=[device], ties=[tie(0.0, 0.0)], digisub=[(-5.0, -5.0, 10.0, 10.0)]),
        "no activ": dict(ties=[dict(psd=(0.0, 0.0, 1.0, 1.0), metal1=(0.0, 0.0, 1.0, 1.0), label="VSS")]),
    }[case]
    gds = write_gds(tmp_path / "case.gds", **boxes)
    with pytest.raises(latchup.LatchupError):
        latchup.measure(gds)


def test_command_exit_status(tmp_path):
    gds = write_gds(tmp_path / "tall.gds", devices=[(0.0, 2.0, 5.0, 26.0)], ties=[tie(0.0, 0.0, 1.0)])
    result = subprocess.run([sys.executable, "-m", "lundet.latchup", str(gds)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "1 parts beyond" in result.stdout
    missing = subprocess.run([sys.executable, "-m", "lundet.latchup", str(tmp_path / "none.gds")], cwd=ROOT,
                             capture_output=True, text=True)
    assert missing.returncode == 2

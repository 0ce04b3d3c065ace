import os
import re
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from lundet import tcoil

ROOT = Path(__file__).resolve().parents[1]

# Li's example network, chapter 3, section II
LI = dict(r1=104.0, r2=104.0, r3=104.0, c=60e-15, c1=1e-15, c3=7.5e-15, c_r=0.16e-15)


def resistive(r1, r2):
    """Network whose inductor and bridge are negligible: a plain R1 || R2 termination."""
    return tcoil.TCoil(r1=r1, r2=r2, r3=1e12, c=1e-21, l=1e-15, amplifier=tcoil.Amplifier(0.0),
                       q=np.inf)


def cmim(side):
    """cap_cmim of a square plate of side in um: 1.5 fF/um2 and 40 aF/um of edge at typical."""
    return 1.5e-15 * side ** 2 + 40e-18 * 4 * side


# EQUATION 3.3

def test_r2_known_answers():
    assert tcoil.r2_for_match(100.0) == pytest.approx(100.0)
    assert tcoil.r2_for_match(80.0) == pytest.approx(133.333333)
    assert tcoil.r2_for_match(120.0) == pytest.approx(85.714286)
    assert tcoil.r2_for_match(150.0, z0=75.0) == pytest.approx(150.0)


@pytest.mark.parametrize("r1", [50.0, 49.9, 0.0, -20.0])
def test_r1_at_or_below_z0_is_refused(r1):
    with pytest.raises(ValueError, match=rf"R1 = {r1:g} ohm must exceed Z0 = 50 ohm"):
        tcoil.r2_for_match(r1)
    with pytest.raises(ValueError, match="must exceed Z0"):
        tcoil.inductance(r1, 100.0, 1e3, 60e-15, 0.0, 10e-15, 0.0)
    with pytest.raises(ValueError, match="must exceed Z0"):
        tcoil.size(r1, tcoil.Amplifier(100e-15), 5e3)


# EQUATION 3.4

def test_inductance_of_li_example():
    # 6.0008e-8 / 54 from the three terms of equation 3.4, not the 0.894 nH printed beside it
    assert tcoil.inductance(**LI) * 1e9 == pytest.approx(1.1113, rel=1e-3)


@pytest.mark.parametrize("r3", [200.0, 5e3, 1e6])
def test_inductance_ignores_r3_when_matched(r3):
    r2 = tcoil.r2_for_match(120.0)
    l = tcoil.inductance(120.0, r2, r3, 95e-15, 2e-15, 190e-15, 16e-15)
    assert l * 1e9 == pytest.approx(85.714286 ** 2 * 208e-6, rel=1e-6)
    assert l * 1e9 == pytest.approx(1.5282, rel=1e-4)


def test_series_resistance_of_q_10_at_5_ghz():
    assert tcoil.series_resistance(1e-9) == pytest.approx(3.14159, rel=1e-5)
    assert tcoil.series_resistance(2.5e-9) == pytest.approx(7.85398, rel=1e-5)


# NODAL ANALYSIS

@pytest.mark.parametrize("r1, r2, gamma", [(100.0, 100.0, 0.0), (200.0, 200.0, 1 / 3),
                                           (50.0, 50.0, -1 / 3), (75.0, 150.0, 0.0)])
def test_reflection_of_resistive_termination(r1, r2, gamma):
    tap, s11 = tcoil.response(resistive(r1, r2), [1e9, 3e9])
    assert np.allclose(s11, gamma, atol=1e-6)


def test_tap_is_capacitive_divider_at_low_frequency():
    for c, c_a in [(100e-15, 200e-15), (100e-15, 100e-15), (50e-15, 300e-15)]:
        network = replace(resistive(100.0, 100.0), c=c, amplifier=tcoil.Amplifier(c_a))
        tap, _ = tcoil.response(network, [1e9])
        assert abs(tap[0]) == pytest.approx(2 * c / (2 * c + c_a), rel=0.01, abs=0)


def test_nodal_analysis_agrees_with_equation_3_5():
    r2 = tcoil.r2_for_match(120.0)
    c, c_a, c_r = 95e-15, 190e-15, 16e-15
    l = r2 ** 2 * (2 * c + c_r)
    network = tcoil.TCoil(r1=120.0, r2=r2, r3=5e3, c=c, l=l, amplifier=tcoil.Amplifier(c_a),
                          c_b=c_r, q=np.inf)
    frequency = np.linspace(1e9, 6e9, 11)
    tap, s11 = tcoil.response(network, frequency)
    expected = tcoil.tap_li(r2, 5e3, c, l, c_a, c_r, frequency)
    assert np.allclose(tap / (1 + s11), expected, rtol=1e-9)


# SIZING

# the first cut's schematic load, on which a centred network holds the spread
FIRST_CUT_AMPLIFIER = tcoil.Amplifier(c_gs=35.8e-15, c_gd=38.85e-15, drain_gain=2.985, drain_pole=6.394e9)

SPREAD_MISS = ("listed miss (signoff/pending, tcoil-spread): on the extracted core's load no network "
               "holds the tap and -15 dB S11 at +-10% passives")


@pytest.mark.xfail(strict=True, raises=tcoil.DesignError, reason=SPREAD_MISS)
def test_channel_design():
    network = tcoil.channel()
    r2_total = network.r2 + network.r_series
    assert r2_total == pytest.approx(50.0 * 120.0 / 70.0)
    assert network.l * 1e9 == pytest.approx(
        r2_total ** 2 * (2 * network.c + network.c_in + network.c_b) * 1e9, rel=1e-9)
    low, high, s11 = tcoil.figures(network)
    assert (low + high) / 2 == pytest.approx(tcoil.CHANNEL_TAP, abs=1e-6)
    worst = tcoil.check(network)
    assert tcoil.TAP_WINDOW[0] <= worst[0] < low and high < worst[1] <= tcoil.TAP_WINDOW[1]
    assert s11 < worst[2] <= tcoil.S11_LIMIT_DB


def test_cells_carry_the_design():
    network = tcoil.channel()
    inductor = (ROOT / "cells" / "inductor.spice").read_text()
    l = float(re.search(r"^\.param l=([0-9.]+)n", inductor, re.M).group(1)) * 1e-9
    assert l * 1e9 == pytest.approx(network.l * 1e9, rel=2e-3)
    cell = (ROOT / "cells" / "tcoil.spice").read_text()
    for name in ("XCA", "XCB"):
        side = float(re.search(rf"^{name} .* w=([0-9.]+)u l=\1u", cell, re.M).group(1))
        assert cmim(side) * 1e15 == pytest.approx(network.c * 1e15, rel=2e-3)


@pytest.mark.xfail(strict=True, raises=tcoil.DesignError, reason=SPREAD_MISS)
def test_spread_holds_every_corner():
    network = tcoil.channel()
    cases = list(tcoil.spread(network))
    assert len(cases) == 64
    assert len({(case.r1, case.r2, case.r3, case.scale, case.l) for case in cases}) == 64
    low_c = replace(network, scale=(0.9, 0.9))
    high_c = replace(network, scale=(1.1, 1.1))
    worst = tcoil.check(network)
    assert worst[0] <= tcoil.figures(low_c)[0] < tcoil.figures(network)[0]
    assert worst[1] >= tcoil.figures(high_c)[1] > tcoil.figures(network)[1]


def first_cut():
    """Network centred on the first cut's schematic load, which holds the spread."""
    return tcoil.size(tcoil.CHANNEL_R1, FIRST_CUT_AMPLIFIER, tcoil.CHANNEL_R3, 2e-15, 16e-15, target=0.5)


def test_first_cut_holds_the_spread():
    network = first_cut()
    low, high, s11 = tcoil.figures(network)
    worst = tcoil.check(network)
    assert tcoil.TAP_WINDOW[0] <= worst[0] < low and high < worst[1] <= tcoil.TAP_WINDOW[1]
    assert s11 < worst[2] <= tcoil.S11_LIMIT_DB


def test_worst_over_the_spread_is_the_extreme_case():
    network = first_cut()
    worst = tcoil.check(network)
    low_c = replace(network, scale=(0.9, 0.9))
    high_c = replace(network, scale=(1.1, 1.1))
    assert worst[0] <= tcoil.figures(low_c)[0] < tcoil.figures(network)[0]
    assert worst[1] >= tcoil.figures(high_c)[1] > tcoil.figures(network)[1]
    cases = [tcoil.figures(case) for case in tcoil.spread(network)]
    assert worst == (min(case[0] for case in cases), max(case[1] for case in cases),
                     max(case[2] for case in cases))


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reversed"])
def test_check_picks_the_worst_in_either_order(monkeypatch, order):
    # 65 unequal cases, the nominal network and its spread, with each extreme at one end
    lows = list(np.linspace(0.43, 0.47, 65))
    highs = list(np.linspace(0.57, 0.53, 65))
    s11s = list(np.linspace(-15.5, -25.0, 65))
    cases = list(zip(lows, highs, s11s))[::order]
    network = first_cut()
    found = iter(cases)
    monkeypatch.setattr(tcoil, "figures", lambda case, band=tcoil.BAND: next(found))
    assert tcoil.check(network) == (pytest.approx(0.43), pytest.approx(0.57), pytest.approx(-15.5))
    assert next(found, None) is None


def test_network_missing_the_tap_is_rejected():
    network = first_cut()
    tcoil.check(network)
    pattern = r"tap spans (?P<low>[\d.]+) to (?P<high>[\d.]+) .* outside 0.42 to 0.58"
    with pytest.raises(tcoil.DesignError, match=pattern) as small:
        tcoil.check(replace(network, c=0.8 * network.c))
    low, high = map(float, re.search(pattern, str(small.value)).groups())
    assert low < tcoil.TAP_WINDOW[0] and high < tcoil.TAP_WINDOW[1]
    with pytest.raises(tcoil.DesignError, match=pattern) as large:
        tcoil.check(replace(network, c=1.3 * network.c))
    low, high = map(float, re.search(pattern, str(large.value)).groups())
    assert low > tcoil.TAP_WINDOW[0] and high > tcoil.TAP_WINDOW[1]


def test_network_missing_s11_is_rejected():
    centred = first_cut()
    network = replace(centred, l=1.5 * centred.l)
    low, high, s11 = tcoil.figures(network)
    assert 0.45 < low and high < 0.55 and s11 > -15.0
    with pytest.raises(tcoil.DesignError, match=r"\|S11\| reaches -1[0-4]\.\d dB"):
        tcoil.check(network)


CHANNEL_LOAD_MISS = ("listed miss (signoff/pending, tcoil-spread): on the extracted core's load the network "
                     "centred on 0.5 already reaches -11.0 dB S11 over the +-10% spread, so size() refuses it")


@pytest.mark.xfail(strict=True, raises=tcoil.DesignError, reason=CHANNEL_LOAD_MISS)
def test_network_missing_s11_on_the_channel_load_is_rejected():
    centred = tcoil.size(tcoil.CHANNEL_R1, tcoil.CHANNEL_AMPLIFIER, tcoil.CHANNEL_R3,
                         tcoil.CHANNEL_C_IN, tcoil.CHANNEL_C_B, target=0.5)
    network = replace(centred, l=1.5 * centred.l)
    low, high, s11 = tcoil.figures(network)
    assert 0.45 < low and high < 0.55 and s11 > -15.0
    with pytest.raises(tcoil.DesignError, match=r"\|S11\| reaches -1[0-4]\.\d dB"):
        tcoil.check(network)


def test_low_r3_is_refused():
    with pytest.raises(ValueError, match="R3 = 150 ohm is below 200 ohm"):
        tcoil.size(120.0, tcoil.CHANNEL_AMPLIFIER, 150.0)
    with pytest.raises(tcoil.DesignError, match="R3"):
        tcoil.check(replace(tcoil.channel(), r3=150.0))


def test_amplifier_too_large_for_the_match_is_rejected():
    with pytest.raises(tcoil.DesignError):
        tcoil.size(120.0, tcoil.Amplifier(80e-15, 60e-15, 5.0, 5.7e9), 5e3, 2e-15, 16e-15)


# AGAINST NGSPICE

DECK = """tcoil ac against the sizing module
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.include {root}/cells/tcoil.spice
.include {root}/cells/inductor.spice
VS src 0 dc 0 ac 1
RS src rfin 50
XL rfin b inductor
XT rfin b a vbcs 0 tcoil
VBCS vbcs 0 0
XCA a 0 cap_cmim w={side}u l={side}u
.control
ac lin 26 1e9 6e9
wrdata tap.txt v(a) v(rfin)
.endc
.end
"""


def test_tap_agrees_with_ngspice(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    kit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    assert (kit / ".spiceinit").is_file(), f"{kit}/.spiceinit not found"
    assert (kit / "models" / "cornerMOSlv.lib").is_file(), f"{kit}/models not found"

    side = 11.2                                     # about the amplifier's 190 fF
    (tmp_path / ".spiceinit").write_text((kit / ".spiceinit").read_text() + "set num_threads=1\n")
    (tmp_path / "tcoil.sp").write_text(DECK.format(models=kit / "models", root=ROOT, side=side))
    result = subprocess.run(["ngspice", "-b", "tcoil.sp"], cwd=tmp_path, capture_output=True,
                            text=True, env=dict(os.environ, PDK="ihp-sg13g2"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert (tmp_path / "tap.txt").is_file(), result.stdout + result.stderr

    table = np.loadtxt(tmp_path / "tap.txt")
    frequency = table[:, 0]
    simulated = 2 * np.abs(table[:, 1] + 1j * table[:, 2])     # incident wave is half the EMF
    assert len(frequency) == 26 and frequency[0] == pytest.approx(1e9)

    network = replace(tcoil.channel(), amplifier=tcoil.Amplifier(cmim(side)),
                      c_in=0.0, c_b=0.0)
    predicted = np.abs(tcoil.response(network, frequency)[0])
    error_db = 20 * np.log10(simulated / predicted)
    assert np.max(np.abs(error_db)) < 0.5, f"worst {np.max(np.abs(error_db)):.3f} dB"

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lundet import s11

CASES = Path(__file__).parent / "cases"


def run_load(folder, resistance, load_port=1):
    """Run ngspice's .sp on a resistor at `load_port` and a 50 ohm spare on the other port."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    spare_port = 2 if load_port == 1 else 1
    deck = (CASES / "sp_load.sp").read_text()
    deck = deck.replace("RLOAD_VALUE", repr(resistance))
    deck = deck.replace("SPARE_PORT", str(spare_port)).replace("LOAD_PORT", str(load_port))
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def gamma(resistance):
    return (resistance - 50.0) / (resistance + 50.0)


# KNOWN REFLECTIONS

@pytest.mark.parametrize("resistance", [1e12, 1e-6, 25.0, 100.0], ids=["open", "short", "25", "100"])
def test_known_reflection(tmp_path, resistance):
    run_load(tmp_path, resistance)
    network = s11.read_network(tmp_path / "sparams.txt", tmp_path / "ports.txt")
    seen = s11.reflection(network, "load").s[:, 0, 0]
    assert np.allclose(seen, gamma(resistance), atol=1e-4)
    expected_db = 20 * np.log10(abs(gamma(resistance)))
    assert s11.worst_db(s11.reflection(network, "load"), 1e9, 6e9) == pytest.approx(expected_db, abs=0.01)


def test_sign_and_factor_of_two(tmp_path):
    run_load(tmp_path, 25.0)
    network = s11.read_network(tmp_path / "sparams.txt", tmp_path / "ports.txt")
    seen = s11.reflection(network, "load").s[0, 0, 0]
    assert seen.real == pytest.approx(-1 / 3, abs=1e-4)
    assert s11.worst_db(s11.reflection(network, "load"), 1e9, 6e9) == pytest.approx(-9.542, abs=0.01)


# PORT ORDER

def test_swapped_ports(tmp_path):
    (tmp_path / "first").mkdir()
    (tmp_path / "second").mkdir()
    first = run_load(tmp_path / "first", 100.0, load_port=1)
    second = run_load(tmp_path / "second", 100.0, load_port=2)
    straight = s11.read_network(first / "sparams.txt", first / "ports.txt")
    swapped = s11.read_network(second / "sparams.txt", second / "ports.txt")
    assert swapped.port_names == ["spare", "load"]
    assert np.allclose(swapped.s[:, 1, 1], gamma(100.0), atol=1e-4)
    assert np.allclose(swapped.s[:, 0, 0], 0.0, atol=1e-4)
    assert np.allclose(s11.reflection(swapped, "load").s, s11.reflection(straight, "load").s, atol=1e-6)


def test_unknown_node(tmp_path):
    run_load(tmp_path, 100.0)
    network = s11.read_network(tmp_path / "sparams.txt", tmp_path / "ports.txt")
    with pytest.raises(s11.SparamError, match="no port on node rfin"):
        s11.reflection(network, "rfin")


def test_band_not_covered(tmp_path):
    run_load(tmp_path, 100.0)
    network = s11.read_network(tmp_path / "sparams.txt", tmp_path / "ports.txt")
    with pytest.raises(s11.SparamError, match="record spans"):
        s11.worst_db(s11.reflection(network, "load"), 1e9, 12e9)


def test_worst_picks_largest_in_either_order(tmp_path):
    run_load(tmp_path, 100.0)
    network = s11.read_network(tmp_path / "sparams.txt", tmp_path / "ports.txt")
    one_port = s11.reflection(network, "load")
    for values in ([0.1, 0.5], [0.5, 0.1]):
        one_port.s[:, 0, 0] = 0.01
        one_port.s[2, 0, 0] = values[0]
        one_port.s[6, 0, 0] = values[1]
        assert s11.worst_db(one_port, 1e9, 10e9) == pytest.approx(20 * np.log10(0.5), abs=1e-9)


# BAD INPUT

def test_garbled_file(tmp_path):
    (tmp_path / "ports.txt").write_text("1 rfin\n2 spare\n")
    with pytest.raises(s11.SparamError, match="unreadable number|columns"):
        s11.read_network(CASES / "sp_garbled.txt", tmp_path / "ports.txt")


def test_garbled_port_map(tmp_path):
    (tmp_path / "ports.txt").write_text("1 rfin spare\n")
    with pytest.raises(s11.SparamError, match="expected 'port node'"):
        s11.read_ports(tmp_path / "ports.txt")


@pytest.mark.parametrize("missing", ["sparams.txt", "ports.txt"])
def test_command_fails_on_missing_file(tmp_path, missing):
    run_load(tmp_path, 100.0)
    (tmp_path / missing).unlink()
    result = subprocess.run([sys.executable, "-m", "lundet.s11", "--dir", str(tmp_path), "--node", "load"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "not found" in result.stderr
    assert "s11_max_db" not in result.stdout


def test_command_fails_on_garbled_file(tmp_path):
    shutil.copy(CASES / "sp_garbled.txt", tmp_path / "sparams.txt")
    (tmp_path / "ports.txt").write_text("1 load\n2 spare\n")
    result = subprocess.run([sys.executable, "-m", "lundet.s11", "--dir", str(tmp_path), "--node", "load"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "s11:" in result.stderr


def test_command_prints_figures(tmp_path):
    run_load(tmp_path, 25.0)
    result = subprocess.run([sys.executable, "-m", "lundet.s11", "--dir", str(tmp_path), "--node", "load"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["s11_max_db"]) == pytest.approx(-9.542, abs=0.01)
    assert float(figures["s11_max_10g_db"]) == pytest.approx(-9.542, abs=0.01)

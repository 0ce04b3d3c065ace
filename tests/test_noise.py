import numpy as np
import pytest

from lundet import noise

FREQUENCY = np.logspace(0, 9, 1801)


def write_record(path, vectors, total=None, with_total=True):
    """A file shaped as ngspice's `wrdata FILE all` with `wr_vecnames` set."""
    if total is None:
        total = np.sqrt(sum(values ** 2 for name, values in vectors.items() if name in DEVICES))
    columns = {"frequency": FREQUENCY, "inoise_spectrum": total * 1e4, "onoise_spectrum": total}
    if not with_total:
        del columns["onoise_spectrum"]
    columns.update(vectors)
    header = " ".join(f"frequency {name}" for name in columns)
    rows = [" ".join(f"{f:.10e} {values[k]:.10e}" for values in columns.values())
            for k, f in enumerate(FREQUENCY)]
    path.write_text(header + "\n" + "\n".join(rows) + "\n")
    return path


def white(density):
    return np.full_like(FREQUENCY, density)


PAIR = "onoise_n.xch.xcore.xdet.xmd1.nsg13_lv_nmos"
OPAMP = "onoise_n.xch.xoa.xminp.nsg13_lv_pmos"
RESISTOR = "onoise_n.xch.xfb.xrfb1.nr1"
DEVICES = {PAIR, OPAMP, RESISTOR}


def test_white_noise_average_known_answer(tmp_path):
    # white density S through a 10 us boxcar: S^2 / (2 T) above 1 Hz, less the first hertz
    record = write_record(tmp_path / "n.txt", {PAIR: white(1e-7), PAIR + "_flicker": white(0.0)})
    frequency, spectra = noise.read_spectra(record)
    per_device, per_block, total = noise.contributions(frequency, spectra)
    expected = 1e-14 * (1 / (2 * noise.WINDOW) - 1)
    assert total == pytest.approx(expected, rel=0.01)
    assert per_block == {"det_core": pytest.approx(total)}


def test_shares_and_order_both_ways(tmp_path):
    for small, large in ((PAIR, OPAMP), (OPAMP, PAIR)):
        record = write_record(tmp_path / "n.txt", {small: white(1e-7), large: white(2e-7)})
        per_device, per_block, total = noise.contributions(*noise.read_spectra(record))
        assert per_device[large.split(".", 1)[1]] / total == pytest.approx(0.8, rel=1e-6)
        text = noise.table(per_device, per_block, total)
        devices = [line for line in text.splitlines() if line.startswith("| xch.")]
        assert devices[0].startswith(f"| {large.split('.', 1)[1].rsplit('.', 1)[0]} ")
        assert "80.0 %" in devices[0] and "20.0 %" in devices[1]


def test_generators_with_spaces_are_not_devices(tmp_path):
    vectors = {
        RESISTOR: white(1e-7),
        RESISTOR + "_body 1/f noise": white(0.8e-7),
        RESISTOR + "_body thermal noise": white(0.6e-7),
        OPAMP: white(1e-7),
    }
    record = write_record(tmp_path / "n.txt", vectors, total=np.sqrt(2) * white(1e-7))
    frequency, spectra = noise.read_spectra(record)
    assert RESISTOR + "_body 1/f noise" in spectra
    per_device, per_block, total = noise.contributions(frequency, spectra)
    assert set(per_device) == {"xch.xfb.xrfb1.nr1", "xch.xoa.xminp.nsg13_lv_pmos"}
    assert set(per_block) == {"fbnet", "opamp"}


def test_flat_extracted_core_counts_as_the_core(tmp_path):
    flat = "onoise_n.xch.xcore.x16.nsg13_lv_nmos"
    record = write_record(tmp_path / "n.txt", {flat: white(1e-7), PAIR: white(1e-7)},
                          total=np.sqrt(2) * white(1e-7))
    per_device, per_block, total = noise.contributions(*noise.read_spectra(record))
    assert per_block == {"rfcore": pytest.approx(total / 2), "det_core": pytest.approx(total / 2)}


def test_bias_core_instance_is_not_the_rf_core():
    assert noise.block_of("xch.xbias.xcore.xmcs.nsg13_lv_pmos") == "bias_ref"
    assert noise.block_of("xch.xcore.xdet.xmd1.nsg13_lv_nmos") == "det_core"
    assert noise.block_of("rsrc") == "bench"


def test_total_that_disagrees_fails(tmp_path):
    record = write_record(tmp_path / "n.txt", {PAIR: white(1e-7)}, total=white(2e-7))
    with pytest.raises(noise.NoiseError, match="add to"):
        noise.contributions(*noise.read_spectra(record))


def test_record_without_the_total_fails(tmp_path, capsys):
    record = write_record(tmp_path / "noise_devices.txt", {PAIR: white(1e-7)}, with_total=False)
    frequency, spectra = noise.read_spectra(record)
    assert noise.TOTAL not in spectra and PAIR in spectra
    with pytest.raises(noise.NoiseError, match="no onoise_spectrum"):
        noise.contributions(frequency, spectra)
    assert noise.main(["--dir", str(tmp_path)]) == 1
    assert "no onoise_spectrum" in capsys.readouterr().err
    assert not (tmp_path / "contributors.md").exists()


def test_missing_record_fails(tmp_path):
    with pytest.raises(noise.NoiseError, match="not found"):
        noise.read_spectra(tmp_path / "none.txt")


def test_garbled_record_fails(tmp_path):
    record = write_record(tmp_path / "n.txt", {PAIR: white(1e-7)})
    lines = record.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    record.write_text("\n".join(lines) + "\n")
    with pytest.raises(noise.NoiseError, match="unreadable"):
        noise.read_spectra(record)


def test_cut_row_fails(tmp_path):
    record = write_record(tmp_path / "n.txt", {PAIR: white(1e-7)})
    lines = record.read_text().splitlines()
    lines[3] = " ".join(lines[3].split()[:-1])
    record.write_text("\n".join(lines) + "\n")
    with pytest.raises(noise.NoiseError, match="columns"):
        noise.read_spectra(record)


def test_record_without_devices_fails(tmp_path):
    record = write_record(tmp_path / "n.txt", {}, total=white(1e-7))
    with pytest.raises(noise.NoiseError, match="no per-device"):
        noise.contributions(*noise.read_spectra(record))


def test_main_writes_table_and_figures(tmp_path, capsys):
    write_record(tmp_path / "noise_devices.txt", {PAIR: white(1e-7), OPAMP: white(1e-7)})
    assert noise.main(["--dir", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "share_det_core_pct = 50.00" in printed
    assert "share_opamp_pct = 50.00" in printed
    assert (tmp_path / "contributors.md").read_text().startswith("| block |")


def test_main_fails_on_missing_record(tmp_path):
    assert noise.main(["--dir", str(tmp_path)]) == 1

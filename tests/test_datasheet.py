import json
import shutil
from pathlib import Path

import pytest

from lundet import datasheet
from lundet.datasheet import DatasheetError

CASES = Path(__file__).parent / "cases" / "datasheet"
ROOT = Path(__file__).parent.parent


def demo_config():
    return datasheet.load_config(CASES / "demo.toml", root=CASES)


def run_folder(tmp_path, values=None, report=True):
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(values if values is not None
                                                else (CASES / "values.csv").read_text())
    if report:
        shutil.copy(CASES / "report.json", folder / "report.json")
    return folder


def judged_rows(tmp_path, **options):
    config = demo_config()
    pending = datasheet.read_pending(CASES / "pending")
    run = datasheet.read_run(config, run_folder(tmp_path, **options), pending, root=CASES)
    return {judged.row.name: judged for judged in run.judged}


# TABLE CELLS

def test_rows_in_signoff_order():
    names = [row.name for row in demo_config().rows]
    assert names == ["gain", "noise", "rise", "offset_sigma", "offset", "error", "error_wide", "tap"]


def test_table_cells(tmp_path):
    rows = judged_rows(tmp_path)
    cells = {name: (judged.cells, datasheet.status_text(judged)) for name, judged in rows.items()}
    assert cells["gain"] == ({"tt": "9.5", "slow": "9.8"}, "met")
    assert cells["noise"] == ({"tt": "4.1", "slow": "6.2"}, "**not met**, 6.2 mV at slow")
    assert cells["rise"] == ({"tt": "14.5", "slow": "13.25"}, "met")
    assert cells["offset_sigma"] == ({"tt": "0.62 (sigma of 3)"}, "met")
    assert cells["offset"] == ({"tt": "-2.5 (worst of 3)", "slow": "-3.5 (worst of 3)"}, "met")
    assert cells["error"] == ({"tt": "0.2", "slow": "0.3"}, "**not met**, 0.3 dB at slow (pending)")
    assert cells["error_wide"] == ({"tt": "0.7", "slow": "1.1"}, "stretch")
    assert cells["tap"] == ({"tt": "0.45", "slow": "0.51"}, "met")


def test_limits_and_sources(tmp_path):
    rows = judged_rows(tmp_path)
    assert datasheet.limit_text(rows["gain"].row) == "at most 10 dB"
    assert datasheet.limit_text(rows["rise"].row) == "at least 12 mV"
    assert datasheet.limit_text(rows["offset"].row) == "-8 to 8 mV"
    assert rows["gain"].source == "extracted core"
    assert rows["offset"].source == "schematic"
    assert rows["error"].source == "model, extracted core"


def test_row_not_measured_at_one_of_its_corners_is_not_met():
    row = demo_config().rows[0]
    judged = datasheet.judge(row, [datasheet.Value("tt", 9.5)])
    assert judged.cells == {"tt": "9.5", "slow": "not measured"}
    assert judged.status == "not met"


# WORST FIGURE

@pytest.mark.parametrize("limits, values, expected", [
    ({"max": 10}, [9.5, 9.8], 9.8),
    ({"min": 12}, [14.5, 13.25], 13.25),
    ({"min": -8, "max": 8}, [-3.5, 3.0], -3.5),
    ({"min": -8, "max": 8}, [-9.0, 8.5], -9.0),
])
@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reversed"])
def test_worst_in_either_order(limits, values, expected, order):
    row = datasheet.Row(name="row", figure="bench.figure", corners=["tt", "slow"], **limits)
    found = [datasheet.Value(corner, value) for corner, value in zip(["tt", "slow"], values)][::order]
    judged = datasheet.judge(row, found)
    assert judged.figure == expected
    assert datasheet.worst(row, values[::order]) == expected


def test_lone_max_met_only_by_a_negative_figure_fails():
    row = datasheet.Row(name="failures", figure="logic.failures", max=0, corners=["tt"])
    assert datasheet.judge(row, [datasheet.Value("tt", -1.0)]).status == "not met"
    assert datasheet.judge(row, [datasheet.Value("tt", 0.0)]).status == "met"


# SOURCES OF THE PROJECT'S BENCHES

@pytest.mark.parametrize("bench, label", [
    ("s11", "extracted core"), ("trim", "extracted core"), ("noise", "extracted core"),
    ("pm", "schematic"), ("bias_pm", "schematic"), ("startup", "schematic"), ("comparator", "schematic"),
    ("model", "model, extracted core"), ("logic", "Icarus"), ("flow", "OpenROAD flow"),
])
def test_project_bench_sources(bench, label):
    config = datasheet.load_config(ROOT / "signoff" / "lundet.toml", root=ROOT)
    assert datasheet.bench_source(config, bench, root=ROOT).label == label


def test_run_folder_that_contradicts_the_source_fails(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "spec" / "amp" / "tt").mkdir(parents=True)
    (folder / "spec" / "amp" / "tt" / "cells.spice").write_text("* The cells of bench amp\n* rfcore\n")
    with pytest.raises(DatasheetError, match="extracted cells"):
        datasheet.read_run(demo_config(), folder, {}, root=CASES)


# BAD INPUT

def test_missing_values_fail(tmp_path):
    with pytest.raises(DatasheetError, match="values.csv: not found"):
        datasheet.read_values(tmp_path / "values.csv")


def test_value_that_is_not_a_number_fails(tmp_path):
    values = (CASES / "values.csv").read_text().replace("gain,slow,9.8", "gain,slow,9.8x")
    with pytest.raises(DatasheetError, match=r"values.csv:3: value '9.8x' of row gain is not a number"):
        datasheet.read_values(run_folder(tmp_path, values, False) / "spec" / "values.csv")


def test_unreadable_place_fails(tmp_path):
    values = (CASES / "values.csv").read_text().replace("tt sample 1", "tt draw 1")
    with pytest.raises(DatasheetError, match="unreadable place 'tt draw 1'"):
        datasheet.read_values(run_folder(tmp_path, values, False) / "spec" / "values.csv")


def test_model_json_without_a_key_fails(tmp_path):
    data = json.loads((CASES / "model.json").read_text())
    assert datasheet.read_model(CASES / "model.json")["error_db"]["4"][0] is None
    del data["offset_v"]
    (tmp_path / "model.json").write_text(json.dumps(data))
    with pytest.raises(DatasheetError, match="no key offset_v"):
        datasheet.read_model(tmp_path / "model.json")


def test_model_json_with_a_short_curve_fails(tmp_path):
    data = json.loads((CASES / "model.json").read_text())
    data["rise_v"]["6"].pop()
    (tmp_path / "model.json").write_text(json.dumps(data))
    with pytest.raises(DatasheetError, match="rise_v has no 3 points at 6 GHz"):
        datasheet.read_model(tmp_path / "model.json")


def test_missing_report_fails(tmp_path):
    with pytest.raises(DatasheetError, match="report.json: not found"):
        judged_rows(tmp_path, report=False)


def test_report_without_spec_check_fails(tmp_path):
    folder = run_folder(tmp_path)
    report = json.loads((folder / "report.json").read_text())
    del report["checks"]["spec"]
    (folder / "report.json").write_text(json.dumps(report))
    with pytest.raises(DatasheetError, match="checks has no spec"):
        datasheet.read_run(demo_config(), folder, {}, root=CASES)


def test_report_that_disagrees_with_values_fails(tmp_path):
    folder = run_folder(tmp_path)
    report = json.loads((folder / "report.json").read_text())
    report["checks"]["spec"]["items"][0]["status"] = "fail"
    (folder / "report.json").write_text(json.dumps(report))
    with pytest.raises(DatasheetError, match="row gain is fail, values.csv gives met"):
        datasheet.read_run(demo_config(), folder, {}, root=CASES)


def test_report_that_disagrees_on_a_stretch_row_fails(tmp_path):
    folder = run_folder(tmp_path)
    report = json.loads((folder / "report.json").read_text())
    report["checks"]["spec"]["notes"] = ["stretch row error_wide, met on the schematic: 1.1 dB (at most 0.5)"]
    (folder / "report.json").write_text(json.dumps(report))
    with pytest.raises(DatasheetError, match="stretch row error_wide met, values.csv gives missed"):
        datasheet.read_run(demo_config(), folder, {}, root=CASES)


def test_command_reports_a_missing_run(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    code = datasheet.main(["--run", str(tmp_path / "none"), "--commit", "abc1234",
                           "--out", str(tmp_path / "datasheet.md")])
    assert code == 1
    assert "run folder not found" in capsys.readouterr().err
    assert not (tmp_path / "datasheet.md").exists()


# WHOLE DATASHEET

def write_sparams(folder, s11_value):
    folder.mkdir(parents=True)
    names = ["S_1_1", "S_2_1", "S_1_2", "S_2_2"]
    header = " ".join(f"frequency {name} {name}" for name in names)
    rows = []
    for frequency in (1e9, 3.5e9, 6e9):
        values = [s11_value, 0.0, 0.0, 0.0]
        rows.append(" ".join(f"{frequency:.6e} {value:.6e} 0" for value in values))
    (folder / "sparams.txt").write_text(header + "\n" + "\n".join(rows) + "\n")
    (folder / "ports.txt").write_text("1 rfin\n2 spare\n")


def test_datasheet_from_a_run(tmp_path):
    folder = run_folder(tmp_path)
    for corner, value in (("tt", 0.1), ("slow", 0.2)):
        (folder / "spec" / "model" / corner).mkdir(parents=True)
        shutil.copy(CASES / "model.json", folder / "spec" / "model" / corner / "model.json")
        write_sparams(folder / "spec" / "s11" / corner, value)
    doc = tmp_path / "doc"
    doc.mkdir()
    (doc / datasheet.LAYOUT_PICTURE).write_bytes(b"")
    pending = datasheet.read_pending(CASES / "pending")
    run = datasheet.read_run(demo_config(), folder, pending, root=CASES)

    text = datasheet.write(run, run, "abc1234", doc / "datasheet.md", "signoff run")
    assert "Generated by `make datasheet` from `signoff run` of commit abc1234" in text
    assert ("| noise | Noise, a max that is missed at slow | at most 5 mV | 4.1 | 6.2 | extracted core "
            "| **not met**, 6.2 mV at slow | demo, amp |") in text
    assert "- error: the model's error is not accepted yet" in text
    for name in ("datasheet_vout.png", "datasheet_error.png", "datasheet_s11.png"):
        assert (doc / name).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_datasheet_without_a_model_run_writes_nothing(tmp_path):
    folder = run_folder(tmp_path)
    doc = tmp_path / "doc"
    doc.mkdir()
    run = datasheet.read_run(demo_config(), folder, {}, root=CASES)
    with pytest.raises(DatasheetError, match="model.json: not found"):
        datasheet.write(run, run, "abc1234", doc / "datasheet.md", "signoff run")
    assert list(doc.iterdir()) == []


def test_stretch_figure_read_from_the_bench_log(tmp_path):
    row = datasheet.Row(name="reach", figure="model.reach_db", max=0.5, stretch=True,
                        corners=["tt", "slow", "fast"])
    for corner, text in (("tt", "gain = 8\nreach_db = 3.19\n"),
                         ("slow", "reach: unbounded, the low end reaches zero\n"),
                         ("fast", "reach_db = oops\n")):
        folder = tmp_path / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
    found = datasheet.printed_in_run(tmp_path, row, "tt")
    assert (found.corner, found.value) == ("tt", 3.19)
    assert datasheet.printed_in_run(tmp_path, row, "slow") == "unbounded"
    assert datasheet.printed_in_run(tmp_path, row, "slow_hot") is None
    with pytest.raises(DatasheetError):
        datasheet.printed_in_run(tmp_path, row, "fast")

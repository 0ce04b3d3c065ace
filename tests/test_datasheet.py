import hashlib
import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from lundet import datasheet
from lundet.datasheet import DatasheetError

CASES = Path(__file__).parent / "cases" / "datasheet"
ROOT = Path(__file__).parent.parent
COMMIT = "0123456789abcdef0123456789abcdef01234567"


def demo_config():
    return datasheet.load_config(CASES / "demo.toml", root=CASES)


def write_record(folder, commit=COMMIT, tree="dirty"):
    datasheet.record_path(folder).write_text(f"commit {commit}\ntree {tree}\n")


def run_folder(tmp_path, values=None, report=True, record=True):
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(values if values is not None
                                                else (CASES / "values.csv").read_text())
    if record:
        write_record(folder)
    if report:
        shutil.copy(CASES / "report.json", folder / "report.json")
    return folder


def edit_report(folder, change):
    report = json.loads((folder / "report.json").read_text())
    change(report)
    (folder / "report.json").write_text(json.dumps(report))


def entries(tmp_path, **options):
    run = datasheet.read_run(demo_config(), run_folder(tmp_path, **options), root=CASES)
    return {found.row.name: found for found in run.entries}


# TABLE CELLS

def test_rows_in_signoff_order():
    names = [row.name for row in demo_config().rows]
    assert names == ["gain", "noise", "rise", "offset_sigma", "offset", "error", "error_wide", "error_deep",
                     "settle", "tap"]


def test_table_cells(tmp_path):
    rows = entries(tmp_path)
    cells = {name: (found.cells, datasheet.status_text(found)) for name, found in rows.items()}
    assert cells["gain"] == ({"tt": "9.5", "slow": "9.8"}, "met")
    assert cells["noise"] == ({"tt": "4.1", "slow": "6.2"}, "**not met**, 6.2 mV at slow")
    assert cells["rise"] == ({"tt": "14.5", "slow": "13.25"}, "met")
    assert cells["offset_sigma"] == ({"tt": "0.62 (sigma of 3)"}, "met")
    assert cells["offset"] == ({"tt": "-2.5 to 1.5 (3 samples)", "slow": "-3.5 to 3 (3 samples)"}, "met")
    assert cells["error"] == ({"tt": "0.4", "slow": "0.6"}, "**not met**, 0.6 dB at slow (pending)")
    assert cells["error_wide"] == ({"tt": "0.7", "slow": "1.1"}, "stretch")
    assert cells["tap"] == ({"tt": "0.45 to 0.4501", "slow": "0.51"}, "met")


def test_rows_that_signoff_did_not_measure(tmp_path):
    folder = run_folder(tmp_path)
    # the bench printed a figure at tt, which signoff left out of values.csv
    (folder / "spec" / "model" / "tt").mkdir(parents=True)
    (folder / "spec" / "model" / "tt" / "command.log").write_text("error_deep_db = 3.19\n")
    rows = {found.row.name: found for found in datasheet.read_run(demo_config(), folder, root=CASES).entries}
    assert rows["error_deep"].cells == {"tt": "not measured", "slow": "not measured"}
    assert datasheet.status_text(rows["error_deep"]) == "stretch"
    assert rows["settle"].cells == {"tt": "not measured", "slow": "not measured"}
    assert datasheet.status_text(rows["settle"]) == "**not met**, not measured"


def test_status_is_the_report_item_whatever_the_values(tmp_path):
    folder = run_folder(tmp_path)

    def swap(report):
        for item in report["checks"]["spec"]["items"]:
            if item["name"] in ("gain", "noise"):
                item["status"] = {"pass": "fail", "fail": "pass"}[item["status"]]

    edit_report(folder, swap)
    rows = {found.row.name: found for found in datasheet.read_run(demo_config(), folder, root=CASES).entries}
    assert datasheet.status_text(rows["gain"]) == "**not met**, 9.8 dB at slow"
    assert datasheet.status_text(rows["noise"]) == "met"


def test_worst_figure_and_place_come_from_the_report(tmp_path):
    folder = run_folder(tmp_path)

    def move(report):
        report["figures"]["spec.noise"] = 4.1

    edit_report(folder, move)
    rows = {found.row.name: found for found in datasheet.read_run(demo_config(), folder, root=CASES).entries}
    assert datasheet.status_text(rows["noise"]) == "**not met**, 4.1 mV at tt"


def test_limits_and_sources(tmp_path):
    rows = entries(tmp_path)
    assert datasheet.limit_text(rows["gain"].row) == "at most 10 dB"
    assert datasheet.limit_text(rows["rise"].row) == "at least 12 mV"
    assert datasheet.limit_text(rows["offset"].row) == "-8 to 8 mV"
    assert rows["gain"].source == "extracted core"
    assert rows["offset"].source == "schematic"
    assert rows["error"].source == "model, extracted core"


def test_places_with_conditions_and_statistics_are_read(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    'offset,"fast vdd=1.08, 3sigma of 2 samples",-1.5,mV,schematic\n'
                    'offset,"fast vdd=1.08, 3sigma of 2 samples",2.5,mV,schematic\n'
                    "step,fast vdd=1.08 sample 2,3.25,mV,layout\n")
    values = datasheet.read_values(path)
    assert [(value.corner, value.statistic, value.count) for value in values["offset"]] == [("fast", "3sigma", 2)] * 2
    assert datasheet.corner_cell(values["offset"]) == "-1.5 to 2.5 (3sigma of 2)"
    assert (values["step"][0].corner, values["step"][0].sample) == ("fast", 2)


# SOURCES OF THE PROJECT'S BENCHES

@pytest.mark.parametrize("bench, label", [
    ("s11", "extracted core"), ("trim", "extracted core"), ("noise", "extracted core"),
    ("pm", "schematic"), ("bias_pm", "schematic"), ("startup", "extracted core"), ("powerup", "extracted core"),
    ("comparator", "schematic"),
    ("model", "model, extracted core"), ("logic", "Icarus"), ("flow", "OpenROAD flow"),
])
def test_project_bench_sources(bench, label):
    config = datasheet.load_config(ROOT / "signoff" / "lundet.toml", root=ROOT)
    assert datasheet.bench_source(config, bench, root=ROOT).label == label


def test_nested_includes_are_read():
    config = datasheet.load_config(ROOT / "crossings" / "lundet.toml", root=ROOT)
    assert [corner["name"] for corner in config.corners][-2:] == ["ss_bcs_cold", "ff_wcs_hot"]
    assert {"s11", "cal_error", "tap_min"} <= {row.name for row in config.rows}
    assert "model" in config.benches


def test_run_folder_that_contradicts_the_source_fails(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "spec" / "amp" / "tt").mkdir(parents=True)
    (folder / "spec" / "amp" / "tt" / "cells.spice").write_text("* The cells of bench amp\n* rfcore\n")
    with pytest.raises(DatasheetError, match="extracted cells"):
        datasheet.read_run(demo_config(), folder, root=CASES)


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
        entries(tmp_path, report=False)


def test_report_without_spec_check_fails(tmp_path):
    folder = run_folder(tmp_path)
    edit_report(folder, lambda report: report["checks"].pop("spec"))
    with pytest.raises(DatasheetError, match="checks has no spec"):
        datasheet.read_run(demo_config(), folder, root=CASES)


def test_report_without_an_item_for_a_row_fails(tmp_path):
    folder = run_folder(tmp_path)
    edit_report(folder, lambda report: report["checks"]["spec"]["items"].pop(0))
    with pytest.raises(DatasheetError, match="no spec item for row gain"):
        datasheet.read_run(demo_config(), folder, root=CASES)


def test_report_and_values_of_different_runs_fail(tmp_path):
    folder = run_folder(tmp_path)
    edit_report(folder, lambda report: report["figures"].pop("spec.rise"))
    with pytest.raises(DatasheetError, match="row rise has no figure, but values.csv holds 2 values"):
        datasheet.read_run(demo_config(), folder, root=CASES)
    folder = run_folder(tmp_path / "other")
    edit_report(folder, lambda report: report["figures"].update({"spec.rise": 13.5}))
    with pytest.raises(DatasheetError, match="figure 13.5 of row rise is not among"):
        datasheet.read_run(demo_config(), folder, root=CASES)


def test_command_reports_a_missing_run(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    code = datasheet.main(["--run", str(tmp_path / "none"), "--out", str(tmp_path / "datasheet.md")])
    assert code == 1
    assert "run folder not found" in capsys.readouterr().err
    assert not (tmp_path / "datasheet.md").exists()


# RUN RECORD

def test_missing_record_fails(tmp_path):
    with pytest.raises(DatasheetError, match=r"run.commit: not found; `make signoff` records"):
        entries(tmp_path, record=False)


@pytest.mark.parametrize("text", ["commit abc1234\ntree clean\n", f"commit {COMMIT}\n",
                                  f"commit {COMMIT}\ntree tidy\n", ""])
def test_garbled_record_fails(tmp_path, text):
    folder = run_folder(tmp_path)
    datasheet.record_path(folder).write_text(text)
    with pytest.raises(DatasheetError, match="expected the lines 'commit"):
        datasheet.read_run(demo_config(), folder, root=CASES)


def test_record_newer_than_the_report_fails(tmp_path):
    folder = run_folder(tmp_path)
    stamp = (folder / "report.json").stat().st_mtime
    os.utime(datasheet.record_path(folder), (stamp + 10, stamp + 10))
    with pytest.raises(DatasheetError, match="is older than .*run.commit, so the recorded run did not finish"):
        datasheet.read_run(demo_config(), folder, root=CASES)


def git(repository, *arguments):
    return subprocess.run(["git", "-C", str(repository), *arguments], check=True, capture_output=True,
                          text=True).stdout.strip()


@pytest.mark.parametrize("same", [True, False], ids=["same", "edited"])
def test_clean_record_is_held_to_the_report_inputs(tmp_path, same):
    repository = tmp_path / "project"
    (repository / "benches").mkdir(parents=True)
    (repository / "benches" / "amp.sp").write_text("amplifier\n.end\n")
    git(repository, "init", "-q")
    git(repository, "add", ".")
    git(repository, "-c", "user.name=lundet", "-c", "user.email=lundet@localhost", "commit", "-q", "-m", "Bench")
    commit = git(repository, "rev-parse", "HEAD")
    if not same:
        (repository / "benches" / "amp.sp").write_text("amplifier, edited\n.end\n")
    digest = hashlib.sha256((repository / "benches" / "amp.sp").read_bytes()).hexdigest()

    folder = run_folder(tmp_path)
    write_record(folder, commit, "clean")
    edit_report(folder, lambda report: report["inputs"].update({"benches/amp.sp": digest,
                                                                "build/gds/rfcore.gds": "0" * 64}))
    record = datasheet.read_record(folder)
    report = datasheet.read_report(folder, "demo")
    if same:
        datasheet.check_record(record, report, repository)
        assert record.label == f"commit {commit[:7]}"
    else:
        with pytest.raises(DatasheetError, match=f"input benches/amp.sp is not the file of commit {commit[:7]}"):
            datasheet.check_record(record, report, repository)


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
    run = datasheet.read_run(demo_config(), folder, root=CASES)

    text = datasheet.write(run, run, doc / "datasheet.md")
    assert "Generated by `make datasheet` from `signoff run` of commit 0123456 with uncommitted changes" in text
    assert ("| noise | Noise, a max that is missed at slow | at most 5 mV | 4.1 | 6.2 | extracted core "
            "| **not met**, 6.2 mV at slow | demo, amp |") in text
    assert ("| error_deep | Model error further down, not measured at slow (stretch) | at most 0.5 dB "
            "| not measured | not measured | model, extracted core | stretch | demo, model |") in text
    assert "- error: the model's error is not accepted yet" in text
    assert f"of commit 0123456 with uncommitted changes (`{tmp_path / 'run.commit'}`)" in text
    for name in ("datasheet_vout.png", "datasheet_error.png", "datasheet_s11.png"):
        assert (doc / name).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_datasheet_without_a_model_run_writes_nothing(tmp_path):
    folder = run_folder(tmp_path)
    doc = tmp_path / "doc"
    doc.mkdir()
    run = datasheet.read_run(demo_config(), folder, root=CASES)
    with pytest.raises(DatasheetError, match="model.json: not found"):
        datasheet.write(run, run, doc / "datasheet.md")
    assert list(doc.iterdir()) == []

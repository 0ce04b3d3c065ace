import os
import re
from pathlib import Path

import pytest

from lundet import crossings
from lundet.datasheet import load_config

CASES = Path(__file__).parent / "cases" / "crossings"
ROOT = Path(__file__).parent.parent
COMMIT = "0123456789abcdef0123456789abcdef01234567"


def demo_config():
    return load_config(CASES / "demo.toml", root=CASES)


def write_runs(out, tree="dirty"):
    """Every run of the demo configuration, as signoff sim leaves its spec folder."""
    out.mkdir(parents=True, exist_ok=True)
    (out / "commit").write_text(f"commit {COMMIT}\ntree {tree}\n")
    for job in crossings.jobs(demo_config()):
        _, corner, at = job.crossing
        where = corner + (f" {at}" if at else "")
        spec = out / job.folder_name / "spec"
        spec.mkdir(parents=True)
        for name in ("values.csv", "table.md"):
            (spec / name).write_text((CASES / f"{job.bench}.{name}").read_text().replace("{where}", where))


def main(out, tmp_path):
    return crossings.main(["--no-run", "--config", str(CASES / "demo.toml"), "--out", str(out),
                           "--table", str(tmp_path / "crossings.md")])


def table_line(text, row):
    line = next(line for line in text.splitlines() if line.startswith(f"| {row} "))
    return [cell.strip() for cell in line.strip("|").split("|")]


# RUNS

def test_every_bench_with_corners_runs_at_each_crossing():
    config = load_config(ROOT / crossings.CONFIG, root=ROOT)
    work = crossings.jobs(config)
    benches = {"s11", "rise", "trim", "pm", "settle", "power", "startup", "powerup", "sweep", "channel", "bias_pm",
               "noise", "comparator", "model"}
    assert {job.bench for job in work} == benches
    assert len(work) == len(benches) * len(crossings.CROSSINGS)
    assert {job.bench for job in work if job.samples} == {"trim", "comparator"}
    commands = {(job.bench, job.crossing[0]): job.command(crossings.CONFIG, Path("out")) for job in work}
    assert commands[("trim", "ff, bcs, 1.08 V, 85 C")][-4:] == ["--samples", "2", "--at", "vdd=1.08"]
    assert "--samples" not in commands[("noise", "ss, bcs, 1.08 V, -10 C")]
    assert commands[("model", "ff, wcs, 1.32 V, 85 C")][:8] == [
        "signoff", "sim", crossings.CONFIG, "model", "--corner", "ff_wcs_hot", "-j", "1"]


def test_failed_start_leaves_no_earlier_figures(tmp_path, monkeypatch):
    job = crossings.jobs(demo_config())[0]
    write_runs(tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path / "no_tools"))
    crossings.run(job, "demo.toml", tmp_path)
    assert not (tmp_path / job.folder_name).exists()
    assert "signoff" in (tmp_path / f"{job.folder_name}.log").read_text()
    with pytest.raises(crossings.CrossingError, match="values.csv: not found"):
        crossings.read_run(demo_config(), tmp_path / job.folder_name, job.crossing)


# TABLE

def test_table_copies_signoff_figures_and_statuses(tmp_path, capsys):
    write_runs(tmp_path / "runs")
    assert main(tmp_path / "runs", tmp_path) == 1
    text = (tmp_path / "crossings.md").read_text()
    assert "from commit 0123456 on a tree with uncommitted changes" in text
    assert "The cmp bench ran 2 mismatch samples, the fewest that signoff runs." in text
    count = len(crossings.CROSSINGS)
    assert table_line(text, "gain") == ["gain", "at most 10"] + ["9.5 dB"] * count
    assert table_line(text, "reach (stretch)") == ["reach (stretch)", "at most -10"] + ["**-9.25 dB missed**"] * count
    assert table_line(text, "settle") == ["settle", "at most 300"] + ["not measured"] * count
    assert table_line(text, "offset") == (["offset", "at least -8, at most 8"]
                                          + ["**-2.5 to 9 mV (2 samples) missed**"] * count)
    assert table_line(text, "offset_sigma") == ["offset_sigma", "at most 1"] + ["0.62 mV (sigma of 2)"] * count
    assert "failures" not in text
    errors = capsys.readouterr().err
    assert "crossings: settle not measured at ff, bcs, 1.08 V, 85 C" in errors
    assert "crossings: offset missed at ss, wcs, 1.32 V, -10 C" in errors
    assert "reach" not in errors


def test_clean_tree_is_named(tmp_path):
    write_runs(tmp_path / "runs", tree="clean")
    main(tmp_path / "runs", tmp_path)
    assert "from commit 0123456 on a clean tree" in (tmp_path / "crossings.md").read_text()


def test_met_everywhere_exits_zero(tmp_path):
    out = tmp_path / "runs"
    write_runs(out)
    for job in crossings.jobs(demo_config()):
        spec = out / job.folder_name / "spec"
        if job.bench == "amp":
            for name, keep in (("values.csv", 2), ("table.md", 3)):
                lines = (spec / name).read_text().splitlines()
                (spec / name).write_text("\n".join(lines[:keep]) + "\n")
        else:
            for name in ("values.csv", "table.md"):
                text = (spec / name).read_text()
                (spec / name).write_text(text.replace("9.0,mV", "1.5,mV").replace("missed on", "met on"))
    assert main(out, tmp_path) == 0
    text = (tmp_path / "crossings.md").read_text()
    assert table_line(text, "offset")[2] == "-2.5 to 1.5 mV (2 samples)"
    assert "settle" not in text and "reach" not in text


# BAD RUNS

@pytest.mark.parametrize("damage, message", [
    (lambda spec: (spec / "values.csv").unlink(), "values.csv: not found"),
    (lambda spec: (spec / "values.csv").write_text("row,value\n"), "values.csv: header is not"),
    (lambda spec: (spec / "values.csv").write_text(
        (spec / "values.csv").read_text().replace("9.5,dB", "9.5x,dB")), "is not a number"),
    (lambda spec: (spec / "table.md").unlink(), "table.md: not found"),
    (lambda spec: (spec / "table.md").write_text(
        (spec / "table.md").read_text().replace("| met |", "| fine |")), "unreadable line"),
    (lambda spec: (spec / "table.md").write_text(
        (spec / "table.md").read_text().replace("Gain \\|A\\|", "Loss")), "no row of .* reads 'Loss at 4 GHz'"),
    (lambda spec: (spec / "table.md").write_text(
        (spec / "table.md").read_text().replace("| met |", "| not measured |")),
     "table.md says gain is not measured, and values.csv holds 1 values"),
    (lambda spec: (spec / "values.csv").write_text(
        (spec / "values.csv").read_text().replace("gain,ff_wcs_hot", "gain,tt")), "a value at 'tt vdd=1.08'"),
])
def test_unreadable_run_fails(tmp_path, capsys, damage, message):
    out = tmp_path / "runs"
    write_runs(out)
    job = next(job for job in crossings.jobs(demo_config())
               if job.bench == "amp" and job.crossing == crossings.CROSSINGS[-1])
    damage(out / job.folder_name / "spec")
    assert main(out, tmp_path) == 1
    error = capsys.readouterr().err
    assert error.startswith(f"crossings: amp at {crossings.CROSSINGS[-1][0]}: ")
    assert len(error.splitlines()) == 1
    assert re.search(message, error)
    assert not (tmp_path / "crossings.md").exists()


def test_missing_commit_record_fails(tmp_path, capsys):
    out = tmp_path / "runs"
    write_runs(out)
    os.remove(out / "commit")
    assert main(out, tmp_path) == 1
    assert "commit: not found" in capsys.readouterr().err
    assert not (tmp_path / "crossings.md").exists()

"""Every bench with corners at the crossings of the specification's ranges, as one table."""

import argparse
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from lundet.datasheet import DatasheetError, corner_cell, load_config, read_values

CONFIG = "crossings/lundet.toml"
TABLE = Path("doc/crossings.md")
FEWEST_SAMPLES = 2          # the least that `signoff sim --samples` takes

# name, corner of the configuration, supply override
CROSSINGS = [
    ("ff, bcs, 1.08 V, 85 C", "fast", "vdd=1.08"),
    ("ss, wcs, 1.32 V, -10 C", "slow", "vdd=1.32"),
    ("ss, bcs, 1.08 V, -10 C", "ss_bcs_cold", None),
    ("ff, wcs, 1.32 V, 85 C", "ff_wcs_hot", None),
    ("ff, wcs, 1.08 V, 85 C", "ff_wcs_hot", "vdd=1.08"),
]

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
STATUS = re.compile(r"^(?P<word>met|missed|measured|not measured)(?: on the schematic)?(?P<stretch> \(stretch\))?$")
CELL_SPLIT = re.compile(r"(?<!\\)\|")


class CrossingError(Exception):
    """Raised for a run whose files are missing or cannot be read."""


# BENCHES AND RUNS

@dataclass
class Job:
    bench: str
    crossing: tuple
    samples: bool

    @property
    def folder_name(self):
        _, corner, at = self.crossing
        return f"{self.bench}_{corner}_{(at or 'nominal').replace('=', '_')}"

    def command(self, config, out):
        _, corner, at = self.crossing
        command = ["signoff", "sim", config, self.bench, "--corner", corner, "-j", "1", "--out", str(out)]
        if self.samples:
            command += ["--samples", str(FEWEST_SAMPLES)]
        if at:
            command += ["--at", at]
        return command


def jobs(config):
    """One run of every bench with corners at each crossing, the fewest samples where a row has any."""
    benches = [name for name, bench in config.benches.items() if not bench.get("no_corners")]
    sampled = {row.bench for row in config.rows if row.samples}
    return [Job(bench, crossing, bench in sampled) for crossing in CROSSINGS for bench in benches]


def run(job, config_path, out):
    # An earlier run's folder goes first, so that a run which fails to start leaves no figures behind.
    folder = out / job.folder_name
    shutil.rmtree(folder, ignore_errors=True)
    command = job.command(config_path, folder)
    try:
        result = subprocess.run(command, capture_output=True, text=True)
        printed = result.stdout + result.stderr
    except OSError as error:
        printed = f"{error}\n"
    (out / f"{job.folder_name}.log").write_text(" ".join(command) + "\n" + printed)


def record_commit(out):
    """HEAD and whether the tree holds changes, written before the runs start."""
    try:
        commit = subprocess.run(["git", "rev-parse", "HEAD"], capture_output=True, text=True, check=True).stdout
        changes = subprocess.run(["git", "status", "--porcelain"], capture_output=True, text=True,
                                 check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise CrossingError(f"git could not name the commit: {error}") from None
    out.mkdir(parents=True, exist_ok=True)
    (out / "commit").write_text(f"commit {commit.strip()}\ntree {'dirty' if changes.strip() else 'clean'}\n")


def read_commit(out):
    path = out / "commit"
    if not path.is_file():
        raise CrossingError(f"{path}: not found; the runs record their commit there")
    text = path.read_text()
    commit = re.search(r"^commit ([0-9a-f]{40})$", text, re.M)
    tree = re.search(r"^tree (clean|dirty)$", text, re.M)
    if not commit or not tree:
        raise CrossingError(f"{path}: expected the lines 'commit <40 hex digits>' and 'tree clean' or 'tree dirty'")
    return commit[1], tree[1] == "clean"


# ONE RUN'S FILES

def read_statuses(path):
    """spec/table.md of a run: (row text, limit, status word, stretch) in signoff's order."""
    if not path.is_file():
        raise CrossingError(f"{path}: not found")
    lines = path.read_text().splitlines()
    cells = [[cell.strip().replace("\\|", "|") for cell in CELL_SPLIT.split(line.strip())[1:-1]] for line in lines]
    if len(cells) < 2 or cells[0] != TABLE_HEADER:
        raise CrossingError(f"{path}: header is not {' | '.join(TABLE_HEADER)}")
    rows = []
    for number, fields in enumerate(cells[2:], start=3):
        status = STATUS.match(fields[-1]) if len(fields) == len(TABLE_HEADER) else None
        if status is None:
            raise CrossingError(f"{path}:{number}: unreadable line {lines[number - 1]!r}")
        rows.append((fields[0], fields[1], status["word"], bool(status["stretch"])))
    return rows


def read_run(config, folder, crossing):
    """Each row that the run's bench judged: name -> (limit, status, stretch, values)."""
    try:
        values = read_values(folder / "spec" / "values.csv")
    except DatasheetError as error:
        raise CrossingError(str(error)) from None
    _, corner, at = crossing
    place = corner + (f" {at}" if at else "")
    for value in (value for found in values.values() for value in found):
        if value.corner + value.changes != place:
            raise CrossingError(f"{folder}/spec/values.csv: a value at {value.where!r}, where the run is at {place!r}")
    statuses = read_statuses(folder / "spec" / "table.md")
    by_text = {}
    for row in config.rows:
        by_text.setdefault(row.about or row.name, []).append(row.name)

    found = {}
    taken = set()
    for text, limit, word, stretch in statuses:
        names = [name for name in by_text.get(text, []) if name not in taken]
        if not names:
            raise CrossingError(f"{folder}/spec/table.md: no row of {CONFIG} reads {text!r}")
        name = names[0]
        taken.add(name)
        if (word == "not measured") != (name not in values):
            raise CrossingError(f"{folder}/spec: table.md says {name} is {word}, and values.csv holds "
                                f"{len(values.get(name, []))} values of it")
        found[name] = (limit, word, stretch, values.get(name, []))
    stray = sorted(set(values) - set(found))
    if stray:
        raise CrossingError(f"{folder}/spec/values.csv: rows {stray} are not in table.md")
    return found


# TABLE

def cell(entry):
    limit, word, stretch, values = entry
    if word == "not measured":
        return "not measured"
    text = corner_cell(values, values[0].unit)
    return f"**{text} missed**" if word == "missed" else text


def table(results):
    """Markdown table: one line a row, one column a crossing, as signoff reported them."""
    names = [name for name, _, _ in CROSSINGS]
    found, limits, stretch = {}, {}, set()
    for crossing, rows in results:
        for row, entry in rows.items():
            found.setdefault(row, {})[crossing] = entry
            limits.setdefault(row, entry[0])
            if entry[2]:
                stretch.add(row)
    lines = ["| row | limit | " + " | ".join(names) + " |", "|---|---|" + "---|" * len(names)]
    failures = []
    for row, entries in found.items():
        cells = []
        for name in names:
            entry = entries.get(name)
            if entry is None:
                cells.append("not run")
                failures.append((row, name, "not run"))
                continue
            cells.append(cell(entry))
            if entry[1] == "not measured" or entry[1] == "missed" and row not in stretch:
                failures.append((row, name, entry[1]))
        label = f"{row} (stretch)" if row in stretch else row
        lines.append(f"| {label} | {limits[row]} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n", failures


def document(results, work, commit, clean, config_path, out):
    text, failures = table(results)
    commands = "\n".join(f"- `{' '.join(job.command(config_path, out / job.folder_name))}`" for job in work)
    state = "a clean tree" if clean else "a tree with uncommitted changes"
    sampled = sorted({job.bench for job in work if job.samples})
    benches = " and ".join([", ".join(sampled[:-1]), sampled[-1]] if len(sampled) > 1 else sampled)
    samples = (f"The {benches} bench{'es' if len(sampled) > 1 else ''} ran {FEWEST_SAMPLES} mismatch samples, "
               "the fewest that signoff runs. ") if sampled else ""
    return (
        "# Crossings\n\n"
        "Generated by `make crossings` (`python3 -m lundet.crossings`), which ran every bench with corners "
        f"once at each crossing of the specification's ranges, on the netlists that `{config_path}` names, "
        f"from commit {commit[:7]} on {state}. " + samples
        + "Each cell is the figure that signoff wrote to the run's `spec/values.csv`, marked where the run's "
        "`spec/table.md` gives the row as missed or not measured. Nothing here is run by CI.\n\n"
        + text
        + "\nRuns:\n\n" + commands + "\n"), failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="runs at a time, one core each")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--table", default=str(TABLE))
    parser.add_argument("--no-run", action="store_true", help="write the table from the runs already in --out")
    args = parser.parse_args(argv)

    out = Path(args.out)
    try:
        config = load_config(args.config)
    except DatasheetError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    work = jobs(config)
    try:
        if not args.no_run:
            record_commit(out)
            with ThreadPoolExecutor(max_workers=args.jobs) as pool:
                list(pool.map(lambda job: run(job, args.config, out), work))
        commit, clean = read_commit(out)
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1

    results, errors = [], []
    for job in work:
        try:
            results.append((job.crossing[0], read_run(config, out / job.folder_name, job.crossing)))
        except CrossingError as error:
            errors.append(f"crossings: {job.bench} at {job.crossing[0]}: {error}")
    if errors:
        print("\n".join(errors), file=sys.stderr)
        return 1

    text, failures = document(results, work, commit, clean, args.config, out)
    Path(args.table).write_text(text)
    print(text, end="")
    for row, name, word in failures:
        print(f"crossings: {row} {word} at {name}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())

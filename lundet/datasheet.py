"""The channel's datasheet: every row of the specification at each corner, and its curves."""

import argparse
import csv
import datetime
import fnmatch
import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from lundet import s11

DATASHEET = Path("doc/datasheet.md")
LAYOUT_PICTURE = "rfcore_layout.png"
CURVE_FREQUENCIES = ("1", "4", "6")     # GHz, the keys of model.json

# benches that run no deck, and what their figures come from
COMMAND_SOURCES = {"model": "model", "logic": "Icarus", "flow": "OpenROAD flow"}

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
WHERE = re.compile(r"^(?P<corner>\w+)(?: sample (?P<sample>\d+)|, (?P<statistic>sigma/mean|3sigma|sigma|mean)"
                   r" of (?P<count>\d+) samples)?$")
STRETCH_NOTE = re.compile(r"^stretch row (?P<name>\w+), (?P<status>met|missed|measured|not measured)\b")
MODEL_KEYS = ("power_dbm", "rise_v", "error_db", "error_noiseless_db", "vref_v", "offset_v")


class DatasheetError(Exception):
    """Raised for a missing, garbled or inconsistent input."""


# CONFIGURATION

@dataclass
class Row:
    name: str
    figure: str
    about: str = ""
    unit: str = ""
    min: float | None = None
    max: float | None = None
    stretch: bool = False
    statistic: str | None = None
    samples: int = 0
    corners: list = field(default_factory=list)

    @property
    def bench(self):
        return self.figure.split(".")[0]


@dataclass
class Config:
    name: str
    path: Path
    corners: list           # of dicts, in the file's order
    rows: list
    benches: dict           # name -> [[bench]] table
    layouts: dict           # cell -> layout path


def read_toml(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: not found")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def load_config(path, root=Path(".")):
    """A sign-off configuration with the files it includes, as corners, rows, benches and layouts."""
    path = Path(path)
    top = read_toml(path)
    included = top.get("include", [])
    # included rows first, as signoff lists them
    tables = [read_toml(root / name) for name in ([included] if isinstance(included, str) else included)]
    tables.append(top)

    corners, specs, benches, layouts = [], [], {}, {}
    for table in tables:
        corners += table.get("corner", [])
        specs += table.get("spec", [])
        for bench in table.get("bench", []):
            benches[bench["name"]] = bench
        for cell in table.get("cell", []):
            if cell.get("layout"):
                layouts[cell["name"]] = cell["layout"]
    if not corners:
        raise DatasheetError(f"{path}: no [[corner]] in the file or its includes")

    names = [corner["name"] for corner in corners]
    typical = [corner["name"] for corner in corners if corner.get("process") == "tt"]
    rows = []
    for spec in specs:
        # mismatch samples run at the typical corner unless the row names its corners
        default = typical if spec.get("samples") else names
        try:
            row = Row(name=spec["name"], figure=spec["figure"], about=spec.get("about", ""),
                      unit=spec.get("unit", ""), min=spec.get("min"), max=spec.get("max"),
                      stretch=spec.get("stretch", False), statistic=spec.get("statistic"),
                      samples=spec.get("samples", 0), corners=list(spec.get("corners", default)))
        except KeyError as error:
            raise DatasheetError(f"{path}: a [[spec]] lacks {error}") from None
        if not row.corners:
            raise DatasheetError(f"{path}: row {row.name} has samples but there is no typical corner")
        unknown = set(row.corners) - set(names)
        if unknown:
            raise DatasheetError(f"{path}: row {row.name} names unknown corners {sorted(unknown)}")
        rows.append(row)
    name = top.get("name", path.stem)
    return Config(name, path, corners, rows, benches, layouts)


def read_pending(path):
    """Keys and reasons of the pending list; rows with keys of the project's own are kept too."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: pending list not found")
    pending = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        pending[key] = reason.strip()
    return pending


def pending_reason(pending, config, row):
    for key, reason in pending.items():
        if fnmatch.fnmatchcase(f"{config.name}:spec:{row.name}", key):
            return reason
    return None


# SOURCE OF EACH BENCH'S FIGURES

@dataclass(frozen=True)
class Source:
    kind: str               # schematic, model, Icarus, OpenROAD flow
    layouts: frozenset      # cells simulated from their extracted layout

    @property
    def label(self):
        if self.kind == "model":
            return "model, extracted core" if self.layouts else "model"
        if self.kind == "schematic" and self.layouts:
            return "extracted core" if self.layouts == {"rfcore"} else "extracted " + ", ".join(sorted(self.layouts))
        return self.kind


def included_files(deck):
    return [line.split(None, 1)[1].strip().strip("\"'")
            for line in deck.read_text().splitlines()
            if line.lower().startswith(".include") and len(line.split()) > 1]


def instantiates(text, cell):
    return re.search(rf"^\s*X\S*\s.*\s{re.escape(cell)}\s*$", text, re.MULTILINE | re.IGNORECASE) is not None


def bench_source(config, bench_name, root=Path(".")):
    """What a bench's figures come from: its deck's includes, or COMMAND_SOURCES for a command bench."""
    bench = config.benches.get(bench_name)
    if bench is None:
        raise DatasheetError(f"{config.path}: no [[bench]] named {bench_name}")
    if "deck" not in bench:
        if bench_name not in COMMAND_SOURCES:
            raise DatasheetError(f"bench {bench_name} runs a command, and its source is not known here")
        cells = bench.get("cell", [])
        cells = [cells] if isinstance(cells, str) else cells
        return Source(COMMAND_SOURCES[bench_name], frozenset(c for c in cells if c in config.layouts))

    deck = root / bench["deck"]
    if not deck.is_file():
        raise DatasheetError(f"{deck}: deck of bench {bench_name} not found")
    texts = [deck.read_text()]
    for name in included_files(deck):
        if not (root / name).is_file():
            raise DatasheetError(f"{deck}: included {name} not found")
        texts.append((root / name).read_text())
    includes = set(included_files(deck))
    used = {cell for cell in config.layouts
            if f"cells/{cell}.spice" in includes or any(instantiates(text, cell) for text in texts)}
    return Source("schematic", frozenset(used))


def check_source(folder, bench_name, source):
    """The run folders' cells.spice must show the layouts the source claims."""
    runs = sorted((folder / "spec" / bench_name).glob("*/cells.spice"))
    for cells in runs:
        extracted = set(re.findall(r"^\* (\w+), extracted by Magic", cells.read_text(), re.MULTILINE))
        if extracted != set(source.layouts):
            raise DatasheetError(f"{cells}: extracted cells {sorted(extracted)}, but the bench's deck or cells "
                                 f"call for {sorted(source.layouts)}")


# VALUES

@dataclass
class Value:
    corner: str
    value: float
    sample: int | None = None
    statistic: str | None = None
    count: int | None = None


def read_values(path):
    """values.csv of a signoff run: row -> [Value]."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: not found")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
        row, where, text, _, _ = fields
        match = WHERE.match(where)
        if not match:
            raise DatasheetError(f"{path}:{number}: unreadable place {where!r}")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: value {text!r} of row {row} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: value {text!r} of row {row} is not finite")
        values.setdefault(row, []).append(Value(
            corner=match["corner"], value=value,
            sample=int(match["sample"]) if match["sample"] else None,
            statistic=match["statistic"], count=int(match["count"]) if match["count"] else None))
    return values


# JUDGEMENT

def meets(row, value):
    if row.min is not None and value < row.min:
        return False
    if row.max is not None and value > row.max:
        return False
    # signoff fails a lone max of zero or more that is met only by a negative figure
    if row.max is not None and row.min is None and row.max >= 0 and value < 0 and row.statistic is None:
        return False
    return True


def worst(row, values):
    """The value nearest to or furthest past the limit; None for a row with no limit."""
    if row.min is None and row.max is None:
        return None
    if row.min is None:
        return max(values)
    if row.max is None:
        return min(values)
    return min(values, key=lambda value: min(row.max - value, value - row.min))


def number(value):
    return f"{value:.4g}"


def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    if row.min is not None and row.max is not None:
        return f"{number(row.min)} to {number(row.max)}{unit}"
    if row.max is not None:
        return f"at most {number(row.max)}{unit}"
    if row.min is not None:
        return f"at least {number(row.min)}{unit}"
    return "none"


@dataclass
class Judged:
    row: Row
    cells: dict             # corner -> text, only the row's corners
    status: str             # met, not met, stretch
    figure: float | None    # the row's worst over its corners
    corner: str | None      # where that figure is
    pending: str | None = None
    source: str = ""
    values: list = field(default_factory=list)
    found: list = field(default_factory=list)    # the Values behind the cells


def corner_cell(row, values):
    numbers = [value.value for value in values]
    statistic = next((value.statistic for value in values if value.statistic), None)
    samples = [value for value in values if value.sample is not None]
    picked = worst(row, numbers)
    if statistic:
        count = values[0].count
        shown = number(picked) if picked is not None else " to ".join(number(v) for v in sorted(numbers))
        return f"{shown} ({statistic} of {count})"
    if picked is None:
        low, high = min(numbers), max(numbers)
        shown = number(low) if low == high else f"{number(low)} to {number(high)}"
    else:
        shown = number(picked)
    if samples:
        what = "worst" if picked is not None else "range"
        return f"{shown} ({what} of {len(samples)})"
    return shown


def printed_in_run(folder, row, corner):
    """A stretch row's figure, or its note, as the bench printed it at one corner.

    signoff leaves a stretch row out of values.csv at every corner once one corner gave no value,
    so the bench's own log is read there. A line 'name: text' in place of the figure is shown as
    its first words (the model prints 'cal_error_32: unbounded, ...').
    """
    name = row.figure.split(".", 1)[1]
    stem = re.sub(r"_(db|pct|mv|ns|deg|us|mw)$", "", name)
    for log in ("command.log", "run.log"):
        path = Path(folder) / "spec" / row.bench / corner / log
        if not path.is_file():
            continue
        text = path.read_text(errors="replace")
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, flags=re.M)
        if found:
            try:
                return Value(corner=corner, value=float(found[-1]))
            except ValueError:
                raise DatasheetError(f"{path}: {name} = {found[-1]!r} is not a number") from None
        note = re.findall(rf"^{re.escape(stem)}:\s*([^,]+)", text, flags=re.M)
        if note:
            return note[-1].strip()
    return None


def judge(row, values, pending=None, printed=None):
    """Table cells, status and worst figure of one row from its values."""
    cells, worst_at = {}, []
    missing = []
    printed = printed or {}
    for corner in row.corners:
        found = [value for value in values if value.corner == corner]
        if not found:
            cells[corner] = printed.get(corner, "not measured")
            missing.append(corner)
            continue
        cells[corner] = corner_cell(row, found)
        picked = worst(row, [value.value for value in found])
        if picked is not None:
            worst_at.append((picked, corner))
    stray = sorted({value.corner for value in values} - set(row.corners))
    for corner in stray:
        cells[corner] = corner_cell(row, [value for value in values if value.corner == corner])

    figure = corner = None
    if worst_at:
        figure = worst(row, [value for value, _ in worst_at])
        corner = next(at for value, at in worst_at if value == figure)
    if row.stretch:
        status = "stretch"
    elif pending is not None or missing:
        status = "not met"
    else:
        status = "met" if all(meets(row, value.value) for value in values) else "not met"
    return Judged(row, cells, status, figure, corner, pending,
                  values=[value.value for value in values], found=list(values))


def status_text(judged):
    if judged.status == "stretch":
        return "stretch"
    if judged.status == "met":
        return "met"
    unit = f" {judged.row.unit}" if judged.row.unit else ""
    text = "**not met**"
    if judged.figure is not None:
        text += f", {number(judged.figure)}{unit} at {judged.corner}"
    elif all(cell == "not measured" for cell in judged.cells.values()):
        text += ", not measured"
    if judged.pending is not None:
        text += " (pending)"
    return text


# SIGN-OFF REPORT

@dataclass
class Report:
    name: str
    verdict: str
    version: str
    figures: dict
    items: dict             # spec item name -> item
    stretch: dict           # stretch row name -> met, missed, measured or not measured
    checks: dict
    date: str


def read_json(path, missing=""):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: not found{missing}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def read_report(folder, config_name):
    """report.json of `signoff run`, with the spec check's items and stretch notes."""
    path = Path(folder) / "report.json"
    report = read_json(path, "; the datasheet is made from a finished `signoff run`")

    def need(table, key, kind, where):
        if not isinstance(table, dict) or key not in table or not isinstance(table[key], kind):
            raise DatasheetError(f"{path}: {where} has no {key} of type {kind.__name__}")
        return table[key]

    name = need(report, "name", str, "the report")
    if name != config_name:
        raise DatasheetError(f"{path}: report of {name}, expected {config_name}")
    verdict = need(report, "verdict", str, "the report")
    figures = need(report, "figures", dict, "the report")
    checks = need(report, "checks", dict, "the report")
    spec = need(checks, "spec", dict, "checks")
    items = {}
    for item in need(spec, "items", list, "checks.spec"):
        for key in ("name", "status", "text"):
            need(item, key, str, "a checks.spec item")
        if item["status"] not in ("pass", "fail"):
            raise DatasheetError(f"{path}: spec item {item['name']} has status {item['status']!r}")
        items[item["name"]] = item
    stretch = {}
    for note in need(spec, "notes", list, "checks.spec"):
        match = STRETCH_NOTE.match(note) if isinstance(note, str) else None
        if match:
            stretch[match["name"]] = match["status"]
    date = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc).strftime("%Y-%m-%d")
    return Report(name, verdict, str(report.get("version", "")), figures, items, stretch, checks, date)


def agree(judged, report):
    """The report's verdict on each row must be the one drawn from values.csv."""
    row = judged.row
    if row.stretch:
        status = report.stretch.get(row.name)
        if status is None:
            raise DatasheetError(f"report.json of {report.name}: no note on stretch row {row.name}")
        if row.min is None and row.max is None:
            return
        # a stretch row missing at some corners may be reported either way
        partial = any(corner not in {value.corner for value in judged.found}
                      for corner in row.corners)
        if judged.figure is None:
            ours = {"not measured"}
        elif all(meets(row, value) for value in judged.values):
            ours = {"met", "not measured"} if partial else {"met"}
        else:
            ours = {"missed", "not measured"} if partial else {"missed"}
        if status not in ours:
            raise DatasheetError(f"report.json of {report.name}: stretch row {row.name} {status}, "
                                 f"values.csv gives {' or '.join(sorted(ours))}")
        return
    item = report.items.get(row.name)
    if item is None:
        raise DatasheetError(f"report.json of {report.name}: no spec item for row {row.name}")
    if item.get("pending") and judged.pending is None:
        judged.pending = item["pending"]
        judged.status = "not met"
    if judged.pending is None and (item["status"] == "pass") != (judged.status == "met"):
        raise DatasheetError(f"report.json of {report.name}: row {row.name} is {item['status']}, "
                             f"values.csv gives {judged.status} ({item['text']})")


# ONE RUN

@dataclass
class Run:
    config: Config
    folder: Path
    report: Report | None
    judged: list
    date: str


def read_run(config, folder, pending, root=Path("."), with_report=True):
    folder = Path(folder)
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: run folder not found")
    values = read_values(folder / "spec" / "values.csv")
    report = read_report(folder, config.name) if with_report else None
    known = {row.name for row in config.rows}
    unknown = sorted(set(values) - known)
    if unknown:
        raise DatasheetError(f"{folder}/spec/values.csv: rows {unknown} are not in {config.path}")

    sources = {}
    judged = []
    for row in config.rows:
        if row.bench not in sources:
            sources[row.bench] = bench_source(config, row.bench, root)
            check_source(folder, row.bench, sources[row.bench])
        found = values.get(row.name, [])
        printed = {}
        if row.stretch:
            for corner in set(row.corners) - {value.corner for value in found}:
                seen = printed_in_run(folder, row, corner)
                if isinstance(seen, Value):
                    found = found + [seen]
                elif seen:
                    printed[corner] = seen
        entry = judge(row, found, pending_reason(pending, config, row), printed)
        entry.source = sources[row.bench].label
        if report:
            agree(entry, report)
        judged.append(entry)
    if report:
        date = report.date
    else:
        stamp = (folder / "spec" / "values.csv").stat().st_mtime
        date = datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).strftime("%Y-%m-%d")
    return Run(config, folder, report, judged, date)


# CURVES

def read_model(path):
    """model.json of one corner, checked for every key and length the curves use."""
    path = Path(path)
    data = read_json(path)
    for key in MODEL_KEYS:
        if key not in data:
            raise DatasheetError(f"{path}: no key {key}")
    power = data["power_dbm"]
    if not isinstance(power, list) or not power or not all(isinstance(p, (int, float)) for p in power):
        raise DatasheetError(f"{path}: power_dbm is not a list of numbers")
    for key in ("vref_v", "offset_v"):
        if not isinstance(data[key], (int, float)):
            raise DatasheetError(f"{path}: {key} is not a number")
    for key in ("rise_v", "error_db", "error_noiseless_db"):
        for frequency in CURVE_FREQUENCIES:
            curve = data[key].get(frequency) if isinstance(data[key], dict) else None
            if not isinstance(curve, list) or len(curve) != len(power):
                raise DatasheetError(f"{path}: {key} has no {len(power)} points at {frequency} GHz")
            allowed = (int, float, type(None)) if key != "rise_v" else (int, float)
            if not all(isinstance(point, allowed) for point in curve):
                raise DatasheetError(f"{path}: {key} at {frequency} GHz holds a value that is not a number")
    return data


def axes_grid(count, sharey=True):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(1, count, figsize=(6, 4), dpi=100, sharey=sharey, squeeze=False)
    return plt, figure, axes[0]


def save(plt, figure, path, stamp):
    figure.text(0.99, 0.005, stamp, ha="right", va="bottom", fontsize=6, color="0.5")
    figure.savefig(path, metadata={"Description": stamp})
    plt.close(figure)


def plot_vout(models, path, stamp):
    plt, figure, axes = axes_grid(len(CURVE_FREQUENCIES))
    for axis, frequency in zip(axes, CURVE_FREQUENCIES):
        for corner, data in models.items():
            vout = [data["vref_v"] + data["offset_v"] + rise for rise in data["rise_v"][frequency]]
            axis.plot(data["power_dbm"], vout, label=corner)
        axis.set_title(f"{frequency} GHz", fontsize=9)
        axis.set_xlabel("input power (dBm)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("VOUT (V)", fontsize=8)
    axes[0].legend(fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(plt, figure, path, stamp)


def plot_error(models, limit, path, stamp):
    plt, figure, axes = axes_grid(len(CURVE_FREQUENCIES))
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for axis, frequency in zip(axes, CURVE_FREQUENCIES):
        for colour, (corner, data) in zip(colours, models.items()):
            power = data["power_dbm"]
            # None is an unbounded error, so it breaks the line there
            for key, style, label in (("error_db", "-", corner), ("error_noiseless_db", "--", None)):
                curve = [math.nan if point is None else point for point in data[key][frequency]]
                axis.plot(power, curve, style, color=colour, label=label, linewidth=1.2)
        if limit is not None:
            axis.axhline(limit, color="0.3", linestyle=":", linewidth=1)
        axis.set_title(f"{frequency} GHz", fontsize=9)
        axis.set_xlabel("input power (dBm)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("calibrated error (dB)", fontsize=8)
    axes[0].set_ylim(bottom=0)
    axes[0].legend(fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(plt, figure, path, stamp)


def read_s11(folder, corner):
    run = Path(folder) / "spec" / "s11" / corner
    try:
        return s11.reflection(s11.read_network(run / "sparams.txt", run / "ports.txt"), "rfin")
    except s11.SparamError as error:
        raise DatasheetError(str(error)) from None


def plot_s11(reflections, limit, path, stamp):
    plt, figure, axes = axes_grid(1)
    axis = axes[0]
    for corner, one_port in reflections.items():
        axis.plot(one_port.f / 1e9, one_port.s_db[:, 0, 0], label=corner)
    if limit is not None:
        axis.plot([1, 6], [limit, limit], color="0.3", linestyle=":", linewidth=1)
    axis.set_xlabel("frequency (GHz)", fontsize=8)
    axis.set_ylabel("|S11| (dB)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(plt, figure, path, stamp)


# DOCUMENT

DESIGN = """\
lundet is a 1 to 6 GHz RF power-detector channel for one detector port of a six-port reflectometer.
It turns the RF power at its 50 ohm input RFIN into a DC voltage at VOUT above the reference VREF,
and a two-point calibration in the system turns that voltage into power. It is built on IHP SG13G2
with the 1.2 V `sg13_lv` devices, `rppd` and `rsil` resistors and `cap_cmim`, and works from 1.08 to
1.32 V and from -10 to 85 C.

A quasi T-coil matches RFIN to 50 ohm and hands the same share of the incident wave to its middle
node from 1 to 6 GHz. An embedded common-source stage drives one gate of an NMOS source-coupled pair
near weak inversion, whose common source (SD) rises with the square of the carrier. A matched
replica pair without RF (SR) sets the zero, so the pair's Vgs cancels over process, supply and
temperature. A two-stage Miller amplifier with matched `rppd` feedback resistors forms
VOUT = VCM + G (SD - SR), with G of about 8, and VCM = VDD/3 is also driven out as VREF.

At power-up, with RF off, a comparator and the successive-approximation search in `rtl/sar_trim.sv`
set a 6-bit current DAC at the amplifier's summing node so that VOUT equals VREF. The bias block
makes every current and voltage of the channel from the supply.
"""

DIAGRAM = """\
```
               L (lumped, 2.19 nH)
  RFIN o──┬──────UUU──────┬ B             quasi T-coil
          R1 ──┐     ┌── R2
          │    Ca    Cb   │
         VSS   └─ A ─┘   VSS
                  │
                  R3 ── VBCS
                  │
             cs_amp ── Cc ──► MD1 ─┐
                       VB ──► MD2 ─┴─ SD    detector pair
                       VB ──► MR1, MR2 ── SR   replica, no RF

  SD, SR ──► fbnet + opamp ──► VOUT = VCM + G (SD - SR) + trim
  trim_dac ──► inverting summing node      comparator (VOUT against VREF) ──► sar_trim ──► code
  bias_ref (bias_core, level_amp) ──► IBCS, ITAIL, IOA, IDAC, VB, VCM = VDD/3
```
"""

PINS = """\
| pin | direction | function |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V |
| VSS | supply | ground |
| RFIN | input | 50 ohm RF input, DC-grounded through the T-coil's resistors |
| VOUT | output | detector output, VCM at zero input, for a load of 2 pF |
| VREF | output | VCM (VDD/3) for a pseudo-differential ADC, high-impedance load only |
| CLK | input | search clock, 10 MHz |
| RST_N | input | low holds the search at code 32 (100000), the rising edge starts it |
| TRIM_OVR | input | high makes the DAC take TRIM_IN at once, low returns the search's code |
| TRIM_IN[5:0] | input | DAC code while TRIM_OVR is high |
| TRIM_OUT[5:0] | output | code at the DAC (CODE5 to CODE0 of `channel`) |
| CAL_DONE | output | high once the search has finished |
"""

OPERATION = """\
The analog top `cells/channel.spice` has the pins VDD, VSS, RFIN, VOUT, VREF, CODE5 to CODE0, STROBE,
DECISION and CAL_DONE. The search logic drives CODE, STROBE and CAL_DONE through standard-cell
buffers of the kit and reads the comparator's DECISION. STROBE and DECISION stay inside the channel.

The search starts on the rising edge of RST_N. It waits 32 clock cycles, then decides one bit every
nine cycles from the top bit down, and raises CAL_DONE 86 cycles after RST_N was released. RF must be
off while it runs. The search truncates, so CAL_DONE also removes a half-unit source from the DAC,
which centres the residual offset within half a step. While TRIM_OVR is high the DAC takes
TRIM_IN[5:0] directly, during or after a search, and TRIM_OUT follows it.

A search that ends at code 0 or 63 means that the raw offset was at or beyond an end of the trim
range (about 32 steps either side of VREF), and the residual is then not bounded by the step.
"""

SOURCES = """\
The source column says what each figure was simulated on:

- extracted core: the RF core as Magic extracts it from the drawn layout, with every other block as
  its schematic and estimated wire loads.
- schematic: the blocks' schematics only.
- model, extracted core: the Python channel model, whose parameters come from block runs on the
  extracted core at that corner.
- Icarus and OpenROAD flow: the search logic in simulation and through the kit's stock flow.
"""


def table(runs, corners):
    lines = ["| row | what it is | limit | " + " | ".join(corners) + " | source | met | run |",
             "|---|---|---|" + "---|" * len(corners) + "---|---|---|"]
    for run in runs:
        for judged in run.judged:
            about = judged.row.about.replace("|", "\\|")
            cells = [judged.cells.get(corner, "") for corner in corners]
            lines.append(f"| {judged.row.name} | {about} | {limit_text(judged.row)} | " + " | ".join(cells)
                         + f" | {judged.source} | {status_text(judged)} | {run.config.name}, {judged.row.bench} |")
    return "\n".join(lines) + "\n"


def corner_table(config):
    lines = ["| corner | devices | VDD | temperature | resistors and MIM |", "|---|---|---|---|---|"]
    for corner in config.corners:
        passives = corner.get("res", "typical")
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} V | {corner['temp']:g} C "
                     f"| {passives} |")
    return "\n".join(lines) + "\n"


def core_table(core):
    report = core.report
    lines = ["| figure | value |", "|---|---|"]
    for key, label, unit in (("rfcore.area_um2", "area of the drawn core", "um2"),
                             ("rfcore.wiring_fF", "extracted wiring capacitance", "fF")):
        if key not in report.figures:
            raise DatasheetError(f"report.json of {report.name}: no figure {key}")
        lines.append(f"| {label} (`{key}`) | {report.figures[key]:.5g} {unit} |")
    for check in ("drc", "lvs"):
        entry = report.checks.get(check)
        if not isinstance(entry, dict) or not entry.get("items"):
            raise DatasheetError(f"report.json of {report.name}: no items of check {check}")
        for item in entry["items"]:
            lines.append(f"| {check.upper()} of {item['name']} | {item['status']}, {item['text']} |")
    return "\n".join(lines) + "\n"


def pending_notes(runs):
    notes = [f"- {judged.row.name}: {judged.pending}" for run in runs for judged in run.judged
             if judged.pending is not None]
    if not notes:
        return ""
    return ("These rows are on the pending list (`signoff/pending`), so they are not met whatever their "
            "figures read:\n\n" + "\n".join(notes) + "\n\n")


def row_limit(config, name):
    row = next((row for row in config.rows if row.name == name), None)
    return row.max if row else None


def run_line(run, commit):
    if run.report is None:
        return (f"- {run.config.name}: `signoff sim` output in `{run.folder}`, of {run.date}, with no "
                f"`report.json`, so the met column is judged here from the limits and is no sign-off.")
    return (f"- {run.config.name}: `signoff run {run.config.path}` of commit {commit}, report of "
            f"{run.date}, verdict {run.report.verdict} (signoff {run.report.version}), in `{run.folder}`.")


def write(main, core, commit, out, stamp_run):
    out = Path(out)
    corners = [corner["name"] for corner in main.config.corners]
    doc = out.parent
    models = {corner: read_model(main.folder / "spec" / "model" / corner / "model.json") for corner in corners}
    reflections = {corner: read_s11(main.folder, corner) for corner in corners}
    if not (doc / LAYOUT_PICTURE).is_file():
        raise DatasheetError(f"{doc / LAYOUT_PICTURE}: not found (`make picture` makes it)")

    label = "`signoff run`" if main.report else "`signoff sim`"
    stamp = f"make datasheet, {stamp_run} of commit {commit}"
    plot_vout(models, doc / "datasheet_vout.png", stamp)
    plot_error(models, row_limit(main.config, "cal_error"), doc / "datasheet_error.png", stamp)
    plot_s11(reflections, row_limit(main.config, "s11"), doc / "datasheet_s11.png", stamp)

    runs = [main, core]
    text = (
        "<!-- Generated by `make datasheet` (python3 -m lundet.datasheet). Edits are overwritten. -->\n\n"
        "# lundet datasheet\n\n"
        f"Generated by `make datasheet` from {label} of commit {commit}, "
        f"{'reports' if main.report else 'runs'} of {main.date}.\n\n"
        "## Design\n\n" + DESIGN + "\n"
        "## Block diagram\n\n" + DIAGRAM + "\n"
        "## Pins\n\n" + PINS + "\n"
        "## Operation\n\n" + OPERATION + "\n"
        "## Specification\n\n"
        "Every row of the specification is given at each corner where it runs, and a blank cell is a "
        "corner where it does not. A row with a limit shows its worst figure at each corner, over the "
        "mismatch samples where there are any. A statistic row shows its statistic and the number of "
        "samples, and a row without a limit shows its range. Stretch rows are printed and judge "
        "nothing. The corners are:\n\n"
        + corner_table(main.config) + "\n"
        + table(runs, corners) + "\n"
        + pending_notes(runs)
        + SOURCES + "\n"
        "## RF core layout\n\n"
        f"The figures below come from the `signoff run {core.config.path}` above.\n\n"
        + core_table(core) + "\n"
        f"![Drawn RF core]({LAYOUT_PICTURE})\n\n"
        "The picture is made by `make picture` from `build/gds/rfcore.gds` and is not redrawn by "
        "`make datasheet`.\n\n"
        "## Curves\n\n"
        f"The curves come from the {main.config.name} run of commit {commit} ({label}, {main.date}).\n\n"
        "![VOUT against input power](datasheet_vout.png)\n\n"
        "VOUT against input power at 1, 4 and 6 GHz at each corner, by the channel model of the `model` "
        "bench (VREF plus the residual offset after the trim plus the rise).\n\n"
        "![Calibrated error against input power](datasheet_error.png)\n\n"
        "Error after the two-point calibration at -24 and -12 dBm, by the same model, with the 3 sigma "
        "noise of a 10 us reading (solid) and without noise (dashed). Where the noise reaches the signal "
        "the error is unbounded, and that part of the line is left out. The dotted line is the cal_error "
        "limit, which holds from -26 to -10 dBm.\n\n"
        "![S11 against frequency](datasheet_s11.png)\n\n"
        "|S11| at RFIN against frequency at each corner, from the `s11` bench (the whole channel with the "
        "extracted core). The dotted line is the limit over its band.\n\n"
        "## Runs\n\n"
        + run_line(main, commit) + "\n" + run_line(core, commit) + "\n")
    out.write_text(text)
    return text


def head_commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if result.returncode != 0:
        raise DatasheetError(f"git rev-parse failed: {result.stderr.strip()}")
    return result.stdout.strip()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/lundet", help="output folder of the channel's run")
    parser.add_argument("--core", default="build/signoff/lundet_core", help="output folder of the core's run")
    parser.add_argument("--config", default="signoff/lundet.toml")
    parser.add_argument("--core-config", default="signoff/lundet_core.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--commit", help="commit of the runs (default: git rev-parse --short HEAD)")
    parser.add_argument("--out", default=str(DATASHEET))
    parser.add_argument("--sim", action="store_true",
                        help="the --run folder holds `signoff sim` output without report.json")
    args = parser.parse_args(argv)

    try:
        commit = args.commit or head_commit()
        pending = read_pending(args.pending)
        main_run = read_run(load_config(args.config), args.run, pending, with_report=not args.sim)
        core_run = read_run(load_config(args.core_config), args.core, pending)
        write(main_run, core_run, commit, args.out, "signoff sim" if args.sim else "signoff run")
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""The channel's datasheet: every row of the specification at each corner, and its curves."""

import argparse
import csv
import datetime
import hashlib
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
WHERE = re.compile(r"^(?P<corner>\w+)(?P<changes>(?: \w+=\S+)*)"
                   r"(?: sample (?P<sample>\d+)|, (?P<statistic>sigma/mean|3sigma|sigma|mean)"
                   r" of (?P<count>\d+) samples)?$")
MODEL_KEYS = ("power_dbm", "rise_v", "error_db", "error_noiseless_db", "vref_v", "offset_v")
RECORD_SUFFIX = ".commit"               # written beside the run folder by `make signoff`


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


def read_tables(path, root, seen=()):
    """A configuration's tables, each included file before the file that includes it."""
    if path in seen:
        raise DatasheetError(f"{path}: included by itself")
    top = read_toml(path)
    included = top.get("include", [])
    tables = []
    for name in [included] if isinstance(included, str) else included:
        tables += read_tables(root / name, root, (*seen, path))
    return tables + [top]


def load_config(path, root=Path(".")):
    """A sign-off configuration with the files it includes, as corners, rows, benches and layouts."""
    path = Path(path)
    tables = read_tables(path, Path(root))
    top = tables[-1]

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
        default = typical[:1] if spec.get("samples") else names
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
    where: str = ""
    unit: str = ""
    changes: str = ""       # conditions set by --at, as " vdd=1.08"
    sample: int | None = None
    statistic: str | None = None
    count: int | None = None


def read_values(path):
    """values.csv of a signoff run: row -> [Value], in the file's order."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: not found")
    try:
        with path.open(newline="") as handle:
            lines = list(csv.reader(handle))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise DatasheetError(f"{path}: unreadable ({error})") from None
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    values = {}
    for line_number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{line_number}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
        row, where, text, unit, _ = fields
        match = WHERE.match(where)
        if not match:
            raise DatasheetError(f"{path}:{line_number}: unreadable place {where!r}")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{line_number}: value {text!r} of row {row} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{line_number}: value {text!r} of row {row} is not finite")
        values.setdefault(row, []).append(Value(
            corner=match["corner"], value=value, where=where, unit=unit, changes=match["changes"],
            sample=int(match["sample"]) if match["sample"] else None,
            statistic=match["statistic"], count=int(match["count"]) if match["count"] else None))
    return values


def corner_cell(values, unit=""):
    """One corner's values as printed: the value, or the range over samples or repeated figures."""
    numbers = [value.value for value in values]
    low, high = min(numbers), max(numbers)
    shown = number(low) if number(low) == number(high) else f"{number(low)} to {number(high)}"
    if unit:
        shown += f" {unit}"
    statistic = next((value.statistic for value in values if value.statistic), None)
    if statistic:
        return f"{shown} ({statistic} of {values[0].count})"
    samples = {value.sample for value in values if value.sample is not None}
    if samples:
        return f"{shown} ({len(samples)} samples)"
    return shown


# SIGN-OFF REPORT

@dataclass
class Report:
    name: str
    verdict: str
    version: str
    figures: dict
    items: dict             # spec item name -> item
    checks: dict
    inputs: dict            # path -> sha256
    path: Path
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
    """report.json of `signoff run`, with the spec check's items."""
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
    inputs = need(report, "inputs", dict, "the report")
    spec = need(checks, "spec", dict, "checks")
    items = {}
    for item in need(spec, "items", list, "checks.spec"):
        for key in ("name", "status", "text"):
            need(item, key, str, "a checks.spec item")
        items[item["name"]] = item
    date = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc).strftime("%Y-%m-%d")
    return Report(name, verdict, str(report.get("version", "")), figures, items, checks, inputs, path, date)


# RUN RECORD

@dataclass
class Record:
    commit: str
    clean: bool

    @property
    def label(self):
        return f"commit {self.commit[:7]}" + ("" if self.clean else " with uncommitted changes")


def record_path(folder):
    folder = Path(folder)
    return folder.parent / (folder.name + RECORD_SUFFIX)


def read_record(folder):
    """The commit and tree state that `make signoff` wrote beside the run folder before the run."""
    path = record_path(folder)
    if not path.is_file():
        raise DatasheetError(f"{path}: not found; `make signoff` records the commit of each run there")
    fields = {}
    for line in path.read_text().splitlines():
        key, _, value = line.strip().partition(" ")
        if key:
            fields[key] = value.strip()
    commit, tree = fields.get("commit", ""), fields.get("tree")
    if not re.fullmatch(r"[0-9a-f]{40}", commit) or tree not in ("clean", "dirty"):
        raise DatasheetError(f"{path}: expected the lines 'commit <40 hex digits>' and 'tree clean' or 'tree dirty'")
    return Record(commit, tree == "clean")


def git(*arguments, root=Path(".")):
    result = subprocess.run(["git", *arguments], cwd=root, capture_output=True)
    if result.returncode != 0:
        raise DatasheetError(f"git {' '.join(arguments)} failed: {result.stderr.decode(errors='replace').strip()}")
    return result.stdout


def check_record(record, report, root=Path(".")):
    """The run must have started after its record, and a clean tree's inputs must be the commit's files."""
    path = record_path(report.path.parent)
    if report.path.stat().st_mtime < path.stat().st_mtime:
        raise DatasheetError(f"{report.path} is older than {path}, so the recorded run did not finish")
    if not record.clean or not report.inputs:
        return
    tracked = set(git("ls-tree", "-r", "--name-only", record.commit, root=root).decode().splitlines())
    for name, digest in sorted(report.inputs.items()):
        if name not in tracked:
            continue
        blob = git("cat-file", "blob", f"{record.commit}:{name}", root=root)
        if hashlib.sha256(blob).hexdigest() != digest:
            raise DatasheetError(f"{report.path}: input {name} is not the file of commit {record.commit[:7]}, "
                                 f"so the run is not of the recorded commit")


# ROWS

@dataclass
class Entry:
    row: Row
    cells: dict             # corner -> text
    status: str             # met or not met by signoff's item, or stretch
    figure: float | None    # signoff's worst over the row's corners
    corner: str | None      # where that figure is
    pending: str | None = None
    source: str = ""


def report_figure(report, row):
    for key in (f"spec.{row.name}", f"spec.{row.name}.schematic"):
        if key in report.figures:
            return report.figures[key]
    return None


def row_entry(row, values, report):
    """A row's cells from values.csv, and its status and worst figure from report.json."""
    cells = {}
    for corner in row.corners:
        found = [value for value in values if value.corner == corner]
        cells[corner] = corner_cell(found) if found else "not measured"
    for corner in dict.fromkeys(value.corner for value in values if value.corner not in row.corners):
        cells[corner] = corner_cell([value for value in values if value.corner == corner])

    figure = report_figure(report, row)
    if (figure is None) != (not values):
        raise DatasheetError(f"{report.path}: row {row.name} has {'no' if figure is None else 'a'} figure, but "
                             f"values.csv holds {len(values)} values of it; are they of one run?")
    corner = None
    if figure is not None:
        place = next((value for value in values if value.value == figure), None)
        if place is None:
            raise DatasheetError(f"{report.path}: figure {figure:g} of row {row.name} is not among its values.csv")
        corner = place.corner
    if row.stretch:
        return Entry(row, cells, "stretch", figure, corner)

    item = report.items.get(row.name)
    if item is None:
        raise DatasheetError(f"{report.path}: no spec item for row {row.name}")
    status = "met" if item["status"] == "pass" else "not met"
    return Entry(row, cells, status, figure, corner, item.get("pending"))


def status_text(found):
    if found.status in ("met", "stretch"):
        return found.status
    unit = f" {found.row.unit}" if found.row.unit else ""
    text = "**not met**"
    if found.figure is not None:
        text += f", {number(found.figure)}{unit} at {found.corner}"
    else:
        text += ", not measured"
    if found.pending is not None:
        text += " (pending)"
    return text


# ONE RUN

@dataclass
class Run:
    config: Config
    folder: Path
    report: Report
    record: Record
    entries: list
    date: str


def read_run(config, folder, root=Path(".")):
    folder = Path(folder)
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: run folder not found")
    values = read_values(folder / "spec" / "values.csv")
    report = read_report(folder, config.name)
    record = read_record(folder)
    check_record(record, report, root)
    known = {row.name for row in config.rows}
    unknown = sorted(set(values) - known)
    if unknown:
        raise DatasheetError(f"{folder}/spec/values.csv: rows {unknown} are not in {config.path}")

    sources = {}
    entries = []
    for row in config.rows:
        if row.bench not in sources:
            sources[row.bench] = bench_source(config, row.bench, root)
            check_source(folder, row.bench, sources[row.bench])
        found = row_entry(row, values.get(row.name, []), report)
        found.source = sources[row.bench].label
        entries.append(found)
    return Run(config, folder, report, record, entries, report.date)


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
node from 1 to 6 GHz. An embedded common-source stage, biased by a replica of itself so that its
drain keeps its headroom at every corner, drives the wider gate of an NMOS source-coupled pair
(3 : 1 by finger count), whose common source (SD) rises with the square of the carrier. A matched
replica pair without RF (SR), four times the pair on four times its tail, sets the zero, so the
pair's Vgs cancels over process, supply and temperature. A two-stage Miller amplifier with matched
`rppd` feedback resistors forms VOUT = VCM + G (SD - SR), with G of about 5.5 to 6. VCM, which is
also driven out as VREF, comes from a VDD/3 divider behind 20 kohm, and the feedback network's
reference arm loads it to about 0.30 VDD, not VDD/3. The SR side of the network is built at a quarter of the SD side's
impedance, as SR's source resistance is a quarter of SD's, so the two gains stay equal at every
corner.

At power-up, with RF off, a comparator and the successive-approximation search in `rtl/sar_trim.sv`
set a 6-bit current DAC at the amplifier's summing node so that VOUT equals VREF. The bias block
makes every current and voltage of the channel from the supply.
"""

DIAGRAM = """\
```
               L (lumped, 2.17 nH)
  RFIN o──┬──────UUU──────┬ B             quasi T-coil
          R1 ──┐     ┌── R2
          │    Ca    Cb   │
         VSS   └─ A ─┘   VSS
                  │
                  R3 ── VBCS ── replica of XM1 and RL
                  │
             cs_amp ── Cc ──► MD1 ─┐     MD1 : MD2 = 3 : 1
                       VB ──► MD2 ─┴─ SD    detector pair
                       VB ──► MR1, MR2 ── SR   replica, no RF

  SD, SR ──► fbnet + opamp ──► VOUT = VCM + G (SD - SR) + trim
  trim_dac ──► inverting summing node      comparator (VOUT against VREF) ──► sar_trim ──► code
  bias_ref (bias_core, level_amp) ──► ITAIL, IOA, IDAC, VB, VCM = VDD/3
```
"""

PINS = """\
| pin | direction | function |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V |
| VSS | supply | ground |
| RFIN | input | 50 ohm RF input, DC-grounded through the T-coil's resistors |
| VOUT | output | detector output, VCM at zero input, for a load of 2 pF |
| VREF | output | VCM for a pseudo-differential ADC, about 0.30 VDD (0.361 V at tt): VDD/3 behind 20 kohm, loaded by the feedback network; high-impedance load only |
| CLK | input | search clock, 10 MHz |
| RST_N | input | low holds the search at code 32 (100000), the rising edge starts it; it may rise 5 us after VDD reaches 1.08 V |
| TRIM_OVR | input | high makes the DAC take TRIM_IN at once, low returns the search's code |
| TRIM_IN[5:0] | input | DAC code while TRIM_OVR is high |
| TRIM_OUT[5:0] | output | code at the DAC (CODE5 to CODE0 of `channel`) |
| CAL_DONE | output | high once the search has finished |
"""

OPERATION = """\
The analog top `cells/channel.spice` has the pins VDD, VSS, RFIN, VOUT, VREF, CODE5 to CODE0, STROBE,
DECISION and CAL_DONE. The search logic drives CODE, STROBE and CAL_DONE through standard-cell
buffers of the kit and reads the comparator's DECISION. STROBE and DECISION stay inside the channel.

The bias and the DAC's reference settle within 0.2 us of the end of a 10 us supply ramp, so RST_N
may rise 5 us after VDD reaches the bottom of its range (1.08 V). The `powerup` bench ramps VDD from
0 V over 10 us and releases RST_N at that time at every corner. The search starts on the rising edge
of RST_N. It waits 32 clock cycles, then decides one bit every nine cycles from the top bit down, and
raises CAL_DONE 86 cycles after RST_N was released. RF must be off while it runs. The search
truncates, so CAL_DONE also removes a half-unit source from the DAC, which centres the residual
offset within half a step. While TRIM_OVR is high the DAC takes TRIM_IN[5:0] directly, during or
after a search, and TRIM_OUT follows it.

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
        for found in run.entries:
            about = found.row.about.replace("|", "\\|")
            cells = [found.cells.get(corner, "") for corner in corners]
            lines.append(f"| {found.row.name} | {about} | {limit_text(found.row)} | " + " | ".join(cells)
                         + f" | {found.source} | {status_text(found)} | {run.config.name}, {found.row.bench} |")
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
        result = report.checks.get(check)
        if not isinstance(result, dict) or not result.get("items"):
            raise DatasheetError(f"report.json of {report.name}: no items of check {check}")
        for item in result["items"]:
            lines.append(f"| {check.upper()} of {item['name']} | {item['status']}, {item['text']} |")
    return "\n".join(lines) + "\n"


def pending_notes(runs):
    notes = [f"- {found.row.name}: {found.pending}" for run in runs for found in run.entries
             if found.pending is not None]
    if not notes:
        return ""
    return ("These rows are open on the pending list (`signoff/pending`), with the reasons that signoff "
            "reports:\n\n" + "\n".join(notes) + "\n\n")


def row_limit(config, name):
    row = next((row for row in config.rows if row.name == name), None)
    return row.max if row else None


def run_line(run):
    return (f"- {run.config.name}: `signoff run {run.config.path}` of {run.record.label} "
            f"(`{record_path(run.folder)}`), report of {run.date}, verdict {run.report.verdict} "
            f"(signoff {run.report.version}), in `{run.folder}`.")


def runs_label(runs):
    labels = {run.record.label for run in runs}
    if len(labels) == 1:
        return labels.pop()
    return " and ".join(f"{run.record.label} ({run.config.name})" for run in runs)


def write(main, core, out):
    out = Path(out)
    corners = [corner["name"] for corner in main.config.corners]
    doc = out.parent
    models = {corner: read_model(main.folder / "spec" / "model" / corner / "model.json") for corner in corners}
    reflections = {corner: read_s11(main.folder, corner) for corner in corners}
    if not (doc / LAYOUT_PICTURE).is_file():
        raise DatasheetError(f"{doc / LAYOUT_PICTURE}: not found (`make picture` makes it)")

    stamp = f"make datasheet, signoff run of {main.record.label}"
    plot_vout(models, doc / "datasheet_vout.png", stamp)
    plot_error(models, row_limit(main.config, "cal_error"), doc / "datasheet_error.png", stamp)
    plot_s11(reflections, row_limit(main.config, "s11"), doc / "datasheet_s11.png", stamp)

    runs = [main, core]
    text = (
        "<!-- Generated by `make datasheet` (python3 -m lundet.datasheet). Edits are overwritten. -->\n\n"
        "# lundet datasheet\n\n"
        f"Generated by `make datasheet` from `signoff run` of {runs_label(runs)}, reports of {main.date}.\n\n"
        "## Design\n\n" + DESIGN + "\n"
        "## Block diagram\n\n" + DIAGRAM + "\n"
        "## Pins\n\n" + PINS + "\n"
        "## Operation\n\n" + OPERATION + "\n"
        "## Specification\n\n"
        "Every row of the specification is given at each corner where it runs, and a blank cell is a "
        "corner where it does not. Each cell holds the figures that signoff recorded there in `values.csv`, "
        "as a range over the mismatch samples where there are any, and a statistic row shows its statistic "
        "and the number of samples. A row that signoff did not measure at a corner reads not measured "
        "there, whatever its bench printed. The met column is the row's status in signoff's `report.json`, "
        "with signoff's worst figure where the row is not met. Stretch rows are printed and gate nothing. "
        "The corners are:\n\n"
        + corner_table(main.config) + "\n"
        + table(runs, corners) + "\n"
        + pending_notes(runs)
        + SOURCES + "\n"
        "## RF core layout\n\n"
        f"The figures below come from the `signoff run {core.config.path}` below.\n\n"
        + core_table(core) + "\n"
        f"![Drawn RF core]({LAYOUT_PICTURE})\n\n"
        "The picture is made by `make picture` from `build/gds/rfcore.gds` and is not redrawn by "
        "`make datasheet`.\n\n"
        "## Curves\n\n"
        f"The curves come from the {main.config.name} run of {main.record.label} (`signoff run`, {main.date}).\n\n"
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
        + run_line(main) + "\n" + run_line(core) + "\n")
    out.write_text(text)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/lundet", help="output folder of the channel's run")
    parser.add_argument("--core", default="build/signoff/lundet_core", help="output folder of the core's run")
    parser.add_argument("--config", default="signoff/lundet.toml")
    parser.add_argument("--core-config", default="signoff/lundet_core.toml")
    parser.add_argument("--out", default=str(DATASHEET))
    args = parser.parse_args(argv)

    try:
        main_run = read_run(load_config(args.config), args.run)
        core_run = read_run(load_config(args.core_config), args.core)
        write(main_run, core_run, args.out)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

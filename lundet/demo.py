"""The channel at tt: power-up, offset search, then a power sweep at 4 GHz, as a table and a curve."""

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "signoff/lundet.toml"
RUNS = Path("build/signoff")
LEVEL = re.compile(r"^level (-?\d+(?:\.\d+)?) dBm: vout (\S+) V$")
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class DemoError(Exception):
    """Raised when a run left no usable record."""


def run_bench(bench):
    """One bench at tt through signoff; returns the text of its ngspice log."""
    result = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", "tt"],
                            capture_output=True, text=True)
    log = RUNS / f"lundet.sim.{bench}" / "spec" / bench / "tt" / "run.log"
    if result.returncode != 0 or not log.is_file():
        raise DemoError(f"{bench}: signoff sim failed\n{result.stdout}{result.stderr}")
    return log.read_text()


def sweep_levels(log):
    """(dBm, VOUT) pairs printed by the sweep bench, in the order run."""
    levels = []
    for line in log.splitlines():
        match = LEVEL.match(line.strip())
        if match:
            try:
                levels.append((float(match.group(1)), float(match.group(2))))
            except ValueError:
                raise DemoError(f"unreadable sweep line {line!r}") from None
    if len(levels) < 2:
        raise DemoError("the sweep log holds fewer than two levels")
    return levels


def figures(log):
    """Every 'name = number' line of a log; the last value of a name wins."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found


def plot(levels, vout_off, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    power = [level for level, _ in levels]
    rise = [1000 * (vout - vout_off) for _, vout in levels]
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    axes.semilogy(power, rise, "o-")
    axes.set_xlabel("input power at 4 GHz (dBm)")
    axes.set_ylabel("VOUT rise above RF off (mV)")
    axes.grid(True, which="both", alpha=0.4)
    axes.set_title("lundet at tt, extracted RF core")
    figure.tight_layout()
    figure.savefig(path)


def main():
    with ThreadPoolExecutor(max_workers=2) as pool:
        channel_job = pool.submit(run_bench, "channel")
        sweep_job = pool.submit(run_bench, "sweep")
        try:
            channel = figures(channel_job.result())
            sweep_log = sweep_job.result()
            levels = sweep_levels(sweep_log)
            vout_off = figures(sweep_log).get("vout_off_v")
            if vout_off is None:
                raise DemoError("the sweep run printed no vout_off_v")
            missing = {"offset_mv", "min_step_mv"} - set(channel)
            if missing:
                raise DemoError(f"the channel run printed no {', '.join(sorted(missing))}")
        except DemoError as error:
            print(f"demo: {error}", file=sys.stderr)
            return 1

    out = Path("build/demo")
    out.mkdir(parents=True, exist_ok=True)
    rows = ["| input at 4 GHz (dBm) | VOUT (V) | rise above RF off (mV) |", "|---|---|---|"]
    rows += [f"| {level:.0f} | {vout:.4f} | {1000 * (vout - vout_off):.2f} |" for level, vout in levels]
    table = "\n".join(rows)
    summary = [
        "Channel at tt from power-up (extracted RF core, other blocks schematic, `signoff sim signoff/lundet.toml channel --corner tt`):",
        f"- offset after the search: {channel['offset_mv']:.2f} mV",
        f"- least output step between off, -30, -20 and -10 dBm: {channel['min_step_mv']:.2f} mV",
        "",
        "Power sweep at tt (extracted RF core, other blocks schematic, `signoff sim signoff/lundet.toml sweep --corner tt`):",
        "",
        table,
    ]
    (out / "table.md").write_text("\n".join(summary) + "\n")
    plot(levels, vout_off, out / "sweep_tt.png")
    print("\n".join(summary))
    print(f"\nwritten: {out / 'table.md'}, {out / 'sweep_tt.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

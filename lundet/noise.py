"""Noise contributors of a 10 us average at VOUT, from ngspice's per-device output spectra."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

WINDOW = 10e-6
PREFIX = "onoise_"
TOTAL = "onoise_spectrum"

# Instance paths in the channel, block by block; the longest that matches wins. The extracted
# core is flat, so its devices fall under the core's own path.
BLOCKS = {
    "xch.xcore": "rfcore",
    "xch.xcore.xtcoil": "tcoil",
    "xch.xcore.xcs": "cs_amp",
    "xch.xcore.xdet": "det_core",
    "xch.xbias": "bias_ref",
    "xch.xfb": "fbnet",
    "xch.xoa": "opamp",
    "xch.xdac": "trim_dac",
    "xch.xcmp": "comparator",
    "xch.xl": "inductor",
}


class NoiseError(Exception):
    """Raised for a missing, garbled or inconsistent noise record."""


def read_spectra(path):
    """Frequencies and every noise vector of `wrdata ... all` with `wr_vecnames` set.

    Each vector takes two columns, frequency then value. Some vector names hold spaces, so a name
    runs from the word after 'frequency' up to the next 'frequency'.
    """
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: noise record not found")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise NoiseError(f"{path}: fewer than two data rows")
    tokens = lines[0].split()
    names = []
    index = 0
    while index < len(tokens):
        if tokens[index] != "frequency" or index + 1 >= len(tokens):
            raise NoiseError(f"{path}: header is not 'frequency NAME' pairs")
        words = [tokens[index + 1]]
        index += 2
        while index < len(tokens) and tokens[index] != "frequency":
            words.append(tokens[index])
            index += 1
        names.append(" ".join(words))

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != 2 * len(names):
            raise NoiseError(f"{path}:{number}: {len(fields)} columns, expected {2 * len(names)}")
        try:
            rows.append([float(value) for value in fields])
        except ValueError as error:
            raise NoiseError(f"{path}:{number}: unreadable number ({error})") from None
    table = np.array(rows)

    frequency = table[:, 0]
    if not np.allclose(table[:, 0::2], frequency[:, None], rtol=1e-9):
        raise NoiseError(f"{path}: vectors have their own frequencies")
    if np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(table)):
        raise NoiseError(f"{path}: frequencies not rising or values not finite")
    spectra = {}
    for index, name in enumerate(names):
        spectra.setdefault(name, table[:, 2 * index + 1])
    return frequency, spectra


def devices(spectra):
    """Output noise density of each device, leaving out its separate generators."""
    names = [name for name in spectra if name.startswith(PREFIX) and name != TOTAL]
    found = {}
    for name in names:
        if any(name.startswith(other + "_") for other in names if other != name):
            continue
        found[name[len(PREFIX):].split(".", 1)[-1]] = spectra[name]
    if not found:
        raise NoiseError("the record holds no per-device noise vectors")
    return found


def averaged_variance(frequency, density, window=WINDOW, fmin=1.0):
    """Variance of a `window`-long average of noise with output density `density` (V/sqrt(Hz)).

    The boxcar average has |H(f)|^2 = sinc^2(pi f T); the integral is taken by trapezoids from
    fmin to the end of the record.
    """
    x = np.pi * frequency * window
    weight = np.where(x > 0, np.sin(x) / np.where(x > 0, x, 1), 1.0) ** 2
    g = density ** 2 * weight
    keep = frequency >= fmin * (1 - 1e-9)
    if np.count_nonzero(keep) < 2:
        raise NoiseError(f"record holds fewer than two points above {fmin:g} Hz")
    return float(np.trapezoid(g[keep], frequency[keep]))


def block_of(device):
    """Block that a device path such as xch.xcore.xdet.xmd1.nsg13_lv_nmos belongs to."""
    parts = device.split(".")[:-1]
    for depth in range(len(parts), 0, -1):
        path = ".".join(parts[:depth])
        if path in BLOCKS:
            return BLOCKS[path]
    return "bench"


def contributions(frequency, spectra, fmin=1.0):
    """Per-device variances, per-block variances and the total, which must agree with ngspice's."""
    per_device = {name: averaged_variance(frequency, density, fmin=fmin)
                  for name, density in devices(spectra).items()}
    total = sum(per_device.values())
    if TOTAL not in spectra:
        raise NoiseError(f"the record holds no {TOTAL}, so the devices cannot be checked against ngspice's total")
    reported = averaged_variance(frequency, spectra[TOTAL], fmin=fmin)
    if not np.isclose(total, reported, rtol=0.01, atol=0.0):
        raise NoiseError(f"device variances add to {total:.4g} V^2, ngspice's total is {reported:.4g}")
    if total <= 0:
        raise NoiseError("total noise variance is zero")
    per_block = {}
    for name, variance in per_device.items():
        per_block[block_of(name)] = per_block.get(block_of(name), 0.0) + variance
    return per_device, per_block, total


def table(per_device, per_block, total, largest=10):
    """Markdown tables: every block's share, then the largest devices' shares."""
    lines = ["| block | share of variance |", "|---|---|"]
    for name, variance in sorted(per_block.items(), key=lambda item: -item[1]):
        lines.append(f"| {name} | {100 * variance / total:.1f} % |")
    lines += ["", "| device | share of variance |", "|---|---|"]
    for name, variance in sorted(per_device.items(), key=lambda item: -item[1])[:largest]:
        lines.append(f"| {name.rsplit('.', 1)[0]} | {100 * variance / total:.1f} % |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="folder holding the bench's output (default: $SIGNOFF_DIR)")
    parser.add_argument("--data", default="noise_devices.txt")
    parser.add_argument("--out", default="contributors.md")
    args = parser.parse_args(argv)

    folder = Path(args.dir)
    try:
        frequency, spectra = read_spectra(folder / args.data)
        per_device, per_block, total = contributions(frequency, spectra)
    except NoiseError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    text = table(per_device, per_block, total)
    (folder / args.out).write_text(text)
    print(text, end="")
    print(f"sigma_devices_1hz_mv = {1000 * np.sqrt(total):.4f}")
    for name, variance in sorted(per_block.items()):
        print(f"share_{name}_pct = {100 * variance / total:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""S11 at a named node from ngspice's S-parameter output, read through scikit-rf."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np
import skrf


class SparamError(Exception):
    """Raised for a missing, garbled or inconsistent S-parameter record."""


def read_ports(path):
    """Port map written by the bench: one 'number node' pair a line."""
    path = Path(path)
    if not path.is_file():
        raise SparamError(f"{path}: port map not found")
    ports = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 or not fields[0].isdigit():
            raise SparamError(f"{path}:{number}: expected 'port node', got {line!r}")
        port, node = int(fields[0]), fields[1].lower()
        if port < 1 or port in ports or node in ports.values():
            raise SparamError(f"{path}:{number}: port {port} or node {node} given twice or invalid")
        ports[port] = node
    if sorted(ports) != list(range(1, len(ports) + 1)):
        raise SparamError(f"{path}: ports are not numbered 1 to {len(ports)}")
    return ports


def read_wrdata(path, nports):
    """Frequencies and S matrices from `wrdata` with `wr_vecnames` set.

    Each complex vector S_i_j takes three columns: frequency, real and imaginary part.
    """
    path = Path(path)
    if not path.is_file():
        raise SparamError(f"{path}: S-parameter file not found")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise SparamError(f"{path}: no data rows")
    header = lines[0].split()
    if len(header) % 3:
        raise SparamError(f"{path}: header has {len(header)} names, not three a vector")

    columns = {}
    for group in range(len(header) // 3):
        names = header[3 * group:3 * group + 3]
        if names[0].lower() != "frequency" or names[1] != names[2]:
            raise SparamError(f"{path}: unexpected header group {names}")
        fields = names[1].lower().split("_")
        if len(fields) != 3 or fields[0] != "s" or not (fields[1].isdigit() and fields[2].isdigit()):
            raise SparamError(f"{path}: {names[1]} is not an S-parameter")
        columns[(int(fields[1]), int(fields[2]))] = group

    wanted = {(i, j) for i in range(1, nports + 1) for j in range(1, nports + 1)}
    if set(columns) != wanted:
        raise SparamError(f"{path}: holds {sorted(columns)}, expected all of {sorted(wanted)}")

    try:
        table = np.array([[float(value) for value in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise SparamError(f"{path}: unreadable number ({error})") from None
    if table.ndim != 2 or table.shape[1] != len(header):
        raise SparamError(f"{path}: rows do not have {len(header)} columns")

    frequency = table[:, 0]
    s = np.zeros((len(frequency), nports, nports), dtype=complex)
    for (i, j), group in columns.items():
        if not np.allclose(table[:, 3 * group], frequency, rtol=1e-9):
            raise SparamError(f"{path}: S_{i}_{j} has its own frequencies")
        s[:, i - 1, j - 1] = table[:, 3 * group + 1] + 1j * table[:, 3 * group + 2]
    if np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(s)):
        raise SparamError(f"{path}: frequencies not rising or values not finite")
    return frequency, s


def read_network(data_path, ports_path, z0=50.0):
    ports = read_ports(ports_path)
    frequency, s = read_wrdata(data_path, len(ports))
    network = skrf.Network(frequency=frequency, s=s, z0=z0, f_unit="Hz")
    network.port_names = [ports[k] for k in sorted(ports)]
    return network


def reflection(network, node):
    """One-port network of the reflection seen at the port on `node`."""
    names = [name.lower() for name in network.port_names]
    if node.lower() not in names:
        raise SparamError(f"no port on node {node}; ports are {names}")
    return network.subnetwork([names.index(node.lower())])


def worst_db(one_port, fmin, fmax):
    """Largest |S11| in dB from fmin to fmax, which the record must cover."""
    frequency = one_port.f
    if frequency[0] > fmin * (1 + 1e-9) or frequency[-1] < fmax * (1 - 1e-9):
        raise SparamError(f"record spans {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, "
                          f"not {fmin:.3g} to {fmax:.3g} Hz")
    band = (frequency >= fmin * (1 - 1e-9)) & (frequency <= fmax * (1 + 1e-9))
    return float(np.max(one_port.s_db[band, 0, 0]))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="folder holding the bench's output (default: $SIGNOFF_DIR)")
    parser.add_argument("--data", default="sparams.txt")
    parser.add_argument("--ports", default="ports.txt")
    parser.add_argument("--node", default="rfin")
    args = parser.parse_args(argv)

    folder = Path(args.dir)
    try:
        network = read_network(folder / args.data, folder / args.ports)
        at_node = reflection(network, args.node)
        band = worst_db(at_node, 1e9, 6e9)
        wide = worst_db(at_node, 1e9, 10e9)
    except SparamError as error:
        print(f"s11: {error}", file=sys.stderr)
        return 1
    print(f"s11_max_db = {band:.3f}")
    print(f"s11_max_10g_db = {wide:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import math
import sys

import numpy as np

from .ngspice import check_log
from .post import run_file
from .waves import WaveError, crossings, read_table, settled_after, value_at

BASELINE_VOLTS_PER_ELECTRON = 8e-6


def node_name(column):
    """hold for v(xchan.xcsa.hold), in for v(in)."""
    if not (column.startswith("v(") and column.endswith(")")):
        raise WaveError(f"column {column} is not a node voltage")
    return column[2:-1].split(".")[-1]


def read_levels(path):
    """Node levels of an operating point written by wrdata, one row."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error}") from error
    if len(rows) != 1 or len(rows[0]) != len(header):
        raise WaveError(f"{path} holds no single operating point")
    try:
        values = [float(item) for item in rows[0]]
    except ValueError as error:
        raise WaveError(f"{path} has a level that is not a number") from error
    if not all(math.isfinite(value) for value in values):
        raise WaveError(f"{path} holds a level that is not finite")
    return {column: value for column, value in zip(header, values) if column.startswith("v(")}


def approach_time(time, value, start, floor):
    """Time from start until value stays within 1/e of its move towards the level it ends at.

    A node that comes within 1/e only in the second half of the record has a time constant that the
    record does not resolve, and is refused.
    """
    final = value[-1]
    initial = value_at(time, value, start)
    band = max(abs(initial - final) / math.e, floor)
    settled = settled_after(time, value, final, band, start) - start
    if settled > (time[-1] - start) / 2:
        raise WaveError(f"the record of {(time[-1] - start) * 1e6:.0f} us is too short for a time "
                        f"constant near {settled * 1e6:.0f} us")
    return settled


def node_table(enabled, steady, transient, start, moment, floor):
    """Each node's steady power-down level, time constant and distance from it after moment."""
    rows = []
    for column, level in enabled.items():
        if column not in steady:
            raise WaveError(f"the power-down operating point has no {column}")
        if column not in transient:
            raise WaveError(f"the power-down transient has no {column}")
        time, value = transient["time"], transient[column]
        rows.append({
            "node": node_name(column),
            "steady_mv": (steady[column] - level) * 1e3,
            "tau_us": approach_time(time, value, start, floor) * 1e6,
            "at_moment_mv": (value_at(time, value, start + moment) - steady[column]) * 1e3,
            "left_mv": (value[-1] - steady[column]) * 1e3,
        })
    return rows


def nodes_command(arguments):
    check_log(arguments.log)
    enabled = read_levels(arguments.enabled)
    steady = read_levels(arguments.steady)
    transient = read_table(arguments.transient, list(enabled))
    if transient["time"][-1] < arguments.start + arguments.moment:
        raise WaveError("the power-down transient ends before the moment asked for")
    label = f"{arguments.moment * 1e3:g}ms".replace(".", "p")
    for row in node_table(enabled, steady, transient, arguments.start, arguments.moment, arguments.floor):
        node = row["node"]
        print(f"{node}_steady_mv = {row['steady_mv']:.4f}")
        print(f"{node}_tau_us = {row['tau_us']:.2f}")
        print(f"{node}_{label}_mv = {row['at_moment_mv']:.4f}")
        print(f"{node}_left_mv = {row['left_mv']:.4f}")


def settle_window(time, switch, wake, fraction=0.1):
    """Time from wake until the switch that closes the filter reaches fraction of its enabled conductance."""
    if value_at(time, switch, wake) >= fraction:
        raise WaveError(f"the filter's switch already conducts at wake ({wake:.4g} s)")
    rises = crossings(time[time >= wake], switch[time >= wake], fraction, "rise")
    if rises.size == 0:
        raise WaveError("the filter's switch never closes after wake")
    return float(rises[0]) - wake


def ring_time(time, out, baseline, band, wake):
    """Time from wake until out stays within band of the enabled baseline."""
    return settled_after(time, out, baseline, band, wake) - wake


def wake_command(arguments):
    check_log(arguments.log)
    enabled = read_levels(arguments.enabled)
    if "v(xchan.out)" not in enabled:
        raise WaveError(f"{arguments.enabled} has no v(xchan.out)")
    baseline = enabled["v(xchan.out)"]
    band = arguments.electrons * BASELINE_VOLTS_PER_ELECTRON
    for name, path, wake in arguments.records:
        table = read_table(path, ["v(xchan.out)", "switch"])
        if table["time"][-1] <= wake:
            raise WaveError(f"{path} ends before wake at {wake:.4g} s")
        window = settle_window(table["time"], table["switch"], wake)
        ring = ring_time(table["time"], table["v(xchan.out)"], baseline, band, wake)
        print(f"settle_window_{name}_us = {window * 1e6:.3f}")
        print(f"ring_{name}_us = {ring * 1e6:.3f}")


def wake_run(text):
    """NAME=FILE@TIME: a wake record and the moment pd falls in it."""
    try:
        name, rest = text.split("=", 1)
        path, wake = rest.rsplit("@", 1)
        wake = float(wake)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not NAME=FILE@TIME") from None
    if not name.isidentifier():
        raise argparse.ArgumentTypeError(f"'{name}' cannot stand in a figure's name")
    return name, run_file(path), wake


def parser():
    top = argparse.ArgumentParser(prog="python3 -m laupix.powerdown")
    commands = top.add_subparsers(dest="command", required=True)

    nodes = commands.add_parser("nodes", help="steady power-down levels and time constants of nodes")
    nodes.add_argument("--enabled", type=run_file, default=run_file("pd_enabled.txt"))
    nodes.add_argument("--steady", type=run_file, default=run_file("pd_steady.txt"))
    nodes.add_argument("--transient", type=run_file, default=run_file("pd_transient.txt"))
    nodes.add_argument("--log", type=run_file, default=run_file("run.log"))
    nodes.add_argument("--start", type=float, required=True, help="time at which pd rises")
    nodes.add_argument("--moment", type=float, default=1e-3, help="length of power-down to compare")
    nodes.add_argument("--floor", type=float, default=20e-6, help="volts below which a move is noise")
    nodes.set_defaults(run=nodes_command)

    wake = commands.add_parser("wake", help="settle window and ring of the output on wake")
    wake.add_argument("--enabled", type=run_file, required=True)
    wake.add_argument("--log", type=run_file, default=run_file("run.log"))
    wake.add_argument("--run", dest="records", type=wake_run, nargs="+", required=True, help="NAME=FILE@TIME")
    wake.add_argument("--electrons", type=float, default=1000.0, help="band around the enabled baseline")
    wake.set_defaults(run=wake_command)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        arguments.run(arguments)
    except (WaveError, ValueError) as error:
        print(f"laupix.powerdown: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

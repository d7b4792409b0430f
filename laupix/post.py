import argparse
import bisect
import os
import sys

from . import events, lfsr, ngspice
from .waves import WaveError, read_table, value_at

ELECTRON = 1.602176634e-19
SAMPLE_BEFORE_EDGE = 5e-9
TRIM_BITS = 5
CONFIG_PINS = ["test_en"] + [f"th{bit}" for bit in range(TRIM_BITS)] + [f"tl{bit}" for bit in range(TRIM_BITS)]


def readouts(table, supply, gap):
    """Decode every readout burst of clk: its first edge and the count it shifted out of dout."""
    edges = events.logic_edges(table["time"], table["v(clk)"], supply, "rise")
    found = []
    for burst in events.bursts(list(edges), gap):
        if len(burst) != lfsr.WIDTH:
            raise WaveError(f"a readout has {len(burst)} clock edges, not {lfsr.WIDTH}")
        moments = [edge - SAMPLE_BEFORE_EDGE for edge in burst]
        bits = events.sample(table["time"], table["v(dout)"], supply, moments)
        found.append((burst[0], lfsr.decode(lfsr.word_from_bits(bits))))
    return found


def readout_totals(photons, expected, starts):
    """Expected count of each readout: the photons that come after the readout before it."""
    totals = [0] * len(starts)
    for when, count in zip(photons, expected):
        index = bisect.bisect_left(starts, when)
        if index == len(starts):
            raise WaveError(f"the photon at {when:.4g} s comes after the last readout")
        totals[index] += count
    return totals


def photon_setting(text):
    """TIME=COUNT: a photon and the counted edges that it must give, 0 or 1."""
    try:
        when, count = text.split("=")
        when, count = float(when), int(count)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not TIME=COUNT") from None
    if count not in (0, 1) or not 0 <= when < float("inf"):
        raise argparse.ArgumentTypeError(f"'{text}' holds a count other than 0 or 1, or no time")
    return when, count


def pin_setting(text):
    """TIME=TEST_EN,TRIM_H,TRIM_L: the codes that the channel's configuration pins hold at TIME."""
    try:
        when, codes = text.split("=")
        test_en, trim_h, trim_l = (int(item) for item in codes.split(","))
        when = float(when)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not TIME=TEST_EN,TRIM_H,TRIM_L") from None
    if test_en not in (0, 1) or not all(0 <= code < 2 ** TRIM_BITS for code in (trim_h, trim_l)):
        raise argparse.ArgumentTypeError(f"'{text}' holds a code out of range")
    return when, (test_en, trim_h, trim_l)


def pin_codes(table, supply, when):
    """test_en and the two trim codes on the channel's pins at one moment."""
    bits = {pin: events.sample(table["time"], table[f"v({pin})"], supply, [when])[0] for pin in CONFIG_PINS}
    trim_h = sum(bits[f"th{bit}"] << bit for bit in range(TRIM_BITS))
    trim_l = sum(bits[f"tl{bit}"] << bit for bit in range(TRIM_BITS))
    return bits["test_en"], trim_h, trim_l


def check_pins(table, supply, settings):
    for index, (when, expected) in enumerate(settings, start=1):
        found = pin_codes(table, supply, when)
        for name, value in zip(["test_en", "trim_h", "trim_l"], found):
            print(f"pins{index}_{name} = {value}")
        if found != expected:
            raise WaveError(f"the pins hold test_en, trim_h, trim_l = {found} at {when:.4g} s, "
                            f"not {expected}")


def count_command(arguments):
    ngspice.check_log(arguments.log)
    pins = [f"v({pin})" for pin in CONFIG_PINS] if arguments.pins else []
    table = read_table(arguments.waves, ["v(clk)", "v(dout)", "v(counted)"] + pins)
    check_pins(table, arguments.supply, arguments.pins)
    found = readouts(table, arguments.supply, arguments.gap)

    # every photon judged by its own counted edges
    photons = [when for when, _ in arguments.photons]
    expected = [count for _, count in arguments.photons]
    if photons[-1] + arguments.accept > table["time"][-1]:
        raise WaveError("the record ends inside the last photon's acceptance window")
    counted = events.logic_edges(table["time"], table["v(counted)"], arguments.supply, "rise")
    errors = events.photon_errors(photons, expected, counted, arguments.accept, arguments.start)
    for index, error in enumerate(errors, start=1):
        print(f"photon{index}_errors = {error}")

    # and every readout by the photons since the one before
    totals = readout_totals(photons, expected, [start for start, _ in found])
    readout_errors = 0
    for index, ((_, count), total) in enumerate(zip(found, totals), start=1):
        print(f"readout{index}_count = {count}")
        readout_errors += abs(count - total)
    print(f"errors = {sum(errors) + readout_errors}")


def photon_baselines(table, photons, lead):
    return [value_at(table["time"], table["v(xchan.out)"], start - lead) for start in photons]


def run_setting(text):
    """NAME=FILE@START,FIRST: a record, the moment from which it is judged and its first photon."""
    try:
        name, rest = text.split("=", 1)
        path, moments = rest.rsplit("@", 1)
        start, first = (float(item) for item in moments.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not NAME=FILE@START,FIRST") from None
    if not name or not path or first < start:
        raise argparse.ArgumentTypeError(f"'{text}' has no name or file, or a photon before its start")
    return name, run_file(path), start, first


def mode_setting(text):
    """NAME=NODE: the node whose rising edges are the counts of one discrimination mode."""
    name, _, node = text.partition("=")
    if not name or not node or "(" in node:
        raise argparse.ArgumentTypeError(f"'{text}' is not NAME=NODE")
    return name, f"v({node})"


def ready_command(arguments):
    reference = read_table(arguments.reference, ["v(xchan.out)"])
    modes = arguments.mode or [("window", "v(counted)")]
    worst = None
    for name, path, start, first in arguments.run:
        table = read_table(path, ["v(xchan.out)"] + [column for _, column in modes])
        time = table["time"]
        photons = [first + index * arguments.period for index in range(arguments.photons)]
        if photons[-1] + arguments.period > time[-1]:
            raise WaveError(f"{path} ends before the last photon's slot")
        baselines = photon_baselines(table, photons, arguments.lead)

        # the same photons in the run that stayed enabled
        shift = arguments.reference_first - first
        references = photon_baselines(reference, [when + shift for when in photons], arguments.lead)

        last = (time >= photons[-1]) & (time < photons[-1] + arguments.period)
        amplitude = baselines[-1] - table["v(xchan.out)"][last].min()
        if amplitude <= 0:
            raise WaveError(f"the last photon of {path} gives no pulse at the preamplifier output")
        volts_per_electron = amplitude / arguments.charge
        tolerance = arguments.tolerance * volts_per_electron
        offsets = [(base - ref) / volts_per_electron for base, ref in zip(baselines, references)]
        print(f"gain_{name}_uv_per_e = {volts_per_electron * 1e6:.4f}")
        print(f"baseline_offset_{name}_last_e = {offsets[-1]:.1f}")

        for mode, column in modes:
            counted = events.logic_edges(time, table[column], arguments.supply, "rise")
            errors = events.photon_errors(photons, [1] * len(photons), counted, arguments.accept, start)
            ready = events.ready_time(photons, errors, baselines, references, tolerance)
            before = sum(error for when, error in zip(photons, errors) if when < ready)
            figure = (ready - start) * 1e6
            print(f"errors_before_ready_{name}_{mode} = {before}")
            print(f"ready_{name}_{mode}_us = {figure:.3f}")
            worst = figure if worst is None else max(worst, figure)
    print(f"{arguments.figure} = {worst:.3f}")


def run_file(name):
    """A file of the run: relative names lie in the run folder that signoff gives."""
    if os.path.isabs(name):
        return name
    return os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)


def supply_default():
    value = os.environ.get("SIGNOFF_VDDD")
    return float(value) if value else None


def parser():
    top = argparse.ArgumentParser(prog="python3 -m laupix.post")
    commands = top.add_subparsers(dest="command", required=True)

    count = commands.add_parser("count", help="judge every photon's counted edges and decode the shifted-out counts")
    count.add_argument("waves", type=run_file)
    count.add_argument("--photons", type=photon_setting, nargs="+", required=True,
                       help="TIME=COUNT for each photon in order, COUNT being 0 or 1")
    count.add_argument("--accept", type=float, required=True,
                       help="time after a photon within which its counted edge must come")
    count.add_argument("--start", type=float, required=True,
                       help="the shutter's opening, from which every counted edge is judged")
    count.add_argument("--log", type=run_file, required=True, help="the deck's log")
    count.add_argument("--supply", type=float, default=supply_default())
    count.add_argument("--gap", type=float, default=1e-6)
    count.add_argument("--pins", type=pin_setting, nargs="+", default=[],
                       help="TIME=TEST_EN,TRIM_H,TRIM_L that the configuration pins must hold")
    count.set_defaults(run_command=count_command)

    ready = commands.add_parser("ready", help="time until every photon counts once, the worst of the runs and modes")
    ready.add_argument("--figure", required=True)
    ready.add_argument("--run", type=run_setting, action="append", required=True,
                       help="NAME=FILE@START,FIRST: a record, judged from START, photons from FIRST")
    ready.add_argument("--mode", type=mode_setting, action="append",
                       help="NAME=NODE of counted edges; counted in window mode if none is given")
    ready.add_argument("--period", type=float, required=True)
    ready.add_argument("--photons", type=int, required=True)
    ready.add_argument("--accept", type=float, required=True,
                       help="time after a photon within which its counted edge must come")
    ready.add_argument("--charge", type=float, required=True, help="electrons a photon")
    ready.add_argument("--reference", type=run_file, required=True,
                       help="the same stimulus with pd held low")
    ready.add_argument("--reference-first", type=float, required=True,
                       help="first photon of the reference run")
    ready.add_argument("--tolerance", type=float, default=100.0, help="electrons of baseline")
    ready.add_argument("--lead", type=float, default=50e-9)
    ready.add_argument("--supply", type=float, default=supply_default())
    ready.set_defaults(run_command=ready_command)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    if arguments.supply is None:
        print("laupix.post: no supply given and SIGNOFF_VDDD is not set", file=sys.stderr)
        return 1
    try:
        arguments.run_command(arguments)
    except (WaveError, ValueError) as error:
        print(f"laupix.post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

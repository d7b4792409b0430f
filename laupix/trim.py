import argparse
import re
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

from .ngspice import channel_deck_head, environment, figures, run_deck
from .waves import WaveError, crossings, read_table

ELECTRON = 1.602176634e-19
CODES = 32
MIDDLE = 16
GAIN_CHARGE = 10000
SWEEP_SPAN = 0.04
COARSE_RATE = 10e3
FINE_SPAN = 4e-3
FINE_RATE = 2e3

MAX_STEP = "5n"

# with codes found at another temperature the trips lie within about 1000 e- of the baseline
FIXED_WINDOW = (-0.012, 0.016)

# mismatch moves the baseline by millivolts; an operating point further off is another state
BASELINE_SPREAD = 0.02
TARGETS = {"thl": 6000.0, "thh": 16000.0}
OUTPUTS = {"thl": "disc_l", "thh": "disc_h"}


class Relative(namedtuple("Relative", "low high rate")):
    """Sweep window in volts from the run's own baseline, and its rate in volts a second."""


def threshold_e(trip, global_level, gain):
    """Threshold in electrons of a discriminator that trips at trip with no charge."""
    return (trip - global_level) / gain


def best_code(thresholds, target):
    """Code whose threshold lies nearest the target; thresholds maps code to electrons."""
    if not thresholds:
        raise WaveError("no code was measured")
    return min(sorted(thresholds), key=lambda code: abs(thresholds[code] - target))


def predicted_code(thresholds, target):
    """Code expected to meet the target, from the thresholds at codes 0, MIDDLE and 31."""
    step = (thresholds[CODES - 1] - thresholds[0]) / (CODES - 1)
    if step == 0:
        raise WaveError("the trim codes do not move the threshold")
    code = MIDDLE + (target - thresholds[MIDDLE]) / step
    return int(min(CODES - 1, max(0, round(code))))


def nominal_header(text):
    """The same corner without mismatch: plain library sections for the search target."""
    return re.sub(r"^(\.lib\s+\S+\s+\S+?)_mismatch\s*$", r"\1", text, flags=re.MULTILINE | re.IGNORECASE)


def deck(header, netlist, probes, vddd):
    """Channel at its operating point, then one threshold sweep for each probe.

    A probe is (code_l, code_h, leakage, window); the window is (low, high, rate) in volts
    and volts a second, a Relative window of the same kind taken from the baseline, or None
    for the coarse sweep around the baseline. The threshold is ramped in a transient, because
    the discriminators' hysteresis folds a DC sweep.
    """
    lines = channel_deck_head("trim search", header, netlist) + [
        ".param start = 0.6 low = 0.6 high = 0.6 ramp = 10u amplitude = 0",
        "vthl_src thl_source 0 pwl(0 {start} 0.5u {start} 1u {low} {ramp} {high})",
        "vthh_src thh_source thl_source 0",
        "vtest_src test_source 0 0.2",
        "vpd_src pd_source 0 0",
        "vtest_en_src test_en_source 0 0",
        "ipulse 0 in pulse(0 {amplitude} 100n 1n 1n 3n)",
    ]
    for side in ("l", "h"):
        for bit in range(5):
            lines.append(f".param t{side}{bit} = 0")
            lines.append(f"vt{side}{bit}_src t{side}{bit}_source 0 {{t{side}{bit}}}")
    lines += [".options method=gear", ".control", "set wr_singlescale", "set wr_vecnames"]

    # gain from a 10 ke- photon at 100 ns, whose peak comes within 55 ns at every corner
    lines += [f"alterparam amplitude = {GAIN_CHARGE * ELECTRON / 4e-9:.6g}", "reset",
              "tran 0.2n 350n 0 1n", "meas tran baseline avg v(xchan.out) from=50n to=99n",
              "let dip = baseline - vecmin(v(xchan.out))", f"let gain = dip / {GAIN_CHARGE}",
              "echo \"baseline_v = $&baseline\"", "echo \"gain_v_per_e = $&gain\"",
              f"let low = baseline - {SWEEP_SPAN}", f"let high = baseline + {SWEEP_SPAN}",
              "let start = low - 0.02", "set low = $&low", "set high = $&high", "set start = $&start",
              "alterparam amplitude = 0"]

    # threshold ramps
    # every parameter is set and the circuit reset before each ramp, because a transient
    # whose operating point follows an alter of live sources fails to converge at times
    for index, (code_l, code_h, leakage, window) in enumerate(probes):
        for side, code in (("l", code_l), ("h", code_h)):
            for bit in range(5):
                level = vddd if (code >> bit) & 1 else 0.0
                lines.append(f"alterparam t{side}{bit} = {level:g}")
        lines.append(f"alterparam leakage = {leakage:g}")
        if window is None:
            duration = 1e-6 + 2 * SWEEP_SPAN / COARSE_RATE
            lines += ["alterparam start = $start", "alterparam low = $low", "alterparam high = $high"]
        elif isinstance(window, Relative):
            duration = 1e-6 + (window.high - window.low) / window.rate
            lines += [f"let low = baseline {window.low:+.6f}", f"let high = baseline {window.high:+.6f}",
                      "let start = low - 0.02", "alterparam start = $&start", "alterparam low = $&low",
                      "alterparam high = $&high"]
        else:
            # the ramp starts 20 mV below the window, where the discriminators are off in the
            # operating point, because the hysteresis makes the window itself bistable
            low, high, rate = window
            duration = 1e-6 + (high - low) / rate
            lines += [f"alterparam start = {low - 0.02:.6f}", f"alterparam low = {low:.6f}",
                      f"alterparam high = {high:.6f}"]
        lines += [f"alterparam ramp = {duration:g}", "reset", f"tran 10n {duration:g} 0 {MAX_STEP}",
                  f"wrdata sweep{index}.txt v(thl_source) v(disc_l) v(disc_h)"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, name, text):
    output = run_deck(folder, name, text)
    found = figures(output, ["baseline_v", "gain_v_per_e"], name)
    if not found["gain_v_per_e"] > 0:
        raise WaveError(f"{name} shows no pulse at the preamplifier output")
    return found["baseline_v"], found["gain_v_per_e"]


def simulate_deck(folder, name, header, netlist, probes, vddd, expected=None):
    """Run a deck and check that its operating point is the expected state."""
    baseline, gain = simulate(folder, name, deck(header, netlist, probes, vddd))
    if expected is not None and abs(baseline - expected) > BASELINE_SPREAD:
        raise WaveError(f"the baseline is {baseline:.4f} V, far from the nominal {expected:.4f} V")
    return baseline, gain


def trips(folder, count, vddd):
    """Threshold level at which each discriminator turns on, for each sweep of a run."""
    found = []
    for index in range(count):
        table = read_table(folder / f"sweep{index}.txt", ["v(thl_source)", "v(disc_l)", "v(disc_h)"])
        levels = {}
        for key, output in OUTPUTS.items():
            edges = crossings(table["time"], table[f"v({output})"], vddd / 2, "rise")
            if len(edges) != 1:
                raise WaveError(f"sweep {index}: {output} turns on {len(edges)} times, not once")
            levels[key] = float(np.interp(edges[0], table["time"], table["v(thl_source)"]))
        found.append(levels)
    return found


def run(folder, header, netlist, vddd, leakage):
    header_text = Path(header).read_text()
    nominal = folder / "nominal_header.spice"
    nominal.write_text(nominal_header(header_text))

    # target from the pixel without mismatch at mid-code
    nominal_baseline, nominal_gain = simulate_deck(folder / "nominal", "nominal", nominal, netlist,
                                                   [(MIDDLE, MIDDLE, leakage, None)], vddd)
    nominal_trip = trips(folder / "nominal", 1, vddd)[0]
    global_level = {key: nominal_trip[key] - TARGETS[key] * nominal_gain for key in TARGETS}

    # codes 0, middle and 31, then without leakage at mid-code
    coarse = folder / "coarse"
    probes = [(0, 0, leakage, None), (MIDDLE, MIDDLE, leakage, None),
              (CODES - 1, CODES - 1, leakage, None), (MIDDLE, MIDDLE, 0.0, None)]
    baseline, gain = simulate_deck(coarse, "coarse", header, netlist, probes, vddd, nominal_baseline)
    measured = trips(coarse, len(probes), vddd)
    thresholds = {key: {code: threshold_e(level[key], global_level[key], gain)
                        for code, level in zip((0, MIDDLE, CODES - 1), measured[:3])} for key in TARGETS}
    shift = {key: threshold_e(measured[1][key], measured[3][key], gain) for key in TARGETS}

    # neighbours of the predicted code
    guess = {key: predicted_code(thresholds[key], TARGETS[key]) for key in TARGETS}
    trips_expected = [global_level[key] + TARGETS[key] * gain for key in TARGETS]
    window = (min(trips_expected) - FINE_SPAN, max(trips_expected) + FINE_SPAN, FINE_RATE)
    offsets = (-1, 0, 1)
    fine_probes = [(min(CODES - 1, max(0, guess["thl"] + offset)),
                    min(CODES - 1, max(0, guess["thh"] + offset)), leakage, window) for offset in offsets]
    fine = folder / "fine"
    fine_baseline, _ = simulate_deck(fine, "fine", header, netlist, fine_probes, vddd, nominal_baseline)
    if abs(fine_baseline - baseline) > 1e-4:
        raise WaveError("the second run of the sample drew another mismatch")
    for probe, level in zip(fine_probes, trips(fine, len(fine_probes), vddd)):
        for key, code in zip(("thl", "thh"), probe[:2]):
            thresholds[key][code] = threshold_e(level[key], global_level[key], gain)

    figures = {"gain_uv_per_e": gain * 1e6}
    for key in TARGETS:
        code = best_code(thresholds[key], TARGETS[key])
        figures[f"{key}_before_e"] = thresholds[key][MIDDLE]
        figures[f"{key}_after_e"] = thresholds[key][code]
        figures[f"{key}_code"] = code
        figures[f"{key}_at_limit"] = int(code in (0, CODES - 1))
        figures[f"{key}_leakage_shift_e"] = shift[key]
    return figures


def seed_of(header_text):
    """Mismatch seed of a corner header, which fixes the sample's draw."""
    found = re.findall(r"^\.options?\s.*\bseed\s*=\s*(\d+)", header_text, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise WaveError(f"the header sets the seed {len(found)} times, not once")
    return int(found[0])


def read_codes(path):
    """Codes file: a line 'seed thl_code thh_code' for each sample, after a title line."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise WaveError(f"cannot read the codes file {path}: {error}") from error
    if not lines or lines[0].split() != ["seed", "thl_code", "thh_code"]:
        raise WaveError(f"{path} does not begin with the line 'seed thl_code thh_code'")
    codes = {}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            seed, code_l, code_h = (int(field) for field in fields)
        except ValueError as error:
            raise WaveError(f"{path} line {number} is not three whole numbers: {line!r}") from error
        if seed in codes:
            raise WaveError(f"{path} gives seed {seed} twice")
        if not all(0 <= code < CODES for code in (code_l, code_h)):
            raise WaveError(f"{path} line {number} holds a code outside 0 to {CODES - 1}")
        codes[seed] = (code_l, code_h)
    if not codes:
        raise WaveError(f"{path} holds no codes")
    return codes


def sample_figures(path, names):
    """Figures printed by one sample's command, from its log."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error}") from error
    return figures(text, names, str(path))


def sample_folders(folder):
    def order(path):
        corner, number = path.name.rsplit("_sample_", 1)
        return corner, int(number)

    found = sorted(Path(folder).glob("*_sample_*"), key=order)
    if not found:
        raise WaveError(f"{folder} holds no sample runs")
    return found


def collect(folder):
    """Codes file text from the sample runs of a trim search in folder."""
    lines = ["seed thl_code thh_code"]
    for sample in sample_folders(folder):
        seed = seed_of((sample / "header.spice").read_text())
        found = sample_figures(sample / "command.log", ["thl_code", "thh_code"])
        lines.append(f"{seed} {found['thl_code']:.0f} {found['thh_code']:.0f}")
    return "\n".join(lines) + "\n"


def fixed(folder, header, netlist, vddd, leakage, codes):
    """Trips of one sample at codes found elsewhere, from a fine sweep about its own baseline."""
    seed = seed_of(Path(header).read_text())
    if seed not in codes:
        raise WaveError(f"the codes file gives no codes for seed {seed}")
    code_l, code_h = codes[seed]
    probes = [(code_l, code_h, leakage, Relative(*FIXED_WINDOW, FINE_RATE))]
    baseline, gain = simulate_deck(folder / "fixed", "fixed", header, netlist, probes, vddd)
    level = trips(folder / "fixed", 1, vddd)[0]
    return {"seed": seed, "thl_code": code_l, "thh_code": code_h, "baseline_mv": baseline * 1e3,
            "gain_uv_per_e": gain * 1e6, "thl_trip_mv": level["thl"] * 1e3, "thh_trip_mv": level["thh"] * 1e3}


def dispersion(trip_mv, gain_uv_per_e, target):
    """Thresholds in electrons of trimmed samples, with the global level that centres them on target.

    The periphery sets the global threshold for the array at its operating temperature, so only
    the spread about the mean is the trim's.
    """
    trip = np.asarray(trip_mv, dtype=float) * 1e-3
    gain = np.asarray(gain_uv_per_e, dtype=float) * 1e-6
    if trip.size < 2 or trip.shape != gain.shape:
        raise WaveError("the dispersion needs a trip and a gain for each of two or more samples")
    if not np.all(gain > 0):
        raise WaveError("a sample has no gain")
    global_level = np.mean(trip - target * gain)
    return (trip - global_level) / gain


def report(folder):
    """Sigma of the trimmed thresholds for each corner of a run of the fixed-code bench."""
    names = ["gain_uv_per_e", "thl_trip_mv", "thh_trip_mv"]
    corners = {}
    for sample in sample_folders(folder):
        corners.setdefault(sample.name.rsplit("_sample_", 1)[0], []).append(
            sample_figures(sample / "command.log", names))
    lines = []
    for corner, samples in corners.items():
        gains = [sample["gain_uv_per_e"] for sample in samples]
        for key in TARGETS:
            thresholds = dispersion([sample[f"{key}_trip_mv"] for sample in samples], gains, TARGETS[key])
            lines.append(f"{corner} {key}_sigma_e = {np.std(thresholds, ddof=1):.1f} "
                         f"({len(samples)} samples, worst {np.max(np.abs(thresholds - TARGETS[key])):.0f} e- "
                         f"from {TARGETS[key]:.0f})")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m laupix.trim")
    parser.add_argument("--leakage", type=float, default=5e-9)
    modes = parser.add_mutually_exclusive_group()
    modes.add_argument("--codes", help="measure at the codes of this file, as signoff's command, off CI")
    modes.add_argument("--collect", metavar="FOLDER", help="print the codes file of a trim search's samples")
    modes.add_argument("--report", metavar="FOLDER", help="print the dispersion of a fixed-code run's samples")
    arguments = parser.parse_args(argv)
    try:
        if arguments.collect:
            print(collect(arguments.collect), end="")
            return 0
        if arguments.report:
            print(report(arguments.report), end="")
            return 0
        folder, header, netlist, vddd = environment()
        if arguments.codes:
            figures = fixed(folder, header, netlist, vddd, arguments.leakage, read_codes(arguments.codes))
        else:
            figures = run(folder, header, netlist, vddd, arguments.leakage)
    except (WaveError, OSError) as error:
        print(f"laupix.trim: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

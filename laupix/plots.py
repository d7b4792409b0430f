import argparse
import sys
from pathlib import Path

import numpy as np

from .datasheet import bench_figures, require
from .model import SCAN_CHARGE, linear_gain, peak, threshold_scan
from .records import load, residuals
from .waves import WaveError, read_table

CHARGES = [1000, 2000, 5000, 10000, 15000, 20000, 25000, 30000]
CORNERS = ["typical", "slow", "slow_cold", "fast"]
PHOTON_TIME = 100e-9
SIZE = (6.0, 3.6)


def save(figure, axes, title, path, legend_location="best"):
    axes.legend(fontsize=7, loc=legend_location)
    axes.set_title(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def pulses(run_folder):
    """Output against time for each charge of the linearity bench, baseline removed."""
    shapes = {}
    for index, charge in enumerate(CHARGES):
        table = read_table(Path(run_folder) / f"pulse{index}.txt", ["v(xchan.out)"])
        time, out = table["time"], table["v(xchan.out)"]
        baseline = float(np.mean(out[(time > 50e-9) & (time < 99e-9)]))
        shapes[charge] = (time - PHOTON_TIME, out - baseline)
    return shapes


def peaks(shapes):
    return np.array([-shapes[charge][1].min() for charge in CHARGES])


def plot_pulses(pyplot, shapes, run, path):
    figure, axes = pyplot.subplots(figsize=SIZE)
    for charge in CHARGES:
        time, out = shapes[charge]
        axes.plot(time * 1e9, out * 1e3, label=f"{charge / 1000:g} ke-")
    axes.set_xlabel("time after the photon (ns)")
    axes.set_ylabel("output from baseline (mV)")
    axes.set_xlim(-20, 250)
    save(figure, axes, f"Pulse shapes, {run}", path)


def plot_linearity(pyplot, corner_peaks, run, path):
    figure, axes = pyplot.subplots(figsize=SIZE)
    charges = np.array(CHARGES, dtype=float)
    for corner, values in corner_peaks.items():
        residual, slope = residuals(charges, values)
        axes.plot(charges / 1000, residual, marker="o", label=f"{corner}, {slope * 1e6:.2f} mV/ke-")
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.set_xlabel("charge (ke-)")
    axes.set_ylabel("residual of the peak (% of full scale)")
    save(figure, axes, f"Linearity, {run}", path)


# first photon of each record of the wake bench
WAKE_FIRST = {"wake_timed.txt": 1.021e-3, "wake_steady.txt": 2e-6}
REFERENCE_FIRST = 3e-6
WAKE_LABELS = {"wake_timed.txt": "after 1 ms of power-down", "wake_steady.txt": "from the steady power-down state"}


def plot_wake(pyplot, run_folder, run, path):
    reference = read_table(Path(run_folder) / "wake_reference.txt", ["v(xchan.out)"])
    figure, axes = pyplot.subplots(figsize=SIZE)
    axes.plot((reference["time"] - REFERENCE_FIRST) * 1e6, reference["v(xchan.out)"], color="grey",
              linewidth=0.6, label="pd held low")
    for name, first in WAKE_FIRST.items():
        wake = read_table(Path(run_folder) / name, ["v(xchan.out)"])
        axes.plot((wake["time"] - first) * 1e6, wake["v(xchan.out)"], linewidth=0.6,
                  label=f"pd falling 1 us before the first photon, {WAKE_LABELS[name]}")
    axes.set_xlim(-2, 30)
    axes.set_xlabel("time from the first photon (us), 10 ke- every 2 us")
    axes.set_ylabel("preamplifier output (V)")
    save(figure, axes, f"Wake at typical, {run}", path, "lower right")


def plot_scurves(pyplot, model_folders, run, path):
    figure, axes = pyplot.subplots(figsize=SIZE)
    for corner, folder in model_folders.items():
        channel, extras, _ = load(Path(folder) / "parameters.json")
        centre = peak(channel, SCAN_CHARGE) / linear_gain(channel)
        thresholds = centre + np.linspace(-4, 4, 81) * extras["enc_e"]
        shares = threshold_scan(channel, SCAN_CHARGE, thresholds, extras["enc_e"])
        axes.plot((thresholds - centre) / 1000, 100 * shares, label=f"{corner}, {extras['enc_e']:.0f} e-")
    axes.set_xlabel("threshold from the 10 ke- peak (ke-)")
    axes.set_ylabel("photons counted (%)")
    save(figure, axes, f"S-curves of the model, {run}", path)


NOISE_TERMS = [("enc_series_e", "series"), ("enc_parallel_e", "parallel"),
               ("enc_leakage_shot_e", "leakage shot, in parallel"), ("noise_enc_e", "total, .noise of the extracted core")]


def plot_noise(pyplot, corner_figures, run, path):
    figure, axes = pyplot.subplots(figsize=SIZE)
    width = 0.8 / len(NOISE_TERMS)
    positions = np.arange(len(corner_figures))
    for index, (name, label) in enumerate(NOISE_TERMS):
        values = [figures[name] for figures in corner_figures.values()]
        axes.bar(positions + index * width, values, width, label=label)
    axes.set_xticks(positions + 0.4 - width / 2, list(corner_figures))
    axes.set_ylabel("ENC (e- rms)")
    save(figure, axes, f"Noise by part, model and extracted, {run}", path)


def model_figures(folder):
    """The name = number lines of a model run, which must include the noise parts."""
    figures = bench_figures(Path(folder) / "command.log")
    require({folder: figures}, [name for name, _ in NOISE_TERMS])
    return figures


def write(build, run, folder):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    spec = Path(build) / "laupix" / "spec"
    folder = Path(folder)
    shapes = pulses(spec / "linearity" / "typical")
    plot_pulses(pyplot, shapes, run, folder / "pulses.png")
    corner_peaks = {corner: peaks(pulses(spec / "linearity" / corner)) for corner in CORNERS}
    plot_linearity(pyplot, corner_peaks, run, folder / "linearity.png")
    plot_wake(pyplot, spec / "wake" / "typical", run, folder / "wake.png")
    model_folders = {corner: spec / "model" / corner for corner in CORNERS}
    plot_scurves(pyplot, model_folders, run, folder / "scurves.png")
    plot_noise(pyplot, {corner: model_figures(path) for corner, path in model_folders.items()}, run,
               folder / "noise.png")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m laupix.plots")
    parser.add_argument("--build", default="build/signoff", help="folder of the sign-off runs")
    parser.add_argument("--run", required=True, help="the run that made the figures, as the plots name it")
    parser.add_argument("--out", default="doc", help="folder of the pictures")
    arguments = parser.parse_args(argv)
    try:
        write(arguments.build, arguments.run, arguments.out)
    except WaveError as error:
        print(f"laupix.plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

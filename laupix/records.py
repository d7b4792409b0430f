import argparse
import json
import sys

import numpy as np

from .model import Channel, CODES, linear_gain, peak, trim_codes
from .waves import WaveError

LINEARITY_CHARGES = (1000, 2000, 5000, 10000, 15000, 20000, 25000, 30000, 40000, 50000, 60000, 70000,
                     80000, 90000, 100000)
SPECIFIED_TOP = 30000

# silicon: 3.62 eV a pair at room temperature; Mo K-alpha and the Am-241 gamma line
PAIR_ENERGY_EV = 3.62
LINES_KEV = (17.48, 59.54)
SCAN = (2000.0, 25000.0, 50.0)
SCAN_PHOTONS = 10000
SPECTRUM_SEED = 5

# before-trim dispersion of the trim bench (typical, extracted core, 30 samples)
DISPERSION_E = {"low": 474.4, "high": 646.8}
PIXELS = 1000
ARRAY_SEED = 3


def load(path):
    try:
        with open(path) as handle:
            data = json.load(handle)
        channel = Channel(**data["channel"])
        extras = {key: float(data[key]) for key in ("enc_e", "lsb_v")}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise WaveError(f"cannot read the model's parameters from {path}: {error}") from error
    return channel, extras, data.get("corner", "")


def residuals(charges, peaks):
    """Residuals from the least-squares line, in percent of the line at the top charge, and its slope."""
    charges, peaks = np.asarray(charges, dtype=float), np.asarray(peaks, dtype=float)
    slope, offset = np.polyfit(charges, peaks, 1)
    return 100 * (peaks - (slope * charges + offset)) / (slope * charges[-1] + offset), slope


def nonlinearity(charges, peaks):
    """Largest residual from the least-squares line, in percent of the line at the top charge."""
    return float(np.abs(residuals(charges, peaks)[0]).max())


def linearity(channel, extras):
    peaks = [peak(channel, charge) for charge in LINEARITY_CHARGES]
    print("| Charge (ke-) | Peak (mV) | Gain (mV/ke-) |")
    print("|---|---|---|")
    for charge, top in zip(LINEARITY_CHARGES, peaks):
        print(f"| {charge / 1000:g} | {top * 1e3:.1f} | {top / charge * 1e6:.3f} |")
    inside = [index for index, charge in enumerate(LINEARITY_CHARGES) if charge <= SPECIFIED_TOP]
    print(f"inl_30ke_pct = {nonlinearity([LINEARITY_CHARGES[i] for i in inside], [peaks[i] for i in inside]):.4g}")
    print(f"inl_100ke_pct = {nonlinearity(LINEARITY_CHARGES, peaks):.4g}")
    clipped = [charge for charge, top in zip(LINEARITY_CHARGES, peaks) if top >= channel.floor_v * 0.999]
    print(f"first_clipped_ke = {clipped[0] / 1000 if clipped else 0:g}")


def spectrum(channel, extras):
    """Threshold scan of a two-line source in single-threshold mode, differentiated."""
    rng = np.random.default_rng(SPECTRUM_SEED)
    volts_per_electron = linear_gain(channel)
    sigma = extras["enc_e"] * volts_per_electron
    charges = [energy * 1000 / PAIR_ENERGY_EV for energy in LINES_KEV]
    tops = [peak(channel, charge) for charge in charges]
    thresholds = np.arange(*SCAN)
    counts = []
    for threshold in thresholds:
        level = threshold * volts_per_electron
        counts.append(sum(int(np.count_nonzero(top + rng.normal(0, sigma, SCAN_PHOTONS) > level)) for top in tops))
    counts = np.array(counts, dtype=float)
    differential = -np.gradient(counts, thresholds)
    print("| Line (keV) | Charge (e-) | Found (keV) | FWHM (keV) |")
    print("|---|---|---|---|")
    for energy, charge in zip(LINES_KEV, charges):
        near = np.abs(thresholds - charge) < 3000
        spread = differential[near]
        centre = float(np.sum(thresholds[near] * spread) / np.sum(spread))
        width = 2 * np.sqrt(2 * np.log(2)) * float(np.sqrt(np.sum((thresholds[near] - centre) ** 2 * spread)
                                                                   / np.sum(spread)))
        found, fwhm = centre * PAIR_ENERGY_EV / 1000, width * PAIR_ENERGY_EV / 1000
        print(f"| {energy:g} | {charge:.0f} | {found:.2f} | {fwhm:.2f} |")
        print(f"line_{energy:g}kev_found_kev = {found:.4g}")
        print(f"line_{energy:g}kev_fwhm_kev = {fwhm:.4g}")


def trim(channel, extras):
    """Codes for an array whose untrimmed thresholds spread as the trim bench measured."""
    rng = np.random.default_rng(ARRAY_SEED)
    lsb_e = extras["lsb_v"] / linear_gain(channel)
    print(f"lsb_e = {lsb_e:.4g}")
    print("| Threshold | Before (e- rms) | After (e- rms) | Largest after (e-) | At code 0 or 31 |")
    print("|---|---|---|---|---|")
    for name, sigma in DISPERSION_E.items():
        offsets = rng.normal(0.0, sigma, PIXELS)
        codes, after = trim_codes(offsets, lsb_e)
        limits = int(np.count_nonzero((codes == 0) | (codes == CODES - 1)))
        print(f"| {name} | {np.std(offsets):.1f} | {np.std(after):.1f} | {np.abs(after).max():.0f} | {limits} |")
        print(f"{name}_after_e = {np.std(after):.4g}")
        print(f"{name}_at_limit = {limits}")


RECORDS = {"linearity": linearity, "spectrum": spectrum, "trim": trim}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m laupix.records")
    parser.add_argument("record", choices=sorted(RECORDS))
    parser.add_argument("parameters")
    arguments = parser.parse_args(argv)
    try:
        channel, extras, corner = load(arguments.parameters)
        print(f"corner = {corner}")
        RECORDS[arguments.record](channel, extras)
    except WaveError as error:
        print(f"laupix.records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

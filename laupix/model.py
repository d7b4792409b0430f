import argparse
import json
import math
import os
import sys
import time as clock
from dataclasses import asdict, dataclass, replace

import numpy as np
from scipy.optimize import brentq, least_squares

from .events import photon_counts
from .ngspice import ROOT, STDCELLS, channel_deck_head, environment, figures, run_deck
from .waves import WaveError, crossings, read_table

ELECTRON = 1.602176634e-19
BOLTZMANN = 1.380649e-23
LEAKAGE = 5e-9

# photon current from the sensor, 5 ns of charge with 1 ns edges
EDGE = 1e-9
TOP = 4e-9

# integration steps of the model
FINE_STEP = 0.5e-9
COARSE_STEP = 5e-9
SETTLE = 400e-9

# transistor run with single photons, the short train and an overload for the output floor
SINGLES = ((0.1e-6, 2000), (1.1e-6, 10000), (2.1e-6, 30000))
GAIN_CHARGES = (2000, 10000)
RETURN_CHARGE = 30000
RETURN_WINDOW = 5e-6
TRAIN_START = 3.1e-6
TRAIN_PERIOD = 1e-6
TRAIN_CHARGE = 20000
TRANSISTOR_PULSES = 30
CALIBRATION_PULSES = 15
CALIBRATION_STEPS = 6
OVERLOAD_CHARGE = 80000
BASELINE_WINDOW = (50e-9, 99e-9)
BASELINE_LEAD = (50e-9, 5e-9)
MAX_STEP = "5n"
FINE_BOUND = 1e-9
PEAK_SPAN = 120e-9
RETURN_SPAN = 260e-9

# admittance fit bands
FILTER_BAND = (100.0, 30e3)
PULSE_BAND = (1e3, 30e6)
FIT_LIMIT = 0.05

# model train and threshold scan
MODEL_PULSES = 1000
WINDOW = (10000, 30000)
SCAN_CHARGE = 10000
SCAN_TRIALS = 20000
SCAN_SEED = 11
TRAIN_SEED = 7

# trim DAC block run
CODES = 32
MIDDLE = 16
DAC_THRESHOLD = 0.67
RAMP_TOP = 0.695
RAMP_BOTTOM = 0.645
RAMP_RATE = 2e3
RAMP_SETTLE = 1e-6
DAC_PLAN = ((0, "down"), (MIDDLE, "up"), (MIDDLE, "down"), (CODES - 1, "up"), (CODES - 1, "down"))
BIT_EDGE = 5e-9
DAC_MAX_STEP = "20n"


@dataclass(frozen=True)
class Channel:
    """Small-signal and large-signal parameters of the preamplifier, with the discriminators' own.

    The output u is the drop of the preamplifier output below its quiet baseline, in volts.
    """
    feedback_f: float
    krummenacher_s: float
    pair_lag_s: float
    rise_s: float
    second_pole_s: float
    compensation_s: float
    filter_s: float
    return_a: float
    leakage_a: float = LEAKAGE
    floor_v: float = math.inf
    disturbance: float = 1.0

    @property
    def fall_s(self):
        return self.feedback_f / self.krummenacher_s

    @property
    def tail_a(self):
        return 2 * self.return_a + self.leakage_a

    @property
    def pair_scale_v(self):
        """Input scale of the pair's tanh, so that its slope at the operating point is krummenacher_s."""
        share = self.leakage_a / self.tail_a
        return self.tail_a / (2 * self.krummenacher_s) * (1 - share ** 2)

    @property
    def offset_v(self):
        """Pair unbalance that carries the leakage, by which the baseline sits below vfbk."""
        return self.pair_scale_v * math.atanh(self.leakage_a / self.tail_a)


def pair_current(channel, drop):
    """Current the Krummenacher pair sinks from the input beyond its quiet share.

    It is linear (krummenacher_s) for small drops and saturates at (Ikrum - Ileak)/2.
    """
    scale = channel.pair_scale_v
    share = channel.leakage_a / channel.tail_a
    return channel.tail_a / 2 * (math.tanh((drop + channel.offset_v) / scale) - share)


def admittance(channel, frequency):
    """Input current over output drop, the closed-loop small-signal model."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    c = channel
    feedback = s * c.feedback_f * (1 + s * c.rise_s * (1 + s * c.second_pole_s))
    return feedback + c.krummenacher_s / (1 + s * c.pair_lag_s) + c.compensation_s / (1 + s * c.filter_s)


def photon_wave(photons):
    """Corner times and currents of the photons' current pulses, for interpolation."""
    times, currents = [0.0], [0.0]
    for start, charge in sorted(photons):
        if start < times[-1]:
            raise WaveError("photons overlap")
        level = charge * ELECTRON / (TOP + EDGE)
        times += [start, start + EDGE, start + EDGE + TOP, start + 2 * EDGE + TOP]
        currents += [0.0, level, level, 0.0]
    return np.array(times), np.array(currents)


def time_grid(photons, stop, fine=FINE_STEP, coarse=COARSE_STEP, settle=SETTLE):
    """Fine steps from each photon for settle, coarse steps elsewhere."""
    points = [np.arange(0.0, stop, coarse)]
    for start, _ in photons:
        points.append(start + np.arange(0.0, settle, fine))
    grid = np.unique(np.concatenate(points + [np.array([stop])]))
    return grid[grid <= stop]


def simulate(channel, photons, stop, fine=FINE_STEP, coarse=COARSE_STEP):
    """Output drop of the channel for photons [(time, electrons)], by fourth-order Runge-Kutta.

    The states are the charge on the feedback (q), the output drop and its slope (the OTA's two
    poles), the pair's current, which lags its static value by pair_lag_s, and the compensation
    current, which follows the pair on the diode side through the filter. The output is clipped
    at floor_v while the input charge stays on the feedback.
    """
    c = channel
    shortest = min(c.rise_s, c.second_pole_s, c.pair_lag_s, c.filter_s)
    if shortest <= 0:
        raise WaveError("the channel's time constants must be positive")

    # steps kept below the shortest time constant, where fourth-order Runge-Kutta stays stable
    time = time_grid(photons, stop, min(fine, shortest / 2), min(coarse, shortest))
    wave_t, wave_i = photon_wave(photons)
    steps = np.diff(time)
    current_start = np.interp(time[:-1], wave_t, wave_i, right=0.0).tolist()
    current_middle = np.interp(time[:-1] + steps / 2, wave_t, wave_i, right=0.0).tolist()
    current_end = np.interp(time[1:], wave_t, wave_i, right=0.0).tolist()

    capacitance, floor = c.feedback_f, c.floor_v
    ota_a, ota_b = c.rise_s * c.second_pole_s, c.rise_s
    lag, filter_s = c.pair_lag_s, c.filter_s
    coupling = c.disturbance * c.compensation_s / c.krummenacher_s
    tail_half, scale, offset = c.tail_a / 2, c.pair_scale_v, c.offset_v
    quiet = math.tanh(offset / scale)

    tanh = math.tanh

    def slope(q, u, w, pair, comp, photon):
        static = tail_half * (tanh(((u if u < floor else floor) + offset) / scale) - quiet)
        return (photon - pair - comp, w, (q / capacitance - u - ota_b * w) / ota_a,
                (static - pair) / lag, (coupling * static - comp) / filter_s)

    q = u = w = pair = comp = 0.0
    drops = np.empty(len(time))
    drops[0] = 0.0
    for index, h in enumerate(steps.tolist()):
        half = h / 2
        a = slope(q, u, w, pair, comp, current_start[index])
        b = slope(q + half * a[0], u + half * a[1], w + half * a[2], pair + half * a[3], comp + half * a[4],
                  current_middle[index])
        e = slope(q + half * b[0], u + half * b[1], w + half * b[2], pair + half * b[3], comp + half * b[4],
                  current_middle[index])
        d = slope(q + h * e[0], u + h * e[1], w + h * e[2], pair + h * e[3], comp + h * e[4], current_end[index])
        sixth = h / 6
        q += sixth * (a[0] + 2 * b[0] + 2 * e[0] + d[0])
        u += sixth * (a[1] + 2 * b[1] + 2 * e[1] + d[1])
        w += sixth * (a[2] + 2 * b[2] + 2 * e[2] + d[2])
        pair += sixth * (a[3] + 2 * b[3] + 2 * e[3] + d[3])
        comp += sixth * (a[4] + 2 * b[4] + 2 * e[4] + d[4])
        drops[index + 1] = u if u < floor else floor
    return time, drops


def peak(channel, charge):
    """Largest output drop for one photon."""
    _, drops = simulate(channel, [(0.0, charge)], 1e-6)
    return float(drops.max())


def ballistic_deficit(channel):
    """Small-signal peak against Q/Cf_eff."""
    charge = 10.0
    return peak(channel, charge) * channel.feedback_f / (charge * ELECTRON)


def linear_gain(channel):
    """Volts of peak per electron for small charges: Q/Cf_eff times the ballistic deficit."""
    return ELECTRON / channel.feedback_f * ballistic_deficit(channel)


def gain(channel, charge):
    return peak(channel, charge) / charge


def half_return(time, drops, start, stop):
    """Time from the peak of a pulse in [start, stop) until it first falls to half of it."""
    window = np.nonzero((time >= start) & (time < stop))[0]
    if window.size < 3:
        raise WaveError(f"no samples between {start:g} and {stop:g}")
    top = window[np.argmax(drops[window])]
    if drops[top] <= 0:
        raise WaveError(f"no pulse between {start:g} and {stop:g}")
    after = np.nonzero(drops[top:window[-1] + 1] < drops[top] / 2)[0]
    if after.size == 0:
        raise WaveError(f"the pulse at {start:g} does not fall to half of its peak in its slot")
    index = top + after[0]
    fraction = (drops[index - 1] - drops[top] / 2) / (drops[index - 1] - drops[index])
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]) - time[top])


def rise_time(time, drops, start, stop):
    """10 to 90 % rise of the pulse in [start, stop)."""
    window = (time >= start) & (time < stop)
    t, u = time[window], drops[window]
    top = int(np.argmax(u))
    edges = [crossings(t[:top + 1], u[:top + 1], fraction * u[top], "rise") for fraction in (0.1, 0.9)]
    if any(len(edge) == 0 for edge in edges):
        raise WaveError(f"the pulse at {start:g} has no clean rising edge")
    return float(edges[1][0] - edges[0][0])


# noise

def enc(channel, frequency, input_noise):
    """ENC in electrons: the input-referred current noise through the model's transimpedance."""
    frequency = np.asarray(frequency, dtype=float)
    output = np.asarray(input_noise, dtype=float) ** 2 / np.abs(admittance(channel, frequency)) ** 2
    return math.sqrt(np.trapezoid(output, frequency)) / linear_gain(channel)


def noise_terms(frequency, input_noise, band=(10e3, 30e6)):
    """Split the input current noise density squared into white (parallel), f^2 (series) and 1/f parts."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(input_noise, dtype=float) ** 2
    pick = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(pick) < 6:
        raise WaveError("too few noise points to separate series and parallel noise")
    f = frequency[pick]
    basis = np.stack([np.ones_like(f), f ** 2, 1 / f], axis=1) / power[pick, None]
    coefficients, *_ = np.linalg.lstsq(basis, np.ones_like(f), rcond=None)
    white, series, flicker = (max(0.0, value) for value in coefficients)
    return {"parallel": white * np.ones_like(frequency), "series": series * frequency ** 2,
            "low": flicker / frequency}


# s-curve

def threshold_scan(channel, charge, thresholds_e, enc_e, trials=SCAN_TRIALS, seed=SCAN_SEED):
    """Share of photons counted at each threshold, thresholds in electrons of the linear gain."""
    rng = np.random.default_rng(seed)
    volts_per_electron = linear_gain(channel)
    top = peak(channel, charge)
    sigma = enc_e * volts_per_electron
    shares = []
    for threshold in thresholds_e:
        amplitudes = top + rng.normal(0.0, sigma, trials)
        shares.append(float(np.mean(amplitudes > threshold * volts_per_electron)))
    return np.array(shares)


def scurve_enc(thresholds_e, shares):
    """ENC from an s-curve: the span between its 97.75 % and 2.25 % points, divided by four."""
    thresholds_e = np.asarray(thresholds_e, dtype=float)
    shares = np.asarray(shares, dtype=float)
    if thresholds_e.size < 3 or thresholds_e.size != shares.size:
        raise WaveError("an s-curve needs at least three thresholds, each with its share")
    if np.any(np.diff(thresholds_e) <= 0):
        raise WaveError("the thresholds of an s-curve must rise")
    points = []
    for level in (0.9775, 0.0225):
        below = np.nonzero((shares[:-1] >= level) & (shares[1:] < level))[0]
        if below.size == 0:
            raise WaveError(f"the s-curve does not cross {100 * level:g} %")
        index = below[0]
        fraction = (shares[index] - level) / (shares[index] - shares[index + 1])
        points.append(thresholds_e[index] + fraction * (thresholds_e[index + 1] - thresholds_e[index]))
    return (points[1] - points[0]) / 4


# discriminators and window logic

def comparator(time, drops, threshold, hysteresis):
    """Times at which a discriminator turns on (drop above threshold) and off (below threshold - hysteresis)."""
    ups = crossings(time, drops, threshold, "rise")
    downs = crossings(time, drops, threshold - hysteresis, "fall")
    on, off = [], []
    state = False
    for when, rising in sorted([(t, True) for t in ups] + [(t, False) for t in downs]):
        if rising and not state:
            on.append(when)
            state = True
        elif not rising and state:
            off.append(when)
            state = False
    return np.array(on), np.array(off)


def window_events(low, high):
    """Counted edges: each fall of disc_l, unless disc_h rose while disc_l was high.

    low and high are (on, off) edge times of the two discriminators, delays included.
    """
    low_on, low_off = low
    high_on = np.asarray(high[0])
    counted = []
    for start, stop in zip(low_on, low_off):
        if not np.any((high_on >= start) & (high_on <= stop)):
            counted.append(stop)
    return counted


def train_errors(channel, thresholds_v, hysteresis_v, delay_s, release_s, pulses, period, charge,
                 enc_e, seed=TRAIN_SEED):
    """Photons of a periodic train not counted exactly once in their own slot, and the last baseline."""
    rng = np.random.default_rng(seed)
    first = period
    charges = charge + rng.normal(0.0, enc_e, pulses)
    photons = [(first + index * period, float(q)) for index, q in enumerate(charges)]
    stop = first + pulses * period
    time, drops = simulate(channel, photons, stop)
    edges = []
    for threshold in thresholds_v:
        on, off = comparator(time, drops, threshold, hysteresis_v)
        edges.append((on + delay_s, off + release_s))
    counted = window_events(*edges)
    counts = photon_counts([start for start, _ in photons], counted, period)
    errors = sum(abs(count - 1) for count in counts)
    last = (time >= stop - BASELINE_LEAD[0]) & (time < stop - BASELINE_LEAD[1])
    return errors, float(drops[last].mean())


# trim

def trim_codes(offsets_e, lsb_e):
    """Code that brings each threshold nearest its target, offsets measured at mid-code."""
    if lsb_e == 0:
        raise WaveError("the trim DAC does not move the threshold")
    codes = np.clip(np.round(MIDDLE - np.asarray(offsets_e) / lsb_e), 0, CODES - 1).astype(int)
    return codes, np.asarray(offsets_e) + (codes - MIDDLE) * lsb_e


def worst_error(errors):
    """Largest magnitude of a set of signed relative errors, in percent."""
    if not errors:
        raise WaveError("no gain was compared")
    return max(abs(value) for value in errors)


# block runs

def transistor_photons():
    train = [(TRAIN_START + index * TRAIN_PERIOD, TRAIN_CHARGE) for index in range(TRANSISTOR_PULSES)]
    overload = (TRAIN_START + TRANSISTOR_PULSES * TRAIN_PERIOD + 50e-9, OVERLOAD_CHARGE)
    return list(SINGLES) + train, overload


def pwl(photons):
    times, currents = photon_wave(photons)
    pairs = " ".join(f"{t:.9g} {i:.6g}" for t, i in zip(times, currents))
    return f"pwl({pairs})"


def channel_deck(header, netlist):
    """The channel with its sensor: AC and noise at the input, then the photons in one transient."""
    photons, overload = transistor_photons()
    stop = overload[0] + TRAIN_PERIOD
    shot = f"{{sqrt(2*{ELECTRON:.6e}*{LEAKAGE:g}/(4*{BOLTZMANN:.6e}*300.15*1k))}}"
    lines = channel_deck_head("model block runs, preamplifier in the channel", header, netlist) + [
        f".include {ROOT / 'bench' / 'fixtures' / 'idle.sp'}",
        "vpd_src pd_source 0 0",
        # the leakage source is silent, so a resistor held at 27 C gives its shot noise through a transconductance
        "rshot shot 0 1k temp=27",
        f"gshot 0 in shot 0 {shot}",
        f"iphoton 0 in dc 0 ac 1 {pwl(photons + [overload])}",
    ]

    # breakpoints every 1 ns over each single photon's peak, and the 30 ke- photon's return,
    # because the 5 ns step of the rest of the run reads the peak about 1 % high. The top is as
    # long as an edge, because ngspice reads a zero width as the length of the run.
    node = "0"
    for index, (start, charge) in enumerate(SINGLES):
        span = RETURN_SPAN if charge == RETURN_CHARGE else PEAK_SPAN
        periods = round(span / (4 * FINE_BOUND))
        lines.append(f"vbound{index} bound{index} {node} pulse(0 1m {start:.9g} {FINE_BOUND:g} {FINE_BOUND:g} "
                     f"{FINE_BOUND:g} {4 * FINE_BOUND:g} {periods})")
        node = f"bound{index}"
    lines += [
        f"rbound {node} 0 1k",
        ".options method=gear",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "ac dec 20 100 100meg",
        "let zr = real(v(xchan.out))",
        "let zi = imag(v(xchan.out))",
        "wrdata ac.txt zr zi",
        "noise v(xchan.out) iphoton dec 20 1k 1g 1",
        "setplot noise2",
        "let total = onoise_total",
        "echo \"onoise_total_v = $&total\"",
        "setplot noise1",
        "wrdata noise.txt onoise_spectrum inoise_spectrum",
        "save v(xchan.out) v(vthl) v(disc_l) v(disc_h)",
        f"tran 0.2n {stop:.9g} 0 {MAX_STEP}",
        "wrdata pulses.txt v(xchan.out) v(vthl) v(disc_l) v(disc_h)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def dac_ramps(vddd):
    """Input and code bits of the DAC run: a falling input at codes 0, 16 and 31, a rising one at 16.

    Returns the input's PWL corners, each bit's corners, the (code, direction, start, stop) of each
    ramp, and the end of the run.
    """
    duration = (RAMP_TOP - RAMP_BOTTOM) / RAMP_RATE
    level = [(0.0, RAMP_TOP)]
    bits = {bit: [(0.0, 0.0)] for bit in range(5)}
    ramps = []

    # the input only ever moves slowly, because a fast return through the hysteresis band
    # stopped the run at the regenerative edge. Codes change at either end of a ramp.
    for code, direction in DAC_PLAN:
        now = level[-1][0]
        for bit in range(5):
            value = vddd if (code >> bit) & 1 else 0.0
            if bits[bit][-1][1] != value:
                bits[bit] += [(now, bits[bit][-1][1]), (now + BIT_EDGE, value)]
        start = now + RAMP_SETTLE
        first, last = (RAMP_TOP, RAMP_BOTTOM) if direction == "down" else (RAMP_BOTTOM, RAMP_TOP)
        level += [(start, first), (start + duration, last)]
        ramps.append((code, direction, start, start + duration))
    return level, bits, ramps, level[-1][0] + RAMP_SETTLE


def dac_levels(table, ramps, vddd):
    """Input level at which disc_l switches in each ramp."""
    found = {}
    for code, direction, start, stop in ramps:
        pick = (table["time"] >= start) & (table["time"] <= stop)
        edge = "rise" if direction == "down" else "fall"
        times = crossings(table["time"][pick], table["v(disc_l)"][pick], vddd / 2, edge)
        if len(times) != 1:
            raise WaveError(f"disc_l switches {len(times)} times in the {direction} ramp at code {code}, not once")
        found[(code, direction)] = float(np.interp(times[0], table["time"], table["v(in)"]))
    return found


def dac_deck(header, netlist, vddd):
    """Both discriminators with their DACs and the bias block, the input ramped through the threshold.

    The input is ramped in a transient because a DC sweep has to find the operating point again
    at every regenerative edge, which takes ngspice seconds each time.
    """
    level, bits, _, stop = dac_ramps(vddd)

    def corners(points):
        return "pwl(" + " ".join(f"{t:.9g} {v:.6g}" for t, v in points) + ")"

    lines = [
        "trim DAC step at the discriminator input, with the bias block",
        f".include {header}",
        f".include {netlist}",
        f".include {STDCELLS}",
        f".include {ROOT / 'bench' / 'fixtures' / 'periphery.sp'}",
        f".include {ROOT / 'bench' / 'fixtures' / 'supplies.sp'}",
        "xperiphery vbn vkrum vtrim vref vfbk periphery_supply periphery",
        "vpd_src pd_source 0 0",
        "xdrive_pd pd pd_source vddd 0 sg13g2_buf_1",
        "xbias vbn vkrum vtrim pd vbp vbns vcn vcp vbr ibd_l ibd_h vtg pdd pdb vdda 0 bias",
        f"vin_src in_source 0 {corners(level)}",
        "xline_in in_source in line",
        f"vth_src th_source 0 {DAC_THRESHOLD:g}",
        "xline_th th_source vth line",
        "xdisc_l in vth ibd_l pdd itrim_l disc_l vdda 0 vddd 0 disc",
        "xtrim_l itrim_l b0 b1 b2 b3 b4 vtg 0 trimdac",
        "xdisc_h in vth ibd_h pdd itrim_h disc_h vdda 0 vddd 0 disc",
        "xtrim_h itrim_h 0 0 0 0 b_mid vtg 0 trimdac",
        "xload_l disc_l_logic disc_l vddd 0 sg13g2_buf_1",
        "xload_h disc_h_logic disc_h vddd 0 sg13g2_buf_1",
        f"vmid_src b_mid_source 0 {vddd:g}",
        "xdrive_mid b_mid b_mid_source vddd 0 sg13g2_buf_1",
    ]
    for bit in range(5):
        lines += [f"vb{bit}_src b{bit}_source 0 {corners(bits[bit])}",
                  f"xdrive_b{bit} b{bit} b{bit}_source vddd 0 sg13g2_buf_1"]
    lines += [".options method=gear reltol=1e-4",
              ".save v(in) v(disc_l)",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              f"tran 10n {stop:.9g} 0 {DAC_MAX_STEP}",
              "wrdata ramps.txt v(in) v(disc_l)",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# parameters from the runs

def fit_admittance(frequency, impedance):
    """Channel's small-signal parameters from the closed-loop transimpedance (out over input current).

    The compensation filter is fitted first below 30 kHz, where the pulse band plays no part. The
    rest is fitted from 1 kHz to 30 MHz with each frequency weighted by the square root of its
    share of a pulse's peak, which lies near |Z| f.
    """
    frequency = np.asarray(frequency, dtype=float)
    measured = -np.asarray(impedance)
    if np.any(measured == 0) or not np.all(np.isfinite(measured)):
        raise WaveError("the AC response has a zero or a value that is not finite")

    low = (frequency >= FILTER_BAND[0]) & (frequency <= FILTER_BAND[1])
    band = (frequency >= PULSE_BAND[0]) & (frequency <= PULSE_BAND[1])
    if np.count_nonzero(low) < 8 or np.count_nonzero(band) < 20:
        raise WaveError("the AC run does not cover 100 Hz to 30 MHz")

    def mismatch(model, pick, weight=1.0):
        ratio = np.log(measured[pick] * model) * weight
        return np.concatenate([ratio.real, ratio.imag])

    # compensation filter
    s = 2j * np.pi * frequency[low]

    def filter_residual(values):
        conductance, compensation, filter_s, capacitance = np.exp(values)
        return mismatch(conductance + compensation / (1 + s * filter_s) + s * capacitance, low)

    start = np.log([1 / abs(measured[band][0]), 1 / abs(measured[low][0]), 50e-6, 20e-15])
    filter_fit = least_squares(filter_residual, start)
    _, compensation, filter_s, _ = np.exp(filter_fit.x)

    # pulse band
    weight = np.sqrt(np.abs(measured[band]) * frequency[band])
    weight = weight / weight.max()

    def residual(values):
        conductance, capacitance, rise_s, second_s, lag_s = np.exp(values)
        trial = Channel(capacitance, conductance, lag_s, rise_s, second_s, compensation, filter_s, 1e-9)
        return mismatch(admittance(trial, frequency[band]), band, weight)

    start = np.log([np.exp(filter_fit.x[0]), 25e-15, 10e-9, 10e-9, 50e-9])
    fit = least_squares(residual, start)
    rms = float(np.sqrt(np.mean(residual(fit.x) ** 2)))
    if not fit.success or rms > FIT_LIMIT:
        raise WaveError(f"the AC response does not fit the channel model (weighted rms {rms:.3f})")
    conductance, capacitance, rise_s, second_s, lag_s = np.exp(fit.x)
    return {"feedback_f": capacitance, "krummenacher_s": conductance, "pair_lag_s": lag_s,
            "rise_s": rise_s, "second_pole_s": second_s, "compensation_s": compensation,
            "filter_s": filter_s}, rms


def fit_return(channel, measured_s, charge):
    """Return current at which the model's pulse of charge falls to half its peak in measured_s."""
    # the window is long enough for the smallest current tried to return the charge
    def excess(current):
        trial = replace(channel, return_a=current)
        time, drops = simulate(trial, [(0.0, charge)], RETURN_WINDOW)
        return half_return(time, drops, 0.0, RETURN_WINDOW) - measured_s

    low, high = 0.5 * channel.leakage_a, 200 * channel.leakage_a
    if excess(low) * excess(high) > 0:
        raise WaveError(f"no return current gives the measured half return of {measured_s * 1e9:.1f} ns")
    return brentq(excess, low, high, xtol=1e-12)


def slot_peak(time, drops, start, period):
    pick = (time >= start) & (time < start + period)
    if not np.any(pick):
        raise WaveError(f"no samples after the photon at {start:g}")
    return float(drops[pick].max())


def mean_between(time, values, start, stop):
    pick = (time >= start) & (time < stop)
    if not np.any(pick):
        raise WaveError(f"no samples between {start:g} and {stop:g}")
    return float(values[pick].mean())


def baselines(time, drops, starts):
    """Mean drop just before each photon time in starts."""
    return np.array([mean_between(time, drops, start - BASELINE_LEAD[0], start - BASELINE_LEAD[1])
                     for start in starts])


def discriminator_timing(table, start, vddd):
    """Delay of disc_l after the output crosses its threshold line, on and off, for the photon at start.

    The first pulse of disc_l is timed, each edge from the last crossing of the line before it,
    because the output can cross the line more than once while it lingers near it.
    """
    time = table["time"]
    pick = (time >= start) & (time < start + TRAIN_PERIOD)
    t = time[pick]
    margin = table["v(xchan.out)"][pick] - table["v(vthl)"][pick]
    on = crossings(t, table["v(disc_l)"][pick], vddd / 2, "rise")
    off = crossings(t, table["v(disc_l)"][pick], vddd / 2, "fall")
    if len(on) == 0 or not np.any(off > on[0]):
        raise WaveError(f"the photon at {start:g} does not switch disc_l on and off")
    on, off = on[0], off[off > on[0]][0]
    below = crossings(t, margin, 0.0, "fall")
    above = crossings(t, margin, 0.0, "rise")
    below, above = below[below < on], above[above < off]
    if len(below) == 0 or len(above) == 0:
        raise WaveError(f"disc_l switches without the output crossing its threshold after {start:g}")
    return float(on - below[-1]), float(off - above[-1])


def calibrate_disturbance(channel, photons, starts, measured):
    """Scale of the per-photon filter disturbance that fits the measured baselines before starts.

    The baselines move nearly in proportion to the scale, so a secant search in the least-squares
    sense converges in a few runs.
    """
    stop = max(starts) + BASELINE_LEAD[0]

    def model_baselines(scale):
        time, drops = simulate(replace(channel, disturbance=scale), photons, stop)
        return baselines(time, drops, starts)

    previous, current = 0.0, 1.0
    before, after = model_baselines(previous), model_baselines(current)
    for _ in range(CALIBRATION_STEPS):
        direction = (after - before) / (current - previous)
        if not np.any(direction):
            raise WaveError("the model's baseline does not follow the filter disturbance")
        step = float(np.dot(direction, measured - after) / np.dot(direction, direction))
        previous, before = current, after
        current = current + step
        after = model_baselines(current)
        if abs(step) < 1e-3 * max(1.0, abs(current)):
            return current
    raise WaveError("the filter disturbance does not converge on the measured baselines")


def transistor_figures(table, vddd):
    """What the channel run shows: gains, the return and rise, disc_l timing, train baselines, floor."""
    time = table["time"]
    baseline = mean_between(time, table["v(xchan.out)"], *BASELINE_WINDOW)
    drops = baseline - table["v(xchan.out)"]
    photons, overload = transistor_photons()
    singles = dict((charge, start) for start, charge in SINGLES)
    train = [start for start, charge in photons[len(SINGLES):]]
    figures = {
        "baseline_v": baseline,
        "gains": {charge: slot_peak(time, drops, singles[charge], TRAIN_PERIOD) / charge for charge in GAIN_CHARGES},
        "half_return_s": half_return(time, drops, singles[RETURN_CHARGE], singles[RETURN_CHARGE] + TRAIN_PERIOD),
        "rise_s": rise_time(time, drops, singles[10000], singles[10000] + TRAIN_PERIOD),
        "train_baselines": baselines(time, drops, train + [train[-1] + TRAIN_PERIOD]),
        "floor_v": slot_peak(time, drops, overload[0], TRAIN_PERIOD),
    }
    figures["delay_s"], figures["release_s"] = discriminator_timing(table, singles[10000], vddd)
    return figures


def build_channel(ac, table_figures):
    impedance = ac["zr"] + 1j * ac["zi"]
    small_signal, rms = fit_admittance(ac["time"], impedance)
    channel = Channel(return_a=1e-9, floor_v=table_figures["floor_v"], **small_signal)
    current = fit_return(channel, table_figures["half_return_s"], RETURN_CHARGE)
    return replace(channel, return_a=current), rms


def run(folder, header, netlist, vddd, report):
    """Block runs, model parameters and figures; report gathers the figures as they are found."""
    started = clock.monotonic()

    # block runs
    channel_folder = folder / "channel"
    output = run_deck(channel_folder, "channel", channel_deck(header, netlist))
    noise_total = figures(output, ["onoise_total_v"], "channel")["onoise_total_v"]
    ac = read_table(channel_folder / "ac.txt", ["zr", "zi"])
    noise = read_table(channel_folder / "noise.txt", ["onoise_spectrum", "inoise_spectrum"])
    waves = read_table(channel_folder / "pulses.txt", ["v(xchan.out)", "v(vthl)", "v(disc_l)", "v(disc_h)"])
    dac_folder = folder / "trimdac"
    run_deck(dac_folder, "trimdac", dac_deck(header, netlist, vddd))
    _, _, ramps, _ = dac_ramps(vddd)
    levels = dac_levels(read_table(dac_folder / "ramps.txt", ["v(in)", "v(disc_l)"]), ramps, vddd)
    simulated = clock.monotonic()

    # model parameters
    measured = transistor_figures(waves, vddd)
    channel, fit_rms = build_channel(ac, measured)
    volts_per_electron = linear_gain(channel)
    report["feedback_ff"] = channel.feedback_f * 1e15

    # gain against the transistors
    errors = []
    for charge in GAIN_CHARGES:
        model_gain, transistor_gain = gain(channel, charge), measured["gains"][charge]
        errors.append(100 * (model_gain - transistor_gain) / transistor_gain)
        report[f"gain_{charge // 1000}ke_mv_per_ke"] = transistor_gain * 1e6
        report[f"model_gain_{charge // 1000}ke_mv_per_ke"] = model_gain * 1e6
    report["gain_error_pct"] = worst_error(errors)

    # filter disturbance, fitted before the middle of the short train
    photons, _ = transistor_photons()
    train = [start for start, _ in photons[len(SINGLES):]]
    calibration = train[1:CALIBRATION_PULSES + 1]
    scale = calibrate_disturbance(channel, photons, calibration, measured["train_baselines"][1:CALIBRATION_PULSES + 1])
    channel = replace(channel, disturbance=scale)

    # baseline after the short train
    last = train[-1] + TRAIN_PERIOD
    time, drops = simulate(channel, photons, last)
    report["train_baseline_transistor_mv"] = -measured["train_baselines"][-1] * 1e3
    report["train_baseline_model_mv"] = -baselines(time, drops, [last])[0] * 1e3
    report["disturbance_scale"] = scale

    # noise
    frequency = noise["time"]
    model_enc = enc(channel, frequency, noise["inoise_spectrum"])
    report["noise_enc_e"] = noise_total / measured["gains"][2000]
    report["enc_model_e"] = model_enc
    for name, power in noise_terms(frequency, noise["inoise_spectrum"]).items():
        report[f"enc_{name}_e"] = enc(channel, frequency, np.sqrt(power))
    shot = np.full_like(frequency, math.sqrt(2 * ELECTRON * channel.leakage_a))
    report["enc_leakage_shot_e"] = enc(channel, frequency, shot)

    # threshold scan
    centre = peak(channel, SCAN_CHARGE) / volts_per_electron
    thresholds = centre + model_enc * np.linspace(-6, 6, 121)
    report["scurve_enc_e"] = scurve_enc(thresholds, threshold_scan(channel, SCAN_CHARGE, thresholds, model_enc))

    # trim DAC
    lsb_v = -(levels[(CODES - 1, "down")] - levels[(0, "down")]) / (CODES - 1)
    hysteresis_v = levels[(MIDDLE, "up")] - levels[(MIDDLE, "down")]
    if hysteresis_v <= 0:
        raise WaveError("the discriminator shows no hysteresis at mid-code")

    # train of the model
    window_v = [peak(channel, charge) for charge in WINDOW]
    train_count_errors, train_drop = train_errors(channel, window_v, hysteresis_v, measured["delay_s"],
                                                  measured["release_s"], MODEL_PULSES, TRAIN_PERIOD,
                                                  TRAIN_CHARGE, model_enc)
    report["train_errors"] = train_count_errors
    report["train_window_low_e"], report["train_window_high_e"] = WINDOW
    report["train_long_baseline_model_mv"] = -train_drop * 1e3

    # parameters
    report.update({
        "krummenacher_na_per_v": channel.krummenacher_s * 1e9,
        "fall_ns": channel.fall_s * 1e9,
        "pair_lag_ns": channel.pair_lag_s * 1e9,
        "ota_rise_ns": channel.rise_s * 1e9,
        "ota_second_pole_ns": channel.second_pole_s * 1e9,
        "filter_us": channel.filter_s * 1e6,
        "compensation_na_per_v": channel.compensation_s * 1e9,
        "ac_fit_rms": fit_rms,
        "return_na": channel.return_a * 1e9,
        "krummenacher_tail_na": channel.tail_a * 1e9,
        "ballistic_deficit": ballistic_deficit(channel),
        "linear_gain_mv_per_ke": volts_per_electron * 1e6,
        "half_return_30ke_ns": measured["half_return_s"] * 1e9,
        "rise_10ke_ns": measured["rise_s"] * 1e9,
        "model_rise_10ke_ns": rise_time(*simulate(channel, [(0.0, 10000)], 1e-6), 0.0, 1e-6) * 1e9,
        "floor_mv": channel.floor_v * 1e3,
        "leakage_shift_e": channel.offset_v / volts_per_electron,
        "leakage_shift_estimate_e": channel.leakage_a * channel.fall_s / 2 / ELECTRON,
        "lsb_mv": lsb_v * 1e3,
        "lsb_e": lsb_v / volts_per_electron,
        "trim_span_e": (CODES - 1) * lsb_v / volts_per_electron,
        "hysteresis_e": hysteresis_v / volts_per_electron,
        "disc_delay_ns": measured["delay_s"] * 1e9,
        "disc_release_ns": measured["release_s"] * 1e9,
        "block_runs_s": simulated - started,
        "model_s": clock.monotonic() - simulated,
    })
    parameters = {"channel": asdict(channel), "enc_e": model_enc, "lsb_v": lsb_v, "hysteresis_v": hysteresis_v,
                  "delay_s": measured["delay_s"], "release_s": measured["release_s"],
                  "corner": os.environ.get("SIGNOFF_CORNER", "")}
    (folder / "parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m laupix.model")
    parser.parse_args(argv)
    try:
        folder, header, netlist, vddd = environment()
    except WaveError as error:
        print(f"laupix.model: {error}", file=sys.stderr)
        return 1
    report = {}
    try:
        run(folder, header, netlist, vddd, report)
    except (WaveError, OSError) as error:
        failure = error
    else:
        failure = None

    # figures found before a failure are printed too, and the run still fails
    for name, value in report.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    if failure is not None:
        print(f"laupix.model: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

import math
import os
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from laupix import model
from laupix.model import ELECTRON, Channel
from laupix.waves import WaveError, read_table

CASES = Path(__file__).parent / "cases"

# near the channel at typical
TYPICAL = Channel(feedback_f=23.75e-15, krummenacher_s=233e-9, pair_lag_s=41e-9, rise_s=13.6e-9,
                  second_pole_s=11.7e-9, compensation_s=244e-9, filter_s=67e-6, return_a=27.5e-9)

# a fast amplifier, a fast pair and no compensation, nearly a first-order fall
PLAIN = Channel(feedback_f=20e-15, krummenacher_s=200e-9, pair_lag_s=0.05e-9, rise_s=0.2e-9,
                second_pole_s=0.02e-9, compensation_s=1e-15, filter_s=1e-3, return_a=1e-6)


def first_order_peak(channel, charge):
    """Peak of the photon's trapezoid through 1/(G + sC), by direct convolution."""
    step = 1e-12
    time = np.arange(0, 400e-9, step)
    current = np.interp(time, [0, 1e-9, 5e-9, 6e-9], [0, 1, 1, 0], right=0) * charge * ELECTRON / 5e-9
    response = np.exp(-time / channel.fall_s) / channel.feedback_f
    return signal.fftconvolve(current, response)[:time.size].max() * step


def linear_peak(channel, charge):
    """Peak of the small-signal model, by scipy's own simulation of its transfer function."""
    c = channel
    numerator = np.polymul([c.pair_lag_s, 1], [c.filter_s, 1])
    feedback = np.polymul([c.feedback_f * c.rise_s * c.second_pole_s, c.feedback_f * c.rise_s, c.feedback_f, 0],
                          numerator)
    denominator = np.polyadd(np.polyadd(feedback, c.krummenacher_s * np.array([c.filter_s, 1])),
                             c.compensation_s * np.array([c.pair_lag_s, 1]))
    time = np.arange(0, 1e-6, 0.05e-9)
    current = np.interp(time, [0, 1e-9, 5e-9, 6e-9], [0, 1, 1, 0], right=0) * charge * ELECTRON / 5e-9
    _, output, _ = signal.lsim((numerator, denominator), current, time)
    return output.max(), time[np.argmax(output)]


def test_pulse_peak_and_ballistic_deficit_of_a_first_order_fall():
    expected = first_order_peak(PLAIN, 2000)
    assert model.peak(PLAIN, 2000) == pytest.approx(expected, rel=0.01)
    deficit = expected * PLAIN.feedback_f / (2000 * ELECTRON)
    rectangle = PLAIN.fall_s / 5e-9 * (1 - math.exp(-5e-9 / PLAIN.fall_s))
    assert deficit == pytest.approx(rectangle, rel=0.01)
    assert model.ballistic_deficit(PLAIN) == pytest.approx(deficit, rel=0.01)


def test_small_pulse_follows_the_small_signal_model():
    expected, when = linear_peak(TYPICAL, 1000)
    time, drops = model.simulate(TYPICAL, [(0.0, 1000)], 1e-6)
    assert drops.max() == pytest.approx(expected, rel=0.005)
    assert time[np.argmax(drops)] == pytest.approx(when, abs=1e-9)
    assert model.linear_gain(TYPICAL) == pytest.approx(expected / 1000, rel=0.005)


def test_a_factor_of_two_in_cf_halves_the_gain_and_fails_the_row():
    small = replace(TYPICAL, feedback_f=TYPICAL.feedback_f / 2, krummenacher_s=TYPICAL.krummenacher_s / 2)
    assert model.linear_gain(small) / model.linear_gain(TYPICAL) == pytest.approx(2, rel=0.01)
    error = 100 * (model.gain(small, 10000) - model.gain(TYPICAL, 10000)) / model.gain(TYPICAL, 10000)
    assert model.worst_error([error]) > 5


def test_the_worst_gain_error_is_picked_in_either_order_and_sign():
    assert model.worst_error([1.5, -3.0]) == 3.0
    assert model.worst_error([-3.0, 1.5]) == 3.0
    assert model.worst_error([3.0, -1.5]) == 3.0
    with pytest.raises(WaveError):
        model.worst_error([])


def test_a_saturated_pair_returns_at_its_return_current():
    channel = replace(TYPICAL, return_a=10e-9)
    time, drops = model.simulate(channel, [(0.0, 60000)], 2e-6)
    top = np.argmax(drops)
    ramp = (time > time[top] + 100e-9) & (drops > 0.5 * drops[top]) & (drops < 0.8 * drops[top])
    slope = np.polyfit(time[ramp], drops[ramp], 1)[0]
    assert -slope * channel.feedback_f == pytest.approx(channel.return_a, rel=0.05)


def test_the_return_current_is_recovered_from_a_half_return():
    time, drops = model.simulate(TYPICAL, [(0.0, 30000)], 1e-6)
    half = model.half_return(time, drops, 0.0, 1e-6)
    found = model.fit_return(replace(TYPICAL, return_a=1e-9), half, 30000)
    assert found == pytest.approx(TYPICAL.return_a, rel=0.01)


def test_half_return_and_rise_of_known_shapes():
    time = np.arange(0, 1e-6, 0.1e-9)
    decay = np.exp(-time / 100e-9)
    assert model.half_return(time, decay, 0, 1e-6) == pytest.approx(100e-9 * math.log(2), rel=0.001)
    ramp = np.clip(time / 50e-9, 0, 1)
    assert model.rise_time(time, ramp, 0, 1e-6) == pytest.approx(40e-9, rel=0.01)
    with pytest.raises(WaveError):
        model.half_return(time, -decay, 0, 1e-6)


def test_leakage_shift_follows_dr3_for_small_leakage():
    channel = replace(TYPICAL, return_a=100e-9, leakage_a=1e-9)
    charge_shift = channel.offset_v * channel.feedback_f
    assert charge_shift == pytest.approx(channel.leakage_a * channel.fall_s / 2, rel=0.01)
    pair = model.pair_current(channel, 1e-4) / 1e-4
    assert pair == pytest.approx(channel.krummenacher_s, rel=0.01)


def test_scurve_enc_returns_the_sigma_of_a_known_gaussian():
    from scipy.stats import norm
    thresholds = np.linspace(9000, 11000, 201)
    shares = norm.sf(thresholds, loc=10000, scale=200)
    assert model.scurve_enc(thresholds, shares) == pytest.approx(200, rel=0.005)
    with pytest.raises(WaveError):
        model.scurve_enc(thresholds, shares[::-1])


def test_threshold_scan_of_the_model_gives_its_enc_within_two_percent():
    enc = 220.0
    centre = model.peak(TYPICAL, 10000) / model.linear_gain(TYPICAL)
    thresholds = centre + enc * np.linspace(-6, 6, 121)
    shares = model.threshold_scan(TYPICAL, 10000, thresholds, enc)
    assert model.scurve_enc(thresholds, shares) == pytest.approx(enc, rel=0.02)
    doubled = model.threshold_scan(TYPICAL, 10000, thresholds, 2 * enc)
    assert model.scurve_enc(thresholds, doubled) == pytest.approx(2 * enc, rel=0.02)


def test_enc_of_white_parallel_noise_matches_the_time_domain():
    density = 1e-13
    frequency = np.logspace(2, 9, 3000)
    enc = model.enc(TYPICAL, frequency, np.full_like(frequency, density))
    time, drops = model.simulate(TYPICAL, [(0.0, 1)], 20e-6, coarse=1e-9)
    impulse = drops / ELECTRON
    variance = density ** 2 / 2 * np.trapezoid(impulse ** 2, time)
    assert enc == pytest.approx(math.sqrt(variance) / model.linear_gain(TYPICAL), rel=0.05)


def test_noise_terms_separate_white_and_rising_noise():
    frequency = np.logspace(3, 9, 121)
    white, rising = 1e-13, 1e-20
    terms = model.noise_terms(frequency, np.sqrt(white ** 2 + (rising * frequency) ** 2))
    assert terms["parallel"][0] == pytest.approx(white ** 2, rel=0.02)
    assert terms["series"][-1] == pytest.approx((rising * frequency[-1]) ** 2, rel=0.02)


def test_comparator_hysteresis_and_window_veto():
    time = np.arange(0, 1e-6, 1e-9)
    drops = 0.1 * np.exp(-((time - 300e-9) / 80e-9) ** 2)
    on, off = model.comparator(time, drops, 0.05, 0.01)
    assert len(on) == len(off) == 1 and on[0] < 300e-9 < off[0]
    _, late_off = model.comparator(time, drops, 0.05, 0.0)
    assert off[0] > late_off[0]

    low = (np.array([100e-9]), np.array([400e-9]))
    assert model.window_events(low, (np.array([]), np.array([]))) == [400e-9]
    assert model.window_events(low, (np.array([200e-9]), np.array([300e-9]))) == []
    assert model.window_events(low, (np.array([450e-9]), np.array([500e-9]))) == [400e-9]


def test_a_train_inside_the_window_counts_every_photon_once_and_a_low_window_none():
    window = [model.peak(TYPICAL, charge) for charge in (10000, 30000)]
    errors, drop = model.train_errors(TYPICAL, window, 2e-3, 20e-9, 50e-9, 20, 1e-6, 20000, 220)
    assert errors == 0
    assert drop < 0
    below = [model.peak(TYPICAL, charge) for charge in (3000, 16000)]
    errors, _ = model.train_errors(TYPICAL, below, 2e-3, 20e-9, 50e-9, 20, 1e-6, 20000, 220)
    assert errors == 20


def test_disturbance_calibration_recovers_a_known_scale():
    photons = [(1e-6 * (index + 1), 20000) for index in range(12)]
    starts = [start for start, _ in photons[1:]] + [13e-6]
    truth = replace(TYPICAL, disturbance=0.7)
    time, drops = model.simulate(truth, photons, 13e-6)
    measured = model.baselines(time, drops, starts)
    assert model.calibrate_disturbance(TYPICAL, photons, starts, measured) == pytest.approx(0.7, rel=0.02)


def test_trim_codes_meet_the_target_either_way_and_clip_at_the_ends():
    offsets = np.array([-500.0, 0.0, 130.0, 10000.0])
    for lsb in (180.0, -180.0):
        codes, after = model.trim_codes(offsets, lsb)
        assert np.all(np.abs(after[:3]) <= abs(lsb) / 2)
        assert codes[1] == model.MIDDLE
        assert codes[3] == (0 if lsb > 0 else model.CODES - 1)
    with pytest.raises(WaveError):
        model.trim_codes(offsets, 0.0)


def test_admittance_fit_recovers_the_parameters_of_its_own_model():
    frequency = np.logspace(2, 8, 121)
    impedance = -1 / model.admittance(TYPICAL, frequency)
    fitted, rms = model.fit_admittance(frequency, impedance)
    assert rms < 1e-3
    for name in ("feedback_f", "krummenacher_s", "pair_lag_s", "rise_s", "second_pole_s", "filter_s"):
        assert fitted[name] == pytest.approx(getattr(TYPICAL, name), rel=0.02)


def test_a_garbled_or_short_ac_run_fails():
    frequency = np.logspace(2, 8, 121)
    impedance = -1 / model.admittance(TYPICAL, frequency)
    impedance[40] = np.nan
    with pytest.raises(WaveError):
        model.fit_admittance(frequency, impedance)
    with pytest.raises(WaveError):
        model.fit_admittance(frequency[:30], -1 / model.admittance(TYPICAL, frequency[:30]))
    with pytest.raises(WaveError):
        read_table(CASES / "model_ac_garbled.txt", ["zr", "zi"])
    with pytest.raises(WaveError):
        read_table(CASES / "model_ac_missing.txt", ["zr", "zi"])


def test_a_missing_dac_edge_fails():
    _, _, ramps, stop = model.dac_ramps(1.2)
    time = np.linspace(0, stop, 2000)
    table = {"time": time, "v(in)": np.full_like(time, 0.67), "v(disc_l)": np.zeros_like(time)}
    with pytest.raises(WaveError):
        model.dac_levels(table, ramps, 1.2)


def fake_ngspice(tmp_path, monkeypatch, output):
    script = tmp_path / "bin" / "ngspice"
    script.parent.mkdir()
    script.write_text(f"#!/bin/sh\ncat '{output}'\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{script.parent}:{os.environ['PATH']}")


@pytest.mark.parametrize("log, message", [
    ("model_channel_garbled.log", "onoise_total_v = nan"),
    ("model_channel_transient_op.log", "Transient op started"),
])
def test_a_garbled_or_failed_channel_run_fails_with_a_clear_error(tmp_path, monkeypatch, capsys, log, message):
    fake_ngspice(tmp_path, monkeypatch, CASES / log)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    (tmp_path / "run").mkdir()
    assert model.main([]) == 1
    assert message in capsys.readouterr().err


def test_the_model_refuses_a_missing_environment(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert model.main([]) == 1
    assert "environment is incomplete" in capsys.readouterr().err


def test_nonlinearity_of_a_known_bow():
    from laupix import records
    charges = np.array([1000, 10000, 20000, 30000.0])
    assert records.nonlinearity(charges, 1e-6 * charges) == pytest.approx(0, abs=1e-9)
    bowed = 1e-6 * charges + 1e-12 * charges * (30000 - charges)
    straight = records.nonlinearity(charges, bowed)
    assert records.nonlinearity(charges, 1e-6 * charges + 2e-12 * charges * (30000 - charges)) == \
        pytest.approx(2 * straight, rel=0.05)


def test_records_refuse_a_missing_or_garbled_parameter_file(tmp_path, capsys):
    from laupix import records
    assert records.main(["trim", str(tmp_path / "absent.json")]) == 1
    assert records.main(["trim", str(CASES / "model_parameters_garbled.json")]) == 1
    assert "cannot read the model's parameters" in capsys.readouterr().err

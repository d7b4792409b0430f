import numpy as np
import pytest

from laupix import lfsr, post

SUPPLY = 1.2
STEP = 1e-9


def write_waves(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")
    return str(path)


def readout_waves(path, counts, clock_edges=13):
    """clk bursts at 50 MHz, 2 us apart, with dout shifting each count's word out first bit first."""
    time = np.arange(0.0, 2e-6 * len(counts) + 1e-6, STEP)
    clk = np.zeros_like(time)
    dout = np.zeros_like(time)
    for index, count in enumerate(counts):
        start = 1e-6 + index * 2e-6
        word = lfsr.state_after(count)
        bits = [(word >> (12 - position)) & 1 for position in range(13)]
        for edge in range(clock_edges):
            rise = start + edge * 20e-9
            clk[(time >= rise) & (time < rise + 10e-9)] = SUPPLY
        for position, bit in enumerate(bits):
            begin = start - 20e-9 + position * 20e-9
            dout[(time >= begin) & (time < begin + 20e-9)] = SUPPLY * bit
    return write_waves(path, {"time": time, "v(clk)": clk, "v(dout)": dout})


def figures(capsys):
    lines = capsys.readouterr().out.splitlines()
    return dict(line.split(" = ") for line in lines)


def test_count_reads_each_readout(tmp_path, capsys):
    waves = readout_waves(tmp_path / "w.txt", [3, 4])
    assert post.main(["count", waves, "--expected", "3,4", "--supply", "1.2"]) == 0
    assert figures(capsys) == {"readout1_count": "3", "readout2_count": "4", "errors": "0"}


def test_count_errors_add_up_in_either_order(tmp_path, capsys):
    waves = readout_waves(tmp_path / "w.txt", [3, 6])
    assert post.main(["count", waves, "--expected", "4,3", "--supply", "1.2"]) == 0
    assert figures(capsys)["errors"] == "4"
    assert post.main(["count", waves, "--expected", "3,4", "--supply", "1.2"]) == 0
    assert figures(capsys)["errors"] == "2"


def test_count_refuses_short_bursts_and_missing_readouts(tmp_path, capsys):
    waves = readout_waves(tmp_path / "w.txt", [3], clock_edges=12)
    assert post.main(["count", waves, "--expected", "3", "--supply", "1.2"]) == 1
    waves = readout_waves(tmp_path / "v.txt", [3])
    assert post.main(["count", waves, "--expected", "3,3", "--supply", "1.2"]) == 1
    assert post.main(["count", str(tmp_path / "none.txt"), "--expected", "3", "--supply", "1.2"]) == 1


def ready_waves(path, photons, counted, baseline_offsets, amplitude=0.065, period=2e-6):
    time = np.arange(0.0, photons[-1] + period + 1e-6, 5e-9)
    out = np.full_like(time, 0.72)
    events = np.zeros_like(time)
    for when, count, offset in zip(photons, counted, baseline_offsets):
        out[(time >= when - period / 2) & (time < when)] = 0.72 + offset
        out[(time >= when + 20e-9) & (time < when + 100e-9)] = 0.72 - amplitude
        for index in range(count):
            start = when + 200e-9 + index * 300e-9
            events[(time >= start) & (time < start + 100e-9)] = SUPPLY
    return write_waves(path, {"time": time, "v(xchan.out)": out, "v(counted)": events})


def test_ready_waits_for_single_counts(tmp_path, capsys):
    photons = [10e-6 + index * 2e-6 for index in range(6)]
    waves = ready_waves(tmp_path / "w.txt", photons, [0, 2, 1, 1, 1, 1], [0.0] * 6)
    arguments = ["ready", waves, "--figure", "wake_us", "--start", "5e-6", "--first", "10e-6",
                 "--period", "2e-6", "--photons", "6", "--charge", "10000", "--supply", "1.2"]
    assert post.main(arguments) == 0
    result = figures(capsys)
    assert float(result["wake_us"]) == pytest.approx(9.0)
    assert float(result["gain_uv_per_e"]) == pytest.approx(6.5)


def test_ready_waits_for_the_baseline_above_or_below(tmp_path, capsys):
    photons = [10e-6 + index * 2e-6 for index in range(5)]
    volts_per_100_electrons = 0.065 / 100
    for sign in (1, -1):
        offsets = [sign * 3 * volts_per_100_electrons, sign * 2 * volts_per_100_electrons, 0, 0, 0]
        waves = ready_waves(tmp_path / f"w{sign}.txt", photons, [1] * 5, offsets)
        arguments = ["ready", waves, "--figure", "start_us", "--start", "0", "--first", "10e-6",
                     "--period", "2e-6", "--photons", "5", "--charge", "10000", "--supply", "1.2"]
        assert post.main(arguments) == 0
        assert float(figures(capsys)["start_us"]) == pytest.approx(14.0)


def test_ready_refuses_a_record_that_is_too_short_or_never_ready(tmp_path):
    photons = [10e-6 + index * 2e-6 for index in range(3)]
    waves = ready_waves(tmp_path / "w.txt", photons, [1, 1, 0], [0.0] * 3)
    arguments = ["ready", waves, "--figure", "wake_us", "--start", "0", "--first", "10e-6",
                 "--period", "2e-6", "--photons", "3", "--charge", "10000", "--supply", "1.2"]
    assert post.main(arguments) == 1
    arguments[arguments.index("--photons") + 1] = "5"
    assert post.main(arguments) == 1

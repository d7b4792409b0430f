import math
from pathlib import Path

import numpy as np
import pytest

from laupix import powerdown
from laupix.waves import WaveError

CASES = Path(__file__).parent / "cases" / "powerdown"


def relaxing(start, before, after, tau, end=2e-3, points=20001):
    time = np.linspace(0.0, end, points)
    value = np.where(time < start, before, after + (before - after) * np.exp(-(time - start) / tau))
    return time, value


def test_time_constant_and_levels_of_a_relaxing_node():
    time, value = relaxing(10e-6, 0.70, 0.60, 50e-6)
    enabled = {"v(xchan.xcsa.hold)": 0.70}
    steady = {"v(xchan.xcsa.hold)": 0.60}
    row, = powerdown.node_table(enabled, steady, {"time": time, "v(xchan.xcsa.hold)": value}, 10e-6, 1e-3, 20e-6)
    assert row["node"] == "hold"
    assert row["tau_us"] == pytest.approx(50, rel=0.02)
    assert row["steady_mv"] == pytest.approx(-100, abs=1e-6)
    assert row["at_moment_mv"] == pytest.approx(0, abs=1e-3)


def test_a_node_that_stops_short_of_its_steady_level_shows_what_is_left():
    time, value = relaxing(10e-6, 0.30, 0.45, 20e-6)
    enabled = {"v(xchan.vbp)": 0.30}
    steady = {"v(xchan.vbp)": 0.46}
    row, = powerdown.node_table(enabled, steady, {"time": time, "v(xchan.vbp)": value}, 10e-6, 1e-3, 20e-6)
    assert row["node"] == "vbp"
    assert row["steady_mv"] == pytest.approx(160, abs=1e-6)
    assert row["left_mv"] == pytest.approx(-10, abs=1e-3)
    assert row["at_moment_mv"] == pytest.approx(-10, abs=1e-3)


def test_time_constants_apart_by_two_are_told_apart_either_way():
    slow = powerdown.approach_time(*relaxing(10e-6, 1.0, 0.0, 100e-6), 10e-6, 20e-6)
    fast = powerdown.approach_time(*relaxing(10e-6, 0.0, 1.0, 50e-6), 10e-6, 20e-6)
    assert slow == pytest.approx(2 * fast, rel=0.03)


def test_a_move_below_the_floor_settles_at_once():
    time, value = relaxing(10e-6, 0.5, 0.5 + 5e-6, 100e-6)
    assert powerdown.approach_time(time, value, 10e-6, 20e-6) == 0


def test_a_record_too_short_for_the_time_constant_is_refused():
    time, value = relaxing(10e-6, 0.5, 0.4, 3e-3)
    with pytest.raises(WaveError, match="too short"):
        powerdown.approach_time(time, value, 10e-6, 20e-6)


def test_settle_window_ends_when_the_switch_reaches_a_tenth_of_its_conductance():
    time = np.linspace(0, 40e-6, 4001)
    switch = np.where(time < 20e-6, 1e-6, 10 ** ((time - 26e-6) / 1e-6 - 1))
    assert powerdown.settle_window(time, switch, 20e-6) == pytest.approx(6e-6, abs=2e-8)
    assert powerdown.settle_window(time, switch, 20e-6, fraction=1.0) == pytest.approx(7e-6, abs=2e-8)
    with pytest.raises(WaveError, match="already conducts"):
        powerdown.settle_window(time, np.full_like(time, 1.0), 20e-6)
    with pytest.raises(WaveError, match="never closes"):
        powerdown.settle_window(time, np.full_like(time, 1e-3), 20e-6)


def test_ring_waits_for_the_last_excursion_on_either_side():
    time = np.linspace(0, 40e-6, 40001)
    wake = 10e-6
    after = np.clip(time - wake, 0, None)
    ring = np.where(time < wake, 0.0, -0.2 * np.exp(-after / 0.5e-6) + 0.05 * np.exp(-after / 3e-6))
    for sign in (1, -1):
        assert powerdown.ring_time(time, 0.7 + sign * ring, 0.7, 8e-3, wake) == pytest.approx(3e-6 * math.log(6.25),
                                                                                         abs=1e-7)
    assert powerdown.ring_time(time, 0.7 + ring, 0.7, 16e-3, wake) == pytest.approx(3e-6 * math.log(3.125), abs=1e-7)


def test_levels_read_and_garbled_levels_refused():
    assert powerdown.read_levels(CASES / "enabled.txt") == {"v(xchan.xcsa.hold)": 0.685, "v(xchan.out)": 0.708}
    with pytest.raises(WaveError, match="not a number"):
        powerdown.read_levels(CASES / "enabled_garbled.txt")
    with pytest.raises(WaveError, match="no single operating point"):
        powerdown.read_levels(CASES / "enabled_empty.txt")
    with pytest.raises(WaveError, match="cannot read"):
        powerdown.read_levels(CASES / "missing.txt")


def test_a_log_with_a_fallen_back_operating_point_fails():
    powerdown.check_log(CASES / "clean.log")
    with pytest.raises(WaveError, match="Transient op started"):
        powerdown.check_log(CASES / "transient_op.log")
    with pytest.raises(WaveError, match="cannot read"):
        powerdown.check_log(CASES / "missing.log")


def test_a_node_missing_from_the_power_down_runs_fails():
    time, value = relaxing(10e-6, 0.7, 0.6, 50e-6)
    with pytest.raises(WaveError, match="operating point has no"):
        powerdown.node_table({"v(in)": 0.55}, {}, {"time": time, "v(in)": value}, 10e-6, 1e-3, 20e-6)
    with pytest.raises(WaveError, match="transient has no"):
        powerdown.node_table({"v(in)": 0.55}, {"v(in)": 0.55}, {"time": time}, 10e-6, 1e-3, 20e-6)


def test_command_prints_the_figures_and_fails_on_a_bad_run(tmp_path, capsys):
    time, hold = relaxing(10e-6, 0.685, 0.684, 50e-6)
    _, out = relaxing(10e-6, 0.708, 0.709, 80e-6)
    transient = tmp_path / "pd_transient.txt"
    np.savetxt(transient, np.column_stack([time, hold, out]), header=" time v(xchan.xcsa.hold) v(xchan.out)",
               comments="")
    steady = tmp_path / "pd_steady.txt"
    steady.write_text(" vdda v(xchan.xcsa.hold) v(xchan.out)\n 1.2 0.684 0.709\n")
    common = ["nodes", "--enabled", str(CASES / "enabled.txt"), "--steady", str(steady),
              "--transient", str(transient), "--start", "10e-6"]
    assert powerdown.main(common + ["--log", str(CASES / "clean.log")]) == 0
    printed = capsys.readouterr().out
    assert "hold_tau_us = 50" in printed and "out_steady_mv = 1.0000" in printed and "hold_1ms_mv" in printed
    assert powerdown.main(common + ["--log", str(CASES / "transient_op.log")]) == 1
    assert powerdown.main(common[:-1] + ["5e-3", "--log", str(CASES / "clean.log")]) == 1


def test_wake_command_prints_window_and_ring(tmp_path, capsys):
    time = np.linspace(0, 40e-6, 40001)
    after = np.clip(time - 5e-6, 0, None)
    out = 0.708 + np.where(time < 5e-6, 0.0, -0.2 * np.exp(-after / 1e-6))
    switch = np.where(time < 5e-6, 1e-6, np.minimum(1.0, 10 ** ((time - 9e-6) / 1e-6 - 1)))
    record = tmp_path / "probe_steady.txt"
    np.savetxt(record, np.column_stack([time, out, switch]), header=" time v(xchan.out) switch", comments="")
    arguments = ["wake", "--enabled", str(CASES / "enabled.txt"), "--log", str(CASES / "clean.log"),
                 "--run", f"steady={record}@5e-6"]
    assert powerdown.main(arguments) == 0
    printed = capsys.readouterr().out
    assert "settle_window_steady_us = 4.000" in printed
    assert f"ring_steady_us = {math.log(0.2 / 8e-3):.3f}" in printed
    assert powerdown.main(arguments[:-1] + [f"steady={tmp_path / 'missing.txt'}@5e-6"]) == 1

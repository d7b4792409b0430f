import numpy as np
import pytest

from laupix import events
from laupix.waves import WaveError


def square(edges, end, supply=1.2, points=4001):
    time = np.linspace(0.0, end, points)
    level = np.zeros_like(time)
    for rise, fall in edges:
        level[(time >= rise) & (time < fall)] = supply
    return time, level


def test_logic_edges_split_rise_and_fall():
    time, level = square([(1.0, 2.0), (3.0, 3.5)], 5.0)
    assert events.logic_edges(time, level, 1.2, "rise") == pytest.approx([1.0, 3.0], abs=2e-3)
    assert events.logic_edges(time, level, 1.2, "fall") == pytest.approx([2.0, 3.5], abs=2e-3)


def test_bursts_group_by_gap():
    groups = events.bursts([1.0, 1.1, 1.2, 5.0, 5.1], gap=0.5)
    assert groups == [[1.0, 1.1, 1.2], [5.0, 5.1]]


def test_sample_reads_levels_and_refuses_mid_rail():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.2, 1.2, 0.6])
    assert events.sample(time, value, 1.2, [0.0, 1.5]) == [0, 1]
    with pytest.raises(WaveError):
        events.sample(time, value, 1.2, [3.0])


def test_photon_counts_per_slot():
    counts = events.photon_counts([0.0, 2.0, 4.0], [0.1, 2.1, 2.5, 7.0], period=2.0)
    assert counts == [1, 2, 0]


def test_ready_time_takes_first_of_last_good_run():
    photons = [10.0, 12.0, 14.0, 16.0, 18.0]
    errors = [1, 0, 1, 0, 0]
    baselines = [0.0, 0.0, 0.0, 0.0, 0.0]
    assert events.ready_time(photons, errors, baselines, baselines, 1.0) == 16.0
    assert events.ready_time(photons, [0] * 5, baselines, baselines, 1.0) == 10.0


def test_ready_time_waits_for_baseline_in_both_directions():
    photons = [10.0, 12.0, 14.0, 16.0]
    high = [5.0, 2.0, 0.5, 0.0]
    low = [-5.0, -2.0, 0.5, 0.0]
    settled = [0.0] * 4
    assert events.ready_time(photons, [0] * 4, high, settled, 1.0) == 14.0
    assert events.ready_time(photons, [0] * 4, low, settled, 1.0) == 14.0


def test_ready_time_compares_each_photon_with_its_own_reference():
    photons = [10.0, 12.0, 14.0, 16.0]
    drifting = [0.0, 1.0, 2.0, 3.0]
    assert events.ready_time(photons, [0] * 4, drifting, drifting, 0.5) == 10.0
    assert events.ready_time(photons, [0] * 4, drifting, [3.0] * 4, 0.5) == 16.0
    assert events.ready_time(photons, [0] * 4, [3.0] * 4, drifting, 0.5) == 16.0


def test_ready_time_refuses_a_run_that_never_settles():
    with pytest.raises(WaveError):
        events.ready_time([1.0, 2.0], [0, 1], [0.0, 0.0], [0.0, 0.0], 1.0)
    with pytest.raises(WaveError):
        events.ready_time([1.0, 2.0], [0], [0.0, 0.0], [0.0, 0.0], 1.0)
    with pytest.raises(WaveError):
        events.ready_time([1.0, 2.0], [0, 0], [0.0, 0.0], [0.0], 1.0)


def test_photon_errors_count_a_loss_and_a_stray_separately():
    photons = [10.0, 20.0, 30.0, 40.0]
    expected = [1, 0, 1, 1]
    clean = [10.4, 30.4, 40.4]
    assert events.photon_errors(photons, expected, clean, 5.0, 0.0) == [0, 0, 0, 0]
    # the third photon is lost and an edge falls between the second and third
    faulty = [10.4, 27.0, 40.4]
    assert events.photon_errors(photons, expected, faulty, 5.0, 0.0) == [0, 0, 2, 0]
    assert sum(events.photon_errors(photons, expected, faulty, 5.0, 0.0)) == 2


def test_photon_errors_judge_edges_from_start_and_after_the_last_photon():
    photons = [10.0, 20.0]
    # an edge before the first photon is charged to it, one before start is not judged
    assert events.photon_errors(photons, [1, 1], [4.0, 10.2, 20.2], 5.0, 2.0) == [1, 0]
    assert events.photon_errors(photons, [1, 1], [1.0, 10.2, 20.2], 5.0, 2.0) == [0, 0]
    # two edges in one slot, and a late edge after the last slot
    assert events.photon_errors(photons, [1, 1], [10.2, 10.8, 20.2], 5.0, 2.0) == [1, 0]
    assert events.photon_errors(photons, [1, 1], [10.2, 20.2, 26.0], 5.0, 2.0) == [0, 1]
    # an edge counted for a photon that must not count, and its absence
    assert events.photon_errors(photons, [0, 1], [10.2, 20.2], 5.0, 2.0) == [1, 0]
    assert events.photon_errors(photons, [1, 0], [10.2, 20.2], 5.0, 2.0) == [0, 1]


def test_photon_errors_refuse_garbled_records():
    with pytest.raises(WaveError):
        events.photon_errors([10.0, 20.0], [1], [], 5.0, 0.0)
    with pytest.raises(WaveError):
        events.photon_errors([10.0, 20.0], [1, 2], [], 5.0, 0.0)
    with pytest.raises(WaveError):
        events.photon_errors([20.0, 10.0], [1, 1], [], 5.0, 0.0)
    with pytest.raises(WaveError):
        events.photon_errors([10.0, 12.0], [1, 1], [], 5.0, 0.0)
    with pytest.raises(WaveError):
        events.photon_errors([10.0, 20.0], [1, 1], [], 0.0, 0.0)
    with pytest.raises(WaveError):
        events.photon_errors([10.0, 20.0], [1, 1], [], 5.0, 11.0)
    with pytest.raises(WaveError):
        events.photon_errors([], [], [], 5.0, 0.0)

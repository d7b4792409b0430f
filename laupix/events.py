import numpy as np

from .waves import WaveError, crossings


def logic_edges(time, value, supply, edge):
    """Edges of a logic waveform at half the supply."""
    return crossings(time, value, supply / 2, edge)


def bursts(edges, gap):
    """Split edge times into groups separated by more than gap."""
    groups = []
    for when in edges:
        if groups and when - groups[-1][-1] <= gap:
            groups[-1].append(when)
        else:
            groups.append([when])
    return groups


def sample(time, value, supply, moments):
    """Logic level of value at each moment, refusing a level near mid-rail."""
    levels = np.interp(moments, time, value)
    bits = []
    for when, level in zip(moments, levels):
        if abs(level - supply / 2) < supply / 4:
            raise WaveError(f"level {level:.3f} V at {when:.4g} s is neither 0 nor 1")
        bits.append(int(level > supply / 2))
    return bits


def photon_counts(photons, events, period):
    """Count events that fall in each photon's slot [t, t + period)."""
    events = np.asarray(events)
    return [int(np.count_nonzero((events >= start) & (events < start + period)))
            for start in photons]


def ready_time(photons, counts, baselines, references, tolerance):
    """First photon from which every photon counts once and the baseline stays in tolerance.

    references holds, for each photon, the baseline of a run of the same stimulus
    that never powered down.
    """
    if not (len(photons) == len(counts) == len(baselines) == len(references)) or not photons:
        raise WaveError("photon times, counts and baselines do not match")
    good = [count == 1 and abs(base - reference) <= tolerance
            for count, base, reference in zip(counts, baselines, references)]
    if not good[-1]:
        raise WaveError("the last photon is not counted once with a settled baseline")
    first = len(good) - 1
    while first > 0 and good[first - 1]:
        first -= 1
    return photons[first]

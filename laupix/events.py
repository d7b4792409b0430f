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


def photon_errors(photons, expected, edges, accept, start):
    """Counting errors of each photon, judged from its own counted edges.

    A photon at t owns the edges in [t, t + accept) and is expected to give 0 or 1 of
    them. Every other edge from start on is an extra count, charged to the photon that
    follows it, or to the last photon when none follows, so a lost photon and a stray
    edge give two errors and never cancel.
    """
    photons = [float(when) for when in photons]
    if not photons or len(expected) != len(photons):
        raise WaveError("photon times and expected counts do not match")
    if any(count not in (0, 1) for count in expected):
        raise WaveError("an expected count is neither 0 nor 1")
    if not accept > 0:
        raise WaveError("the acceptance window is not positive")
    if photons[0] < start:
        raise WaveError("a photon comes before the judged record starts")
    if any(later - earlier < accept for earlier, later in zip(photons, photons[1:])):
        raise WaveError("photons are out of order or closer than the acceptance window")
    owned = [0] * len(photons)
    extra = [0] * len(photons)
    for when in edges:
        if when < start:
            continue
        index = int(np.searchsorted(photons, when, side="right")) - 1
        if index >= 0 and when < photons[index] + accept:
            owned[index] += 1
        else:
            extra[min(index + 1, len(photons) - 1)] += 1
    return [abs(count - want) + stray for count, want, stray in zip(owned, expected, extra)]


def ready_time(photons, errors, baselines, references, tolerance):
    """First photon from which no photon has a counting error and the baseline stays in tolerance.

    references holds, for each photon, the baseline of a run of the same stimulus
    that never powered down.
    """
    if not (len(photons) == len(errors) == len(baselines) == len(references)) or not photons:
        raise WaveError("photon times, errors and baselines do not match")
    good = [error == 0 and abs(base - reference) <= tolerance
            for error, base, reference in zip(errors, baselines, references)]
    if not good[-1]:
        raise WaveError("the last photon is not counted once with a settled baseline")
    first = len(good) - 1
    while first > 0 and good[first - 1]:
        first -= 1
    return photons[first]

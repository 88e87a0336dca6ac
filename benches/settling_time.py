"""The settling time of a step, read from a transient waveform, and the worst of the edges.

A node settles when it stays within a band of +-tolerance x full swing around its final value.
The final value is the waveform's value at the end of the edge's window (the instant before
the next step, or the end of the run); the full swing is the distance between the node's two
final values (the one reached after the falling edge and the one after the rising edge).
The settling time is measured from the step: the last instant the waveform leaves the band,
found by linear interpolation between the samples on each side of it; an edge that re-enters
the band and leaves it again (ringing) is measured to its last exit.

An edge counts as settled only when the waveform stays inside the band over the whole last
part of its window (SETTLED_PART) and drifts there by no more than DRIFT_OF_BAND of the band:
otherwise its end value is no final value, and the edge never settled within its window. A
waveform that never settles fails: it is never given the time of its last sample.

The waveform file is ngspice's `wrdata` with `wr_singlescale` and `wr_vecnames`: a header line
of names (time first), then one row of numbers per time point. A missing, empty, cut or
garbled file, a non-finite number, or time that does not increase is a WaveError.
"""
import math
from dataclasses import dataclass
from pathlib import Path

# The part of an edge's window, at its end, over which the waveform must stay in its band, and
# the drift allowed there as a fraction of the band: the final value is then known to a tenth
# of the band (the band itself is 0.05 % of the swing).
SETTLED_PART = 0.25
DRIFT_OF_BAND = 0.1
EDGES = ("falling", "rising")


class WaveError(Exception):
    """The waveform file is missing or can't be read."""


def read_wave(path):
    """{name: [values]} of a wrdata file (single time scale, names on the first line)."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"waveform file missing: {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveError(f"{path}: {len(lines)} lines, no waveform")
    names = [n.lower() for n in lines[0]]
    if names[0] != "time" or len(set(names)) != len(names):
        raise WaveError(f"{path}: header {' '.join(lines[0])!r} is not 'time' and named vectors")
    columns = {n: [] for n in names}
    for i, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise WaveError(f"{path}: line {i} has {len(row)} numbers, expected {len(names)}")
        try:
            values = [float(x) for x in row]
        except ValueError:
            raise WaveError(f"{path}: line {i} is not numbers: {' '.join(row)!r}") from None
        if not all(math.isfinite(v) for v in values):
            raise WaveError(f"{path}: line {i} holds a non-finite number")
        for n, v in zip(names, values):
            columns[n].append(v)
    t = columns["time"]
    if any(b <= a for a, b in zip(t, t[1:])):
        raise WaveError(f"{path}: time does not increase")
    return columns


def window(t, v, start, end):
    """(t, v) samples with start <= t <= end; raise WaveError when the run does not cover it."""
    if not t or t[0] > start or t[-1] < end:
        raise WaveError(f"the waveform ({t[0] if t else '?'} to {t[-1] if t else '?'} s) does "
                        f"not cover {start:g} to {end:g} s")
    pairs = [(a, b) for a, b in zip(t, v) if start <= a <= end]
    if len(pairs) < 3:
        raise WaveError(f"fewer than 3 samples from {start:g} to {end:g} s")
    return [a for a, _ in pairs], [b for _, b in pairs]


@dataclass(frozen=True)
class Edge:
    """One edge of one node: its settling time from the step (None: never settled)."""
    name: str            # falling or rising: the direction the node moved
    start: float         # the step's instant (s)
    initial: float       # the node's value at the step
    final: float         # the node's value at the window's end
    band: float          # half-width of the band (V)
    settling_s: float    # None when the edge never settled within its window
    drift: float         # |change| over the window's last SETTLED_PART
    reason: str          # why it did not settle ("" when it did)


def last_exit(t, v, final, band):
    """The last instant |v - final| > band turns into <= band, interpolated; t[0] when every
    sample is inside; None when the last sample is outside."""
    outside = [i for i, x in enumerate(v) if abs(x - final) > band]
    if not outside:
        return t[0]
    i = outside[-1]
    if i == len(v) - 1:
        return None
    e0, e1 = v[i] - final, v[i + 1] - final
    edge = math.copysign(band, e0)          # the band edge the waveform crosses
    return t[i] + (t[i + 1] - t[i]) * (e0 - edge) / (e0 - e1)


def settle(t, v, start, end, band):
    """Edge of one node's waveform over its window [start, end] (name from its direction)."""
    tw, vw = window(t, v, start, end)
    initial, final = vw[0], vw[-1]
    name = EDGES[0] if final < initial else EDGES[1]
    tail_start = end - SETTLED_PART * (end - start)
    tail = [x for a, x in zip(tw, vw) if a >= tail_start]
    drift = max(abs(x - final) for x in tail)
    exit_t = last_exit(tw, vw, final, band)
    reason = ""
    if exit_t is None or exit_t > tail_start:
        reason = "outside its band in the last part of its window"
    elif drift > DRIFT_OF_BAND * band:
        reason = (f"drifts {drift:.3g} V in the last part of its window, more than "
                  f"{DRIFT_OF_BAND:g} of its band")
    settling = None if reason else exit_t - start
    return Edge(name, start, initial, final, band, settling, drift, reason)


def node_edges(t, v, steps, end, tolerance):
    """The node's edges: steps [s1, s2] (s2 is the end of the first window), run end `end`.
    The band is tolerance x the distance between the two final values."""
    windows = list(zip(steps, list(steps[1:]) + [end]))
    finals = [window(t, v, a, b)[1][-1] for a, b in windows]
    swing = abs(finals[0] - finals[1])
    if not swing > 0:
        raise WaveError("the node has the same final value after both edges: no step")
    return swing, [settle(t, v, a, b, tolerance * swing) for a, b in windows]


def worst(edges):
    """The edge that settles last; an edge that never settled is worst of all (the first of
    such). Ties go to the first edge."""
    if not edges:
        raise ValueError("no edges")
    unsettled = [e for e in edges if e.settling_s is None]
    if unsettled:
        return unsettled[0]
    best = edges[0]
    for e in edges[1:]:
        if e.settling_s > best.settling_s:
            best = e
    return best

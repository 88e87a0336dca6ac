"""The settling-time extraction on made-up waveforms (no simulator): the band's edge from both
sides, ringing that re-enters the band, a waveform that never settles, the worst edge in both
orders, and waveform files that are missing or garbled."""
import math

import pytest

from benches import settling_time as st
from conftest import CASES

CASE = CASES / "settling"
SWING = 1.0
TOL = 5e-4                  # 0.05 % of the swing
BAND = TOL * SWING
T1, T2, END = 0.0, 4e-6, 8e-6


def pwl(points, times):
    """A piecewise-linear waveform [(t, v)] sampled at `times`."""
    out = []
    for t in times:
        for (ta, va), (tb, vb) in zip(points, points[1:]):
            if ta <= t <= tb:
                out.append(va + (vb - va) * (t - ta) / (tb - ta) if tb > ta else vb)
                break
        else:
            raise ValueError(f"{t} outside the waveform")
    return out


def write_wave(path, vectors):
    """A wrdata file (wr_singlescale, wr_vecnames) of PWL vectors {name: [(t, v)]}, sampled at
    every vector's control times (so linear interpolation between samples is exact)."""
    times = sorted({t for pts in vectors.values() for t, _ in pts})
    columns = {name: pwl(pts, times) for name, pts in vectors.items()}
    lines = [" ".join(["time"] + list(vectors))]
    for i, t in enumerate(times):
        lines.append(" ".join(f"{x:.15e}" for x in [t] + [columns[n][i] for n in vectors]))
    path.write_text("\n".join(lines) + "\n")
    return path


def two_edges(fall, rise, lo=0.0, hi=SWING):
    """A node falling at T1 (control points `fall`, errors from lo) and rising at T2 (points
    `rise`, errors from hi), each as [(dt, error)] after its step."""
    pts = [(T1, hi)] + [(T1 + dt, lo + e) for dt, e in fall]
    pts += [(T2, lo)] + [(T2 + dt, hi - e) for dt, e in rise] + [(END, hi)]
    return pts


def edges_of(pts):
    t = [p[0] for p in pts]
    v = [p[1] for p in pts]
    return st.node_edges(t, v, [T1, T2], END, TOL)


def clean(t_settle):
    """An edge that reaches its final value linearly at t_settle + 1 ns, from an error of 10
    bands at t_settle - 1 ns: it leaves the band at a known instant."""
    return [(t_settle - 1e-9, 10 * BAND), (t_settle + 1e-9, 0.0)]


def test_plateau_just_inside_the_band_settles_before_it():
    # From an error of 0.02 at 10 ns to 0.049 % at 20 ns, held there to 100 ns, then final.
    e = 0.98 * BAND
    swing, (fall, rise) = edges_of(two_edges(
        [(1e-9, 0.5), (10e-9, 0.02), (20e-9, e), (100e-9, e), (101e-9, 0.0)], clean(50e-9)))
    assert swing == pytest.approx(SWING)
    expect = 10e-9 + 10e-9 * (0.02 - BAND) / (0.02 - e)
    assert fall.name == "falling" and fall.settling_s == pytest.approx(expect, rel=1e-9)
    assert rise.name == "rising" and rise.settling_s == pytest.approx(50e-9 - 1e-9 + 2e-9 * 0.9)


def test_plateau_just_past_the_band_settles_after_it():
    e = 1.02 * BAND
    _, (fall, _) = edges_of(two_edges(
        [(1e-9, 0.5), (10e-9, 0.02), (20e-9, e), (100e-9, e), (101e-9, 0.0)], clean(50e-9)))
    assert fall.settling_s == pytest.approx(100e-9 + 1e-9 * (e - BAND) / e, rel=1e-9)


def test_ringing_that_re_enters_the_band_is_measured_to_its_last_exit():
    # Undershoot past the band at 30 ns, back inside at 40 ns, out again (+1.6 bands) at 60 ns.
    _, (fall, _) = edges_of(two_edges(
        [(10e-9, 0.1), (30e-9, -2 * BAND), (40e-9, 0.2 * BAND), (60e-9, 1.6 * BAND),
         (70e-9, 0.0)], clean(50e-9)))
    assert fall.settling_s == pytest.approx(60e-9 + 10e-9 * 0.6 / 1.6, rel=1e-9)
    # The same with the ringing cut after its first return: the first exit.
    _, (fall, _) = edges_of(two_edges(
        [(10e-9, 0.1), (30e-9, -2 * BAND), (40e-9, 0.0)], clean(50e-9)))
    assert fall.settling_s == pytest.approx(30e-9 + 10e-9 * 0.5, rel=1e-9)


def test_a_waveform_that_never_settles_fails_and_is_never_given_a_time():
    # Still ramping at the end of its window: outside its band in the window's last quarter.
    pts = [(T1, SWING), (T1 + 1e-9, 0.5), (T2 - 1e-12, 0.0), (T2, 0.0)] \
        + [(T2 + dt, SWING - e) for dt, e in clean(50e-9)] + [(END, SWING)]
    swing, (fall, rise) = edges_of(pts)
    assert fall.settling_s is None and "outside its band" in fall.reason
    assert rise.settling_s is not None
    assert st.worst([rise, fall]) is fall and st.worst([fall, rise]) is fall


def test_drift_in_the_last_quarter_just_inside_and_just_past_its_bound():
    quarter = T2 - st.SETTLED_PART * (T2 - T1)
    for frac, settles in ((0.95, True), (1.05, False)):
        d = frac * st.DRIFT_OF_BAND * BAND
        pts = [(T1, SWING), (10e-9, 5 * BAND), (12e-9, d), (quarter + 10e-9, d),
               (T2 - 1e-12, 0.0), (T2, 0.0)] \
            + [(T2 + dt, SWING - e) for dt, e in clean(50e-9)] + [(END, SWING)]
        _, (fall, _) = edges_of(pts)
        assert (fall.settling_s is not None) is settles, frac
        if not settles:
            assert "drifts" in fall.reason


def test_edges_are_named_by_the_direction_the_node_moved():
    # A node that rises first and falls second: the names follow the waveform.
    pts = [(T1, 0.0), (T1 + 10e-9, SWING), (T2, SWING), (T2 + 10e-9, 0.0), (END, 0.0)]
    _, (first, second) = edges_of(pts)
    assert (first.name, second.name) == ("rising", "falling")


def test_a_node_with_no_step_fails():
    with pytest.raises(st.WaveError, match="no step"):
        edges_of([(T1, 1.0), (T1 + 1e-9, 1.0), (T2, 1.0), (T2 + 1e-9, 1.0), (END, 1.0)])


@pytest.mark.parametrize("first, second", [(60e-9, 100e-9), (100e-9, 60e-9)])
def test_worst_is_the_greatest_settling_time_in_both_orders(first, second):
    _, (a, b) = edges_of(two_edges(clean(first), clean(second)))
    assert st.worst([a, b]).settling_s == pytest.approx(max(first, second) + 0.8e-9)
    assert st.worst([b, a]).settling_s == pytest.approx(max(first, second) + 0.8e-9)


def test_window_not_covered_by_the_run_fails():
    with pytest.raises(st.WaveError, match="does not cover"):
        st.window([0.0, 1e-6, 2e-6], [0.0, 0.0, 0.0], 0.0, 3e-6)


def test_waveform_file_read_and_its_columns_named(tmp_path):
    path = write_wave(tmp_path / "w.txt", {"v(vs)": [(0.0, 1.0), (1e-6, 0.0)],
                                           "v(col)": [(0.0, 2.0), (0.5e-6, 0.5), (1e-6, 0.0)]})
    wave = st.read_wave(path)
    assert list(wave) == ["time", "v(vs)", "v(col)"]
    assert wave["v(col)"] == [2.0, 0.5, 0.0] and wave["v(vs)"][1] == pytest.approx(0.5)


@pytest.mark.parametrize("name, match", [
    ("wave_header_garbled.txt", "is not 'time'"),
    ("wave_line_cut.txt", "has 3 numbers, expected 4"),
    ("wave_not_a_number.txt", "is not numbers"),
    ("wave_nan.txt", "non-finite"),
    ("wave_time_back.txt", "does not increase"),
    ("wave_empty.txt", "no waveform"),
])
def test_garbled_waveform_files_fail(name, match):
    with pytest.raises(st.WaveError, match=match):
        st.read_wave(CASE / name)


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(st.WaveError, match="missing"):
        st.read_wave(tmp_path / "none.txt")


def test_last_exit_none_when_the_last_sample_is_outside():
    assert st.last_exit([0.0, 1.0, 2.0], [1.0, 0.5, 0.4], 0.0, 0.1) is None
    assert st.last_exit([0.0, 1.0], [0.05, 0.0], 0.0, 0.1) == 0.0
    assert math.isclose(st.last_exit([0.0, 1.0], [1.0, 0.0], 0.0, 0.5), 0.5)

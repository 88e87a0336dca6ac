"""The linearity search (benches/linearity.py) on made-up curves: a perfectly linear one, one
with a knee, one exactly at the limit and just past it on each side, a sweep that never
saturates, and garbled curves. No simulator."""
import math

import pytest

from benches import linearity as lin
from benches import readout

LIMIT = 1.0   # percent; the specification's linearity_max_pct (compared in test_benches_readout)


def test_a_perfectly_linear_curve_is_linear_to_its_end_and_never_saturates():
    xs = [0, 1, 2, 3, 4, 5]
    ys = [0.004 + 0.25 * x for x in xs]
    best = lin.largest_linear(xs, ys, LIMIT)
    assert best.end == 5 and best.swing == pytest.approx(1.25)
    assert best.linearity_pct == pytest.approx(0, abs=1e-12)
    assert not lin.saturated(xs, ys, LIMIT)


def test_a_knee_ends_the_range_before_it_and_saturates():
    # Linear to x = 6 (y = 1.2), then flat: the window to x = 6 is linear, the next is not.
    xs = list(range(11))
    ys = [0.2 * min(x, 6) for x in xs]
    best = lin.largest_linear(xs, ys, LIMIT)
    assert best.end == 6 and best.swing == pytest.approx(1.2)
    assert lin.windows(xs, ys)[6].linearity_pct > LIMIT       # window to x = 7
    assert lin.saturated(xs, ys, LIMIT)


def test_a_soft_knee_keeps_the_largest_window_within_the_limit():
    # y = x - x^3 / 30: the deviation from the chord grows with the window.
    xs = [k / 10 for k in range(31)]
    ys = [x - x ** 3 / 30 for x in xs]
    best = lin.largest_linear(xs, ys, LIMIT)
    assert best.linearity_pct <= LIMIT
    nxt = lin.windows(xs, ys)[best.end]           # the window one point longer
    assert nxt.linearity_pct > LIMIT and nxt.swing > best.swing


@pytest.mark.parametrize("middle", [51.0, 49.0])
def test_exactly_at_the_limit_counts_as_linear(middle):
    # Swing 100, the middle point 1 above or below the chord: 1.0 % exactly (exact in binary).
    best = lin.largest_linear([0, 1, 2], [0, middle, 100], LIMIT)
    assert best.end == 2 and best.linearity_pct == 1.0


@pytest.mark.parametrize("middle, linear", [(51.01, False), (50.99, True),
                                            (48.99, False), (49.01, True)])
def test_just_past_the_limit_on_each_side(middle, linear):
    best = lin.largest_linear([0, 1, 2], [0, middle, 100], LIMIT)
    assert (best.end == 2) is linear
    assert lin.saturated([0, 1, 2], [0, middle, 100], LIMIT) is not linear


def test_windows_start_at_dark_not_later():
    # Bent only at the dark end: every window from dark deviates; a window starting at x = 1
    # would be linear, but windows start at dark.
    xs = [0, 1, 2, 3, 4]
    ys = [0.0, 0.5, 1.0 + 0.5, 1.5 + 0.5, 2.0 + 0.5]
    best = lin.largest_linear(xs, ys, LIMIT)
    assert best.end == 1


def test_a_linear_window_beyond_a_nonlinear_one_is_found():
    # One point 0.05 off a straight line: short windows deviate by more than 1 % of their
    # swing (window 2: 1.2 %), the long ones by less (window 10: 0.5 %). The figure is the
    # longest, not the end of the first linear run.
    xs = list(range(11))
    ys = [float(x) + (0.05 if x == 2 else 0.0) for x in xs]
    ws = lin.windows(xs, ys)
    assert ws[0].linearity_pct <= LIMIT < ws[1].linearity_pct and ws[-1].linearity_pct <= LIMIT
    assert lin.largest_linear(xs, ys, LIMIT).end == 10


@pytest.mark.parametrize("swings", [(1.0, 3.0), (3.0, 1.0)])
def test_the_largest_linear_swing_is_taken_in_either_order(swings):
    """min for max: of two linear windows of unequal swing, the larger, whatever comes first;
    a larger one past the limit is not taken."""
    ws = [lin.Window(i + 1, s, 0.0, 0.5) for i, s in enumerate(swings)]
    ws.append(lin.Window(3, 5.0, 0.06, 1.2))
    assert lin.largest_of(ws, LIMIT).swing == 3.0
    assert lin.largest_of(list(reversed(ws)), LIMIT).swing == 3.0


def test_no_window_is_linear_gives_none():
    # The first step falls, the window to the last point deviates by 70 %.
    assert lin.largest_linear([0, 1, 2], [0, -0.1, 0.5], LIMIT) is None


def test_a_falling_output_is_no_swing():
    ws = lin.windows([0, 1, 2], [0, -0.5, -1.0])
    assert all(math.isinf(w.linearity_pct) for w in ws)
    assert lin.largest_linear([0, 1, 2], [0, -0.5, -1.0], LIMIT) is None


@pytest.mark.parametrize("xs, ys", [([0], [0]), ([0, 1], [0]), ([0, 0, 1], [0, 1, 2]),
                                    ([0, 2, 1], [0, 1, 2]), ([0, 1, math.nan], [0, 1, 2]),
                                    ([0, 1, 2], [0, math.inf, 2])])
def test_a_garbled_curve_fails(xs, ys):
    with pytest.raises(lin.LinearityError):
        lin.largest_linear(xs, ys, LIMIT)


def levels(qs, ys):
    return [{"q": q, "cds": y, "sn_sig": 3.0 - y, "sn_rst": 3.0, "pd": 3.0 - y, "col": 1.0}
            for q, y in zip(qs, ys)]


def test_a_sweep_that_never_saturates_cant_give_the_figure():
    qs = [k * 1e-14 for k in range(9)]
    with pytest.raises(readout.ReadoutError, match="saturation was not reached"):
        readout.figures_of(levels(qs, [0.1 * k for k in range(9)]), LIMIT)


def test_a_sweep_past_its_knee_gives_the_figure_and_the_next_levels_step():
    qs = [k * 1e-14 for k in range(11)]
    ys = [0.2 * min(k, 6) + 0.001 * max(k - 6, 0) for k in range(11)]
    figs = readout.figures_of(levels(qs, ys), LIMIT)
    assert figs["value"] == pytest.approx(1.2) and figs["end"]["level"] == 6
    # The step to the next level (0.001 V) as a percentage of the swing.
    assert figs["resolution_pct"] == pytest.approx(100 * 0.001 / 1.2)


def test_the_sn_referred_curve_stops_where_sn_stops_following():
    lv = levels([0, 1e-14, 2e-14, 3e-14], [0.0, 0.2, 0.4, 0.41])
    lv[3]["sn_sig"] = lv[2]["sn_sig"] + 1e-4      # SN moved back up: the curve ends at 2
    xs, ys = readout.sn_curve(lv)
    assert len(xs) == 3 and ys == [0.0, 0.2, 0.4]

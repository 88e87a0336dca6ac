"""The settling hand formula (benches/settling_hand.py) on the hand deck's figures from a
recorded ngspice log: its terms, and the planted cases it must catch against the bench: a
factor 2 either way, an edge's figure set against the other edge, the least edge taken for
the worst."""
import math

import pytest

from benches import ngspice
from benches import settling_hand as sh
from benches.handcheck import compare
from conftest import ROOT
from kits.load import load_kit

KIT = load_kit("sky130A")

FIXTURE = ROOT / "tests" / "fixtures" / "settling" / "settling_hand_schematic_tt.log"
ROWS, TOL = 256, 5e-4


@pytest.fixture(scope="module")
def fig():
    return ngspice.parse(FIXTURE.read_text(), sh.FIGURES, KIT)


@pytest.fixture(scope="module")
def hand(fig):
    return sh.hand_edges(fig, ROWS, TOL)


def test_the_fixture_says_where_it_came_from():
    first = FIXTURE.read_text().splitlines()[0]
    assert first.startswith("* ngspice-45 log of ") and ngspice.problems(first) == []


def test_terms_from_the_recorded_operating_points(fig, hand):
    terms = hand["terms"]
    assert terms["ln"] == pytest.approx(math.log(2000))
    assert terms["c_line_hi"] == pytest.approx(255 * fig["cidle_hi"] + fig["ccol_hi"])
    assert terms["dv_col"] == pytest.approx(fig["vcol_hi"] - fig["vcol_lo"])
    assert terms["slew_col"] == pytest.approx(
        (terms["c_line_hi"] + terms["c_line_lo"]) / 2 * terms["dv_col"] / terms["i_sink"])
    # The rendered pixel at tt 27 C: the hold cap slews on the rising edge (the buffer's
    # current source charges about 0.21 pF), the column on the falling one (about 0.085 pF).
    assert 60e-9 < hand["hold"]["falling"] < 90e-9
    assert 100e-9 < hand["hold"]["rising"] < 150e-9
    assert sh.worst_edge(hand["hold"])[0] == "rising"


def test_every_capacitance_doubled_doubles_every_figure(fig, hand):
    doubled = {k: (2 * v if k[:5] in ("ccol_", "cout_", "cidle") else v) for k, v in fig.items()}
    twice = sh.hand_edges(doubled, ROWS, TOL)
    for node in ("hold", "column"):
        for edge in ("falling", "rising"):
            assert twice[node][edge] == pytest.approx(2 * hand[node][edge])


def test_levels_read_the_other_way_round_name_the_same_edges(fig, hand):
    swapped = {k.replace("_hi", "_x").replace("_lo", "_hi").replace("_x", "_lo"): v
               for k, v in fig.items()}
    again = sh.hand_edges(swapped, ROWS, TOL)
    assert again["hold"] == pytest.approx(hand["hold"])
    assert again["column"] == pytest.approx(hand["column"])


@pytest.mark.parametrize("factor, passes", [
    (2.0, False), (0.5, False), (1.26, False), (0.74, False), (1.24, True), (0.76, True)])
def test_factor_planted_on_each_edge(hand, factor, passes):
    for edge in ("falling", "rising"):
        c = compare(factor * hand["hold"][edge], hand["hold"][edge], sh.HAND_TOL)
        assert c["pass"] is passes, (edge, factor)


def test_an_edge_set_against_the_other_edge_fails_both_ways(hand):
    fall, rise = hand["hold"]["falling"], hand["hold"]["rising"]
    assert not compare(rise, fall, sh.HAND_TOL)["pass"]
    assert not compare(fall, rise, sh.HAND_TOL)["pass"]


def test_the_least_edge_taken_for_the_worst_fails(hand):
    least = min(hand["hold"].values())
    _, worst = sh.worst_edge(hand["hold"])
    assert worst == max(hand["hold"].values())
    assert not compare(least, worst, sh.HAND_TOL)["pass"]


@pytest.mark.parametrize("edges", [{"falling": 3e-7, "rising": 1e-7},
                                   {"rising": 1e-7, "falling": 3e-7}])
def test_worst_edge_is_the_greatest_in_both_orders(edges):
    assert sh.worst_edge(edges) == ("falling", 3e-7)
    flipped = {k: 4e-7 - v for k, v in edges.items()}
    assert sh.worst_edge(flipped) == ("rising", 3e-7)


def test_missing_or_unphysical_figures_fail(fig):
    for name, value in (("cidle_lo", None), ("gcol_hi", 0.0), ("cout_lo", -1e-13),
                        ("isink_hi", math.nan)):
        bad = dict(fig)
        if value is None:
            del bad[name]
        else:
            bad[name] = value
        with pytest.raises(sh.HandError, match=name):
            sh.hand_edges(bad, ROWS, TOL)
    flat = dict(fig, vcol_lo=fig["vcol_hi"])
    with pytest.raises(sh.HandError, match="does not fall"):
        sh.hand_edges(flat, ROWS, TOL)
    with pytest.raises(sh.HandError):
        sh.worst_edge({})


def test_a_cut_hand_log_fails():
    text = FIXTURE.read_text()
    cut = text[:text.index("rastel_gcol_lo")]
    with pytest.raises(ngspice.MeasurementError):
        ngspice.parse(cut, sh.FIGURES, KIT)

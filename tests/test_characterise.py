import pytest

from axcorner import characterise, logic

GRIDS = {"COUT": ([0.01] * 7, [0.0005] * 7), "SUM": ([0.01] * 3, [0.0005] * 3)}


def _arcs(outputs):
    return [logic.Arc(output, "A", (), "positive_unate") for output in outputs]


def test_decks_hold_at_most_their_points():
    # 98 transients an arc of COUT, 18 of SUM
    groups = characterise.deck_groups(_arcs(["COUT"] * 9 + ["SUM"] * 3), GRIDS)
    assert groups == [[0, 1, 2, 3], [4, 5, 6, 7], [8, 9, 10, 11]]
    # 54 + 3 x 98 = 348 fits, a fourth COUT arc would make 446
    assert characterise.deck_groups(_arcs(["SUM"] * 3 + ["COUT"] * 5), GRIDS) == [[0, 1, 2, 3, 4, 5], [6, 7]]


def test_arc_larger_than_a_deck_has_its_own():
    grids = {"Y": ([0.01] * 15, [0.0005] * 15)}
    assert characterise.deck_groups(_arcs(["Y"] * 2), grids) == [[0], [1]]


def test_merged_statistics_add_up():
    parts = [{"transients": 10, "stop_s": 1e-9, "settle_s": 5e-10, "retries": 1, "half_step": [{"arc": "a"}]},
             {"transients": 4, "stop_s": 2e-9, "settle_s": 1e-9, "retries": 0, "half_step": [{"arc": "b"}]}]
    total = characterise._merged(parts)
    assert total["transients"] == 14 and total["retries"] == 1
    assert total["stop_s"] == pytest.approx(3e-9) and total["settle_s"] == pytest.approx(1.5e-9)
    assert [item["arc"] for item in total["half_step"]] == ["a", "b"]


def test_a_deck_fills_up_to_exactly_its_points():
    # 100 transients an arc: four make 400, which fits, and a fifth starts a deck
    grids = {"Y": ([0.01] * 5, [0.0005] * 10)}
    assert characterise.deck_groups(_arcs(["Y"] * 5), grids) == [[0, 1, 2, 3], [4]]

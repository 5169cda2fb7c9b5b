import pytest

from axcorner import characterise

# transients of one arc, both edges: 7 by 7 and 3 by 3 grids
COUT, SUM = 98, 18


def test_decks_hold_at_most_their_points():
    # 98 transients an arc of COUT, 18 of SUM
    groups = characterise.deck_groups([COUT] * 9 + [SUM] * 3)
    assert groups == [[0, 1, 2, 3], [4, 5, 6, 7], [8, 9, 10, 11]]
    # 54 + 3 x 98 = 348 fits, a fourth COUT arc would make 446
    assert characterise.deck_groups([SUM] * 3 + [COUT] * 5) == [[0, 1, 2, 3, 4, 5], [6, 7]]


def test_arc_larger_than_a_deck_has_its_own():
    assert characterise.deck_groups([2 * 15 * 15] * 2) == [[0], [1]]


def test_merged_statistics_add_up():
    parts = [{"transients": 10, "stop_s": 1e-9, "settle_s": 5e-10, "retries": 1, "half_step": [{"arc": "a"}]},
             {"transients": 4, "stop_s": 2e-9, "settle_s": 1e-9, "retries": 0, "half_step": [{"arc": "b"}]}]
    total = characterise._merged(parts)
    assert total["transients"] == 14 and total["retries"] == 1
    assert total["stop_s"] == pytest.approx(3e-9) and total["settle_s"] == pytest.approx(1.5e-9)
    assert [item["arc"] for item in total["half_step"]] == ["a", "b"]


def test_a_deck_fills_up_to_exactly_its_points():
    # 100 transients an arc: four make 400, which fits, and a fifth starts a deck
    assert characterise.deck_groups([2 * 5 * 10] * 5) == [[0, 1, 2, 3], [4]]

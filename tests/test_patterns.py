from collections import Counter

import pytest

from simbiasarray.patterns import PatternError, arrange, check_rows, common_centroid, row_counts

TWO_ODD = "a common-centroid row can centre only one odd unit count, not "
COUNTS = {"m1": 1, "m2": 4, "mp1": 2, "mp2": 2, "mp3": 2}


def centroid(order, name):
    places = [index for index, token in enumerate(order) if token == name]
    return sum(places) / len(places)


def assert_centred(order, counts):
    assert order == order[::-1]
    assert Counter(order) == Counter(counts)
    centre = (len(order) - 1) / 2
    for name in counts:
        assert centroid(order, name) == pytest.approx(centre)


# ORDERS

def test_single_unit_sits_at_the_centre():
    order = common_centroid({"m1": 1, "m2": 4})
    assert_centred(order, {"m1": 1, "m2": 4})
    assert order[len(order) // 2] == "m1"


@pytest.mark.parametrize("counts", [{"a": 2, "b": 8}, {"a": 2, "b": 2, "c": 2}])
def test_even_counts_share_the_centre(counts):
    assert_centred(common_centroid(counts), counts)


def test_unequal_counts_in_both_orders():
    forward = common_centroid({"a": 1, "b": 4})
    backward = common_centroid({"b": 4, "a": 1})
    assert_centred(forward, {"a": 1, "b": 4})
    assert_centred(backward, {"a": 1, "b": 4})
    assert Counter(forward) == Counter(backward)


@pytest.mark.parametrize("counts", [{"m1": 1, "m2": 3}, {"m2": 3, "m1": 1}])
def test_two_odd_counts_are_refused(counts):
    with pytest.raises(PatternError, match="only one odd unit count"):
        arrange(counts, "abba", 0)


def test_two_odd_counts_interleave():
    assert Counter(arrange({"m1": 1, "m2": 3}, "abab", 0)) == Counter({"m1": 1, "m2": 3})


@pytest.mark.parametrize("dummies", [0, 1, 2, 3])
@pytest.mark.parametrize("pattern", ["abba", "abab"])
def test_dummies_at_each_end(pattern, dummies):
    counts = {"m1": 1, "m2": 4}
    order = arrange(counts, pattern, dummies)
    assert len(order) == 5 + 2 * dummies
    assert order[:dummies] == ["dummy"] * dummies
    assert order[len(order) - dummies:] == ["dummy"] * dummies
    body = order[dummies:len(order) - dummies]
    assert "dummy" not in body
    assert Counter(body) == Counter(counts)


def test_unknown_pattern_raises():
    with pytest.raises(PatternError, match="unknown pattern 'zigzag'"):
        arrange({"m1": 1, "m2": 4}, "zigzag", 2)


def test_negative_dummy_count_raises():
    with pytest.raises(PatternError, match="negative"):
        arrange({"m1": 1, "m2": 4}, "abba", -1)


# ROWS

def test_row_counts_take_their_own_units():
    assert row_counts(COUNTS, "ref_pair") == {"m1": 1, "m2": 4}
    assert row_counts(COUNTS, "ref_mirror") == {"mp1": 2, "mp2": 2, "mp3": 2}


@pytest.mark.parametrize(
    ("change", "odd"),
    [
        ({"m2": 3}, "m1=1, m2=3"),
        ({"m2": 9}, "m1=1, m2=9"),
        ({"mp1": 1, "mp2": 1, "mp3": 1}, "mp1=1, mp2=1, mp3=1"),
        ({"mp1": 3, "mp3": 1}, "mp1=3, mp3=1"),
        ({"mp2": 1, "mp3": 3}, "mp2=1, mp3=3"),
    ],
)
def test_rows_with_two_odd_counts_are_refused(change, odd):
    with pytest.raises(PatternError) as refused:
        check_rows({**COUNTS, **change})
    assert str(refused.value) == TWO_ODD + odd


@pytest.mark.parametrize(
    "change",
    [{}, {"m2": 8}, {"m1": 2, "m2": 8}, {"mp1": 4, "mp2": 4, "mp3": 4}, {"mp2": 1}, {"mp1": 3}],
)
def test_rows_with_one_odd_count_pass(change):
    check_rows({**COUNTS, **change})

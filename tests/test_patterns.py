# ------------------------------------------------------------------------------
# test_patterns.py  unit placement orders
# ------------------------------------------------------------------------------

import pytest

from vouko.prims import patterns


def counts(grid):
    found = {}
    for line in grid:
        for group in line:
            found[group] = found.get(group, 0) + 1
    return found


@pytest.mark.parametrize("ratio, rows", [([1, 2, 2, 4], 1), ([1, 2, 2, 4], 3), ([2, 4, 4, 8], 2),
                                         ([2, 6], 2), ([4, 2], 1)])
def test_centroid_puts_every_group_on_the_centre(ratio, rows):
    grid = patterns.centroid(ratio, rows)
    assert counts(grid) == dict(enumerate(ratio))
    for group, offset in patterns.centroid_offsets(grid).items():
        assert offset == pytest.approx((0.0, 0.0)), group


def test_one_row_order_of_the_example():
    assert patterns.centroid([1, 2, 2, 4], 1) == [[3, 2, 1, 3, 0, 3, 1, 2, 3]]


@pytest.mark.parametrize("ratio, rows", [([1, 3], 1), ([1, 1], 1), ([1, 2, 1], 2), ([3, 3], 2)])
def test_centroid_refuses_what_has_no_common_centroid(ratio, rows):
    with pytest.raises(patterns.PatternError, match="no common centroid"):
        patterns.centroid(ratio, rows)


def test_grouping_by_output_finds_an_off_centre_row():
    # One row A BB CC DDDD has every gate on one net. Taken as one group its
    # centroid is the array centre, while A sits 4 pitches and D 2.5 pitches off.
    row = [[0, 1, 1, 2, 2, 3, 3, 3, 3]]
    by_gate = patterns.centroid_offsets([[0] * 9])
    assert by_gate == {0: (0.0, 0.0)}
    by_output = patterns.centroid_offsets(row)
    assert by_output[0][1] == pytest.approx(-4.0)
    assert by_output[1][1] == pytest.approx(-2.5)
    assert by_output[2][1] == pytest.approx(-0.5)
    assert by_output[3][1] == pytest.approx(2.5)


@pytest.mark.parametrize("grid", [[], [[]], [[0, 1], [1]]])
def test_centroid_offsets_refuse_a_ragged_array(grid):
    with pytest.raises(patterns.PatternError):
        patterns.centroid_offsets(grid)


def test_interdigitated_keeps_counts_and_spreads():
    grid = patterns.interdigitated([1, 3], 1)
    assert counts(grid) == {0: 1, 1: 3}
    grid = patterns.interdigitated([2, 2], 1)
    assert grid == [[0, 1, 0, 1]]


def test_rows_must_divide_the_units():
    with pytest.raises(patterns.PatternError, match="equal rows"):
        patterns.place([1, 2, 2, 4], "centroid", 2)


def test_unknown_pattern():
    with pytest.raises(patterns.PatternError, match="unknown pattern"):
        patterns.place([1, 2], "zigzag")

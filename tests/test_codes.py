import pytest

from measure import codes


def test_neighbours_inside_and_at_both_ends():
    assert codes.neighbours(16, 31) == [15, 17]
    assert codes.neighbours(0, 31) == [1]
    assert codes.neighbours(15, 15) == [14]
    with pytest.raises(codes.CodeError):
        codes.neighbours(16, 15)


def test_lower_neighbours_counts_each_side():
    assert codes.lower_neighbours(5, 15, {4: 2.0, 5: 1.0, 6: 3.0}) == 0
    assert codes.lower_neighbours(5, 15, {4: 0.5, 5: 1.0, 6: 3.0}) == 1
    assert codes.lower_neighbours(5, 15, {4: 3.0, 5: 1.0, 6: 0.5}) == 1
    assert codes.lower_neighbours(5, 15, {4: 0.5, 5: 1.0, 6: 0.9}) == 2


def test_end_code_counts_its_missing_neighbour():
    assert codes.lower_neighbours(0, 31, {0: 1.0, 1: 2.0}) == 1
    assert codes.lower_neighbours(31, 31, {30: 2.0, 31: 1.0}) == 1
    assert codes.lower_neighbours(31, 31, {30: 0.5, 31: 1.0}) == 2


def test_missing_residue_fails():
    with pytest.raises(codes.CodeError):
        codes.lower_neighbours(5, 15, {5: 1.0, 6: 2.0})


def test_margin():
    assert codes.margin(3, 31) == 3
    assert codes.margin(28, 31) == 3
    assert codes.margin(8, 15) == 7
    with pytest.raises(codes.CodeError):
        codes.margin(-1, 15)

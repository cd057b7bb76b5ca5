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


def power(code, centre=16.3, floor=2e-6):
    return floor + 1e-5 * (code - centre) ** 2


@pytest.mark.parametrize("centre", [16.3, 15.6])
def test_vertex_of_a_known_parabola_either_side(centre):
    powers = {code: power(code, centre) for code in (15, 16, 17)}
    assert codes.vertex(16, 31, powers) == pytest.approx(centre, abs=1e-9)


def test_vertex_of_the_slow_hot_residues():
    # -45.08, -47.20 and -48.09 dB at codes 15 to 17 put the least residue near code 16.92
    powers = {15: 10 ** (-45.08 / 10), 16: 10 ** (-47.20 / 10), 17: 10 ** (-48.09 / 10)}
    assert codes.vertex(16, 31, powers) == pytest.approx(16.92, abs=0.005)
    mirrored = {15: powers[17], 16: powers[16], 17: powers[15]}
    assert codes.vertex(16, 31, mirrored) == pytest.approx(15.08, abs=0.005)


@pytest.mark.parametrize("pick, last", [(0, 31), (31, 31), (15, 15)])
def test_vertex_at_an_end_code_fails(pick, last):
    powers = {code: power(code, pick) for code in range(last + 1)}
    with pytest.raises(codes.CodeError, match="end code"):
        codes.vertex(pick, last, powers)


@pytest.mark.parametrize("powers, message", [({15: 1.0, 16: 2.0, 17: 1.5}, "no minimum"),
                                             ({15: 1.0, 16: 1.0, 17: 1.0}, "no minimum"),
                                             ({15: 2.0, 16: 1.49, 17: 1.0}, "beyond codes 15 to 17"),
                                             ({15: 1.0, 17: 2.0}, "no residue for code 16"),
                                             ({15: 1.0, 16: -0.5, 17: 2.0}, "negative")])
def test_vertex_refuses_to_extrapolate(powers, message):
    with pytest.raises(codes.CodeError, match=message):
        codes.vertex(16, 31, powers)

import math

import pytest

from meas import deck, whole

TARGET = whole.TARGET_HZ


def resistance(code):
    """R over R(28) at a fractional code, between the law's codes and past its ends."""
    low = min(max(math.floor(code), 0), whole.CODES - 2)
    step = math.log(whole.LAW[low + 1] / whole.LAW[low])
    return whole.LAW[low] * math.exp(step * (code - low))


class String:
    """Known frequencies of a string that follows the law, with the delays added, or bends off it."""

    def __init__(self, target_code, bend=0.0, delay=whole.LOOP_DELAY):
        # the ramp time per unit of R that puts 16 MHz exactly on target_code
        self.unit = (1.0 / TARGET - delay) / resistance(target_code)
        self.delay = delay
        self.bend = bend
        self.runs = []

    def exact(self, code):
        ramp = self.unit * whole.LAW[code] * (1.0 + self.bend * code * (63 - code))
        return 1.0 / (ramp + self.delay)

    def __call__(self, code):
        assert 0 <= code < whole.CODES
        self.runs.append(code)
        return self.exact(code)

    def best(self):
        return min(range(whole.CODES), key=lambda code: abs(self.exact(code) - TARGET))


@pytest.mark.parametrize("target", [8, 29, 56])
def test_law_from_code_28_lands_on_the_target(target):
    string = String(target)
    assert whole.predicted_code(string.exact(whole.CODE)) == target


def test_longer_delay_than_the_law_is_found_by_the_neighbours():
    # 8 ns of delay that does not follow R puts the law's code off
    string = String(56, delay=8e-9)
    assert whole.predicted_code(string.exact(whole.CODE)) != 56
    code, _ = whole.search(string)
    assert code == 56 == string.best()


@pytest.mark.parametrize("target", [8, 29, 56])
def test_search_on_the_law_runs_three_codes(target):
    string = String(target + 0.3)
    code, tried = whole.search(string)
    assert code == target == string.best()
    # 28, the law's code and the neighbour on the side of its error
    assert len(tried) == 3 and string.runs[0] == whole.CODE
    assert target + 1 in tried


def test_search_at_code_28_runs_two():
    string = String(28.3)
    code, tried = whole.search(string)
    assert code == 28
    assert sorted(tried) == [28, 29]


@pytest.mark.parametrize("fraction, expected", [(0.45, 40), (0.55, 41)])
def test_nearer_of_the_bracketing_pair_is_taken(fraction, expected):
    string = String(40 + fraction)
    code, tried = whole.search(string)
    assert code == expected == string.best()
    assert {40, 41} <= set(tried)


@pytest.mark.parametrize("bend", [0.0004, -0.0004])
def test_search_moves_on_when_the_neighbour_is_better(bend):
    # a bend moves the middle codes off the law through code 28
    string = String(45.4, bend=bend)
    line = whole.predicted_code(string.exact(whole.CODE))
    code, tried = whole.search(string)
    assert abs(line - string.best()) >= 2
    assert code == string.best()
    assert code + 1 in tried or code - 1 in tried


@pytest.mark.parametrize("target, expected", [(-6.0, 0), (70.0, 63)])
def test_target_beyond_either_end_takes_the_end_code(target, expected):
    string = String(target)
    code, tried = whole.search(string)
    assert code == expected
    assert expected in tried


def test_frequency_that_does_not_fall_with_the_code_fails():
    string = String(40.0)

    def rising(code):
        return 2 * TARGET - string.exact(code)

    with pytest.raises(deck.DeckError):
        whole.search(rising)


def test_bump_between_searched_codes_fails():
    string = String(40.4)

    def bumped(code):
        return string.exact(code) * (1.03 if code == 41 else 1.0)

    with pytest.raises(deck.DeckError):
        whole.search(bumped)


def test_no_frequency_fails():
    with pytest.raises(deck.DeckError):
        whole.predicted_code(0.0)


def test_full_search_agrees_and_widens_past_its_window():
    string = String(45.4, bend=0.0004)
    code, _ = whole.full_search(string, string.best() - 2)
    assert code == string.best()
    assert min(string.runs) <= string.best() - 2


def test_law_rises_by_steps_of_at_most_one_percent():
    assert whole.string_ratio(whole.CODE) == 1.0
    steps = [upper / lower - 1.0 for lower, upper in zip(whole.LAW, whole.LAW[1:])]
    assert len(whole.LAW) == whole.CODES
    assert 0.008 < min(steps) and max(steps) <= 0.01

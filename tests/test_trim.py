import pytest

from meas import deck, whole

TARGET = whole.TARGET_HZ


class String:
    """Known frequencies of a string whose half period is linear in the code, or bent."""

    def __init__(self, base_ns, step_ns, bend_ns=0.0):
        self.base_ns = base_ns
        self.step_ns = step_ns
        self.bend_ns = bend_ns
        self.runs = []

    def exact(self, code):
        half = self.base_ns + self.step_ns * code + self.bend_ns * code * (63 - code)
        return 1.0 / (2e-9 * half)

    def __call__(self, code, periods):
        assert 0 <= code < whole.CODES
        self.runs.append((code, periods))
        return self.exact(code)

    def best(self):
        return min(range(whole.CODES), key=lambda code: abs(self.exact(code) - TARGET))

    def searched(self):
        return {code for code, periods in self.runs if periods == whole.SEARCH_PERIODS}


def test_line_pick_lands_on_the_target():
    # half period 24.5 ns + 0.25 ns a code gives 16 MHz at code 27
    string = String(24.5, 0.25)
    assert whole.predicted_code(string.exact(0), string.exact(63)) == 27


def test_pick_on_the_line_is_taken():
    string = String(24.5, 0.25)
    code, tried = whole.search(string)
    assert code == 27
    assert tried[27] == pytest.approx(16e6, rel=1e-9)
    assert (0, whole.LINE_PERIODS) in string.runs and (63, whole.LINE_PERIODS) in string.runs
    # 27 is exact, so its error points down and 26 brackets it
    assert string.searched() == {26, 27}


@pytest.mark.parametrize("bend_ns, expected", [(0.0002, 26), (-0.0002, 28)])
def test_either_neighbour_beats_the_line_pick(bend_ns, expected):
    # a bend moves the middle codes but not the line through the ends
    string = String(24.5, 0.25, bend_ns=bend_ns)
    assert whole.predicted_code(string.exact(0), string.exact(63)) == 27
    code, _ = whole.search(string)
    assert code == expected == string.best()
    assert {expected - 1, expected, expected + 1} <= string.searched()


def test_pick_off_by_more_than_a_step_walks_on():
    string = String(24.5, 0.25, bend_ns=0.004)
    line = whole.predicted_code(string.exact(0), string.exact(63))
    code, _ = whole.search(string)
    assert abs(line - string.best()) > 1
    assert code == string.best()
    assert {code - 1, code + 1} <= string.searched()


@pytest.mark.parametrize("base_ns, expected", [(32.0, 0), (14.0, 63)])
def test_target_beyond_either_end_takes_the_end_code(base_ns, expected):
    # 32 ns at code 0 is already too slow; 14 + 15.75 ns at code 63 still too fast
    string = String(base_ns, 0.25)
    code, tried = whole.search(string)
    assert code == expected
    assert set(tried) == {expected, 1 if expected == 0 else 62}


def test_three_period_runs_are_the_ones_judged():
    string = String(24.5, 0.25)
    whole.search(string)
    assert all(periods == whole.SEARCH_PERIODS for code, periods in string.runs if code not in (0, 63))


@pytest.mark.parametrize("step_ns", [-0.2, 0.0])
def test_frequency_that_does_not_fall_with_the_code_fails(step_ns):
    with pytest.raises(deck.DeckError):
        whole.search(String(40.0, step_ns))


def test_bump_between_searched_codes_fails():
    string = String(24.5, 0.25)
    exact = string.exact

    def bumped(code, periods):
        string.runs.append((code, periods))
        return exact(code) * (0.98 if code == 26 else 1.0)

    with pytest.raises(deck.DeckError):
        whole.search(bumped)


def test_full_search_agrees_and_widens_past_its_window():
    string = String(24.5, 0.25, bend_ns=0.004)
    code, _ = whole.full_search(string, string.best() - 2)
    assert code == string.best()
    assert all(periods == whole.PERIODS for _, periods in string.runs)

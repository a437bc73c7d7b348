# Trim search on a stand-in front end

import pytest

import measure
import trim


class Shares:
    """Share of ones at each code: a crossing between two codes, with the coarse count optionally wrong at one code."""

    def __init__(self, flip, rising=True, coarse_wrong=None):
        self.flip, self.rising, self.coarse_wrong, self.counted = flip, rising, coarse_wrong, []

    def share(self, code, sigma, decisions=trim.DECISIONS):
        self.counted.append((code, decisions))
        ones = code > self.flip if self.rising else code < self.flip
        if decisions == trim.COARSE_DECISIONS and code == self.coarse_wrong:
            ones = not ones
        return float(ones)


@pytest.mark.parametrize("flip", [0.5, 7.5, 14.5, 15.5, 29.5, 30.5])
@pytest.mark.parametrize("rising", [True, False])
def test_sharp_crossing_counts_two_codes_in_full(flip, rising):
    front_end = Shares(flip, rising)
    code, shares = trim.search(front_end, 0.0)
    assert sorted(shares) == [int(flip), int(flip) + 1]
    assert code == (int(flip) + 1 if rising else int(flip))
    assert sum(decisions == trim.DECISIONS for _, decisions in front_end.counted) == 2


def test_wrong_coarse_count_moves_the_full_count():
    # The coarse count at code 15 says ones although the crossing lies between 16 and 17
    front_end = Shares(16.5, coarse_wrong=15)
    code, shares = trim.search(front_end, 0.0)
    assert code == 17
    assert sorted(shares) == [14, 15, 16, 17]


def test_no_crossing_fails():
    class Flat:
        def share(self, code, sigma, decisions=trim.DECISIONS):
            return 0.0
    with pytest.raises(measure.MeasureError):
        trim.search(Flat(), 0.0)

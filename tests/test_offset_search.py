import math

import pytest

from howlatch.offset import SearchError, find_offset


def amplifier(offset, first_offset=None, gain=60.0, swing=0.6):
    """A decision that flips at offset, and a first stage that balances at first_offset."""
    first_offset = offset if first_offset is None else first_offset
    calls = []

    def trial(vin):
        calls.append(vin)
        return vin > offset, swing * math.tanh(gain * (vin - first_offset) / swing)

    return trial, calls


@pytest.mark.parametrize("offset", [0.0123e-3, 3.3e-3, -3.3e-3, 17.0e-3, -41.0e-3])
def test_finds_the_flip_to_the_resolution(offset):
    trial, _ = amplifier(offset)
    found, trials, _ = find_offset(trial)
    assert abs(found - offset) <= 0.05e-3
    assert trials <= (8 if abs(offset) < 20e-3 else 14)


def test_sign_follows_the_input_that_flips():
    trial, _ = amplifier(2.0e-3)
    found, _, _ = find_offset(trial)
    assert found > 1.9e-3


def test_second_stage_offset_is_found_where_the_first_stage_balances_at_zero():
    # The first stage balances at 0 mV, while the decision flips at -0.8 mV.
    trial, _ = amplifier(-0.8e-3, first_offset=0.0, gain=15.0)
    found, _, _ = find_offset(trial)
    assert abs(found + 0.8e-3) <= 0.05e-3


def test_a_first_stage_that_points_the_wrong_way_costs_trials_but_not_the_answer():
    trial, _ = amplifier(1.5e-3, first_offset=-6.0e-3)
    found, _, _ = find_offset(trial)
    assert abs(found - 1.5e-3) <= 0.05e-3


def test_an_undecided_start_whose_first_stage_points_away_still_brackets():
    # At 0 mV the trial does not resolve and the first stage reads exactly zero, which sends the search
    # upward, while the flip lies just below zero.
    def trial(vin):
        return (None if abs(vin + 0.05e-3) < 0.1e-3 else vin > -0.05e-3), 3.3 * vin

    found, _, _ = find_offset(trial)
    assert abs(found + 0.05e-3) <= 0.1e-3


def test_no_flip_within_the_limit_fails():
    trial, _ = amplifier(0.5)
    with pytest.raises(SearchError, match="no flip"):
        find_offset(trial)


def test_a_trial_without_a_number_fails():
    with pytest.raises(SearchError, match="no clean result"):
        find_offset(lambda vin: (vin > 0, float("nan")))


def test_a_trial_with_a_garbled_decision_fails():
    with pytest.raises(SearchError, match="no clean result"):
        find_offset(lambda vin: ("1", 0.1))


def test_an_unresolved_band_is_closed_on_its_centre():
    # The amplifier does not resolve within 0.15 mV of a flip at 2.4 mV.
    def trial(vin):
        first = 0.6 * math.tanh(60 * (vin - 2.4e-3) / 0.6)
        return (None if abs(vin - 2.4e-3) < 0.15e-3 else vin > 2.4e-3), first

    found, trials, window = find_offset(trial)
    assert abs(found - 2.4e-3) <= 0.1e-3
    assert 0.05e-3 < window <= 0.6e-3
    assert trials <= 16


def test_a_sample_that_never_resolves_fails():
    with pytest.raises(SearchError):
        find_offset(lambda vin: (None, 0.0))


@pytest.mark.parametrize("start", [7.1e-3, 8.9e-3, 12.0e-3, -3.0e-3])
def test_a_start_near_the_flip_finds_the_same_flip(start):
    trial, calls = amplifier(8.3e-3)
    found, trials, _ = find_offset(trial, start, step=0.5e-3)
    assert abs(found - 8.3e-3) <= 0.05e-3
    assert calls[0] == start
    assert trials <= (6 if abs(start - 8.3e-3) < 1e-3 else 14)

import numpy
import pytest

from howlatch.waves import MeasureError, crossing, value_at

TIME = numpy.linspace(0, 10e-9, 1001)
RAMP_UP = numpy.clip((TIME - 2e-9) / 2e-9, 0, 1) * 1.2
RAMP_DOWN = 1.2 - numpy.clip((TIME - 5e-9) / 1e-9, 0, 1) * 1.2


def test_rising_crossing_has_the_known_time():
    assert crossing(TIME, RAMP_UP, 0.6, rising=True) == pytest.approx(3e-9, abs=1e-13)


def test_falling_crossing_has_the_known_time():
    assert crossing(TIME, RAMP_DOWN, 0.6, rising=False) == pytest.approx(5.5e-9, abs=1e-13)


def test_the_wrong_edge_is_not_taken():
    with pytest.raises(MeasureError, match="never falls"):
        crossing(TIME, RAMP_UP, 0.6, rising=False)


def test_crossing_after_a_time_skips_earlier_edges():
    pulse = RAMP_UP * numpy.where(TIME < 7e-9, 1.0, 0.0)
    with pytest.raises(MeasureError):
        crossing(TIME, pulse, 0.6, rising=True, after=3.5e-9)
    assert crossing(TIME, pulse, 0.6, rising=False, after=3.5e-9) == pytest.approx(7e-9, abs=1e-11)


def test_garbled_waveform_fails():
    bad = RAMP_UP.copy()
    bad[500] = numpy.nan
    with pytest.raises(MeasureError, match="not a number"):
        crossing(TIME, bad, 0.6, rising=True)
    with pytest.raises(MeasureError):
        crossing(TIME[:10], RAMP_UP, 0.6, rising=True)


def test_value_at_interpolates_and_refuses_outside():
    assert value_at(TIME, RAMP_UP, 3e-9) == pytest.approx(0.6)
    with pytest.raises(MeasureError):
        value_at(TIME, RAMP_UP, 11e-9)

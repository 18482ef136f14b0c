import numpy


class MeasureError(ValueError):
    pass


def crossing(time, signal, level, rising, after=0.0):
    """First time after `after` at which the signal crosses the level in the given direction."""
    time, signal = numpy.asarray(time, float), numpy.asarray(signal, float)
    if time.shape != signal.shape or time.size < 2:
        raise MeasureError("time and signal must be equal vectors of two points or more")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(signal))):
        raise MeasureError("the waveform holds a value that is not a number")
    if numpy.any(numpy.diff(time) <= 0):
        raise MeasureError("time must increase")
    above = signal > level
    step = above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1]
    for index in numpy.nonzero(step)[0]:
        t0, t1, v0, v1 = time[index], time[index + 1], signal[index], signal[index + 1]
        when = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if when >= after:
            return float(when)
    edge = "rises" if rising else "falls"
    raise MeasureError(f"the signal never {edge} through {level:g} after {after:g} s")


def value_at(time, signal, when):
    time, signal = numpy.asarray(time, float), numpy.asarray(signal, float)
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when:g} s lies outside the simulated {time[0]:g} to {time[-1]:g} s")
    return float(numpy.interp(when, time, signal))

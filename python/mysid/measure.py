"""Waveform measurements on the tank and buffer voltages."""
import math

import numpy


class MeasurementError(RuntimeError):
    pass


def _checked(time, value):
    time = numpy.asarray(time, dtype=float)
    value = numpy.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasurementError(f"time and value differ in shape: {time.shape} and {value.shape}")
    if time.size < 3:
        raise MeasurementError(f"only {time.size} samples")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(value))):
        raise MeasurementError("the waveform holds a value that is not finite")
    if numpy.any(numpy.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    return time, value


def _window(time, value, start, stop):
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 3:
        raise MeasurementError(f"fewer than 3 samples between {start:.4g} s and {stop:.4g} s")
    return time[keep], value[keep]


def rising_crossings(time, value, level=0.0):
    """Times where value rises through level, by linear interpolation."""
    time, value = _checked(time, value)
    shifted = value - level
    index = numpy.nonzero((shifted[:-1] < 0) & (shifted[1:] >= 0))[0]
    fraction = -shifted[index] / (shifted[index + 1] - shifted[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time, value, periods=20, stop=None):
    """Frequency over the last `periods` whole periods before stop."""
    time, value = _checked(time, value)
    stop = time[-1] if stop is None else stop
    crossings = rising_crossings(time, value)
    crossings = crossings[crossings <= stop]
    if crossings.size < periods + 1:
        raise MeasurementError(f"{crossings.size} rising crossings, {periods + 1} needed")
    span = crossings[-1] - crossings[-1 - periods]
    return periods / span


def frequency_from(time, value, start, periods=8):
    """Frequency over the first `periods` whole periods after start."""
    time, value = _checked(time, value)
    crossings = rising_crossings(time, value)
    crossings = crossings[crossings >= start]
    if crossings.size < periods + 1:
        raise MeasurementError(f"{crossings.size} rising crossings after {start:.4g} s, {periods + 1} needed")
    return periods / (crossings[periods] - crossings[0])


def _extremum(time, value, index):
    """Peak time and value from a parabola through three samples."""
    if index <= 0 or index >= value.size - 1:
        return time[index], value[index]
    left, middle, right = value[index - 1], value[index], value[index + 1]
    curvature = left - 2 * middle + right
    if curvature == 0:
        return time[index], middle
    # a flat top can put the vertex far away; it must stay between the neighbours
    offset = min(max(0.5 * (left - right) / curvature, -1.0), 1.0)
    step = 0.5 * (time[index + 1] - time[index - 1])
    return time[index] + offset * step, middle - 0.25 * (left - right) * offset


def envelope(time, value):
    """The largest |value| of each whole half period, with its time. The cut ends are left out."""
    time, value = _checked(time, value)
    sign = numpy.signbit(value)
    edges = numpy.nonzero(sign[1:] != sign[:-1])[0] + 1
    times, peaks = [], []
    for first, last in zip(edges[:-1], edges[1:]):
        index = first + int(numpy.argmax(numpy.abs(value[first:last])))
        peak_time, peak = _extremum(time, numpy.abs(value), index)
        times.append(peak_time)
        peaks.append(peak)
    return numpy.array(times), numpy.array(peaks)


def amplitude(time, value, start, stop):
    """Peak amplitude, the mean of the half-period peaks inside the window."""
    time, value = _checked(time, value)
    time, value = _window(time, value, start, stop)
    peaks = envelope(time, value)[1]
    if peaks.size < 2:
        raise MeasurementError("fewer than two whole half periods in the window")
    return float(numpy.mean(peaks))


def swing(time, value, start, stop):
    """Half the peak-to-peak value inside the window. Unlike amplitude it needs no
    zero crossings, so an output that has stopped reads near zero, not as an error."""
    time, value = _checked(time, value)
    time, value = _window(time, value, start, stop)
    return float(0.5 * (numpy.max(value) - numpy.min(value)))


def mean(time, value, start, stop):
    time, value = _checked(time, value)
    time, value = _window(time, value, start, stop)
    return float(numpy.trapezoid(value, time) / (time[-1] - time[0]))


def startup_time(time, value, enable_time, final_window=10e-9, band_db=1.0):
    """Time from enable until the envelope stays within band_db of its final value.

    The final value is the mean peak over the last final_window of the run.
    """
    time, value = _checked(time, value)
    if time[-1] - final_window <= enable_time:
        raise MeasurementError("the run ends before its final window")
    final = amplitude(time, value, time[-1] - final_window, time[-1])
    times, peaks = envelope(time, value)
    after = times > enable_time
    times, peaks = times[after], peaks[after]
    low, high = final * 10 ** (-band_db / 20), final * 10 ** (band_db / 20)
    outside = numpy.nonzero((peaks < low) | (peaks > high))[0]
    if outside.size == 0:
        raise MeasurementError("the envelope never leaves the 1 dB band, so the run did not start from rest")
    last = outside[-1]
    if last >= peaks.size - 1 or times[last] > time[-1] - final_window:
        raise MeasurementError("the envelope is still outside the 1 dB band in the final window")
    # interpolate where the envelope enters the band between the last peak outside and the next one
    edge = low if peaks[last] < low else high
    fraction = (edge - peaks[last]) / (peaks[last + 1] - peaks[last])
    fraction = min(max(fraction, 0.0), 1.0)
    entered = times[last] + fraction * (times[last + 1] - times[last])
    return float(entered - enable_time)


def finite(name, value):
    if value is None or not math.isfinite(value):
        raise MeasurementError(f"{name} is not a finite number: {value!r}")
    return value

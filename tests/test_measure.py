import math

import numpy
import pytest

from mysid import measure
from mysid.measure import MeasurementError

FREQUENCY = 2.437e9


def sine(amplitude=0.3, frequency=FREQUENCY, stop=20e-9, step=5e-12, phase=0.0):
    time = numpy.arange(0, stop, step)
    return time, amplitude * numpy.sin(2 * math.pi * frequency * time + phase)


def test_frequency_of_a_sine():
    time, value = sine()
    assert measure.frequency(time, value) == pytest.approx(FREQUENCY, rel=2e-5)


def test_frequency_is_the_same_for_an_inverted_sine():
    time, value = sine()
    assert measure.frequency(time, -value) == pytest.approx(FREQUENCY, rel=2e-5)


def test_rising_crossings_fall_on_whole_periods():
    time, value = sine(phase=0.0)
    crossings = measure.rising_crossings(time, value)
    period = 1 / FREQUENCY
    # the sample at t = 0 sits on zero and does not rise through it
    assert crossings[0] == pytest.approx(period, abs=0.2e-12)
    assert crossings[5] == pytest.approx(6 * period, abs=0.2e-12)
    # a falling crossing lies half a period away, so a swapped edge is caught
    assert measure.rising_crossings(time, -value)[0] == pytest.approx(period / 2, abs=0.2e-12)


def test_amplitude_is_the_peak_not_the_peak_to_peak():
    time, value = sine(amplitude=0.25)
    assert measure.amplitude(time, value, 5e-9, 15e-9) == pytest.approx(0.25, rel=1e-3)


def test_amplitude_with_an_offset_counts_both_half_periods():
    time, value = sine(amplitude=0.25)
    # peaks of |v| alternate between 0.26 and 0.24; the mean stays 0.25
    assert measure.amplitude(time, value + 0.01, 5e-9, 15e-9) == pytest.approx(0.25, rel=2e-3)


def test_swing_is_half_the_peak_to_peak_and_ignores_an_offset():
    time, value = sine(amplitude=0.2)
    assert measure.swing(time, value + 0.9, 5e-9, 15e-9) == pytest.approx(0.2, rel=1e-3)


def test_swing_of_a_stopped_output_is_near_zero_not_an_error():
    time, value = sine(amplitude=1e-4)
    assert measure.swing(time, value + 0.9, 5e-9, 15e-9) == pytest.approx(1e-4, rel=1e-2)


def test_swing_of_an_empty_window_fails():
    time, value = sine()
    with pytest.raises(MeasurementError):
        measure.swing(time, value, 30e-9, 40e-9)


def test_startup_time_of_a_known_envelope():
    from synthetic import SyntheticVco

    vco = SyntheticVco()
    record = vco.start(8, 8)
    found = measure.startup_time(record.time, record.tank, record.enable_time)
    assert found == pytest.approx(vco.startup_answer(8), abs=0.15e-9)


def test_startup_time_grows_with_a_slower_envelope():
    from synthetic import SyntheticVco

    fast, slow = SyntheticVco(startup_tau=2e-9), SyntheticVco(startup_tau=4e-9)
    times = []
    for vco in (fast, slow):
        record = vco.start(8, 8)
        times.append(measure.startup_time(record.time, record.tank, record.enable_time))
    assert times[1] == pytest.approx(2 * times[0], rel=0.05)


def test_startup_fails_when_the_envelope_never_settles():
    time, value = sine(stop=110e-9)
    growing = value * numpy.exp(time / 20e-9)
    with pytest.raises(MeasurementError):
        measure.startup_time(time, growing, 2e-9)


def test_startup_fails_when_the_run_started_at_full_amplitude():
    time, value = sine(stop=110e-9)
    with pytest.raises(MeasurementError):
        measure.startup_time(time, value, 2e-9)


def test_a_value_that_is_not_finite_fails():
    time, value = sine()
    value[100] = numpy.nan
    with pytest.raises(MeasurementError):
        measure.frequency(time, value)
    value[100] = numpy.inf
    with pytest.raises(MeasurementError):
        measure.amplitude(time, value, 5e-9, 15e-9)


def test_garbled_inputs_fail():
    time, value = sine()
    with pytest.raises(MeasurementError):
        measure.frequency(time[:-1], value)
    with pytest.raises(MeasurementError):
        measure.frequency(time[::-1], value)
    with pytest.raises(MeasurementError):
        measure.frequency([], [])


def test_too_few_periods_fail():
    time, value = sine(stop=3e-9)
    with pytest.raises(MeasurementError):
        measure.frequency(time, value, periods=20)
    with pytest.raises(MeasurementError):
        measure.frequency(time, numpy.zeros_like(time) + 0.1)


def test_mean_of_a_window():
    time = numpy.linspace(0, 10e-9, 1001)
    value = numpy.where(time < 5e-9, 0.0, 0.2)
    assert measure.mean(time, value, 6e-9, 10e-9) == pytest.approx(0.2)
    with pytest.raises(MeasurementError):
        measure.mean(time, value, 11e-9, 12e-9)


def test_envelope_times_stay_inside_the_record():
    time, value = sine(amplitude=1e-12)
    value[::7] = 0.0
    times, peaks = measure.envelope(time, value)
    assert times.min() >= time[0] and times.max() <= time[-1]


def test_frequency_from_reads_a_step_in_frequency_after_it():
    time = numpy.linspace(0, 40e-9, 80001)
    # 2.40 GHz until 20 ns, then 2.45 GHz, continuous in phase
    phase = numpy.where(time < 20e-9, 2.40e9 * time, 2.40e9 * 20e-9 + 2.45e9 * (time - 20e-9))
    value = numpy.sin(2 * numpy.pi * phase)
    assert measure.frequency_from(time, value, 2e-9) == pytest.approx(2.40e9, rel=1e-4)
    assert measure.frequency_from(time, value, 22e-9) == pytest.approx(2.45e9, rel=1e-4)


def test_frequency_from_fails_without_enough_periods_after_the_start():
    time = numpy.linspace(0, 10e-9, 20001)
    value = numpy.sin(2 * numpy.pi * 2.45e9 * time)
    with pytest.raises(MeasurementError, match="needed"):
        measure.frequency_from(time, value, 8e-9)

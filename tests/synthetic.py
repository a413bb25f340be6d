"""A synthetic VCO with known answers, standing in for ngspice in the tests."""
import math

import numpy

from mysid import trim


def tank_capacitance(code):
    # 1.30 pF a side at code 8, 21 fF a side a step
    return 1.30e-12 + (code - 8) * 21e-15


class SyntheticVco:
    """f = 1 / (2 pi sqrt(L C)), amplitude proportional to Iu (11 + amp code)."""

    def __init__(self, inductance=None, amplitude_at_mid=0.380, step=5e-12, startup_tau=3e-9):
        # centred so that the exact band code is 9.3 unless told otherwise
        self.inductance = inductance or 1 / ((2 * math.pi * trim.TARGET_HZ) ** 2 * tank_capacitance(9.3) / 2)
        self.amplitude_at_mid = amplitude_at_mid
        self.step = step
        self.startup_tau = startup_tau
        self.calls = []

    def frequency(self, band):
        return 1 / (2 * math.pi * math.sqrt(self.inductance * tank_capacitance(band) / 2))

    def amplitude(self, amp):
        return self.amplitude_at_mid * (11 + amp) / 19

    def detector(self, amplitude):
        return trim.DETECTOR_AT_TARGET + trim.DETECTOR_SLOPE * (amplitude - trim.TARGET_AMPLITUDE)

    def oscillate(self, band, amp, settle=False):
        self.calls.append(("oscillate", band, amp))
        stop = 30e-9 if settle else 18e-9
        time = numpy.arange(0, stop, self.step)
        tank = self.amplitude(amp) * numpy.sin(2 * math.pi * self.frequency(band) * time + 0.3)
        detector = numpy.full_like(time, self.detector(self.amplitude(amp)))
        return trim.Record(time, tank, 0.7 * tank, detector, 0.0)

    def envelope(self, amp, time, enable_time):
        final, start = self.amplitude(amp), 100e-6
        grown = numpy.exp(numpy.clip(time - enable_time, 0, None) / self.startup_tau)
        return final * start * grown / numpy.sqrt(final ** 2 + (start * grown) ** 2 - start ** 2)

    def startup_answer(self, amp):
        """Time for this envelope to reach 1 dB below its final value."""
        final, start = self.amplitude(amp), 100e-6
        ratio = 10 ** (-1 / 20)
        # solve final*s*g / sqrt(final^2 + s^2 g^2 - s^2) = ratio*final for g
        grown_squared = ratio ** 2 * (final ** 2 - start ** 2) / (start ** 2 * (1 - ratio ** 2))
        return self.startup_tau * math.log(math.sqrt(grown_squared))

    def start(self, band, amp):
        self.calls.append(("start", band, amp))
        enable_time = 2.05e-9
        time = numpy.arange(0, 110e-9, self.step)
        envelope = self.envelope(amp, time, enable_time)
        tank = envelope * numpy.sin(2 * math.pi * self.frequency(band) * time)
        detector = numpy.full_like(time, self.detector(self.amplitude(amp)))
        return trim.Record(time, tank, 0.7 * tank, detector, enable_time)


class BrokenVco(SyntheticVco):
    """Its simulation fails with the given error whenever it runs at one band code."""

    def __init__(self, band, error, **settings):
        super().__init__(**settings)
        self.broken_band = band
        self.error = error

    def oscillate(self, band, amp, settle=False):
        if band == self.broken_band:
            self.calls.append(("oscillate", band, amp))
            raise self.error
        return super().oscillate(band, amp, settle)


class PinnedVco(SyntheticVco):
    """A detector that reads above its range at every amp code."""

    def detector(self, amplitude):
        return trim.DETECTOR_RANGE[1] + 0.5

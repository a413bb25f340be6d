import math

import numpy
import pytest

from mysid import trim
from mysid.measure import MeasurementError
from mysid.ngspice import SimulationError
from synthetic import SyntheticVco, tank_capacitance


def test_band_search_finds_the_nearest_code():
    vco = SyntheticVco()
    result = trim.trim(vco)
    errors = {code: abs(vco.frequency(code) - trim.TARGET_HZ) for code in range(16)}
    assert result.band_code == min(errors, key=errors.get) == 9
    assert result.predicted_code == pytest.approx(9.3, abs=0.05)
    assert abs(result.freq_err_mhz) < 10


def test_band_search_on_the_other_side():
    vco = SyntheticVco(inductance=1 / ((2 * math.pi * trim.TARGET_HZ) ** 2 * tank_capacitance(5.6) / 2))
    result = trim.trim(vco)
    assert result.band_code == 6
    assert result.freq_err_mhz == pytest.approx((vco.frequency(6) - trim.TARGET_HZ) / 1e6, abs=0.05)


def test_untrimmed_error_is_that_of_code_8_with_its_sign():
    vco = SyntheticVco()
    result = trim.trim(vco)
    assert result.untrimmed_err_mhz == pytest.approx((vco.frequency(8) - trim.TARGET_HZ) / 1e6, abs=0.05)
    assert result.untrimmed_err_mhz > 0


def test_amp_code_moves_the_amplitude_to_300_mv():
    vco = SyntheticVco(amplitude_at_mid=0.380)
    result = trim.trim(vco)
    # 19 units give 380 mV, so 15 units (code 4) give 300 mV
    assert result.amp_code == 4
    assert result.amp_mv == pytest.approx(300, abs=2)


def test_amp_code_goes_up_for_a_small_amplitude():
    vco = SyntheticVco(amplitude_at_mid=0.270)
    assert trim.trim(vco).amp_code == 10


def test_amp_code_is_clamped():
    assert trim.amp_code_for(0.100, 8) == 15
    assert trim.amp_code_for(0.900, 8) == 0


def test_prediction_is_clamped_at_both_ends():
    high = tank_capacitance(18.2)
    low = tank_capacitance(-2.7)
    for capacitance, expected in ((high, 15), (low, 0)):
        vco = SyntheticVco(inductance=1 / ((2 * math.pi * trim.TARGET_HZ) ** 2 * capacitance / 2))
        fit = [(code, vco.frequency(code)) for code in trim.FIT_CODES]
        exact, code, clamped = trim.predict_band(*fit[0], *fit[1])
        assert code == expected and clamped
        assert trim.trim(vco).band_code == expected


def test_prediction_does_not_depend_on_the_order_of_the_codes():
    vco = SyntheticVco()
    a, b = [(code, vco.frequency(code)) for code in (3, 12)]
    assert trim.predict_band(*a, *b)[0] == pytest.approx(trim.predict_band(*b, *a)[0])


def test_nearest_in_both_orders():
    assert trim.nearest({5: 2.455e9, 6: 2.446e9}) == 6
    assert trim.nearest({6: 2.446e9, 5: 2.455e9}) == 6
    assert trim.nearest({5: 2.446e9, 6: 2.455e9}) == 5
    assert trim.nearest({6: 2.455e9, 5: 2.446e9}) == 5
    # a tie goes to the lower code
    assert trim.nearest({7: 2.452e9, 6: 2.448e9}) == 6


def test_neighbours_stay_in_range():
    assert trim.neighbours(0) == [0, 1]
    assert trim.neighbours(15) == [14, 15]
    assert trim.neighbours(7) == [6, 7, 8]


def test_the_kept_band_is_measured_again_when_the_amp_code_moves():
    vco = SyntheticVco(amplitude_at_mid=0.380)
    trim.trim(vco)
    oscillations = [call for call in vco.calls if call[0] == "oscillate"]
    assert any(amp == 4 for _, _, amp in oscillations)
    assert vco.calls[-1] == ("start", 9, 4)


def test_startup_is_reported_in_ns():
    vco = SyntheticVco()
    result = trim.trim(vco)
    assert result.startup_ns == pytest.approx(vco.startup_answer(result.amp_code) * 1e9, abs=0.15)


class Failing(SyntheticVco):
    def __init__(self, fail_on, how):
        super().__init__()
        self.fail_on, self.how = fail_on, how

    def oscillate(self, band, amp, settle=False):
        record = super().oscillate(band, amp, settle)
        if ("oscillate", band) == self.fail_on:
            return self.how(record)
        return record

    def start(self, band, amp):
        record = super().start(band, amp)
        return self.how(record) if self.fail_on == ("start", None) else record


def raise_simulation(record):
    raise SimulationError("no such vector")


def make_nan(record):
    record.tank[len(record.tank) // 2] = numpy.nan
    return record


def make_flat(record):
    record.tank[:] = 0.0
    return record


@pytest.mark.parametrize("fail_on,step", [(("oscillate", 8), 1), (("oscillate", 3), 2), (("oscillate", 12), 2),
                                          (("start", None), 6)])
@pytest.mark.parametrize("how", [raise_simulation, make_nan, make_flat])
def test_a_failed_run_names_its_step(fail_on, step, how):
    with pytest.raises(trim.TrimError) as caught:
        trim.trim(Failing(fail_on, how))
    assert caught.value.step == step
    assert f"step {step}" in str(caught.value)


def test_a_reading_still_above_range_at_amp_code_0_stops_step_1():
    class Pinned(SyntheticVco):
        def detector(self, amplitude):
            return trim.DETECTOR_RANGE[1] + 0.5

    vco = Pinned()
    with pytest.raises(trim.TrimError) as caught:
        trim.trim(vco)
    assert caught.value.step == 1
    assert [amp for _, _, amp in vco.calls] == [8, 4, 2, 1, 0]


def test_a_dead_tank_stops_step_1_at_once():
    class Dead(SyntheticVco):
        def detector(self, amplitude):
            return 0.0

    vco = Dead()
    with pytest.raises(trim.TrimError) as caught:
        trim.trim(vco)
    assert caught.value.step == 1
    assert len(vco.calls) == 1


def test_an_amplitude_above_the_detector_range_steps_the_amp_code_down():
    # 480 mV at mid codes reads 138 mV, above the range; code 4 gives 379 mV
    vco = SyntheticVco(amplitude_at_mid=0.480)
    assert vco.detector(vco.amplitude(8)) > trim.DETECTOR_RANGE[1]
    result = trim.trim(vco)
    assert ("oscillate", 8, 4) in vco.calls
    assert result.amp_code == 1
    assert result.amp_mv == pytest.approx(303, abs=1)
    assert abs(result.freq_err_mhz) < 10


def test_a_frequency_that_does_not_move_stops_step_3():
    class Stuck(SyntheticVco):
        def frequency(self, band):
            return 2.3e9

    with pytest.raises(trim.TrimError) as caught:
        trim.trim(Stuck())
    assert caught.value.step == 3


def test_amp_code_from_two_readings_follows_their_line():
    # 250 mV at code 0 and 350 mV at code 8: 300 mV lies at code 4
    assert trim.amp_code_for(0.250, 0, (0.350, 8)) == 4
    assert trim.amp_code_for(0.350, 8, (0.250, 0)) == 4
    # a line that falls with current is not trusted, and the proportional law is used
    assert trim.amp_code_for(0.250, 0, (0.200, 8)) == trim.amp_code_for(0.250, 0)


def test_close_readings_do_not_make_a_line():
    # 290 and 292 mV one code apart would put 300 mV four codes up
    assert trim.amp_code_for(0.290, 7, (0.292, 8)) == trim.amp_code_for(0.290, 7) == 8
    assert trim.amp_code_for(0.292, 8, (0.290, 7)) == trim.amp_code_for(0.292, 8) == 9


def test_a_line_far_steeper_than_the_current_is_not_trusted():
    # 300 mV over three codes is six times the proportional slope
    assert trim.amp_code_for(0.250, 5, (0.550, 8)) == trim.amp_code_for(0.250, 5)


class OffsetVco(SyntheticVco):
    """Amplitude rises faster than the current: 0.25 V at code 0, 0.45 V at code 8."""

    def amplitude(self, amp):
        return 0.25 + 0.025 * amp


def test_amp_trim_with_an_amplitude_that_is_not_proportional():
    result = trim.trim(OffsetVco())
    assert result.amp_code == 2
    assert result.amp_mv == pytest.approx(300, abs=2)


class BandDependentVco(SyntheticVco):
    """Amplitude with an offset and 6% more a band code down, trimmed near code 3."""

    def __init__(self):
        super().__init__(inductance=1 / ((2 * math.pi * trim.TARGET_HZ) ** 2 * tank_capacitance(3.2) / 2))
        self.band = 8

    def oscillate(self, band, amp, settle=False):
        self.band = band
        return super().oscillate(band, amp, settle)

    def start(self, band, amp):
        self.band = band
        return super().start(band, amp)

    def amplitude(self, amp):
        return (0.20 + 0.02 * amp) * (1 + 0.06 * (8 - self.band))


def test_a_large_amp_move_is_read_again_at_the_kept_band():
    vco = BandDependentVco()
    result = trim.trim(vco)
    assert result.band_code == 3
    # the proportional law alone would stop at code 1 (286 mV); the second reading finds code 2
    assert ("oscillate", 3, 1) in vco.calls
    assert result.amp_code == 2
    assert result.amp_mv == pytest.approx(312, abs=1)

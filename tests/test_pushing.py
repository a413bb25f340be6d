import math

import pytest

from mysid import pushing
from mysid.measure import MeasurementError


def test_ten_megahertz_over_a_tenth_of_a_volt_is_100_mhz_per_volt():
    assert pushing.pushing(2.440e9, 2.450e9) == pytest.approx(100.0)


def test_a_frequency_that_falls_with_the_supply_pushes_negative():
    assert pushing.pushing(2.450e9, 2.440e9) == pytest.approx(-100.0)


def test_the_step_sets_the_scale():
    assert pushing.pushing(2.440e9, 2.450e9, step=0.1) == pytest.approx(50.0)


@pytest.mark.parametrize("bad", [math.nan, math.inf, 0.0, -2.45e9, None])
def test_a_frequency_that_is_not_a_positive_number_stops_the_bench(bad):
    with pytest.raises(MeasurementError):
        pushing.pushing(bad, 2.45e9)
    with pytest.raises(MeasurementError):
        pushing.pushing(2.45e9, bad)


def test_the_bench_outside_signoff_exits_with_setup_error(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert pushing.main() == 2

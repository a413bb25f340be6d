import math

import numpy
import pytest

from mysid import model


def test_phasor_reads_amplitude_and_phase():
    time = numpy.linspace(0, 10 / model.FREQUENCY, 4001)
    wave = 0.3 * numpy.cos(2 * math.pi * model.FREQUENCY * time - 0.4)
    value = model.phasor(time, wave, model.FREQUENCY, 2 / model.FREQUENCY, 4)
    assert abs(value) == pytest.approx(0.3, rel=1e-3)
    assert numpy.angle(value) == pytest.approx(-0.4, abs=1e-3)


def test_pair_fit_returns_the_limit_it_was_made_with():
    made = {amplitude: 0.3e-3 - 400e-6 * model.limiting(0.12, amplitude)
            for amplitude in (model.SMALL_AMPLITUDE, model.WORKING_AMPLITUDE, model.LARGE_AMPLITUDE)}
    v_limit, i_limit, loss = model.fit_pair(made)
    assert v_limit == pytest.approx(0.12, rel=0.03)
    assert i_limit == pytest.approx(400e-6, rel=0.03)
    assert loss == pytest.approx(0.3e-3, rel=0.05)


def test_a_conductance_that_does_not_rise_cannot_be_fitted():
    flat = {model.SMALL_AMPLITUDE: -2e-3, model.WORKING_AMPLITUDE: -2e-3, model.LARGE_AMPLITUDE: -1e-3}
    with pytest.raises(model.ModelError, match="does not rise"):
        model.fit_pair(flat)


def test_bank_fit_recovers_bit_weights():
    weights = [1.1e-12, 19e-15, 38e-15, 76e-15, 152e-15]
    values = {code: weights[0] + sum(w * b for w, b in zip(weights[1:], model.bits(code))) for code in range(16)}
    fitted, residual = model.fit_bank(values)
    assert fitted == pytest.approx(weights, rel=1e-9)
    assert residual < 1e-20


def test_tuning_fit_follows_a_tanh():
    values = {v: 1.29e-12 - 60e-15 * (math.tanh((v - 0.9) / 0.3) - math.tanh(0.0)) for v in model.TUNING}
    c_tune, middle, width, residual = model.fit_tuning(values)
    assert c_tune == pytest.approx(-60e-15, rel=0.05)
    assert residual < 1e-15


def test_missing_parameters_name_the_command(tmp_path):
    with pytest.raises(model.ModelError, match="make model"):
        model.circuit_for(tmp_path, "tt", tmp_path / "run")

from pathlib import Path

import numpy
import pytest

from mysid.ngspice import NgSpice, SimulationError

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def spice():
    return NgSpice()


def lines(name):
    return (CASES / name).read_text().splitlines()


def test_rc_step_reaches_63_percent_at_one_time_constant(spice):
    spice.circuit(lines("rc_step.sp"))
    spice.command("tran 10n 3u")
    time, out = spice.vector("time"), spice.vector("out")
    assert time.shape == out.shape and time.size > 10
    assert numpy.interp(1e-6, time, out) == pytest.approx(1 - numpy.exp(-1), abs=0.01)
    assert numpy.interp(2e-6, time, out) == pytest.approx(1 - numpy.exp(-2), abs=0.01)


def test_missing_vector_fails(spice):
    spice.circuit(lines("rc_step.sp"))
    spice.command("tran 10n 1u")
    with pytest.raises(SimulationError):
        spice.vector("no_such_node")


def test_unknown_command_fails(spice):
    with pytest.raises(SimulationError):
        spice.command("tran 10n")


def test_garbled_deck_fails(spice):
    with pytest.raises(SimulationError):
        spice.circuit(lines("garbled.sp"))
        spice.command("tran 10n 1u")


def test_alter_moves_the_enable_edge_and_the_kick(spice):
    spice.circuit(lines("pwl_alter.sp"))
    spice.command("alter @ven[pwl] = [ 0 0 1e-9 0 1.1e-9 1.8 ]")
    spice.command("alter @ikick[pulse] = [ 0 1e-3 0.5e-9 2e-12 2e-12 8e-12 1 ]")
    spice.command("tran 1p 3n")
    time, enable, kick = spice.vector("time"), spice.vector("enr"), spice.vector("kick")
    # en starts low at the operating point and is high after the edge
    assert enable[0] == pytest.approx(0, abs=1e-6)
    assert numpy.interp(2.5e-9, time, enable) == pytest.approx(1.8, abs=0.01)
    # 1 mA for 10 ps is 10 fC, 10 mV on 1 pF
    assert numpy.interp(1e-9, time, kick) == pytest.approx(0.010, rel=0.02)

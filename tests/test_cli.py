import shutil
import sys
import types
from pathlib import Path

import pytest

from mysid import cli, trim
from mysid.ngspice import SimulationError
from synthetic import BrokenVco, PinnedVco, SyntheticVco

ROOT = Path(__file__).resolve().parents[1]


class ModelError(RuntimeError):
    pass


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A copy of the sign-off configuration, so that every run writes under tmp_path."""
    (tmp_path / "signoff").mkdir()
    for name in ("vco.toml", "vco.limits.toml"):
        shutil.copy(ROOT / "signoff" / name, tmp_path / "signoff" / name)
    monkeypatch.chdir(tmp_path)
    return tmp_path


def with_model(monkeypatch, circuit):
    asked = []

    def circuit_for(root, corner, folder):
        asked.append((root, corner, folder))
        if isinstance(circuit, Exception):
            raise circuit
        return circuit

    model = types.ModuleType("mysid.model")
    model.circuit_for, model.ModelError = circuit_for, ModelError
    monkeypatch.setitem(sys.modules, "mysid.model", model)
    return asked


def failure_line(capsys):
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1
    return lines[0]


# SETUP

def test_an_unknown_corner_lists_the_corners(project, capsys):
    assert cli.main(["trim", "--corner", "typical"]) == 2
    line = failure_line(capsys)
    assert line.startswith("trim failed: setup: no corner named 'typical'")
    assert line.endswith("tt, ss_cold, ss_hot, ff_hot, sf_cold")


def test_signoff_missing_from_path_stops_the_transistor_trim(project, capsys, monkeypatch):
    monkeypatch.setenv("PATH", "")
    assert cli.main(["trim", "--corner", "tt"]) == 2
    assert failure_line(capsys).startswith("trim failed: setup: signoff is not on PATH")


def test_a_model_that_can_not_be_built_stops_at_setup(project, capsys, monkeypatch):
    with_model(monkeypatch, ModelError("no parameter file for corner tt"))
    assert cli.main(["trim", "--corner", "tt", "--model"]) == 2
    assert failure_line(capsys) == "trim failed: setup: no parameter file for corner tt"


# STEPS

@pytest.mark.parametrize("error", [SimulationError("no such vector"), ModelError("the model did not converge")])
def test_a_failed_simulation_names_its_step(project, capsys, monkeypatch, error):
    with_model(monkeypatch, BrokenVco(3, error))
    assert cli.main(["trim", "--corner", "ss_hot", "--model"]) == 1
    assert failure_line(capsys) == f"trim failed: step 2: band 3, amp 4: {error}"


def test_a_reading_above_range_down_to_amp_code_0_stops_step_1(project, capsys, monkeypatch):
    with_model(monkeypatch, PinnedVco())
    assert cli.main(["trim", "--corner", "tt", "--model"]) == 1
    captured = capsys.readouterr()
    tried = [line.split(": ")[1] for line in captured.out.splitlines()]
    assert tried == [f"band 8, amp {amp}" for amp in (8, 4, 2, 1, 0)]
    assert captured.err == "trim failed: step 1: band 8, amp 0: detector reading 635.0 mV is outside 10 to 135 mV\n"


def test_a_model_trim_prints_its_steps_then_its_result(project, capsys, monkeypatch):
    asked = with_model(monkeypatch, SyntheticVco())
    assert cli.main(["trim", "--corner", "ff_hot", "--model"]) == 0
    assert asked == [(project, "ff_hot", project / "build" / "trim" / "ff_hot-model")]
    captured = capsys.readouterr()
    assert captured.err == ""
    lines = captured.out.splitlines()
    steps = [line for line in lines if line.startswith("step ")]
    assert steps[0] == "step 1: band 8, amp 8: 2475.59 MHz, detector 101.8 mV, 380 mV amplitude"
    assert "step 3: band code 9.30 from the fit, band 9" in steps
    assert steps[-1].startswith("step 6: band 9, amp 4: start-up ")
    assert [int(line[5]) for line in steps] == sorted(int(line[5]) for line in steps)
    assert {int(line[5]) for line in steps} == {1, 2, 3, 4, 5, 6}
    assert lines[len(steps):] == trim.trim(SyntheticVco()).lines()


# FOLLOWING SIGNOFF

FAKE_SIGNOFF = """#!{python}
import sys, pathlib
arguments = sys.argv[1:]
corner, out = arguments[arguments.index("--corner") + 1], arguments[arguments.index("--out") + 1]
log = pathlib.Path(out, "spec", "trim", corner, "command.log")
log.parent.mkdir(parents=True, exist_ok=True)
log.write_text({text!r})
if {status}:
    print("trim " + corner + ": the command of bench trim exited with status 1")
sys.exit({status})
"""


@pytest.mark.parametrize("text,status,out,err", [
    ("step 1: band 8, amp 8: 2419.19 MHz\nuntrimmed_err_mhz = -30.8\nband_code = 6\n", 0,
     "step 1: band 8, amp 8: 2419.19 MHz\nuntrimmed_err_mhz = -30.8\nband_code = 6\n", ""),
    ("step 1: band 8, amp 8: 2419.19 MHz\ntrim failed: step 2: band 3, amp 7: no such vector\n", 1,
     "step 1: band 8, amp 8: 2419.19 MHz\n", "trim failed: step 2: band 3, amp 7: no such vector\n"),
    ("", 1, "", "trim failed: setup: signoff sim exited with status 1: trim tt: the command of bench trim exited with status 1\n"),
])
def test_the_transistor_trim_relays_the_bench_log(project, capsys, monkeypatch, text, status, out, err):
    tools = project / "tools"
    tools.mkdir()
    (tools / "signoff").write_text(FAKE_SIGNOFF.format(python=sys.executable, text=text, status=status))
    (tools / "signoff").chmod(0o755)
    monkeypatch.setenv("PATH", str(tools))
    monkeypatch.setattr(cli, "POLL_SECONDS", 0.01)
    assert cli.main(["trim", "--corner", "tt"]) == (2 if "setup" in err else 1 if err else 0)
    captured = capsys.readouterr()
    assert (captured.out, captured.err) == (out, err)

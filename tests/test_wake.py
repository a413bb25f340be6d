import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from mysid import wake
from mysid.measure import MeasurementError

CASES = Path(__file__).parent / "cases" / "wake"
ROOT = Path(__file__).resolve().parents[1]


def test_codes_are_read_for_the_corner():
    assert wake.trimmed_codes("tt", CASES / "codes.csv") == (6, 7)
    assert wake.trimmed_codes("ss_cold", CASES / "codes.csv") == (4, 6)


def test_a_corner_without_codes_stops_the_bench():
    with pytest.raises(wake.WakeError, match="no row for corner 'ff_hot'"):
        wake.trimmed_codes("ff_hot", CASES / "codes.csv")


def test_codes_out_of_range_stop_the_bench():
    with pytest.raises(wake.WakeError, match="out of range"):
        wake.trimmed_codes("tt", CASES / "out_of_range.csv")


def test_a_missing_table_stops_the_bench():
    with pytest.raises(wake.WakeError, match="can't read"):
        wake.trimmed_codes("tt", CASES / "absent.csv")


def test_the_committed_table_has_every_locked_corner():
    for corner in ("tt", "ss_cold", "ss_hot", "ff_hot", "sf_cold"):
        band, amp = wake.trimmed_codes(corner)
        assert 0 <= band <= 15 and 0 <= amp <= 15


def test_an_unknown_case_is_refused():
    with pytest.raises(wake.WakeError, match="unknown wake case"):
        list(wake.run("short_15", circuit=None, band=8, amp=8))


def test_the_bench_outside_signoff_exits_with_setup_error(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert wake.main(["kept"]) == 2


def test_codes_writer_reads_each_trim_log(tmp_path):
    run = tmp_path / "run"
    (run / "spec" / "trim").mkdir(parents=True)
    for corner in ("tt", "ss_cold", "ss_hot", "ff_hot", "sf_cold"):
        log = run / "spec" / "trim" / corner / "command.log"
        log.parent.mkdir()
        log.write_text((CASES / "run" / "spec" / "trim" / "tt" / "command.log").read_text())
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "trimmed_codes.py"), str(run)],
                            capture_output=True, text=True, check=True)
    lines = result.stdout.splitlines()
    assert lines[1] == "corner,band_code,amp_code"
    assert lines[2:] == [f"{corner},6,7" for corner in ("tt", "ss_cold", "ss_hot", "ff_hot", "sf_cold")]


def test_codes_writer_refuses_an_unfinished_trim():
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "trimmed_codes.py"), str(CASES / "run")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no band and amp code" in result.stderr or "is missing" in result.stderr


class Record:
    def __init__(self, time, tank, enable_time):
        self.time, self.tank, self.enable_time = time, tank, enable_time


def test_a_dead_tank_gives_the_run_length_as_a_lower_bound():
    time = numpy.linspace(0, 62e-9, 12401)
    record = Record(time, 1e-5 * numpy.sin(2 * numpy.pi * 2.45e9 * time), 2.05e-9)
    assert wake.startup_ns(record) == pytest.approx(59.95)


def test_a_live_tank_is_measured():
    time = numpy.linspace(0, 62e-9, 12401)
    envelope = 0.3 * numpy.minimum(1, numpy.exp((time - 20e-9) / 2e-9))
    record = Record(time, envelope * numpy.sin(2 * numpy.pi * 2.45e9 * time), 2.05e-9)
    assert 17 < wake.startup_ns(record) < 20


def test_a_tank_still_growing_at_the_end_is_an_error():
    time = numpy.linspace(0, 62e-9, 12401)
    envelope = 0.3 * numpy.exp((time - 62e-9) / 5e-9)
    record = Record(time, envelope * numpy.sin(2 * numpy.pi * 2.45e9 * time), 2.05e-9)
    with pytest.raises(MeasurementError):
        wake.startup_ns(record)

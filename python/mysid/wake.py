"""Start-up after a sleep at the trimmed codes: the wake benches of the whole circuit."""
import csv
import os
import sys
from pathlib import Path

from . import measure
from .measure import MeasurementError
from .ngspice import SimulationError
from .trim import SpiceCircuit

CODES_TABLE = Path(__file__).resolve().parents[2] / "benches" / "trimmed_codes.csv"
KEEPER_BAND = 0.015          # nbias forced this far either side of its enabled value
TUNING_ENDS = (0.2, 1.6)
SHORT_SLEEPS = (10, 20, 30, 100)   # ns
FIRST_START = 40e-9                 # a full start before each short sleep
AFTER_WAKE = 52e-9
SETTLE_NS = 160                     # a wake long enough for the varactor gates to settle
SETTLE_DELAYS = (40, 60, 100)       # ns after the edge


class WakeError(RuntimeError):
    pass


def trimmed_codes(corner, path=CODES_TABLE):
    """Band and amp code that the trim kept at a corner, from the committed table."""
    try:
        with open(path, newline="") as table:
            rows = {row["corner"]: row for row in csv.DictReader(line for line in table if not line.startswith("#"))}
    except OSError as error:
        raise WakeError(f"can't read the trimmed codes: {error}") from error
    if corner not in rows:
        raise WakeError(f"the trimmed codes have no row for corner {corner!r}")
    try:
        band, amp = int(rows[corner]["band_code"]), int(rows[corner]["amp_code"])
    except (KeyError, ValueError) as error:
        raise WakeError(f"the trimmed codes for {corner} can't be read: {error}") from error
    if not (0 <= band <= 15 and 0 <= amp <= 15):
        raise WakeError(f"the trimmed codes for {corner} are out of range: band {band}, amp {amp}")
    return band, amp


class WakeCircuit(SpiceCircuit):
    """The whole circuit, started from its disabled operating point."""

    # The start-up row is 40 ns, so a run to 62 ns leaves its 10 ns final window after it.
    START_NS = 62

    def wake(self, band, amp, tuning=None, nbias=None):
        """One start-up from sleep: the kept state, or nbias forced to a value in the disabled operating point."""
        if tuning is not None:
            self.tune(tuning)
        if nbias is not None:
            self.force_nbias(nbias)
        try:
            return self.start(band, amp)
        finally:
            if tuning is not None:
                self.tune(0.9)

    def short_sleep(self, band, amp, sleep):
        """A full start, a sleep of the given length, and a wake, in one run."""
        self._codes(band, amp)
        fall = self.ENABLE_AT + FIRST_START
        rise = fall + 100e-12 + sleep
        stop = rise + 50e-12 + AFTER_WAKE
        self.spice.command(f"alter @ven[pwl] = [ 0 0 {self.ENABLE_AT} 0 {self.ENABLE_AT + 100e-12} {self.vdd} "
                           f"{fall} {self.vdd} {fall + 100e-12} 0 {rise} 0 {rise + 100e-12} {self.vdd} ]")
        self.kick(0.65e-12 * 100e-6, self.ENABLE_AT + 50e-12, rise + 50e-12)
        record = self.transient(stop)
        record.enable_time = rise + 50e-12
        return record


DEAD_TANK = 1e-3             # peak differential over the final window, in V


def startup_ns(record):
    """Start-up time; a tank that never starts gives the run's length after the edge, a lower bound."""
    try:
        return measure.startup_time(record.time, record.tank, record.enable_time) * 1e9
    except MeasurementError:
        end = record.time[-1]
        final = record.tank[record.time >= end - 10e-9]
        if final.size == 0 or abs(final).max() >= DEAD_TANK:
            raise
        print(f"note: the tank did not start within {(end - record.enable_time) * 1e9:.1f} ns after the edge, "
              f"so that length is printed as a lower bound", flush=True)
        return (end - record.enable_time) * 1e9


def run(case, circuit, band, amp):
    """The figures of one wake case as (name, value) pairs, each as soon as it is known."""
    if case == "kept":
        yield "kept_error_mv", abs(circuit.kept_nbias - circuit.enabled_nbias) * 1e3
        yield "startup_ns", startup_ns(circuit.wake(band, amp))
    elif case in ("band_low", "band_high"):
        sign = -1 if case == "band_low" else 1
        forced = circuit.enabled_nbias + sign * KEEPER_BAND
        yield "nbias_forced_mv", forced * 1e3
        yield "startup_ns", startup_ns(circuit.wake(band, amp, nbias=forced))
    elif case == "vtune":
        for tuning in TUNING_ENDS:
            value = startup_ns(circuit.wake(band, amp, tuning=tuning))
            yield f"startup_{tuning * 1e3:.0f}mv_ns", value
            yield "startup_ns", value
    elif case == "settle":
        circuit.START_NS = SETTLE_NS
        record = circuit.wake(band, amp)
        final = measure.frequency(record.time, record.tank, periods=20)
        yield "freq_final_mhz", final / 1e6
        for delay in SETTLE_DELAYS:
            value = measure.frequency_from(record.time, record.tank, record.enable_time + delay * 1e-9)
            yield f"freq_err_{delay}ns_mhz", (value - final) / 1e6
    elif case.startswith("short_") and case[6:].isdigit() and int(case[6:]) in SHORT_SLEEPS:
        yield "startup_ns", startup_ns(circuit.short_sleep(band, amp, int(case[6:]) * 1e-9))
    else:
        raise WakeError(f"unknown wake case {case!r}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("wake failed: setup: give one case: kept, band_low, band_high, vtune, settle or short_NS", file=sys.stderr)
        return 2
    case = argv[0]
    try:
        corner = os.environ["SIGNOFF_CORNER"]
        band, amp = trimmed_codes(corner)
        circuit = WakeCircuit(Path.cwd(), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                              Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]),
                              force=case in ("band_low", "band_high"))
    except KeyError as error:
        print(f"wake failed: setup: {error.args[0]} is not set; run this through signoff", file=sys.stderr)
        return 2
    except (WakeError, SimulationError, OSError) as error:
        print(f"wake failed: setup: {error}", file=sys.stderr)
        return 2
    print(f"note: {case} at {corner}, band {band}, amp {amp}, nbias {circuit.enabled_nbias * 1e3:.2f} mV enabled, "
          f"{circuit.kept_nbias * 1e3:.2f} mV kept")
    try:
        for name, value in run(case, circuit, band, amp):
            print(f"{name} = {value:.6g}", flush=True)
    except (MeasurementError, SimulationError, WakeError) as error:
        print(f"wake failed: {case}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Supply pushing at the trimmed codes: the frequency at 0.9 V tuning against vdd."""
import os
import sys
from pathlib import Path

from . import measure
from .measure import MeasurementError
from .ngspice import SimulationError
from .trim import SpiceCircuit
from .wake import WakeError, trimmed_codes

STEP = 0.050                 # V either side of the corner's supply


def pushing(low, high, step=STEP):
    """MHz/V from the frequencies (Hz) at vdd - step and vdd + step."""
    for value in (low, high):
        measure.finite("frequency", value)
        if value <= 0:
            raise MeasurementError(f"frequency {value!r} is not positive")
    return (high - low) / (2 * step) / 1e6


class SupplyCircuit(SpiceCircuit):
    """The whole circuit with its supply, enable and trim pins moved together."""

    def frequency_at(self, supply, band, amp):
        nominal = self.vdd
        self.vdd = supply
        try:
            self.spice.command(f"alter @vsupply[pwl] = [ 0 {supply} 1 {supply} ]")
            record = self.oscillate(band, amp, settle=True)
        finally:
            self.vdd = nominal
        end = record.time[-1]
        return measure.frequency(record.time, record.tank), measure.amplitude(record.time, record.tank, end - 8e-9, end)


def run(circuit, band, amp):
    nominal = circuit.vdd
    frequencies = {}
    for supply in (nominal - STEP, nominal, nominal + STEP):
        frequencies[supply], amplitude = circuit.frequency_at(supply, band, amp)
        yield f"freq_{supply * 1e3:.0f}mv_mhz", frequencies[supply] / 1e6
        yield f"amp_{supply * 1e3:.0f}mv_mv", amplitude * 1e3
    value = pushing(frequencies[nominal - STEP], frequencies[nominal + STEP])
    yield "pushing_mhz_per_v", value
    yield "pushing_abs_mhz_per_v", abs(value)


def main():
    try:
        corner = os.environ["SIGNOFF_CORNER"]
        band, amp = trimmed_codes(corner)
        circuit = SupplyCircuit(Path.cwd(), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]))
    except KeyError as error:
        print(f"pushing failed: setup: {error.args[0]} is not set; run this through signoff", file=sys.stderr)
        return 2
    except (WakeError, SimulationError, OSError) as error:
        print(f"pushing failed: setup: {error}", file=sys.stderr)
        return 2
    print(f"note: {corner}, band {band}, amp {amp}, vtune 0.9 V, supply {circuit.vdd:g} V +- {STEP * 1e3:.0f} mV")
    try:
        for name, value in run(circuit, band, amp):
            print(f"{name} = {value:.6g}", flush=True)
    except (MeasurementError, SimulationError) as error:
        print(f"pushing failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Production trim: band code for 2.45 GHz at 0.9 V tuning, then amp code for 300 mV."""
import dataclasses
import math
import os
import sys
from pathlib import Path

from . import measure
from .measure import MeasurementError
from .ngspice import SimulationError, session

TARGET_HZ = 2.45e9
TARGET_AMPLITUDE = 0.300
MID_CODE = 8
FIT_CODES = (3, 12)
CODES = range(16)
UNITS_AT_CODE_0 = 11  # tail current is Iu (11 + amp code)

# DETECTOR
# det - detref at 300 mV peak differential and its slope, from the detector
# block bench at tt (signoff sim benches/blocks.toml detector_transfer --corner tt)
DETECTOR_AT_TARGET = 0.072839
DETECTOR_SLOPE = 0.36232
# about 60 to 450 mV of amplitude; below it the tank is taken as dead
DETECTOR_RANGE = (0.010, 0.135)


class TrimError(RuntimeError):
    def __init__(self, step, message):
        super().__init__(f"step {step}: {message}")
        self.step = step


@dataclasses.dataclass
class Record:
    """One run: differential tank and buffer voltages, detector reading, enable time."""
    time: object
    tank: object
    buffer: object
    detector: object
    enable_time: float


@dataclasses.dataclass
class Result:
    band_code: int
    amp_code: int
    untrimmed_err_mhz: float
    freq_err_mhz: float
    amp_mv: float
    det_mv: float
    buf_mv: float
    startup_ns: float
    predicted_code: float
    clamped: bool
    measured: dict

    def lines(self):
        names = ("untrimmed_err_mhz", "freq_err_mhz", "band_code", "amp_code", "amp_mv", "det_mv", "buf_mv", "startup_ns")
        return [f"{name} = {getattr(self, name):.6g}" for name in names]


# PROCEDURE

def amplitude_from_detector(reading):
    """Tank amplitude for a det - detref reading, from the detector's line at 300 mV."""
    low, high = DETECTOR_RANGE
    if not (math.isfinite(reading) and low <= reading <= high):
        raise MeasurementError(f"detector reading {reading * 1e3:.1f} mV is outside {low * 1e3:.0f} to {high * 1e3:.0f} mV")
    return TARGET_AMPLITUDE + (reading - DETECTOR_AT_TARGET) / DETECTOR_SLOPE


def amp_code_for(amplitude, code, other=None):
    """The amp code that moves the amplitude to the target.

    With one reading the amplitude is taken as proportional to the tail current.
    A second (amplitude, code) pair at least two codes away gives a line through
    both, since the pair leaves the current-limited regime at high current. Two
    readings one code apart, or a slope far from the proportional one, are not
    trusted, because their difference is mostly detector error.
    """
    if not (math.isfinite(amplitude) and amplitude > 0):
        raise MeasurementError(f"amplitude {amplitude!r} can't set the current")
    wanted = (UNITS_AT_CODE_0 + code) * TARGET_AMPLITUDE / amplitude - UNITS_AT_CODE_0
    if other is not None and abs(other[1] - code) >= 2:
        slope = (other[0] - amplitude) / (other[1] - code)
        proportional = amplitude / (UNITS_AT_CODE_0 + code)
        if 0.3 * proportional <= slope <= 3 * proportional:
            wanted = code + (TARGET_AMPLITUDE - amplitude) / slope
    return min(max(int(round(wanted)), CODES[0]), CODES[-1])


def predict_band(code_a, freq_a, code_b, freq_b):
    """Band code for the target, with 1/f^2 linear in the code. Returns (exact, clamped code, was clamped)."""
    for value in (freq_a, freq_b):
        measure.finite("frequency", value)
        if value <= 0:
            raise MeasurementError(f"frequency {value!r} is not positive")
    if code_a == code_b:
        raise MeasurementError("the fit needs two different codes")
    y_a, y_b = freq_a ** -2, freq_b ** -2
    slope = (y_b - y_a) / (code_b - code_a)
    if slope == 0:
        raise MeasurementError("the frequency does not move with the band code")
    exact = code_a + (TARGET_HZ ** -2 - y_a) / slope
    code = min(max(int(round(exact)), CODES[0]), CODES[-1])
    return exact, code, not (CODES[0] <= round(exact) <= CODES[-1])


def nearest(frequencies):
    """The code whose frequency lies nearest the target; the lower code on a tie."""
    if not frequencies:
        raise MeasurementError("no frequency to choose from")
    return min(sorted(frequencies), key=lambda code: abs(frequencies[code] - TARGET_HZ))


def neighbours(code):
    return [one for one in (code - 1, code, code + 1) if one in CODES]


def describe(reading):
    """A detector reading in words, with the amplitude it stands for when it is in range."""
    low, high = DETECTOR_RANGE
    if reading > high:
        return f"detector {reading * 1e3:.1f} mV, above range"
    if low <= reading:
        return f"detector {reading * 1e3:.1f} mV, {amplitude_from_detector(reading) * 1e3:.0f} mV amplitude"
    return f"detector {reading * 1e3:.1f} mV, below range"


def trim(circuit, report=None):
    """Run steps 1 to 6 against a circuit that has oscillate(band, amp) and start(band, amp).

    report(step, text), when given, is called after each run and each choice of codes.
    """
    measured = {}
    say = report or (lambda step, text: None)

    def frequency_at(step, band, amp):
        key = (band, amp)
        if key not in measured:
            try:
                record = circuit.oscillate(band, amp)
                measured[key] = measure.finite("frequency", measure.frequency(record.time, record.tank))
            except (MeasurementError, SimulationError) as error:
                raise TrimError(step, f"band {band}, amp {amp}: {error}") from error
            say(step, f"band {band}, amp {amp}: {measured[key] / 1e6:.2f} MHz")
        return measured[key]

    def reading_at(step, band, amp):
        try:
            record = circuit.oscillate(band, amp, settle=True)
            end = record.time[-1]
            reading = measure.mean(record.time, record.detector, end - 3e-9, end)
            frequency = measure.finite("frequency", measure.frequency(record.time, record.tank))
            measured.setdefault((band, amp), frequency)
        except (MeasurementError, SimulationError) as error:
            raise TrimError(step, f"band {band}, amp {amp}: {error}") from error
        say(step, f"band {band}, amp {amp}: {frequency / 1e6:.2f} MHz, {describe(reading)}")
        return reading

    def detector_at(step, band, amp):
        """Amplitude from the detector and the amp code it was read at.

        A reading above the detector's range is a tank far over its target, as at
        cold corners, so the amp code is halved until the reading comes into range.
        """
        reading = reading_at(step, band, amp)
        while reading > DETECTOR_RANGE[1] and amp > CODES[0]:
            amp //= 2
            reading = reading_at(step, band, amp)
        try:
            return amplitude_from_detector(reading), amp
        except MeasurementError as error:
            raise TrimError(step, f"band {band}, amp {amp}: {error}") from error

    # 1: amp preset at mid codes
    first, first_amp = detector_at(1, MID_CODE, MID_CODE)
    amp = amp_code_for(first, first_amp)
    untrimmed = measured[(MID_CODE, MID_CODE)]
    say(1, f"amp code {amp}")

    # 2, 3: two codes and the fit
    fit = [(code, frequency_at(2, code, amp)) for code in FIT_CODES]
    try:
        exact, predicted, clamped = predict_band(*fit[0], *fit[1])
    except MeasurementError as error:
        raise TrimError(3, str(error)) from error
    say(3, f"band code {exact:.2f} from the fit, band {predicted}{' after clamping' if clamped else ''}")

    # 4: the prediction and its neighbours
    band = nearest({code: frequency_at(4, code, amp) for code in neighbours(predicted)})
    say(4, f"band {band} nearest")

    # 5: amp code at the kept band, then the band again if the amp code moved
    # A move of two codes or more is read again, and the two readings at this band,
    # whose detector offset cancels, give a line for the final code.
    amplitude, read_amp = detector_at(5, band, amp)
    final_amp = amp_code_for(amplitude, read_amp)
    if abs(final_amp - read_amp) >= 2:
        second, second_amp = detector_at(5, band, final_amp)
        final_amp = amp_code_for(second, second_amp, (amplitude, read_amp))
    if final_amp != amp:
        amp = final_amp
        band = nearest({code: frequency_at(5, code, amp) for code in neighbours(band)})
    say(5, f"band {band}, amp code {amp}")

    # 6: start-up from the disabled state
    try:
        record = circuit.start(band, amp)
        end = record.time[-1]
        window = (end - 10e-9, end)
        startup = measure.startup_time(record.time, record.tank, record.enable_time)
        final_freq = measure.frequency(record.time, record.tank)
        tank = measure.amplitude(record.time, record.tank, *window)
        buffer = measure.swing(record.time, record.buffer, *window)
        reading = measure.mean(record.time, record.detector, end - 3e-9, end)
    except (MeasurementError, SimulationError) as error:
        raise TrimError(6, f"band {band}, amp {amp}: {error}") from error
    say(6, f"band {band}, amp {amp}: start-up {startup * 1e9:.1f} ns, {final_freq / 1e6:.2f} MHz, "
           f"tank {tank * 1e3:.0f} mV, buffer {buffer * 1e3:.0f} mV, detector {reading * 1e3:.1f} mV")

    return Result(band_code=band, amp_code=amp, untrimmed_err_mhz=(untrimmed - TARGET_HZ) / 1e6,
                  freq_err_mhz=(final_freq - TARGET_HZ) / 1e6, amp_mv=tank * 1e3, det_mv=reading * 1e3,
                  buf_mv=buffer * 1e3, startup_ns=startup * 1e9, predicted_code=exact, clamped=clamped,
                  measured=measured)


# CIRCUIT IN NGSPICE

def set_codes(spice, vdd, band, amp):
    """Band and amp pins through their sources vband0..3 and vamp0..3."""
    for index in range(4):
        spice.command(f"alter vband{index} dc = {vdd * (band >> index & 1)}")
        spice.command(f"alter vamp{index} dc = {vdd * (amp >> index & 1)}")


class SpiceCircuit:
    """The whole vco in one ngspice instance; codes and enable move by alter, so a mismatch sample stays put."""

    ENABLE_AT = 2e-9
    OSCILLATE_NS = 18
    SETTLE_NS = 30
    START_NS = 110

    def __init__(self, root, header, netlist, folder, vdd, spice=None, core=None, force=False):
        self.vdd = vdd
        self.folder = Path(folder)
        self.spice = spice or session(self.folder / "ngspice.log")

        # ngspice keeps a subcircuit's first definition, so a core given here wins over the netlist's
        lines = ["mysid trim", f".include {header}"] + ([f".include {core}"] if core else []) + [f".include {netlist}"]
        lines += [f".include {Path(root) / 'cells' / name}" for name in ("tank_coil.spice", "vco_core.spice", "vco.spice")]
        lines += [f".param band={MID_CODE} amp={MID_CODE} vtune_v=0.9 en0=1 ten={self.ENABLE_AT} kick_c=0 nbias_force=0",
                  f".include {Path(root) / 'benches' / 'drive.spice'}",
                  "ikick2 xdut.tankn xdut.tankp pulse(0 0 1 2p 2p 8p 1)",
                  ".save v(xdut.tankp) v(xdut.tankn) v(outp) v(outn) v(det) v(detref) v(xdut.nbias)",
                  ".options maxstep=5p"]
        # A forced nbias holds only in the transient's starting point; op ignores it.
        lines += [".ic v(xdut.nbias)={nbias_force}"] if force else []
        self.spice.circuit(lines + [".end"])

        # BIAS AT REST
        # Enabled, the mirror sets nbias; disabled, the keeper does, with nothing forced.
        self.spice.command("op")
        self.enabled_nbias = float(self.spice.vector("xdut.nbias")[0])
        self.spice.command("alter @ven[pwl] = [ 0 0 1 0 ]")
        self.spice.command("op")
        self.kept_nbias = float(self.spice.vector("xdut.nbias")[0])

    def _codes(self, band, amp):
        set_codes(self.spice, self.vdd, band, amp)

    def tune(self, tuning):
        # alterparam survives the reset that a forced start needs, where alter would not
        self.spice.command(f"alterparam vtune_v = {tuning:.6g}")
        self.spice.command("reset")

    def force_nbias(self, value):
        self.spice.command(f"alterparam nbias_force = {value:.6g}")
        self.spice.command("reset")

    def kick(self, charge, first, second=None):
        """The differential start-up imbalance: a 10 ps current pulse at each time given."""
        self.spice.command(f"alter @ikick[pulse] = [ 0 {charge / 10e-12} {first} 2e-12 2e-12 8e-12 1 ]")
        amplitude, when = (charge / 10e-12, second) if second is not None else (0, 1)
        self.spice.command(f"alter @ikick2[pulse] = [ 0 {amplitude} {when} 2e-12 2e-12 8e-12 1 ]")

    def transient(self, stop):
        self.spice.command("destroy all")
        self.spice.command(f"tran 5p {stop * 1e9:.4f}n")
        get = self.spice.vector
        return Record(time=get("time"), tank=get("xdut.tankp") - get("xdut.tankn"), buffer=get("outp") - get("outn"),
                      detector=get("det") - get("detref"), enable_time=self.ENABLE_AT + 50e-12)

    def _edge(self, before, after):
        edge = self.ENABLE_AT
        self.spice.command(f"alter @ven[pwl] = [ 0 {before} {edge} {before} {edge + 100e-12} {after} ]")

    def oscillate(self, band, amp, settle=False):
        # 150 mV across the 0.65 pF differential tank, with the enable high throughout
        self._codes(band, amp)
        self._edge(self.vdd, self.vdd)
        self.kick(0.65e-12 * 0.150, self.ENABLE_AT + 50e-12)
        return self.transient((self.SETTLE_NS if settle else self.OSCILLATE_NS) * 1e-9)

    def start(self, band, amp):
        # 100 uV across the 0.65 pF differential tank, about its kT/C noise, from the disabled operating point
        self._codes(band, amp)
        self._edge(0.0, self.vdd)
        self.kick(0.65e-12 * 100e-6, self.ENABLE_AT + 50e-12)
        return self.transient(self.START_NS * 1e-9)


def show(step, text):
    print(f"step {step}: {text}", flush=True)


def main():
    root = Path.cwd()
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        circuit = SpiceCircuit(root, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], folder,
                               float(os.environ["SIGNOFF_VDD"]))
    except KeyError as error:
        print(f"trim failed: setup: {error.args[0]} is not set; run this through signoff", file=sys.stderr)
        return 2
    except (SimulationError, OSError) as error:
        print(f"trim failed: setup: {error}", file=sys.stderr)
        return 2

    try:
        result = trim(circuit, report=show)
    except TrimError as error:
        print(f"trim failed: {error}", file=sys.stderr)
        return 1
    if result.clamped:
        print(f"note: the fit asked for band code {result.predicted_code:.2f}, clamped to the range")
    print(f"note: nbias {circuit.enabled_nbias * 1e3:.2f} mV enabled, {circuit.kept_nbias * 1e3:.2f} mV kept")
    print("\n".join(result.lines()), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

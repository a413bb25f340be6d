"""The Verilog-A core: its parameters from the drawn core at one corner, and its agreement with it."""
import math
import multiprocessing
import os
import shutil
import subprocess
import sys
import time as clock
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy

from . import measure
from .measure import MeasurementError
from .ngspice import SimulationError, session
from .trim import MID_CODE, SpiceCircuit, set_codes

FREQUENCY = 2.45e9
WORKING_AMPLITUDE = 0.150  # each side, 300 mV peak differential
SMALL_AMPLITUDE = 0.010
LARGE_AMPLITUDE = 0.225
TUNING = (0.2, 0.5, 0.9, 1.3, 1.6)
REFERENCE_TUNING = 0.9
CODES = range(16)
SETTLE_PERIODS = 6
READ_PERIODS = 4
PARAMETERS = "vco_core_model.spice"
SOURCE = Path(__file__).resolve().parents[2] / "model" / "vco_core.va"


class ModelError(RuntimeError):
    pass


# FITS

def phasor(time, value, frequency, start, periods):
    """Complex amplitude of the fundamental over whole periods from start."""
    stop = start + periods / frequency
    grid = numpy.linspace(start, stop, 200 * periods, endpoint=False)
    sampled = numpy.interp(grid, time, value)
    return 2.0 * numpy.mean(sampled * numpy.exp(-2j * math.pi * frequency * grid))


def limiting(v_limit, amplitude):
    """Negative conductance a side of tanh(vd / v_limit), per ampere of limit, at a peak of amplitude a side."""
    theta = numpy.linspace(0.0, 2.0 * math.pi, 721)[:-1]
    current = numpy.tanh(2.0 * amplitude * numpy.sin(theta) / v_limit)
    return 2.0 * numpy.mean(current * numpy.sin(theta)) / amplitude


def fit_pair(conductance):
    """v_limit, the limiting current and the loss a side from the conductance at three amplitudes.

    The pair is i_limit tanh(vd / v_limit), so the ratio of the two rises in conductance
    depends on v_limit alone. The size of either rise then gives i_limit, and any one
    amplitude the loss.
    """
    small, working, large = sorted(conductance)
    rise_low = conductance[working] - conductance[small]
    rise_high = conductance[large] - conductance[working]
    if not (rise_low > 0 and rise_high > 0):
        raise ModelError("the core's conductance does not rise with amplitude ("
                         + ", ".join(f"{conductance[a] * 1e3:.3f} mS at {a * 2e3:.0f} mV" for a in (small, working, large))
                         + "), so its limiting can't be fitted")
    wanted = rise_high / rise_low

    def ratio(v_limit):
        return ((limiting(v_limit, working) - limiting(v_limit, large))
                / (limiting(v_limit, small) - limiting(v_limit, working)))

    candidates = numpy.geomspace(0.005, 5.0, 400)
    misfit = [math.log(ratio(v_limit) / wanted) for v_limit in candidates]
    crossings = [index for index in range(len(candidates) - 1) if misfit[index] * misfit[index + 1] <= 0]
    if not crossings:
        raise ModelError(f"no v_limit gives the core's rise ratio {wanted:.3f}")
    low, high = candidates[crossings[0]], candidates[crossings[0] + 1]
    for _ in range(40):
        middle = math.sqrt(low * high)
        if (math.log(ratio(middle) / wanted) <= 0) == (misfit[crossings[0]] <= 0):
            low = middle
        else:
            high = middle
    best = float(math.sqrt(low * high))
    i_limit = rise_low / (limiting(best, small) - limiting(best, working))
    loss = conductance[working] + i_limit * limiting(best, working)
    return best, float(i_limit), float(loss)


def bits(code):
    return [code >> index & 1 for index in range(4)]


def fit_bank(values):
    """Value at code 0 and a weight for each bit, by least squares over the codes given."""
    codes = sorted(values)
    matrix = numpy.array([[1.0] + bits(code) for code in codes])
    solution, *_ = numpy.linalg.lstsq(matrix, numpy.array([values[code] for code in codes]), rcond=None)
    residual = matrix @ solution - numpy.array([values[code] for code in codes])
    return [float(value) for value in solution], float(numpy.max(numpy.abs(residual)))


def fit_tuning(values):
    """c_tune, v_middle and v_width of c(vt) = c_ref + c_tune (tanh((vt - vm) / vw) - tanh((0.9 - vm) / vw))."""
    tuning = numpy.array(sorted(values))
    capacitance = numpy.array([values[key] for key in sorted(values)])
    best = None
    for middle in numpy.linspace(0.0, 1.8, 91):
        for width in numpy.linspace(0.1, 1.5, 57):
            shape = numpy.tanh((tuning - middle) / width) - math.tanh((REFERENCE_TUNING - middle) / width)
            matrix = numpy.column_stack([numpy.ones_like(shape), shape])
            solution, *_ = numpy.linalg.lstsq(matrix, capacitance, rcond=None)
            error = float(numpy.max(numpy.abs(matrix @ solution - capacitance)))
            if best is None or error < best[0]:
                best = (error, float(solution[1]), float(middle), float(width))
    return best[1], best[2], best[3], best[0]


def fit_line(values):
    codes = numpy.array(sorted(values), dtype=float)
    slope, intercept = numpy.polyfit(codes, [values[int(code)] for code in codes], 1)
    return float(intercept), float(slope)


# TRANSISTOR BENCHES

PINS = """vsupply vdd 0 {vdd}
vground vss 0 0
ireference vdd iref 20u
ven en 0 {vdd}
vtuning vtune 0 0.9
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
vband3 band3 0 0
vamp0 amp0 0 0
vamp1 amp1 0 0
vamp2 amp2 0 0
vamp3 amp3 0 0"""
CORE = "xcore tankp tankn vtune band0 band1 band2 band3 amp0 amp1 amp2 amp3 en iref nbias vdd vss vco_core"


class CoreBench:
    """The core as simulated, alone, with its pins driven; one ngspice instance for every run."""

    def __init__(self, spice, root, header, netlist, vdd):
        self.spice, self.root, self.header, self.netlist, self.vdd = spice, Path(root), header, netlist, vdd

    def _load(self, title, body):
        lines = [title, f".include {self.header}", f".include {self.netlist}"] + PINS.splitlines() + body + [".end"]
        self.spice.circuit(lines)

    def _codes(self, band, amp):
        set_codes(self.spice, self.vdd, band, amp)

    def load_drive(self):
        # SINE DRIVE
        # One floating source across the tank, so the common mode finds its own level as in the
        # oscillator. Under drive it rises about 45 mV above the balanced point at tt, which two
        # grounded sources at that point would have held down.
        self._load("core drive", [CORE, f"vdrive tankp tankn dc 0 sin(0 {2 * WORKING_AMPLITUDE} {FREQUENCY} 0 0 0)",
                                  ".save v(tankp) v(tankn) i(vdrive) v(nbias) v(xcore.tail)", ".options maxstep=2p"])

    def levels(self):
        """Tank common mode, nbias and tail node, averaged over the read window of the last drive."""
        time = self.spice.vector("time")
        window = time >= SETTLE_PERIODS / FREQUENCY
        common = 0.5 * (self.spice.vector("tankp") + self.spice.vector("tankn"))
        return tuple(float(numpy.mean(value[window]))
                     for value in (common, self.spice.vector("nbias"), self.spice.vector("xcore.tail")))

    def admittance(self, band, amp, tuning, amplitude):
        """Conductance and capacitance a side at the fundamental, from the differential admittance."""
        self._codes(band, amp)
        self.spice.command(f"alter vtuning dc = {tuning}")
        self.spice.command(f"alter @vdrive[sin] = [ 0 {2 * amplitude} {FREQUENCY} 0 0 0 ]")
        self.spice.command("destroy all")
        stop = (SETTLE_PERIODS + READ_PERIODS) / FREQUENCY
        self.spice.command(f"tran 2p {stop:.6g}")
        time = self.spice.vector("time")
        start = SETTLE_PERIODS / FREQUENCY
        voltage = phasor(time, self.spice.vector("tankp") - self.spice.vector("tankn"), FREQUENCY, start, READ_PERIODS)
        current = -phasor(time, self.spice.vector("vdrive#branch"), FREQUENCY, start, READ_PERIODS)
        value = 2 * current / voltage
        return float(value.real), float(value.imag / (2 * math.pi * FREQUENCY))

    def tail_currents(self, tail_level):
        """The tail alone, from its schematic, with its output held at its mean level under the working drive."""
        lines = ["tail alone", f".include {self.header}", f".include {self.root / 'cells' / 'vco_tail.spice'}"]
        lines += PINS.splitlines() + ["xtail tail nbias varbias iref en amp0 amp1 amp2 amp3 vdd vss vco_tail",
                                      f"vhold tail 0 {tail_level}", ".end"]
        self.spice.circuit(lines)
        currents = {}
        for code in CODES:
            self._codes(MID_CODE, code)
            self.spice.command("op")
            currents[code] = -float(self.spice.vector("vhold#branch")[0])
        return currents


# PARAMETER FIT

def drive_bands(bench, codes):
    bench.load_drive()
    return {code: bench.admittance(code, MID_CODE, REFERENCE_TUNING, WORKING_AMPLITUDE) for code in codes}


def drive_rest(bench):
    """Levels under the working drive, tuning and pair drives at mid codes, then the tail alone."""
    bench.load_drive()
    bench.admittance(MID_CODE, MID_CODE, REFERENCE_TUNING, WORKING_AMPLITUDE)
    found = {"levels": bench.levels(), "tuning": {}, "pair": {}}
    for tuning in TUNING:
        if tuning != REFERENCE_TUNING:
            found["tuning"][tuning] = bench.admittance(MID_CODE, MID_CODE, tuning, WORKING_AMPLITUDE)[1]
    for amplitude in (SMALL_AMPLITUDE, LARGE_AMPLITUDE):
        found["pair"][amplitude] = bench.admittance(MID_CODE, MID_CODE, REFERENCE_TUNING, amplitude)[0]
    found["tail"] = bench.tail_currents(found["levels"][2])
    return found


def fit(bands, rest, report=print):
    common, nbias, tail_level = rest["levels"]
    report(f"note: under the working drive, tank common mode {common * 1e3:.1f} mV, nbias {nbias * 1e3:.1f} mV, "
           f"tail {tail_level * 1e3:.1f} mV")
    band_g = {code: value[0] for code, value in bands.items()}
    band_c = {code: value[1] for code, value in bands.items()}
    for code in CODES:
        report(f"note: band {code} at {REFERENCE_TUNING} V, {band_c[code] * 1e15:.2f} fF and {band_g[code] * 1e6:.1f} uS a side")
    tune_c = {REFERENCE_TUNING: band_c[MID_CODE], **rest["tuning"]}
    for tuning, value in sorted(rest["tuning"].items()):
        report(f"note: band {MID_CODE} at {tuning} V, {value * 1e15:.2f} fF a side")
    pair = {WORKING_AMPLITUDE: band_g[MID_CODE], **rest["pair"]}
    for amplitude, value in sorted(rest["pair"].items()):
        report(f"note: band {MID_CODE} at {amplitude * 2e3:.0f} mV, {value * 1e6:.1f} uS a side")
    tail = rest["tail"]
    i_code0, i_step = fit_line(tail)
    report(f"note: tail alone {tail[0] * 1e6:.1f} to {tail[15] * 1e6:.1f} uA, "
           f"{i_code0 * 1e6:.2f} uA + {i_step * 1e6:.3f} uA a code")

    v_limit, i_limit, loss_mid = fit_pair(pair)
    limit = i_limit * limiting(v_limit, WORKING_AMPLITUDE)
    (c_fixed, *c_bits), c_residual = fit_bank(band_c)
    (g_fixed, *g_bits), _ = fit_bank({code: value + limit for code, value in band_g.items()})
    c_tune, v_middle, v_width, tune_residual = fit_tuning(tune_c)
    limit_ratio = i_limit / (i_code0 + i_step * MID_CODE)
    report(f"note: bank fit within {c_residual * 1e15:.3f} fF, tuning fit within {tune_residual * 1e15:.3f} fF, "
           f"pair limits at {i_limit * 1e6:.1f} uA ({limit_ratio:.3f} of the tail) over {v_limit * 1e3:.1f} mV, "
           f"linear term at mid codes {loss_mid * 1e6:.1f} uS a side")
    return dict(c_fixed=c_fixed, c_bit0=c_bits[0], c_bit1=c_bits[1], c_bit2=c_bits[2], c_bit3=c_bits[3],
                c_tune=c_tune, v_middle=v_middle, v_width=v_width, v_reference=REFERENCE_TUNING,
                g_fixed=g_fixed, g_bit0=g_bits[0], g_bit1=g_bits[1], g_bit2=g_bits[2], g_bit3=g_bits[3],
                v_limit=v_limit, limit_ratio=limit_ratio, i_code0=i_code0, i_step=i_step,
                v_common=common, v_nbias=nbias)


def write_parameters(parameters, path, corner):
    values = " ".join(f"{name}={value:.6g}" for name, value in parameters.items())
    path.write_text(f"* vco_core_va parameters at {corner}, written by python/mysid/model.py\n"
                    f".model vco_core_fit vco_core_va {values}\n"
                    ".subckt vco_core tankp tankn vtune band0 band1 band2 band3 amp0 amp1 amp2 amp3 en iref nbias vdd vss\n"
                    "ncore tankp tankn vtune band0 band1 band2 band3 amp0 amp1 amp2 amp3 en iref nbias vdd vss vco_core_fit\n"
                    ".ends vco_core\n")


def compile_model(folder):
    if shutil.which("openvaf") is None:
        raise ModelError("openvaf is not installed, so the Verilog-A core can't be compiled")
    target = Path(folder) / "vco_core.osdi"
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    if result.returncode != 0 or not target.exists():
        raise ModelError(f"openvaf failed on {SOURCE.name}: {(result.stderr or result.stdout).strip()[-300:]}")
    return target


# MODEL IN THE WHOLE CIRCUIT

class ModelCircuit(SpiceCircuit):
    """The whole vco with the Verilog-A core in place of the transistors."""

    def __init__(self, root, header, netlist, folder, vdd, parameters, osdi, spice=None):
        spice = spice or session(Path(folder) / "ngspice.log")
        spice.command(f"osdi {osdi}")
        super().__init__(root, header, netlist, folder, vdd, spice=spice, core=parameters)


def fitted(root, corner):
    """Header, netlist, parameters and supply of the model bench's run at a corner (make model)."""
    run = Path(root) / "build" / "model" / "spec" / "model" / corner
    header, netlist, parameters = run / "header.spice", run / "cells.spice", run / PARAMETERS
    missing = [path for path in (header, netlist, parameters) if not path.exists()]
    if missing:
        raise ModelError(f"no model parameters at {corner} ({missing[0]} is missing); run 'make model' first")
    supplies = [line.split("=", 1)[1] for line in header.read_text().splitlines() if line.startswith(".param vdd=")]
    if not supplies:
        raise ModelError(f"{header} gives no supply")
    return header, netlist, parameters, float(supplies[0])


def circuit_for(root, corner, folder):
    """The model at a corner, from the model bench's run folder there."""
    header, netlist, parameters, vdd = fitted(root, corner)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return ModelCircuit(root, header, netlist, folder, vdd, parameters, compile_model(folder))


# AGREEMENT

def frequencies(circuit, codes, amp=MID_CODE):
    found = {}
    for code in codes:
        record = circuit.oscillate(code, amp)
        found[code] = measure.finite("frequency", measure.frequency(record.time, record.tank))
    return found


def start_figures(circuit):
    record = circuit.start(MID_CODE, MID_CODE)
    end = record.time[-1]
    startup = measure.startup_time(record.time, record.tank, record.enable_time)
    return startup, measure.amplitude(record.time, record.tank, end - 10e-9, end)


def work(task):
    """One share of the transistor runs, in its own process and ngspice instance."""
    name, argument, root, header, netlist, folder, vdd = task
    spice = session(Path(folder) / f"ngspice_{name}.log")
    began = clock.monotonic()
    if name.startswith("bands"):
        result = drive_bands(CoreBench(spice, root, header, netlist, vdd), argument)
    elif name == "rest":
        result = drive_rest(CoreBench(spice, root, header, netlist, vdd))
    elif name.startswith("oscillate"):
        result = frequencies(SpiceCircuit(root, header, netlist, folder, vdd, spice=spice), argument)
    else:
        result = start_figures(SpiceCircuit(root, header, netlist, folder, vdd, spice=spice))
    return result, clock.monotonic() - began


def main():
    try:
        root = Path.cwd()
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as error:
        print(f"model: {error.args[0]} is not set; run this through signoff", file=sys.stderr)
        return 2

    # TRANSISTOR RUNS
    # Six processes share the drives and the whole-circuit runs, so the bench stays within its
    # time limit while the trims hold the other cores.
    low, high = list(CODES[:8]), list(CODES[8:])
    tasks = [("bands_low", low), ("bands_high", high), ("rest", None), ("oscillate_low", low),
             ("oscillate_high", high), ("start", None)]
    try:
        with ProcessPoolExecutor(len(tasks), mp_context=multiprocessing.get_context("spawn")) as pool:
            done = dict(zip([name for name, _ in tasks],
                            pool.map(work, [(name, argument, root, header, netlist, folder, vdd) for name, argument in tasks])))
        results = {name: value for name, (value, _) in done.items()}
        transistor_seconds = sum(done[name][1] for name in ("oscillate_low", "oscillate_high"))

        # FIT, THEN THE MODEL IN THE SAME CIRCUIT
        parameters = fit({**results["bands_low"], **results["bands_high"]}, results["rest"],
                         report=lambda line: print(line, flush=True))
        write_parameters(parameters, folder / PARAMETERS, corner)
        spice = session(folder / "ngspice.log")
        model = ModelCircuit(root, header, netlist, folder, vdd, folder / PARAMETERS, compile_model(folder), spice=spice)
        began = clock.monotonic()
        model_freq = frequencies(model, CODES)
        model_seconds = clock.monotonic() - began
        model_start = start_figures(model)
    except (ModelError, SimulationError, MeasurementError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1

    transistor_freq = {**results["oscillate_low"], **results["oscillate_high"]}
    transistor_start = results["start"]
    for code in CODES:
        print(f"note: band {code}, transistors {transistor_freq[code] / 1e6:.2f} MHz, model {model_freq[code] / 1e6:.2f} MHz")
    errors = {code: 100 * (model_freq[code] - transistor_freq[code]) / transistor_freq[code] for code in CODES}
    worst = max(errors, key=lambda code: abs(errors[code]))
    print(f"note: largest frequency error at band code {worst}, {errors[worst]:+.3f} %")
    print(f"note: 16 frequency runs took {transistor_seconds:.1f} s on the transistors and {model_seconds:.1f} s on the model")
    print(f"freq_err_pct = {abs(errors[worst]):.6g}")
    print(f"model_amp_mv = {model_start[1] * 1e3:.6g}")
    print(f"transistor_amp_mv = {transistor_start[1] * 1e3:.6g}")
    print(f"model_startup_ns = {model_start[0] * 1e9:.6g}")
    print(f"transistor_startup_ns = {transistor_start[0] * 1e9:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

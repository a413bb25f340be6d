"""Command line of the production trim."""
import argparse
import importlib
import re
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

from . import trim as procedure
from .ngspice import SimulationError

LIMITS = Path("signoff") / "vco.limits.toml"
CONFIG = Path("signoff") / "vco.toml"
USAGE = "python -m mysid trim --corner CORNER [--model]"
STEP_LINE = re.compile(r"step (\d): ")
FAILED_LINE = re.compile(r"trim failed: (setup|step \d): ")
FIGURE_LINE = re.compile(r"\w+ = \S+$")
POLL_SECONDS = 0.5


class Failure(Exception):
    """A trim that stopped, at "setup" or at "step N"."""

    def __init__(self, where, message):
        super().__init__(f"{where}: {' '.join(str(message).split())}")
        self.where = where

    @property
    def status(self):
        return 2 if self.where == "setup" else 1


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise Failure("setup", f"{message} (usage: {USAGE})")


def project_root():
    for folder in (Path.cwd(), *Path.cwd().parents):
        if (folder / CONFIG).is_file():
            return folder
    raise Failure("setup", f"no {CONFIG} here or above; run this inside the project")


def corner_names(root):
    try:
        with open(root / LIMITS, "rb") as file:
            limits = tomllib.load(file)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise Failure("setup", f"can't read the corners from {LIMITS}: {error}") from error
    names = [corner["name"] for corner in limits.get("corner", [])]
    if not names:
        raise Failure("setup", f"{LIMITS} names no corner")
    return names


# VERILOG-A MODEL

class Guarded:
    """A model circuit whose own run errors reach the procedure as simulation errors, so that they name their step."""

    def __init__(self, circuit, error):
        self.circuit = circuit
        self.error = error

    def oscillate(self, band, amp, settle=False):
        try:
            return self.circuit.oscillate(band, amp, settle=settle)
        except self.error as error:
            raise SimulationError(str(error)) from error

    def start(self, band, amp):
        try:
            return self.circuit.start(band, amp)
        except self.error as error:
            raise SimulationError(str(error)) from error


def run_model(root, corner):
    try:
        model = importlib.import_module(f"{__package__}.model")
    except ImportError as error:
        raise Failure("setup", f"the Verilog-A model can't be loaded: {error}") from error
    try:
        circuit = model.circuit_for(root, corner, root / "build" / "trim" / f"{corner}-model")
    except model.ModelError as error:
        raise Failure("setup", error) from error

    try:
        result = procedure.trim(Guarded(circuit, model.ModelError), report=procedure.show)
    except procedure.TrimError as error:
        raise Failure(f"step {error.step}", str(error).split(": ", 1)[1]) from error
    print("\n".join(result.lines()), flush=True)


# TRANSISTORS THROUGH SIGNOFF

class Follower:
    """Prints the step and figure lines of the bench as its command.log grows."""

    def __init__(self, path):
        self.path = path
        self.position = 0
        self.partial = b""
        self.step = None
        self.failure = None
        self.figures = 0
        self.last = ""

    def read(self, final=False):
        try:
            with open(self.path, "rb") as file:
                file.seek(0, 2)
                if file.tell() < self.position:
                    self.position, self.partial = 0, b""
                file.seek(self.position)
                chunk = file.read()
                self.position = file.tell()
        except FileNotFoundError:
            return
        lines = (self.partial + chunk).split(b"\n")
        self.partial = b"" if final else lines.pop()
        for line in lines:
            self.line(line.decode(errors="replace").rstrip())

    def line(self, text):
        if not text.strip():
            return
        if step := STEP_LINE.match(text):
            self.step = int(step[1])
            print(text, flush=True)
        elif failed := FAILED_LINE.match(text):
            self.failure = Failure(failed[1], text[failed.end():])
        elif FIGURE_LINE.match(text):
            self.figures += 1
            print(text, flush=True)
        elif not text.startswith("note: "):
            self.last = text


def signoff_message(log, corner):
    """The fault that signoff gave for the bench, or else its last line."""
    try:
        lines = [line.strip() for line in log.read_text(errors="replace").splitlines() if line.strip()]
    except OSError:
        lines = []
    faults = [line for line in lines if line.startswith(f"trim {corner}:")]
    return (faults or lines or ["signoff printed nothing"])[0 if faults else -1]


def run_transistors(root, corner):
    if shutil.which("signoff") is None:
        raise Failure("setup", "signoff is not on PATH, so the transistor trim can't run (--model runs the Verilog-A model)")
    out = Path("build") / "trim" / corner
    folder = root / out
    log = folder.with_name(f"{corner}.log")
    command_log = folder / "spec" / "trim" / corner / "command.log"
    folder.parent.mkdir(parents=True, exist_ok=True)
    # An old command.log would be followed until signoff empties the folder.
    command_log.unlink(missing_ok=True)

    follower = Follower(command_log)
    command = ["signoff", "sim", str(CONFIG), "trim", "--corner", corner, "--samples", "0", "--out", str(out)]
    with open(log, "w") as output:
        process = subprocess.Popen(command, cwd=root, stdout=output, stderr=subprocess.STDOUT)
        try:
            while process.poll() is None:
                follower.read()
                time.sleep(POLL_SECONDS)
        finally:
            if process.poll() is None:
                process.terminate()
                process.wait()
    follower.read(final=True)

    if follower.failure:
        raise follower.failure
    where = f"step {follower.step}" if follower.step else "setup"
    if process.returncode != 0:
        raise Failure(where, f"signoff sim exited with status {process.returncode}: {signoff_message(log, corner)}")
    if follower.figures == 0:
        reason = follower.last or signoff_message(log, corner)
        raise Failure(where, f"the trim bench gave no figures: {reason} (see {out / 'spec' / 'trim' / corner / 'command.log'})")


# COMMAND LINE

def main(argv=None):
    parser = Parser(prog="python -m mysid", description="Production trim of the mysid-tank VCO.")
    commands = parser.add_subparsers(dest="command", required=True, parser_class=Parser)
    command = commands.add_parser("trim", help="run the trim at one corner and print each step")
    command.add_argument("--corner", required=True, help="a corner of signoff/vco.limits.toml")
    command.add_argument("--model", action="store_true", help="trim the Verilog-A model of the core in-process")
    try:
        arguments = parser.parse_args(argv)
        root = project_root()
        names = corner_names(root)
        if arguments.corner not in names:
            raise Failure("setup", f"no corner named '{arguments.corner}'; the corners are {', '.join(names)}")
        (run_model if arguments.model else run_transistors)(root, arguments.corner)
    except Failure as failure:
        sys.stdout.flush()
        print(f"trim failed: {failure}", file=sys.stderr)
        return failure.status
    except KeyboardInterrupt:
        print("trim failed: stopped by the user", file=sys.stderr)
        return 130
    return 0

"""One libngspice process, driven through ctypes."""
import ctypes
import os
import re

import numpy

LIBRARY = "/usr/local/lib/libngspice.so"
ERROR = re.compile(r"^stderr\s+(Error|ERROR|Fatal)|simulation\(s\) aborted|Timestep too small|"
                   r"no such vector|Unable to open|is not a valid|Undefined parameter|singular matrix", re.I)


class SimulationError(RuntimeError):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p), ("length", ctypes.c_int)]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class NgSpice:
    """A shared ngspice instance. Only one can live in a process."""

    def __init__(self, library=None, log=None):
        self.lines = []
        self.log = log
        self.exited = None
        self._library = ctypes.CDLL(library or os.environ.get("MYSID_NGSPICE", LIBRARY))
        self._callbacks = (_SEND_CHAR(self._on_char), _SEND_STAT(lambda *_: 0),
                           _EXIT(self._on_exit), _RUNNING(lambda *_: 0))
        self._library.ngSpice_Init.argtypes = [_SEND_CHAR, _SEND_STAT, _EXIT, ctypes.c_void_p, ctypes.c_void_p,
                                               _RUNNING, ctypes.c_void_p]
        self._library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._library.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        self._library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self._library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self._library.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2], None, None,
                                   self._callbacks[3], None)

    def _on_char(self, text, _identity, _user):
        line = text.decode(errors="replace")
        self.lines.append(line)
        if self.log:
            self.log.write(line + "\n")
        return 0

    def _on_exit(self, status, _unload, _quit, _identity, _user):
        self.exited = status
        return 0

    def _errors(self, since):
        return [line for line in self.lines[since:] if ERROR.search(line)]

    def command(self, text):
        since = len(self.lines)
        status = self._library.ngSpice_Command(text.encode())
        errors = self._errors(since)
        if status != 0 or errors or self.exited is not None:
            raise SimulationError(f"ngspice failed on '{text}': {'; '.join(errors) or f'status {status}'}")

    def circuit(self, lines):
        since = len(self.lines)
        encoded = [line.encode() for line in lines] + [None]
        array = (ctypes.c_char_p * len(encoded))(*encoded)
        status = self._library.ngSpice_Circ(array)
        errors = self._errors(since)
        if status != 0 or errors or self.exited is not None:
            raise SimulationError(f"ngspice could not load the circuit: {'; '.join(errors) or f'status {status}'}")

    def vector(self, name):
        info = self._library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length <= 0:
            raise SimulationError(f"ngspice has no real vector {name}")
        length = info.contents.length
        return numpy.ctypeslib.as_array(info.contents.real, shape=(length,)).copy()


def session(log_path):
    """An instance with the settings every run here uses: one thread, HSPICE-compatible parsing."""
    spice = NgSpice(log=open(log_path, "w"))
    for command in ("set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck"):
        spice.command(command)
    return spice

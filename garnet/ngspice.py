# ------------------------------------------------------------------------------
# ngspice.py    batch runs and library sessions of ngspice
# ------------------------------------------------------------------------------

import ctypes
import ctypes.util
import os
import re
import subprocess
from pathlib import Path


class NgspiceError(Exception):
    pass


# ------------------------------------------------------------------------------
# Kit setup
# ------------------------------------------------------------------------------

# The shell may name another kit in PDK, so the project's kit is fixed here.
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK = "ihp-sg13g2"
KIT_NGSPICE = PDK_ROOT / PDK / "libs.tech" / "ngspice"
KIT_MODELS = KIT_NGSPICE / "models"

TYPICAL_LIBS = (
    f".lib {KIT_MODELS}/cornerMOShv.lib mos_tt\n"
    f".lib {KIT_MODELS}/cornerRES.lib res_typ\n"
    f".lib {KIT_MODELS}/cornerCAP.lib cap_typ\n"
)


def kit_init_lines():
    """The kit's .spiceinit commands with one solver thread."""
    path = KIT_NGSPICE / ".spiceinit"
    if not path.is_file():
        raise NgspiceError(f"kit init file {path} not found")
    lines = []
    for line in path.read_text().splitlines():
        line = line.strip().replace("$PDK_ROOT", str(PDK_ROOT)).replace("$PDK", PDK)
        if line and not line.startswith("*"):
            lines.append(line)
    lines.append("set num_threads=1")
    return lines


def init_lines():
    """Init commands of the surrounding sign-off run, else the kit's."""
    folder = os.environ.get("SPICE_USERINIT_DIR")
    if folder and (Path(folder) / ".spiceinit").is_file():
        lines = []
        for line in (Path(folder) / ".spiceinit").read_text().splitlines():
            line = line.strip()
            if line and not line.startswith("*"):
                lines.append(line)
        if not any(re.match(r"set\s+num_threads\s*=\s*1\b", line) for line in lines):
            lines.append("set num_threads=1")
        return lines
    return kit_init_lines()


def write_spiceinit(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(kit_init_lines()) + "\n")


def top_level_text(path):
    """A top-level deck without its includes, for a deck whose netlist already holds the cells."""
    path = Path(path)
    if not path.is_file():
        raise NgspiceError(f"{path} not found")
    lines = [line for line in path.read_text().splitlines()
             if not line.strip().lower().startswith((".inc", ".lib"))]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Log screening
# ------------------------------------------------------------------------------
# ngspice goes on after a failed operating point by a transient op, and after
# many errors it still exits 0, so its log is read for both. A nodeset on a
# net that the netlist lacks is dropped with only a warning, which is how an
# extracted block loses a start guess, so it counts as a failure too.

FAILURE_PATTERNS = (
    re.compile(r"transient op", re.IGNORECASE),
    re.compile(r"source stepping failed", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"\berror\b", re.IGNORECASE),
    re.compile(r"no such (command|device|vector)", re.IGNORECASE),
    re.compile(r"simulation interrupted", re.IGNORECASE),
    re.compile(r"measure.*failed", re.IGNORECASE),
    re.compile(r"nodeset on non-existent node", re.IGNORECASE),
)


def failures(lines):
    found = []
    for line in lines:
        if any(pattern.search(line) for pattern in FAILURE_PATTERNS):
            found.append(line.strip())
    return found


# ------------------------------------------------------------------------------
# Batch runs
# ------------------------------------------------------------------------------

def run_batch(deck, folder=None, check=True):
    """Runs a deck with ngspice -b in its folder and returns the log text."""
    deck = Path(deck)
    folder = Path(folder) if folder else deck.parent
    write_spiceinit(folder)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK_ROOT=str(PDK_ROOT), PDK=PDK)
    try:
        result = subprocess.run(["ngspice", "-b", str(deck.resolve())], cwd=folder,
                                env=environment, capture_output=True, text=True)
    except FileNotFoundError:
        raise NgspiceError("ngspice is not installed") from None
    log = result.stdout + result.stderr
    (folder / (deck.stem + ".log")).write_text(log)
    if check:
        if result.returncode != 0:
            raise NgspiceError(f"ngspice exited {result.returncode} on {deck.name}:\n{log[-2000:]}")
        found = failures(log.splitlines())
        if found:
            raise NgspiceError(f"ngspice failed on {deck.name}: " + " | ".join(found[:5]))
    return log


# ------------------------------------------------------------------------------
# Library session
# ------------------------------------------------------------------------------

class _VectorInfo(ctypes.Structure):
    _fields_ = [("name",      ctypes.c_char_p),
                ("type",      ctypes.c_int),
                ("flags",     ctypes.c_short),
                ("real_data", ctypes.POINTER(ctypes.c_double)),
                ("complex",   ctypes.c_void_p),
                ("length",    ctypes.c_int)]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                         ctypes.c_int, ctypes.c_void_p)


class Session:
    """One ngspice circuit held in libngspice, driven command by command.

    The shared library is used rather than ngspice in pipe mode because
    commands return only when done and vectors come back as numbers, so no
    console text has to be parsed for values. The library holds one circuit
    per process, so a process opens one session.
    """

    def __init__(self, log_path=None):
        name = ctypes.util.find_library("ngspice") or "libngspice.so.0"
        try:
            self.library = ctypes.CDLL(name)
        except OSError as error:
            raise NgspiceError(f"libngspice can't be loaded: {error}") from None
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.output = []
        self.exited = None
        self.log = open(log_path, "w") if log_path else None

        # keep the callbacks referenced for the life of the library
        self._send_char = _SEND_CHAR(self._on_char)
        self._send_stat = _SEND_STAT(lambda text, ident, user: 0)
        self._exit = _EXIT(self._on_exit)
        if self.library.ngSpice_Init(self._send_char, self._send_stat, self._exit,
                                     None, None, None, None) != 0:
            raise NgspiceError("libngspice did not initialise")
        for line in init_lines():
            self.command(line)

    def _on_char(self, text, ident, user):
        line = text.decode("utf-8", "replace")
        self.output.append(line)
        if self.log:
            self.log.write(line + "\n")
        return 0

    def _on_exit(self, status, unload, quit_request, ident, user):
        self.exited = status
        return 0

    def command(self, text):
        """Runs one command and raises on any error it printed."""
        self.output = []
        if self.log:
            self.log.write(f"> {text}\n")
        self.library.ngSpice_Command(text.encode())
        if self.exited is not None:
            raise NgspiceError(f"ngspice quit with status {self.exited} on '{text}'")
        found = failures(line for line in self.output if not line.startswith("stdout Note: No compatibility"))
        if found:
            raise NgspiceError(f"'{text}' failed: " + " | ".join(found[:5]))
        return list(self.output)

    def load(self, deck):
        self.command(f"source {Path(deck).resolve()}")

    def vector(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or info.contents.length < 1 or not info.contents.real_data:
            raise NgspiceError(f"vector {name} is missing after '{self.plot()}'")
        return [info.contents.real_data[index] for index in range(info.contents.length)]

    def plot(self):
        name = self.library.ngSpice_CurPlot()
        return name.decode() if name else ""

    def voltages(self, nodes):
        """Voltage of each node at the last point of the current plot."""
        return [self.vector(f"v({node})")[-1] for node in nodes]

    def operating_point(self, *nodes):
        """Solves one operating point and returns the node voltages."""
        self.command("op")
        if not self.plot().startswith("op"):
            raise NgspiceError(f"op left plot '{self.plot()}' current")
        values = self.voltages(nodes)
        self.command("destroy all")
        return values

    def sweep(self, source, start, stop, steps, *nodes):
        """DC sweep of a source or TEMP in equal steps, each node's voltage at every point.

        Each point starts from the one before, so the end is reached by
        continuation from the start. A sweep that stops early raises.
        """
        if steps < 1:
            raise NgspiceError(f"a sweep of {source} needs at least one step")
        step = (stop - start) / steps
        self.command(f"dc {source} {start:.9g} {stop:.9g} {step:.9g}")
        if not self.plot().startswith("dc"):
            raise NgspiceError(f"dc left plot '{self.plot()}' current")
        points = len(self.vector(f"v({nodes[0]})"))
        if points != steps + 1:
            raise NgspiceError(f"dc {source} {start:.9g} to {stop:.9g} gave {points} of {steps + 1} points")
        values = [self.vector(f"v({node})") for node in nodes]
        self.command("destroy all")
        return values

    def close(self):
        if self.log:
            self.log.close()
            self.log = None

"""ngspice as a library in this process"""

import ctypes
import os
import pickle
import sys
import traceback
from pathlib import Path

from laoclockgen import spice

LIBRARY = "libngspice.so.0"

# ngSpice_Command cuts a longer command short without a word: a PWL altered by one was left flat
COMMAND_MAX = 1000

_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_CONTROLLED_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                                    ctypes.c_void_p)
_BACKGROUND = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class SharedNgspice:
    """The one ngspice of this process; commands run in the calling thread and return what it printed.

    ngspice keeps its circuit in global state, so a process holds one session. A fork takes a copy
    of that state, the kit's OSDI devices included, which a snapshot (snsave, snload) does not.
    """

    _taken = False

    def __init__(self, folder, log_path):
        if SharedNgspice._taken:
            raise spice.SimulationError("this process already holds an ngspice session")
        SharedNgspice._taken = True
        self.folder = Path(folder)
        self.log = open(log_path, "w")
        self.printed = []
        self.exit_status = None
        try:
            library = ctypes.CDLL(LIBRARY)
        except OSError as error:
            raise spice.SimulationError(f"cannot load {LIBRARY}: {error}") from None
        self.library = library
        library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        library.ngSpice_Command.restype = ctypes.c_int
        # the callbacks must outlive the library's use of them
        self.callbacks = (_SEND_CHAR(self._print), _SEND_STAT(self._status), _CONTROLLED_EXIT(self._exit),
                          _BACKGROUND(self._background))
        status = library.ngSpice_Init(self.callbacks[0], self.callbacks[1], self.callbacks[2], None, None,
                                      self.callbacks[3], None)
        if status != 0:
            raise spice.SimulationError(f"ngSpice_Init returned {status}")

        # the settings that a batch run reads from .spiceinit beside its deck
        spice.write_spiceinit(self.folder)
        settings = [line.strip() for line in (self.folder / ".spiceinit").read_text().splitlines()]
        self.send([line for line in settings if line and not line.startswith("*")])

    def _print(self, text, _identity, _user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.printed.append(line + "\n")
        return 0

    def _status(self, _text, _identity, _user):
        return 0

    def _exit(self, status, _unload, _quit, _identity, _user):
        self.exit_status = status
        return 0

    def _background(self, _running, _identity, _user):
        return 0

    def send(self, commands):
        """Run COMMANDS and return what ngspice printed for them."""
        if self.exit_status is not None:
            raise spice.SimulationError(f"ngspice has ended with status {self.exit_status}; see {self.log.name}")
        self.printed = []
        long = [command for command in commands if len(command) > COMMAND_MAX]
        if long:
            raise spice.SimulationError(f"a command of {len(long[0])} characters is over the "
                                        f"{COMMAND_MAX} that ngspice takes whole: {long[0][:80]} ...")
        refused = None
        for command in commands:
            self.log.write(f"> {command[:160]}{' ...' if len(command) > 160 else ''}\n")
            if self.library.ngSpice_Command(command.encode()) != 0:
                refused = command
                break
            if self.exit_status is not None:
                break
        text = "".join(self.printed)
        self.log.write(text)
        self.log.flush()
        if refused is not None:
            raise spice.SimulationError(f"ngspice refused '{refused[:80]}'; see {self.log.name}")
        if self.exit_status is not None:
            raise spice.SimulationError(f"ngspice ended with status {self.exit_status}; see {self.log.name}")
        return text

    def relog(self, log_path):
        """Write what ngspice prints from now on to LOG_PATH, as a fork does into its own folder."""
        self.log.close()
        self.log = open(log_path, "w")

    def close(self):
        self.log.close()


def start_forked(function, result_path):
    """Start FUNCTION() in a forked copy of this process, and return the copy's process id.

    The copy hands its result back through RESULT_PATH (see wait_forked). Its CPU time counts in
    this process's children once it has been waited for.
    """
    result_path = Path(result_path)
    result_path.unlink(missing_ok=True)
    sys.stdout.flush()
    sys.stderr.flush()
    child = os.fork()
    if child == 0:
        status = 1
        try:
            result = function()
            with open(result_path, "wb") as out:
                pickle.dump(result, out)
            status = 0
        except BaseException:
            traceback.print_exc()
        finally:
            sys.stdout.flush()
            sys.stderr.flush()
            os._exit(status)
    return child


def wait_forked(child, result_path, name):
    """The result that the forked CHILD left in RESULT_PATH; a failed child raises."""
    _, status = os.waitpid(child, 0)
    if not os.WIFEXITED(status) or os.WEXITSTATUS(status) != 0 or not Path(result_path).is_file():
        raise spice.SimulationError(f"the {name} run failed (wait status {status}); see its log above")
    with open(result_path, "rb") as source:
        return pickle.load(source)

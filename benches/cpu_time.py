"""CPU time of the ngspice run that calls this script"""

import os
import sys
from pathlib import Path


def after_name(text):
    """Fields of a /proc stat line after the command name, which may hold spaces and brackets."""
    return text[text.rindex(")") + 2:].split()


def stat_fields(pid):
    return after_name(Path(f"/proc/{pid}/stat").read_text())


def ngspice_ancestor(pid):
    """The nearest ngspice process above PID."""
    while pid > 1:
        pid = int(stat_fields(pid)[1])
        if Path(f"/proc/{pid}/comm").read_text().strip() == "ngspice":
            return pid
    raise LookupError("no ngspice process above this one")


def cpu_seconds(pid):
    """User and system time of PID, in seconds."""
    fields = stat_fields(pid)
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


def main():
    try:
        seconds = cpu_seconds(ngspice_ancestor(os.getpid()))
    except (OSError, LookupError, ValueError, IndexError) as error:
        print(f"Error: cpu time not read: {error}", flush=True)
        return 1
    print(f"cpu_s = {seconds:.2f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

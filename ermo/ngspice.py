# ============================================================================
# ngspice.py  Start, wait for and check ngspice runs of a bench
# ============================================================================
"""ngspice processes of the command benches, and the inputs that signoff gives them."""

import os
import re
import subprocess
from time import monotonic

from .waveform import RecordError, supply


def start(folder, name, ahead=0):
    """Starts ngspice on NAME.sp in folder and returns the process and its start time.

    ahead raises the run that many nice levels above this process where the
    system allows it (as root), and is ignored elsewhere.
    """
    def raise_priority():
        try:
            os.nice(-ahead)
        except OSError:
            pass

    with open(folder / f"{name}.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                   preexec_fn=raise_priority if ahead else None)
    return process, monotonic()


def niceness(run):
    """Nice level of a running start(), or None once it has ended."""
    try:
        return os.getpriority(os.PRIO_PROCESS, run[0].pid)
    except OSError:
        return None


def finish(folder, run, name):
    """Waits for a run of start() and returns the CPU and wall seconds that it used.

    os.wait4 gives the CPU time of this one process, so that runs side by side
    are timed apart.
    """
    process, started = run
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    used, waited = usage.ru_utime + usage.ru_stime, monotonic() - started
    log_path = folder / f"{name}.log"
    text = log_path.read_text(errors="replace")
    trouble = re.findall(r"(?im)^.*(?:error|timestep too small|aborted).*$", text)
    if process.returncode != 0 or trouble:
        raise RecordError(f"ngspice failed ({process.returncode}): {trouble[:2]}, see {log_path}")
    return used, waited


def simulate(folder, name):
    """Runs NAME.sp in folder and returns the CPU and wall seconds that ngspice used."""
    return finish(folder, start(folder, name), name)


def stop(run):
    """Ends a run of start() that is still going, after a failure beside it."""
    if run is not None and run[0].poll() is None:
        run[0].kill()
        run[0].wait()


def bench_inputs():
    """Supply, corner header and netlist that signoff gives a command bench."""
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        raise RecordError(f"{error.args[0]} is not set") from None
    return supply(), header, netlist

# ============================================================================
# logic.py  Icarus runs of the decimator testbenches
# ============================================================================
"""Compiles and runs the decimator's testbenches in Icarus, and reads what they print."""

import os
import subprocess
import sys
import time
from pathlib import Path

from .waveform import read_figures

ROOT = Path(__file__).resolve().parents[1]
DECIMATOR = ["rtl/ermo_cic.sv"]
DECIMATOR_IQ = ["rtl/ermo_cic_iq.sv"]
MODEL = ["rtl/ermo_ring_model.sv", "rtl/ermo_input_noise.sv"]
LIMIT = 600


class LogicError(RuntimeError):
    """A testbench that did not compile, did not finish or printed too little."""


# ----------------------------------------------------------------------------
# Icarus
# ----------------------------------------------------------------------------

def simulate(testbench, folder, plusargs=(), sources=DECIMATOR):
    """Compile benches/TESTBENCH.sv with sources, run it in folder, return what it printed."""
    files = [ROOT / name for name in sources] + [ROOT / "benches" / f"{testbench}.sv"]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise LogicError(f"no such source: {', '.join(missing)}")

    folder = Path(folder).resolve()
    image = folder / f"{testbench}.vvp"
    try:
        compile_run = subprocess.run(
            ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", testbench, "-o", str(image), *map(str, files)],
            capture_output=True, text=True,
        )
    except OSError as error:
        raise LogicError(f"iverilog cannot run: {error}") from None
    (folder / f"{testbench}.compile.log").write_text(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0:
        raise LogicError(f"iverilog failed on {testbench}:\n{compile_run.stderr.strip()}")

    started = time.monotonic()
    try:
        run = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True,
                             cwd=folder, timeout=LIMIT)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{testbench} ran past {LIMIT} s") from None
    except OSError as error:
        raise LogicError(f"vvp cannot run: {error}") from None
    (folder / f"{testbench}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout:
        tail = "\n".join((run.stdout + run.stderr).strip().splitlines()[-10:])
        raise LogicError(f"vvp stopped on {testbench} with code {run.returncode}:\n{tail}")
    print(f"{testbench}: vvp took {time.monotonic() - started:.1f} s")
    return run.stdout


def figure(text, name):
    """The figure name printed by a testbench, which must print it once."""
    count = sum(1 for line in text.splitlines() if line.split("=")[0].strip() == name)
    value = read_figures(text).get(name)
    if count != 1 or value is None or value != int(value):
        raise LogicError(f"the testbench printed {name} {count} times, not once as a whole number")
    return int(value)


# ----------------------------------------------------------------------------
# Word records
# ----------------------------------------------------------------------------

def read_words(path, clocks):
    """(clock, word) lines of a testbench, with None for an unknown word.

    The record must end with 'end CLOCKS', so that a run cut short fails.
    """
    return read_record(path, clocks, 1)


def read_word_pairs(path, clocks):
    """(clock, word_i, word_q) lines of the pair's testbench, None for an unknown word."""
    return read_record(path, clocks, 2)


def read_record(path, clocks, channels):
    path = Path(path)
    if not path.is_file():
        raise LogicError(f"{path}: no such record")
    lines = path.read_text().splitlines()
    if not lines or lines[-1].split() != ["end", str(clocks)]:
        raise LogicError(f"{path}: does not end with 'end {clocks}'")

    records = []
    for number, line in enumerate(lines[:-1], start=1):
        fields = line.split()
        if len(fields) != 1 + channels or not fields[0].isdigit():
            raise LogicError(f"{path}:{number}: unreadable line '{line}'")
        words = []
        for field in fields[1:]:
            if field != "x" and not field.isdigit():
                raise LogicError(f"{path}:{number}: unreadable word '{field}'")
            words.append(None if field == "x" else int(field))
        records.append((int(fields[0]), *words))
    return records


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------
BENCHES = {
    "reset": ("reset_tb", DECIMATOR, "unknown_outputs"),
    "selfcheck": ("logic_tb", DECIMATOR + MODEL, "failures"),
    "reset_iq": ("reset_iq_tb", DECIMATOR_IQ, "unknown_outputs"),
}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m ermo.logic {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    testbench, sources, name = BENCHES[argv[0]]
    folder = Path(os.environ.get("SIGNOFF_DIR", f"build/{argv[0]}"))
    folder.mkdir(parents=True, exist_ok=True)

    try:
        text = simulate(testbench, folder, sources=sources)
        value = figure(text, name)
    except LogicError as error:
        print(f"{argv[0]}: {error}", file=sys.stderr)
        return 1

    for line in text.splitlines():
        if line.startswith(f"{testbench}:"):
            print(line)
    print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

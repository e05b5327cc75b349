# ============================================================================
# flow.py  Decimators through the stock OpenROAD flow
# ============================================================================
"""Runs ermo_cic or ermo_cic_iq through the flow in $FLOW_HOME and prints slack and routing violations."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
SHARED = ("corner_slack.tcl", "fastroute.tcl", "make_tracks.tcl")


def files(folder):
    return sorted(path for path in Path(folder).glob("*") if path.is_file())


# The pair keeps its own config.mk and constraint.sdc in a folder under flow/,
# and shares the Tcl hooks of ermo_cic.
SOURCES = [ROOT / "rtl" / "ermo_cic.sv", *files(FLOW)]
DESIGNS = {
    "ermo_cic":    ("flow", SOURCES),
    "ermo_cic_iq": ("flow_iq", [ROOT / "rtl" / "ermo_cic_iq.sv", *(FLOW / name for name in SHARED),
                                *files(FLOW / "ermo_cic_iq")]),
}
CORES = 2
LIMIT = 3600
CORNERS = ("slow", "fast")
DERATE = ("set_timing_derate -early 0.95", "set_timing_derate -late 1.05")


class FlowError(RuntimeError):
    """A flow run that failed or left a report missing or unreadable."""


def reports(folder, design="ermo_cic"):
    return Path(folder) / "reports" / "ihp-sg13g2" / design / "base"


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no such report")
    return path.read_text(errors="replace")


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

def corner_slack(text):
    """{corner: (setup, hold)} in ns from corner_slack.rpt, which must hold both corners."""
    slack = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s+setup\s+(\S+)\s+hold\s+(\S+)\s*", line)
        if not match:
            raise FlowError(f"unreadable corner slack line '{line}'")
        try:
            slack[match[1]] = (float(match[2]), float(match[3]))
        except ValueError:
            raise FlowError(f"unreadable corner slack line '{line}'") from None
    if sorted(slack) != sorted(CORNERS):
        raise FlowError(f"corner slack holds {sorted(slack)}, not {sorted(CORNERS)}")
    return slack


def worst_slack(text):
    """(setup, hold) in ns from the metrics that the flow's final report writes."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"unreadable final metrics: {error}") from None
    found = []
    for key in ("finish__timing__setup__ws", "finish__timing__hold__ws"):
        value = metrics.get(key)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FlowError(f"the final metrics give {key} as {value!r}")
        found.append(float(value))
    return tuple(found)


def route_violations(report, log):
    """Violations listed by the detailed router, which must agree with its last count in the log."""
    listed = len(re.findall(r"(?m)^\s*violation type:", report))
    counts = re.findall(r"Number of violations = (\d+)", log)
    if not counts:
        raise FlowError("the detailed route log gives no count of violations")
    if int(counts[-1]) != listed:
        raise FlowError(f"the router's report lists {listed} violations and its log {counts[-1]}")
    return listed


def figures(folder, design="ermo_cic"):
    place = reports(folder, design)
    logs = Path(folder) / "logs" / "ihp-sg13g2" / design / "base"
    constraints = read(Path(folder) / "results" / "ihp-sg13g2" / design / "base" / "6_final.sdc")
    missing = [line for line in DERATE if line not in constraints]
    if missing:
        raise FlowError(f"the final SDC lost {', '.join(missing)}")

    slack = corner_slack(read(place / "corner_slack.rpt"))
    setup = min(value[0] for value in slack.values())
    hold = min(value[1] for value in slack.values())
    overall = worst_slack(read(logs / "6_report.json"))
    if abs(overall[0] - setup) > 1e-3 or abs(overall[1] - hold) > 1e-3:
        raise FlowError(f"the corners' worst slack {setup}, {hold} differs from the report's {overall}")
    violations = route_violations(read(place / "5_route_drc.rpt"), read(logs / "5_2_route.log"))
    return slack, setup, hold, violations


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def run(folder, sources=SOURCES):
    if "FLOW_HOME" not in os.environ:
        raise FlowError("FLOW_HOME is not set")
    missing = [str(path) for path in sources if not path.is_file()]
    if missing or not any(path.name == "config.mk" for path in sources):
        raise FlowError(f"flow inputs missing: {', '.join(missing) or 'config.mk'}")
    for name in ("results", "logs", "reports", "objects"):
        shutil.rmtree(folder / name, ignore_errors=True)
    for path in sources:
        shutil.copy(path, folder / path.name)

    environment = dict(os.environ, ERMO_FLOW=str(folder), NUM_CORES=str(CORES), TMPDIR="/tmp")
    command = ["make", "-f", f"{os.environ['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={folder / 'config.mk'}", "finish"]
    started = time.monotonic()
    with open(folder / "flow.log", "w") as log:
        try:
            done = subprocess.run(command, cwd=folder, env=environment, stdout=log, stderr=subprocess.STDOUT,
                                  timeout=LIMIT)
        except subprocess.TimeoutExpired:
            raise FlowError(f"the flow ran past {LIMIT} s") from None
        except OSError as error:
            raise FlowError(f"make cannot run: {error}") from None
    if done.returncode != 0:
        tail = "\n".join(read(folder / "flow.log").splitlines()[-15:])
        raise FlowError(f"the flow stopped with code {done.returncode}:\n{tail}")
    return time.monotonic() - started


def main(argv):
    if len(argv) > 1 or (argv and argv[0] not in DESIGNS):
        print(f"usage: python3 -m ermo.flow [{'|'.join(DESIGNS)}]", file=sys.stderr)
        return 2
    design = argv[0] if argv else "ermo_cic"
    label, sources = DESIGNS[design]
    folder = Path(os.environ.get("SIGNOFF_DIR", f"build/{label}")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        took = run(folder, sources)
        slack, setup, hold, violations = figures(folder, design)
    except FlowError as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1

    print(f"{label}: {took / 60:.1f} minutes on {CORES} cores")
    for corner, (corner_setup, corner_hold) in slack.items():
        print(f"{label}: {corner} corner, setup {corner_setup:.3f} ns, hold {corner_hold:.3f} ns")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

# ============================================================================
# runtimes.py  CPU and wall minutes of every sign-off run
# ============================================================================
"""Samples the processes of sign-off runs and tables their CPU and wall time.

signoff prints no time per run, so .ci/run starts this watcher beside the
sign-off. Every few seconds it reads /proc for processes that belong to a
run folder below the root (their SIGNOFF_DIR, or their working folder), and
on SIGTERM it writes one line a run folder. A process is sampled, not timed,
so each figure can be short by up to one interval.
"""

import argparse
import csv
import os
import signal
import sys
import time
from pathlib import Path

INTERVAL = 2.0
SAMPLES = 4500
TICK = os.sysconf("SC_CLK_TCK")
FIELDS = ["folder", "cpu_s", "first_s", "last_s", "processes"]


class Stop(Exception):
    """SIGTERM reached the watcher."""


# ----------------------------------------------------------------------------
# /proc
# ----------------------------------------------------------------------------

def cpu_seconds(stat):
    """User plus system time of one /proc/PID/stat line, and its start tick."""
    fields = stat[stat.rindex(")") + 2:].split()
    return (int(fields[11]) + int(fields[12])) / TICK, int(fields[19])


def run_folder(pid, root):
    """The run folder below root that a process works for, or None."""
    try:
        environment = Path(f"/proc/{pid}/environ").read_bytes().split(b"\0")
        folder = next((entry[12:].decode() for entry in environment if entry.startswith(b"SIGNOFF_DIR=")), None)
        if folder is None:
            folder = os.readlink(f"/proc/{pid}/cwd")
    except (OSError, UnicodeDecodeError):
        return None
    folder = Path(folder)
    try:
        folder.relative_to(root)
    except ValueError:
        return None
    return str(folder)


def sample(root, seen, began):
    """Adds one look at every process to seen, {(pid, start): [folder, cpu, first, last]}."""
    now = time.monotonic() - began
    for entry in os.scandir("/proc"):
        if not entry.name.isdigit():
            continue
        try:
            used, start = cpu_seconds(Path(f"/proc/{entry.name}/stat").read_text())
        except (OSError, ValueError, IndexError):
            continue
        key = (int(entry.name), start)
        if key in seen:
            seen[key][1], seen[key][3] = used, now
            continue
        folder = run_folder(entry.name, root)
        if folder is not None:
            seen[key] = [folder, used, now, now]


def by_folder(seen):
    """One row a run folder: CPU seconds summed, first and last sight."""
    rows = {}
    for folder, used, first, last in seen.values():
        row = rows.setdefault(folder, {"folder": folder, "cpu_s": 0.0, "first_s": first, "last_s": last, "processes": 0})
        row["cpu_s"] += used
        row["first_s"] = min(row["first_s"], first)
        row["last_s"] = max(row["last_s"], last)
        row["processes"] += 1
    return sorted(rows.values(), key=lambda row: row["first_s"])


def watch(root, out, interval=INTERVAL, samples=SAMPLES):
    def stop(number, frame):
        raise Stop()

    signal.signal(signal.SIGTERM, stop)
    root = Path(root).resolve()
    seen, began = {}, time.monotonic()
    try:
        for _ in range(samples):
            sample(root, seen, began)
            time.sleep(interval)
    except Stop:
        pass
    with open(out, "w", newline="") as handle:
        writer = csv.DictWriter(handle, FIELDS)
        writer.writeheader()
        for row in by_folder(seen):
            writer.writerow({**row, "cpu_s": f"{row['cpu_s']:.1f}", "first_s": f"{row['first_s']:.1f}",
                             "last_s": f"{row['last_s']:.1f}"})


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def read_rows(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != FIELDS:
            raise ValueError(f"{path}: columns are not {', '.join(FIELDS)}")
        rows = []
        for number, row in enumerate(reader, start=2):
            try:
                rows.append({**row, **{name: float(row[name]) for name in FIELDS[1:4]}})
            except (TypeError, ValueError):
                raise ValueError(f"{path}:{number}: unreadable line") from None
    return rows


def table(rows, root, offset=0.0):
    """Markdown table of the runs, minutes, started minutes after offset seconds."""
    lines = ["| Run | CPU minutes | Wall minutes | Started, minutes in |", "|---|---|---|---|"]
    for row in rows:
        name = os.path.relpath(row["folder"], root)
        wall = row["last_s"] - row["first_s"]
        lines.append(f"| {name} | {row['cpu_s'] / 60:.1f} | {wall / 60:.1f} | {(row['first_s'] + offset) / 60:.1f} |")
    total = sum(row["cpu_s"] for row in rows)
    lines.append(f"| all {len(rows)} runs | {total / 60:.1f} | | |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ermo.runtimes")
    parser.add_argument("action", choices=["watch", "table"])
    parser.add_argument("csv")
    parser.add_argument("--root", default="build/signoff")
    parser.add_argument("--offset", type=float, default=0.0, help="seconds into CI at which the watcher started")
    options = parser.parse_args(argv)
    if options.action == "watch":
        watch(options.root, options.csv)
        return 0
    try:
        print(table(read_rows(options.csv), Path(options.root).resolve(), options.offset))
    except ValueError as error:
        print(f"runtimes: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

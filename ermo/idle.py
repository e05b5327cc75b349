# ============================================================================
# idle.py  Idle-tone map of the in-band floor over one count
# ============================================================================
"""In-band floor of the model at OSR 512 against the fraction of the DC count.

The first-order loop is not dithered, so its idle tone falls in band where
the mean count lies close to a whole number or a half. The floor is the SNDR
less the tone's level.
"""

import argparse
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from time import monotonic

import numpy as np

from . import model, spectrum
from .waveform import RecordError

OSR        = 512
AMPLITUDES = (-60.0, -45.0)
LIMIT_DB   = 74.0
CENTRE_V   = model.OFFSET_V
RANGE_V    = (0.6, 1.0)
PHASES     = 11

# Fraction grid, in counts. A tone of A volts moves the count by A times the
# gain, so the zones near 0 and one half widen to about +-0.012 counts at
# -45 dBFS (fast_hot), and the fine grids reach 0.02 to hold them whole.
STEP       = 0.02
FINE_STEP  = 0.0005
FINE_SPAN  = 0.02

# A build costs about a CPU second a channel, as much as its run, so the
# channels go 32 to a run and every run shares one build.
BATCH      = 32

HEADER     = "corner,count_fraction,dc_v,amplitude_dbfs,sndr_db,floor_db"


# ----------------------------------------------------------------------------
# Parameters and levels
# ----------------------------------------------------------------------------

def read_polynomial(path):
    """The six poly terms of a model parameter file, highest power first."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no model parameters")
    found = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0] != "poly":
            continue
        try:
            terms = np.array([float(field) for field in fields[1:]])
        except ValueError:
            raise RecordError(f"{path}:{number}: poly holds a value that is not a number") from None
        if terms.shape != (6,) or not np.all(np.isfinite(terms)):
            raise RecordError(f"{path}:{number}: poly needs 6 finite values")
        found.append(terms)
    if len(found) != 1:
        raise RecordError(f"{path}: {len(found)} poly lines, not one")
    return found[0]


def count_at(poly, volts):
    """Mean count per clock, 22 edges a ring cycle."""
    return 2 * PHASES * np.polyval(poly, volts) / spectrum.CLOCK


def level_at(poly, count, low=RANGE_V[0], high=RANGE_V[1]):
    """DC level in V whose mean count is count, by bisection over the input range."""
    ends = count_at(poly, np.array([low, high]))
    if not ends[0] < ends[1]:
        raise ValueError(f"the tuning polynomial does not rise from {low} to {high} V")
    if not ends[0] <= count <= ends[1]:
        raise ValueError(f"a count of {count:.4f} lies outside {ends[0]:.4f} to {ends[1]:.4f} over the input range")
    for _ in range(80):
        middle = (low + high) / 2
        if count_at(poly, middle) < count:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def fractions(step=STEP, fine_step=FINE_STEP, fine_span=FINE_SPAN):
    """Count fractions in [0, 1): a coarse grid and fine grids about 0 and 1/2."""
    if not 0 < fine_step <= step <= 0.5 or not 0 <= fine_span < 0.25:
        raise ValueError("the fraction steps must satisfy 0 < fine step <= step <= 0.5, and the fine span 0 to 0.25")
    coarse = np.arange(0.0, 1.0, step)
    side = np.arange(-round(fine_span / fine_step), round(fine_span / fine_step) + 1) * fine_step
    values = np.concatenate([coarse, side % 1.0, (0.5 + side) % 1.0])

    # rounding merges points that differ by float error alone
    return np.unique(np.round(values, 9) % 1.0)


def dc_levels(poly, values):
    """(fraction, count, volts) for each fraction, over one count about that at 0.8 V.

    The count window starts at a fraction of 1/4 or 3/4, whichever puts the
    0.8 V count nearer its middle, so that neither narrow zone is split
    between the two ends of the input range.
    """
    centre = float(count_at(poly, CENTRE_V))
    start = np.round((centre - 0.75) * 2) / 2 + 0.25
    levels = []
    for fraction in values:
        count = np.floor(start) + fraction
        if count < start:
            count += 1.0
        levels.append((float(fraction), float(count), level_at(poly, count)))
    return levels


# ----------------------------------------------------------------------------
# Floor and zones
# ----------------------------------------------------------------------------

def zone_width(values, floors, limit=LIMIT_DB):
    """Counts of the fraction circle where the floor lies under limit.

    Each point stands for the half-spacings to its neighbours on either
    side, wrapping at 1, so a zone is as wide as the points it holds.
    """
    values, floors = np.asarray(values, float), np.asarray(floors, float)
    if values.ndim != 1 or values.shape != floors.shape or len(values) < 2:
        raise ValueError("the map needs at least two fractions, each with one floor")
    if not np.all(np.isfinite(values)) or not np.all(np.isfinite(floors)):
        raise ValueError("a fraction or floor of the map is not finite")
    if np.any(values < 0) or np.any(values >= 1):
        raise ValueError("a count fraction lies outside 0 to 1")
    order = np.argsort(values)
    values, floors = values[order], floors[order]
    if np.any(np.diff(values) <= 0):
        raise ValueError("the map holds a count fraction twice")

    after = np.diff(np.append(values, values[0] + 1.0))
    before = np.roll(after, 1)
    cells = (before + after) / 2
    return float(np.sum(cells[floors < limit]))


def summary(rows):
    """{(corner, amplitude): (worst floor, its fraction, its level, width under LIMIT_DB)}."""
    found = {}
    for corner in dict.fromkeys(row["corner"] for row in rows):
        for dbfs in AMPLITUDES:
            chosen = [row for row in rows if row["corner"] == corner and row["amplitude_dbfs"] == dbfs]
            if not chosen:
                raise ValueError(f"the map holds no {dbfs:g} dBFS point at {corner}")
            worst = min(chosen, key=lambda row: (row["floor_db"], row["count_fraction"]))
            width = zone_width([row["count_fraction"] for row in chosen], [row["floor_db"] for row in chosen])
            found[(corner, dbfs)] = (worst["floor_db"], worst["count_fraction"], worst["dc_v"], width)
    return found


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

def batches(channels, size=BATCH):
    """(width, [(channels, padded)]) in equal batches of at most size.

    The last batch is padded with copies of its last channel, so that one
    build serves every run.
    """
    if not channels:
        raise ValueError("the map has no channels")
    count = -(-len(channels) // size)
    width = -(-len(channels) // count)
    groups = [channels[index:index + width] for index in range(0, len(channels), width)]
    return width, [(group, group + [group[-1]] * (width - len(group))) for group in groups]


def run_map(folder, root, corner, values, jobs=1, batch=BATCH):
    """Rows of the map and CPU seconds (build, simulation) for one model run folder."""
    folder = Path(folder).resolve()
    parameters = folder / "model.txt"
    poly = read_polynomial(parameters)
    work = folder / "idle"
    work.mkdir(exist_ok=True)

    channels = [(fraction, volts, dbfs) for fraction, _, volts in dc_levels(poly, values) for dbfs in AMPLITUDES]
    width, groups = batches(channels, batch)
    built = model.BUILD_CPU["seconds"]
    program = model.compile_bench(work, root, width)
    build_cpu = model.BUILD_CPU["seconds"] - built

    def simulate(index):
        name = f"batch{index}"
        padded = groups[index][1]
        (work / f"{name}_stimulus.txt").write_text("".join(model.stimulus_line(OSR, volts, dbfs) for _, volts, dbfs in padded))
        return model.run_bench(work, program, [f"+model={parameters}", f"+stimulus={work / f'{name}_stimulus.txt'}",
                                               f"+out={name}"], name)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        simulation_cpu = sum(pool.map(simulate, range(len(groups))))

    bin = spectrum.tone_bin(OSR)
    rows = []
    for index, (group, _) in enumerate(groups):
        for channel, (fraction, volts, dbfs) in enumerate(group):
            sndr = spectrum.sndr_db(model.read_words(work / f"batch{index}_{channel}.txt"), OSR, bin)
            rows.append({"corner": corner, "count_fraction": fraction, "dc_v": volts, "amplitude_dbfs": dbfs,
                         "sndr_db": sndr, "floor_db": sndr - dbfs})
    return rows, build_cpu, simulation_cpu


# ----------------------------------------------------------------------------
# Map file
# ----------------------------------------------------------------------------

def write_map(path, rows):
    with open(path, "w") as out:
        out.write(HEADER + "\n")
        for row in rows:
            out.write(f"{row['corner']},{row['count_fraction']:.6f},{row['dc_v']:.7f},{row['amplitude_dbfs']:g},"
                      f"{row['sndr_db']:.3f},{row['floor_db']:.3f}\n")


def read_map(path):
    """Rows of an idle.csv, every value checked."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or lines[0].strip() != HEADER:
        raise RecordError(f"{path}: first line is not '{HEADER}'")
    names = HEADER.split(",")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.strip().split(",")
        try:
            if len(fields) != len(names) or not fields[0]:
                raise ValueError
            values = [float(field) for field in fields[1:]]
            if not np.all(np.isfinite(values)):
                raise ValueError
        except ValueError:
            raise RecordError(f"{path}:{number}: unreadable line '{line.strip()}'") from None
        rows.append(dict(zip(names, [fields[0], *values])))
    if not rows:
        raise RecordError(f"{path}: no points")
    return rows


def report(found):
    for (corner, dbfs), (floor, fraction, volts, width) in found.items():
        print(f"# idle: {corner}, {dbfs:g} dBFS: worst floor {floor:.2f} dB at count fraction {fraction:.4f} "
              f"({volts:.5f} V); under {LIMIT_DB:g} dB over {width:.4f} counts")


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m ermo.idle", description="Idle-tone map of the model's floor")
    commands = parser.add_subparsers(dest="command", required=True)
    mapping = commands.add_parser("map", help="map one finished model run folder, which holds model.txt")
    mapping.add_argument("folder")
    mapping.add_argument("--corner", help="corner name for the map (default: the folder's name)")
    mapping.add_argument("--step", type=float, default=STEP, help="coarse fraction step, counts")
    mapping.add_argument("--fine-step", type=float, default=FINE_STEP, help="fine step about 0 and 1/2, counts")
    mapping.add_argument("--fine-span", type=float, default=FINE_SPAN, help="fine span each side of 0 and 1/2, counts")
    mapping.add_argument("--jobs", type=int, default=1, help="simulator runs side by side")
    drawing = commands.add_parser("plot", help="summary and map plot from idle.csv files")
    drawing.add_argument("maps", nargs="+", help="idle.csv files or the folders that hold them")
    drawing.add_argument("--out", required=True, help="PNG file")
    return parser.parse_args(argv)


def map_folder(options):
    began = monotonic()
    own = resource.getrusage(resource.RUSAGE_SELF)
    folder = Path(options.folder).resolve()
    corner = options.corner or folder.name
    values = fractions(options.step, options.fine_step, options.fine_span)
    rows, build_cpu, simulation_cpu = run_map(folder, Path.cwd(), corner, values, max(1, options.jobs))
    write_map(folder / "idle.csv", rows)
    found = summary(rows)
    spent = resource.getrusage(resource.RUSAGE_SELF)
    analysis_cpu = spent.ru_utime + spent.ru_stime - own.ru_utime - own.ru_stime
    print(f"# idle: {corner}: {len(values)} DC levels, {len(rows)} channels, map in {folder / 'idle.csv'}")
    report(found)
    print(f"# idle: {corner}: CPU seconds: build {build_cpu:.0f}, simulation {simulation_cpu:.0f}, "
          f"analysis {analysis_cpu:.0f}; {monotonic() - began:.0f} s in all")


def plot_maps(options):
    from .plots import plot_idle

    rows = []
    for given in options.maps:
        path = Path(given)
        rows += read_map(path / "idle.csv" if path.is_dir() else path)
    found = summary(rows)
    report(found)
    plot_idle(rows, found, options.out)


def main(argv=None):
    options = arguments(argv)
    try:
        if options.command == "map":
            map_folder(options)
        else:
            plot_maps(options)
    except (RecordError, ValueError) as error:
        print(f"idle: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ============================================================================
# test_input_noise.py  Input noise source and its band density
# ============================================================================
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ermo import density, model
from ermo.waveform import RecordError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
SOURCES = [ROOT / "benches" / "input_noise_tb.sv", ROOT / "rtl" / "ermo_input_noise.sv"]
CLOCK = 25e6
FLOOR = 2.0e-14
FLICKER = 2.6e-11
RECORD = 2 ** 22
LOW, HIGH = 1e3, 1e6


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

@pytest.fixture(scope="session")
def verilated(tmp_path_factory):
    build = tmp_path_factory.mktemp("input_noise_build")
    done = subprocess.run(["verilator", "--binary", "--timing", "-j", "2", "-Wno-fatal", "--top-module",
                           "input_noise_tb", "-Mdir", str(build), "-o", "input_noise_tb", *map(str, SOURCES)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr[-2000:]
    return build / "input_noise_tb"


@pytest.fixture(scope="session")
def icarus(tmp_path_factory):
    program = tmp_path_factory.mktemp("input_noise_icarus") / "input_noise_tb.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(program), *map(str, SOURCES)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr[-2000:]
    return program


def samples(folder, program, floor, flicker, seed, count, name="noise"):
    """count samples of the source, run in Verilator or, for a .vvp program, in Icarus."""
    arguments = [f"+floor={floor:.6e}", f"+flicker={flicker:.6e}", f"+seed={seed}", f"+samples={count}",
                 f"+out={name}.txt"]
    if program.suffix == ".vvp":
        done = subprocess.run(["vvp", "-n", str(program), *arguments], cwd=folder, capture_output=True, text=True)
        assert done.returncode == 0 and "$finish called" in done.stdout, done.stdout[-1000:]
    else:
        model.run_bench(folder, program, arguments, name)
    return density.read_samples(folder / f"{name}.txt", count)


# ----------------------------------------------------------------------------
# Spectrum of the source
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("floor, flicker", [(0.0, FLICKER), (FLOOR, 0.0)], ids=["flicker", "white"])
def test_density_on_target_and_off_by_two(tmp_path, verilated, floor, flicker):
    record = samples(tmp_path, verilated, floor, flicker, 5, RECORD)

    def target(frequency, scale=1.0):
        return scale * (floor + flicker / frequency)

    assert density.worst_error_db(record, CLOCK, target, LOW, HIGH) < 1.0
    for scale in (2.0, 0.5):
        assert density.worst_error_db(record, CLOCK, lambda frequency: target(frequency, scale), LOW, HIGH) > 1.0


def test_white_variance_per_clock(tmp_path, verilated):
    record = samples(tmp_path, verilated, FLOOR, 0.0, 2, 200000)
    assert np.var(record) == pytest.approx(FLOOR * CLOCK / 2, rel=0.02)


# ----------------------------------------------------------------------------
# Seeds
# ----------------------------------------------------------------------------

def test_same_seed_same_samples(tmp_path, verilated):
    first = samples(tmp_path, verilated, FLOOR, FLICKER, 3, 5000, "first")
    again = samples(tmp_path, verilated, FLOOR, FLICKER, 3, 5000, "again")
    other = samples(tmp_path, verilated, FLOOR, FLICKER, 4, 5000, "other")
    assert np.array_equal(first, again)
    assert not np.allclose(first, other)


def test_icarus_repeats_and_draws_as_verilator(tmp_path, verilated, icarus):
    first = samples(tmp_path, icarus, FLOOR, FLICKER, 3, 3000, "first")
    again = samples(tmp_path, icarus, FLOOR, FLICKER, 3, 3000, "again")
    assert np.array_equal(first, again)
    assert np.allclose(first, samples(tmp_path, verilated, FLOOR, FLICKER, 3, 3000, "verilated"), rtol=1e-6, atol=0)


def test_quiet_source_stays_at_zero(tmp_path, verilated):
    assert not np.any(samples(tmp_path, verilated, 0.0, 0.0, 3, 1000))


def test_negative_density_stops_the_bench(tmp_path, verilated):
    with pytest.raises(RecordError):
        samples(tmp_path, verilated, -FLOOR, FLICKER, 3, 100)


# ----------------------------------------------------------------------------
# Density measurement on synthetic records
# ----------------------------------------------------------------------------

def white(variance, count=RECORD, seed=12):
    return np.random.default_rng(seed).normal(0.0, np.sqrt(variance), count)


def test_white_record_reads_its_density():
    # Variance v at fs is a one-sided density of 2 v / fs.
    record = white(1e-6)
    assert density.worst_error_db(record, CLOCK, lambda f: np.full_like(f, 2e-6 / CLOCK), LOW, HIGH) < 1.0
    assert density.worst_error_db(record, CLOCK, lambda f: np.full_like(f, 4e-6 / CLOCK), LOW, HIGH) > 2.0


def test_worst_band_is_found_at_either_end():
    record = white(1e-6)
    flat = 2e-6 / CLOCK
    low_off = density.band_errors(record, CLOCK, lambda f: np.where(f < 3e3, 2 * flat, flat), LOW, HIGH)
    high_off = density.band_errors(record, CLOCK, lambda f: np.where(f > 3e5, 2 * flat, flat), LOW, HIGH)
    assert low_off[0][2] < -2.0 and abs(low_off[-1][2]) < 1.0
    assert high_off[-1][2] < -2.0 and abs(high_off[0][2]) < 1.0
    for target in (lambda f: np.where(f < 3e3, 2 * flat, flat), lambda f: np.where(f > 3e5, 2 * flat, flat)):
        assert density.worst_error_db(record, CLOCK, target, LOW, HIGH) > 2.0


def test_short_record_fails():
    with pytest.raises(ValueError):
        density.worst_error_db(white(1e-6, count=50000), CLOCK, lambda f: np.full_like(f, 2e-6 / CLOCK), LOW, HIGH)


def test_record_with_nan_fails():
    record = white(1e-6)
    record[1000] = np.nan
    with pytest.raises(ValueError):
        density.welch(record, CLOCK)


@pytest.mark.parametrize("case, count", [("input_noise_garbled.txt", 6), ("input_noise_short.txt", 6),
                                         ("input_noise_absent.txt", 6)])
def test_bad_sample_file_fails(case, count):
    with pytest.raises(RecordError):
        density.read_samples(CASES / case, count)

# ============================================================================
# test_runtimes.py  CPU and wall minutes of sign-off runs
# ============================================================================
import subprocess
import sys
import time

import pytest

from ermo import runtimes


def test_a_busy_process_is_found_in_its_folder(tmp_path):
    folder = tmp_path / "spec" / "tune" / "tt"
    folder.mkdir(parents=True)
    other = tmp_path.parent / f"{tmp_path.name}_outside"
    other.mkdir()
    busy = "import time\nend = time.process_time() + 0.6\nwhile time.process_time() < end: pass\n"
    inside = subprocess.Popen([sys.executable, "-c", busy], cwd=folder)
    outside = subprocess.Popen([sys.executable, "-c", busy], cwd=other)
    seen, began = {}, time.monotonic()
    try:
        while inside.poll() is None:
            runtimes.sample(tmp_path.resolve(), seen, began)
            time.sleep(0.05)
    finally:
        inside.wait()
        outside.wait()
    rows = runtimes.by_folder(seen)
    assert [row["folder"] for row in rows] == [str(folder.resolve())]
    assert 0.3 < rows[0]["cpu_s"] <= 0.7


def test_rows_sum_by_folder_and_sort_by_start():
    seen = {
        (1, 10): ["/b", 30.0, 5.0, 50.0],
        (2, 11): ["/a", 12.0, 20.0, 40.0],
        (3, 12): ["/b", 6.0, 2.0, 90.0],
    }
    rows = runtimes.by_folder(seen)
    assert [row["folder"] for row in rows] == ["/b", "/a"]
    assert rows[0]["cpu_s"] == 36.0 and rows[0]["first_s"] == 2.0 and rows[0]["last_s"] == 90.0
    assert rows[0]["processes"] == 2


def test_table_gives_minutes(tmp_path):
    rows = [{"folder": str(tmp_path / "spec" / "steps" / "tt"), "cpu_s": 3600.0, "first_s": 300.0, "last_s": 3900.0}]
    text = runtimes.table(rows, tmp_path, offset=60.0)
    assert "| spec/steps/tt | 60.0 | 60.0 | 6.0 |" in text
    assert "| all 1 runs | 60.0 | | |" in text


@pytest.mark.parametrize("content", ["folder,cpu_s\n/a,1\n", "folder,cpu_s,first_s,last_s,processes\n/a,x,1,2,1\n"])
def test_garbled_file_fails(tmp_path, content):
    (tmp_path / "runs.csv").write_text(content)
    with pytest.raises(ValueError):
        runtimes.read_rows(tmp_path / "runs.csv")


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        runtimes.read_rows(tmp_path / "none.csv")

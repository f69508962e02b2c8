import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import trim_histogram  # noqa: E402


def dies(folder, corner, outcomes):
    for number, (code, fail) in enumerate(outcomes, start=1):
        run = folder / f"{corner}_sample_{number}"
        run.mkdir(parents=True)
        (run / "command.log").write_text(f"code = {code}\ntrim_fail = {fail}\ncode_cpu_s = 20.1\n")


def test_histogram_counts_codes_fails_and_room(tmp_path):
    dies(tmp_path, "fs", [(24, 0), (27, 0), (24, 0)])
    dies(tmp_path, "ss", [(19, 0), (31, 1), (20, 0)])
    results = {corner: trim_histogram.read_corner(tmp_path, corner, 3) for corner in ("fs", "ss")}
    assert results["fs"] == ([24, 27, 24], 0)
    assert results["ss"] == ([19, 31, 20], 1)
    table = trim_histogram.histogram_table(results)
    assert "| 24 | 2 | 0 |" in table and "| 27 | 1 | 0 |" in table and "| 31 | 0 | 1 |" in table
    assert "| trim_fail | 0 | 1 |" in table
    assert "| least code room | 4 | 0 |" in table


def test_any_trim_fail_fails_the_target(tmp_path):
    dies(tmp_path, "fs", [(24, 0)])
    dies(tmp_path, "ss", [(31, 1)])
    assert trim_histogram.main([str(tmp_path), "--dies", "1"]) == 1
    assert trim_histogram.main([str(tmp_path), "--dies", "1", "--corners", "fs"]) == 0


def test_missing_or_garbled_die_fails(tmp_path):
    dies(tmp_path, "fs", [(24, 0)])
    with pytest.raises(ValueError, match="no log"):
        trim_histogram.read_corner(tmp_path, "fs", 2)
    (tmp_path / "fs_sample_1" / "command.log").write_text("code = 24\n")
    with pytest.raises(ValueError, match="trim_fail"):
        trim_histogram.read_corner(tmp_path, "fs", 1)
    (tmp_path / "fs_sample_1" / "command.log").write_text("code = 40\ntrim_fail = 0\n")
    with pytest.raises(ValueError, match="out of range"):
        trim_histogram.read_corner(tmp_path, "fs", 1)

import shutil
from pathlib import Path

import pytest

from measure import cpu

CASE = Path(__file__).parent / "cases" / "cpu" / "run.log"


def test_counts_of_a_log():
    found = cpu.counts(CASE.read_text())
    assert found == {"iterations": 120631, "points": 30295, "rejected": 8620, "seconds": 2215.82}


def test_missing_count_fails():
    with pytest.raises(ValueError):
        cpu.counts(CASE.read_text().replace("Rejected timepoints", "Rejected"))


def fake_run(root, bench, run, seconds):
    folder = root / "spec" / bench / run
    folder.mkdir(parents=True)
    text = CASE.read_text().replace("2215.82", str(seconds))
    (folder / "run.log").write_text(text)


def test_table_sums_and_picks_the_longest_either_order(tmp_path):
    for first, second in ((30.0, 90.0), (90.0, 30.0)):
        root = tmp_path / f"r{first}"
        fake_run(root, "macro", "tt", first)
        fake_run(root, "macro", "ss_cold", second)
        text = cpu.table(cpu.collect(root))
        assert "     - 2.0\n" in text
        longest = "ss_cold" if second > first else "tt"
        assert f"90.0 ({longest})" in text


def test_no_logs_fails(tmp_path):
    with pytest.raises(ValueError):
        cpu.collect(tmp_path)


def test_bench_without_counts_is_named(tmp_path):
    fake_run(tmp_path, "macro", "tt", 30.0)
    folder = tmp_path / "spec" / "sense_offset" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("offset_mv = 1.0\n")
    text = cpu.table(cpu.collect(tmp_path))
    assert "no counts in tt/run.log" in text
    assert "30.0 (tt)" in text

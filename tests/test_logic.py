import os
import shutil
import subprocess

import pytest

from pointsense import logic

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FAULTS = os.path.join(ROOT, "tests", "faults")


def copy_logic(folder, patch=None):
    for part in ("rtl", "benches"):
        shutil.copytree(os.path.join(ROOT, part), folder / part)
    if patch:
        with open(os.path.join(FAULTS, patch)) as handle:
            subprocess.run(["patch", "-p1", "--quiet"], cwd=folder, stdin=handle, check=True)
    return str(folder)


# READING THE COUNT
def test_count_read_among_other_lines():
    text = "resets in high: 23\ncompared 74823 samples\nfailures = 3\n$finish called at 10\n"
    assert logic.read_count(text, "failures") == 3


def test_count_missing_twice_or_garbled_fails():
    for text in ("compared 10 samples\n", "failures = 0\nfailures = 0\n", "failures = 2.5\n",
                 "failures = -1\n", "failures = x\n", "old_failures = 0\n"):
        with pytest.raises(ValueError):
            logic.read_count(text, "failures")


# BENCHES ON THE RTL
def test_clean_rtl_passes_both_benches(tmp_path):
    assert logic.run("bench", str(tmp_path / "bench")) == 0
    assert logic.run("reset", str(tmp_path / "reset")) == 0


def test_async_low_tap_reset_fails_the_bench(tmp_path):
    root = copy_logic(tmp_path / "copy", "reset_low_tap_async.patch")
    assert logic.run("bench", str(tmp_path / "run"), root=root) > 0
    assert logic.run("bench", str(tmp_path / "count"), root=root, count_only=True) > 0


def test_ready_without_reset_fails_the_reset_test(tmp_path):
    root = copy_logic(tmp_path / "copy", "ready_without_reset.patch")
    assert logic.run("reset", str(tmp_path / "run"), root=root) > 0
    assert logic.run("reset", str(tmp_path / "count"), root=root, count_only=True) > 0


def test_ignored_supply_good_fails_the_bench(tmp_path):
    root = copy_logic(tmp_path / "copy", "supply_good_ignored.patch")
    assert logic.run("bench", str(tmp_path / "run"), root=root) > 0
    assert logic.run("bench", str(tmp_path / "count"), root=root, count_only=True) > 0


def test_bench_that_does_not_compile_fails(tmp_path):
    root = copy_logic(tmp_path / "copy")
    with open(os.path.join(root, "benches", "logic.sv"), "a") as handle:
        handle.write("module broken(\n")
    with pytest.raises(ValueError):
        logic.run("bench", str(tmp_path / "run"), root=root)


def test_main_fails_without_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main(["logic", "bench"]) != 0


def test_relative_run_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert logic.main(["logic", "reset", "--out", "run"]) == 0


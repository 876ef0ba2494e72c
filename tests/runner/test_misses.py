"""The tcltest runner's handling of misses: rows in signoff/pending."""
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]

CASES = """package require tcltest
namespace import -force ::tcltest::*
test good {} -body {expr 1} -result 1
test bad {} -body {expr 1} -result 2
test worse {} -body {expr 1} -result 2
"""


def run(tmp_path, pending):
    (tmp_path / "tests" / "toy").mkdir(parents=True)
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "tests" / "suite.tcl", tmp_path / "tests")
    (tmp_path / "tests" / "toy" / "all.tcl").write_text(
        "set here [file dirname [file normalize [info script]]]\n"
        "source [file join [file dirname $here] suite.tcl]\n"
        "run_suite tests/toy $here\n")
    (tmp_path / "tests" / "toy" / "cases.test").write_text(CASES)
    if pending is not None:
        (tmp_path / "signoff" / "pending").write_text(pending)
    done = subprocess.run(["tclsh", "tests/toy/all.tcl"], cwd=tmp_path, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def test_every_failure_listed(tmp_path):
    code, out = run(tmp_path, "misses:tests/toy/bad   known\nmisses:tests/toy/worse   known\n")
    assert code == 0
    assert "listed miss: tests/toy/bad" in out and "listed miss: tests/toy/worse" in out
    assert "1 passed, 0 failed" in out


@pytest.mark.parametrize("listed", ["misses:tests/toy/bad   known\n", "misses:tests/toy/worse   known\n"])
def test_one_failure_unlisted(tmp_path, listed):
    code, out = run(tmp_path, listed)
    assert code == 1
    assert "1 passed, 1 failed" in out


def test_listed_test_that_passes(tmp_path):
    code, out = run(tmp_path, "misses:tests/toy/bad   a\nmisses:tests/toy/worse   b\nmisses:tests/toy/good   c\n")
    assert code == 1
    assert "remove its row" in out


def test_listed_test_that_does_not_exist(tmp_path):
    code, out = run(tmp_path, "misses:tests/toy/bad   a\nmisses:tests/toy/worse   b\nmisses:tests/toy/gone   c\n")
    assert code == 1
    assert "no such test ran" in out


def test_row_without_reason(tmp_path):
    code, out = run(tmp_path, "misses:tests/toy/bad\nmisses:tests/toy/worse   b\n")
    assert code == 1


def test_other_folder_rows_do_not_count(tmp_path):
    code, out = run(tmp_path, "misses:tests/other/bad   a\nmisses:tests/other/worse   b\n")
    assert code == 1


def test_missing_pending(tmp_path):
    code, out = run(tmp_path, None)
    assert code == 2

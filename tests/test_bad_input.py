import shutil

import pytest

from conftest import CASES

BAD = ["garbled_text.txt", "truncated_row.txt", "missing_column.txt", "nan_value.txt", "ngspice_error.txt", "empty.txt"]


@pytest.mark.parametrize("case", BAD)
@pytest.mark.parametrize("module, name", [("iip3", "iip3.txt"), ("cancel", "cancel.txt"), ("noise", "noise.txt"),
                                          ("loop", "loop.txt"), ("sparam", "sp.txt"),
                                          ("null", "null.txt")])
def test_bad_file_fails(tmp_path, run, case, module, name):
    shutil.copy(CASES / case, tmp_path / name)
    shutil.copy(CASES / case, tmp_path / "op.txt")
    code, figures, error = run(module, tmp_path)
    assert code != 0
    assert figures == {}
    assert "error" in error


@pytest.mark.parametrize("module", ["iip3", "cancel", "noise", "loop", "sparam", "null"])
def test_missing_file_fails(tmp_path, run, module):
    code, _, error = run(module, tmp_path)
    assert code != 0
    assert "no such file" in error


def test_startup_missing_file_fails(tmp_path, run):
    code, _, _ = run("startup", tmp_path, "--events", "1e-6", "--ends", "2e-6", "--design", "20e-6")
    assert code != 0

from pathlib import Path

import pytest

from rampf import icarus
from rampf.icarus import IcarusError

CASES = Path(__file__).resolve().parent / "cases"


def test_runs_with_plusargs(tmp_path):
    results = icarus.run([CASES / "icarus_echo.sv"], tmp_path / "echo.vvp", ["+word=chop"], cwd=tmp_path)
    assert len(results) == 2
    assert "word = chop" in results[-1].stdout.splitlines()


def test_compile_error_fails_with_the_compiler_message(tmp_path):
    with pytest.raises(IcarusError, match=r"iverilog failed \(\d+\):.*icarus_broken\.sv"):
        icarus.run([CASES / "icarus_broken.sv"], tmp_path / "broken.vvp", cwd=tmp_path)


def test_missing_source_fails(tmp_path):
    with pytest.raises(IcarusError, match="nothing.sv: missing"):
        icarus.run([tmp_path / "nothing.sv"], tmp_path / "nothing.vvp", cwd=tmp_path)


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(IcarusError, match="iverilog is not on PATH"):
        icarus.run([CASES / "icarus_echo.sv"], tmp_path / "echo.vvp", cwd=tmp_path)

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

from rampf import model

ROOT = Path(__file__).resolve().parents[1]


def load_bench():
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def run_bench(folder, path=None):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    if path is not None:
        env["PATH"] = path
    return subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=300)


def test_expected_response_from_the_netlist():
    dc_db, relative_db = load_bench().expected(model.netlist_capacitors())
    assert dc_db == pytest.approx(0.0, abs=1e-3)
    assert relative_db == pytest.approx(-3.0, abs=0.01)


def test_bench_passes_on_the_sequencer(tmp_path):
    result = run_bench(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "failures = 0" in result.stdout.splitlines()


def test_bench_fails_without_icarus(tmp_path):
    result = run_bench(tmp_path, path=str(tmp_path))
    assert result.returncode != 0
    assert "iverilog is not on PATH" in result.stderr

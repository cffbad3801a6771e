# ==============================================================================
# test_counter_bench.py    counter bench figures and one real run
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import pytest

from benches import counter

BENCH = Path(__file__).resolve().parent.parent / "benches" / "counter.py"

OUTPUT = """checks = 520898 over 520744 clocks, 507 counts judged, 20 saturated
failures = 17
- tb/counter_tb.sv:642: Verilog $finish
"""


# ---- figures -------------------------------------------------------------------

def test_figure_known_answer():
    assert counter.figure(OUTPUT, "failures") == 17
    assert counter.figure("reset_unknowns = 0\n", "reset_unknowns") == 0


def test_figure_ignores_failure_reports():
    text = "FAIL 55495098 ps  power-up  COUNT 310 outside 320 to 320\nfurther failures not shown\n"
    assert counter.figure(text + "failures = 26398\n", "failures") == 26398


@pytest.mark.parametrize("text", [
    "",
    "checks = 10 over 10 clocks\n",
    "failures =\n",
    "failures = three\n",
    "failures = -1\n",
    "failures = 2.5\n",
    "failures: 2\n",
    "failures = 2 of 10\n",
    "failures = 2\nfailures = 2\n",
])
def test_figure_missing_or_garbled_fails(text):
    with pytest.raises(counter.BenchError):
        counter.figure(text, "failures")


# ---- tools ---------------------------------------------------------------------

def test_missing_tool_fails(tmp_path):
    with pytest.raises(counter.BenchError, match="not found"):
        counter.run(["no_such_simulator"], tmp_path / "log", tmp_path)


def test_compile_error_fails(tmp_path, monkeypatch):
    broken = tmp_path / "counter.sv"
    broken.write_text(counter.RTL.read_text().replace("endmodule", ""))
    monkeypatch.setattr(counter, "RTL", broken)
    with pytest.raises(counter.BenchError, match="iverilog exited"):
        counter.reset_test(tmp_path)


def test_without_signoff_dir_fails():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(BENCH)], env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
    assert result.stdout == ""


# ---- real run ------------------------------------------------------------------

def test_bench_passes_on_the_counter(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(BENCH)], env=env, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["failures = 0", "reset_unknowns = 0"]

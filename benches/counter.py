# ==============================================================================
# counter.py    counter's self-checking testbench and reset test
# ==============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "counter.sv"
BENCH = ROOT / "tb" / "counter_tb.sv"
RESET = ROOT / "tb" / "counter_reset.sv"

# Every delay in the testbench is non-zero, which Verilator cannot prove.
VERILATOR = ["verilator", "--cc", "--exe", "--build", "--main", "--timing",
             "--no-sched-zero-delay", "-Wall", "-j", "1", "--top-module", "counter_tb"]
IVERILOG = ["iverilog", "-g2012", "-Wall", "-s", "counter_reset"]


class BenchError(RuntimeError):
    pass


def figure(text, name):
    """The count printed as 'name = N' on exactly one line of a simulator's output."""
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{name}\b", line)]
    if len(lines) != 1:
        raise BenchError(f"expected one line '{name} = N', found {len(lines)}")
    match = re.fullmatch(rf"{name} = (\d+)", lines[0])
    if not match:
        raise BenchError(f"garbled line: {lines[0]!r}")
    return int(match.group(1))


def run(command, log, cwd):
    try:
        result = subprocess.run([str(part) for part in command], cwd=cwd,
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} not found on PATH") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{Path(command[0]).name} exited with {result.returncode}, see {log}")
    return result.stdout


# ---- benches -------------------------------------------------------------------

def self_check(work):
    build = work / "verilator"
    run(VERILATOR + ["-Mdir", build, "-o", "counter_tb", RTL, BENCH], work / "verilator.log", work)
    output = run([build / "counter_tb"], work / "counter_tb.log", work)
    return figure(output, "failures")


def reset_test(work):
    image = work / "counter_reset.vvp"
    run(IVERILOG + ["-o", image, RTL, RESET], work / "iverilog.log", work)
    output = run(["vvp", "-n", image], work / "counter_reset.log", work)
    return figure(output, "reset_unknowns")


def main():
    out = os.environ.get("SIGNOFF_DIR")
    if not out:
        print("counter bench: SIGNOFF_DIR is not set, run it through signoff", file=sys.stderr)
        sys.exit(1)
    work = Path(out) / "counter"
    work.mkdir(parents=True, exist_ok=True)
    try:
        failures = self_check(work)
        unknowns = reset_test(work)
    except BenchError as error:
        print(f"counter bench: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    main()

# ==============================================================================
# rig.py    whole-filter decks for the command benches
# ==============================================================================
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)

LEVELS = ["mcdta", "bq_bp", "bq_hpn", "bq_lpn", "mekband"]
TRIM_T = 27.0
TRIM_VDD = 1.8
TEST_RISE = 1e-6
TEST_END = 96e-6
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


class BenchError(RuntimeError):
    pass


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: run this bench through signoff")
    return value


def corner():
    return {
        "name": env("SIGNOFF_CORNER"),
        "temp": float(env("SIGNOFF_TEMP")),
        "vdd": float(env("SIGNOFF_VDD")),
    }


def code_levels(code, vdd):
    if not 0 <= code <= 31:
        raise BenchError(f"trim code {code} outside 0..31")
    return [vdd if (code >> bit) & 1 else 0.0 for bit in range(5)]


# ---- netlist -------------------------------------------------------------------

def netlist(signal, counter=False, test_pulse=False, vdd=None):
    """Deck body: the filter, its sources and loads; signal lines drive IIN."""
    lines = [
        f".include {env('SIGNOFF_HEADER')}",
        f".include {env('SIGNOFF_NETLIST')}",
    ]
    if vdd is not None:
        # the tester's supply, for the edges and bridge thresholds too
        lines.append(f".param vdd={vdd}")
    lines += [f".include {ROOT}/levels/{level}.spice" for level in LEVELS]
    lines += [
        "* supply, reference current, controls",
        "Vdd   vdd 0 {vdd}",
        "Vsupr vddr 0 {vdd}",
        "Biref vddr iref i={10u*(temper+273.15)/300.15}",
        "Rref  vdd iref 10meg",
    ]
    for bit in range(5):
        lines.append(f"Vt{bit} t{bit}d 0 0")
        lines.append(f"Rt{bit} t{bit}d t{bit} 1k")
    if test_pulse:
        lines.append(f"Vtest testd 0 pwl(0 0 {TEST_RISE} 0 {TEST_RISE + 5e-9} {{vdd}})")
    else:
        lines.append("Vtest testd 0 0")
    lines += [
        "Rtest testd test 1k",
        "* mixer: current in 100 kOhm returned to 0.80 V",
        "Vret  ret 0 0.8",
        "Rsrc  ret iin 100k",
        "Csrc  iin 0 0.5p",
    ]
    lines += signal
    lines += [
        "* next stage: conveyor input at 0.80 V",
        "Vload iout 0 0.8",
        "Xdut  iin iout iref t0 t1 t2 t3 t4 test osc vdd 0 mekband",
    ]
    if counter:
        lines += [
            "* counter, clock and reset",
            "Vclk  clkd 0 pulse(0 {vdd} 50n 2n 2n 48n 100n)",
            "Rclk  clkd CLK 1k",
            "Crst  CLK 0 10f",
            "Vrst  RST_N 0 pwl(0 0 200n 0 202n {vdd})",
            "Rosc  osc OSC 100",
            "Cosc  OSC 0 20f",
            ".include counter_cosim.inc",
        ]
        cosim_files()
    return lines


def cosim_files():
    """The counter's object and include in the run folder, by relative path."""
    run_dir = env("SIGNOFF_DIR")
    built = os.path.join(ROOT, "build", "cosim", "counter_cosim.vvp")
    if not os.path.isfile(built):
        raise BenchError(f"{built} is missing: run make -f rtl/cosim.mk cosim")
    link = os.path.join(run_dir, "counter_cosim.vvp")
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(built, link)
    with open(os.path.join(ROOT, "benches", "counter_cosim.inc")) as handle:
        text = handle.read()
    text = text.replace("$ROOT/build/cosim/counter_cosim.vvp", "counter_cosim.vvp")
    if "$ROOT" in text:
        raise BenchError("counter_cosim.inc names $ROOT where this bench cannot fill it in")
    with open(os.path.join(run_dir, "counter_cosim.inc"), "w") as handle:
        handle.write(text)


def alter_lines(code, vdd, temp):
    lines = [f"alter Vdd dc={vdd}", f"set temp={temp}"]
    for bit, level in enumerate(code_levels(code, vdd)):
        lines.append(f"alter Vt{bit} dc={level}")
    return lines


def deck(title, body, control):
    text = [f"* {title}"] + body + [".control", "set num_threads=1"] + control
    text += ["quit", ".endc", ".end", ""]
    return "\n".join(text)


# ---- running -------------------------------------------------------------------

def run(name, text, timeout=3600):
    run_dir = env("SIGNOFF_DIR")
    path = os.path.join(run_dir, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    proc = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run_dir,
                          capture_output=True, text=True, timeout=timeout)
    log = proc.stdout + proc.stderr
    with open(os.path.join(run_dir, f"{name}.log"), "w") as handle:
        handle.write(log)
    if proc.returncode != 0:
        raise BenchError(f"ngspice failed on {name} (exit {proc.returncode}); see {name}.log")
    for bad in ("Error", "error:", "singular", "Timestep too small", "doAnalyses",
                "Unable to open", "mismatched XSPICE", "aborted"):
        if bad in log:
            line = next(l for l in log.splitlines() if bad in l)
            raise BenchError(f"{name}: {line.strip()}")
    return log


def figures(log):
    values = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def need(values, *names):
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"missing from the run: {', '.join(missing)}")
    return [values[name] for name in names]


def emit(name, value, fmt="{:.4f}"):
    print(f"{name} = {fmt.format(value)}", flush=True)


# ---- tester procedure ------------------------------------------------------------

PROBE = "let probe_mv = (v(iin) - v(xdut.vg)) * 1000"


def test_mode_run(name, temp, vdd, code=16):
    """Test-mode transient with the counter: count, done, z1 record, offset probe."""
    body = netlist([], counter=True, test_pulse=True, vdd=vdd)
    bits = " ".join(f"v(COUNT{bit})" for bit in range(10))
    control = alter_lines(code, vdd, temp) + [
        f"save v(iin) v(xdut.vg) v(xdut.z1) v(DONE) {bits}",
        f"tran 10n {TEST_END} 0 20n",
        "let probe0 = (v(iin)[0] - v(xdut.vg)[0]) * 1000",
        'echo "probe_mv = $&probe0"',
        f"meas tran done_v find v(DONE) at={TEST_END - 0.1e-6}",
    ]
    for bit in range(10):
        control.append(f"meas tran count{bit}_v find v(COUNT{bit}) at={TEST_END - 0.1e-6}")
    control += [
        "let zz = v(xdut.z1) - v(xdut.vg)",
        "linearize zz",
        f"wrdata {name}_z1.txt zz",
    ]
    log = run(name, deck(f"{name}: test mode at {temp} C, {vdd} V", body, control))
    values = figures(log)
    done_v, probe = need(values, "done_v", "probe_mv")
    count = 0
    for bit in range(10):
        (level,) = need(values, f"count{bit}_v")
        count += (level > vdd / 2) << bit
    return {"count": count, "done": done_v > vdd / 2, "probe_mv": probe,
            "z1_file": os.path.join(env("SIGNOFF_DIR"), f"{name}_z1.txt")}


def trim():
    """The tester procedure at 27 C and 1.8 V on this sample: returns code and probe."""
    from tester import trim as tester

    result = test_mode_run("trim", TRIM_T, TRIM_VDD)
    code = tester.procedure(result["count"], result["done"])
    return code, result


def probe_control():
    """Offset probe at the tester's conditions and code 16, first in every later run."""
    return alter_lines(16, TRIM_VDD, TRIM_T) + ["op", PROBE, 'echo "probe_again_mv = $&probe_mv"']


def check_probe(first, values):
    (again,) = need(values, "probe_again_mv")
    emit("probe_trim_mv", first)
    emit("probe_measure_mv", again)
    if abs(first - again) > 1e-3:
        raise BenchError(f"offset probe moved from {first:.5f} to {again:.5f} mV: "
                         "the trim and the measurement saw different samples")


def main(body):
    try:
        body()
    except BenchError as error:
        print(f"bench error: {error}", file=sys.stderr)
        sys.exit(1)

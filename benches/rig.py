# ==============================================================================
# rig.py    whole-filter decks for the command benches
# ==============================================================================
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)

import measure  # noqa: E402
import session  # noqa: E402
import shared  # noqa: E402

LEVELS = ["mcdta", "bq_bp", "bq_hpn", "bq_lpn", "mekband"]
DRAWN = ["bq_hpn"]
TRIM_T = 27.0
TRIM_VDD = 1.8
TEST_RISE = 1e-6
SAMPLE_MAX = 7e-6
RAMP = 10e-6
TEST_END = 70e-6
CLOCK_HZ = 10e6
# a test-mode transient pauses every CHECK_STEP from the earliest time the
# counter can be DONE, and ends at the first pause with DONE high
CHECK_STEP = 1e-6
PERIODS = 32
F_OSC_MAX = 1.4e6
# runs that several benches share, made once per identical deck
SHARED = os.path.join(ROOT, "build", "shared_runs")
# 10 MHz with 2.2 ns edges (10 to 90 %), rising through VDD/2 at 51 ns. A
# pulse source sets four breakpoints a period, after each of which ngspice
# restarts from a small step: the test-mode transient took five times the
# time points. This wave sets none, and the bridge takes each edge at the
# first time point past VDD/2, at most one 20 ns step late.
CLOCK = "Bclk  clkd 0 v={vdd/2}*(1+tanh(16*sin(2*pi*10meg*(time-51n))))"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I | re.M)
INCLUDE = re.compile(r"^\s*\.include\s+[\"']?([^\"'\s]+)", re.I | re.M)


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

def defined_cells(path, seen=None):
    """Names of the subcircuits that a netlist and its includes define, in lower case."""
    seen = set() if seen is None else seen
    path = os.path.abspath(path)
    if path in seen:
        return set()
    seen.add(path)
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise BenchError(f"cannot read netlist {path}: {error}") from None
    names = {name.lower() for name in SUBCKT.findall(text)}
    for include in INCLUDE.findall(text):
        names |= defined_cells(os.path.join(os.path.dirname(path), include), seen)
    return names


def unlisted_levels(levels=LEVELS):
    """Levels that the cells under test do not hold, so that the decks include them.

    A level listed as a cell arrives in $SIGNOFF_NETLIST, as its schematic or its
    extracted layout, and a second copy from levels/ would define it twice.
    """
    listed = defined_cells(env("SIGNOFF_NETLIST"))
    # a drawn level's schematic holds the values tuned for its wiring, so
    # without its extraction the filter would be detuned
    drawn = [level for level in levels if level in DRAWN and level.lower() not in listed]
    if drawn:
        raise BenchError(f"{', '.join(drawn)} is drawn: list it among the bench's cells")
    return [level for level in levels if level.lower() not in listed]


def cells_once(path=None):
    """The cells under test, each subcircuit defined once.

    With --schematic, signoff brings the leaves that a drawn level uses a
    second time with that level, and ngspice then fails on their parameters.
    Identical repeats are dropped in a copy in the run folder.
    """
    path = path or env("SIGNOFF_NETLIST")
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read netlist {path}: {error}") from None
    kept, seen, block, name = [], {}, None, None
    for line in lines:
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and block is None:
            block, name = [line], words[1].lower()
            continue
        if block is not None:
            block.append(line)
            if head.startswith(".ends"):
                if name not in seen:
                    seen[name] = block
                    kept += block
                elif seen[name] != block:
                    raise BenchError(f"{path}: two different definitions of {name}")
                block = None
            continue
        kept.append(line)
    if block is not None:
        raise BenchError(f"{path}: {name} has no .ends")
    if len(kept) == len(lines):
        return path
    copy = os.path.join(env("SIGNOFF_DIR"), "cells_once.spice")
    with open(copy, "w") as handle:
        handle.write("\n".join(kept) + "\n")
    return copy


def supply_wave(ramp):
    """The supply source's value: fixed, or a ramp from 0 V over RAMP."""
    return f"pwl(0 0 {RAMP} {{vdd}})" if ramp else "{vdd}"


def netlist(signal, counter=False, test_pulse=False, vdd=None, levels=None, supply="{vdd}", inputs=False,
            start=True, header=None):
    """Deck body: the filter, its sources and loads; signal lines drive IIN.

    counter co-simulates the counter; inputs keeps only its input load. With
    a steady supply and start, the operating point starts from the nodeset.
    header replaces the corner's header (the trim point's, for the trim).
    """
    lines = [
        f".include {header or env('SIGNOFF_HEADER')}",
        f".include {cells_once()}",
    ]
    if start and supply == "{vdd}":
        lines.append(f".include {nodeset()}")
    if vdd is not None:
        # the tester's supply, for the edges and bridge thresholds too
        lines.append(f".param vdd={vdd}")
    lines += levels or [f".include {ROOT}/levels/{level}.spice" for level in unlisted_levels()]
    lines += [
        "* supply, reference current, controls",
        f"Vdd   vdd 0 {supply}",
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
        "Xdut  iin iout iref t0 t1 t2 t3 t4 test osc run vdd 0 mekband",
    ]
    if counter or inputs:
        lines += [
            "* counter inputs",
            "Rosc  osc osc_ctr 100",
            "Cosc  osc_ctr 0 20f",
            "Rrun  run run_ctr 100",
            "Crun  run_ctr 0 20f",
        ]
    if counter:
        lines += [
            "* counter, clock and reset",
            CLOCK,
            "Rclk  clkd clk 1k",
            "Crst  clk 0 10f",
            "Vrst  rst_n 0 pwl(0 0 200n 0 202n {vdd})",
            ".include counter_cosim.inc",
        ]
        cosim_files()
    return lines


def logical_lines(text):
    """SPICE lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def metered_levels(root=ROOT, levels=None, top="mekband"):
    """Copies of the levels with each instance's vdd through its own 0 V source.

    Returns the include lines and one meter per instance: its current vector,
    its path below the top, and its subcircuit. A level listed as a cell is left
    out, so its instance is metered as a whole.
    """
    run_dir = env("SIGNOFF_DIR")
    if levels is None:
        levels = unlisted_levels()
    meters = {}
    for level in levels:
        with open(os.path.join(root, "levels", f"{level}.spice")) as handle:
            lines = logical_lines(handle.read())
        out, parent = [], None
        for line in lines:
            words = line.split()
            if words and words[0].lower() == ".subckt":
                parent = words[1].lower()
            elif words and words[0].lower().startswith(".ends"):
                parent = None
            elif words and parent and words[0][0] in "xX":
                nodes = [w for w in words[1:] if "=" not in w]
                cell, name = nodes[-1].lower(), words[0].lower()
                if "vdd" in nodes[:-1]:
                    words = [f"vdd_{name}" if w == "vdd" else w for w in words]
                    out.append(f"Vm_{name} vdd vdd_{name} 0")
                    meters.setdefault(parent, []).append((name, cell))
                line = " ".join(words)
            out.append(line)
        with open(os.path.join(run_dir, f"metered_{level}.spice"), "w") as handle:
            handle.write("\n".join(out) + "\n")

    found = []

    def walk(cell, path):
        for name, child in meters.get(cell, []):
            found.append((f"i(v.{path}.vm_{name})", f"{path}.{name}", child))
            walk(child, f"{path}.{name}")

    walk(top, "xdut")
    if not found:
        raise BenchError(f"no instance of {top} takes vdd in the levels")
    includes = [f".include metered_{level}.spice" for level in levels]
    return includes, found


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


def circuit(title, body):
    """A deck without a control section, for a Session."""
    return "\n".join([f"* {title}"] + body + [".end", ""])


# ---- shared runs -----------------------------------------------------------------

RAW_VARIABLE = re.compile(r"^\s*\d+\s+(\S+)\s+\S+\s*$")


def raw_operating_point(path):
    """{name: value} of an ASCII raw file holding one operating point."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read operating point {path}: {error}") from None
    try:
        names = [RAW_VARIABLE.match(line).group(1)
                 for line in lines[lines.index("Variables:") + 1:lines.index("Values:")]]
        values = lines[lines.index("Values:") + 1:]
        numbers = [float(values[0].split()[1])] + [float(line) for line in values[1:len(names)]]
    except (ValueError, IndexError, AttributeError):
        raise BenchError(f"{path} is not an ASCII raw file of one operating point") from None
    if len(numbers) != len(names) or not all(map(math.isfinite, numbers)):
        raise BenchError(f"{path}: {len(names)} names and {len(numbers)} finite values")
    return dict(zip(names, numbers))


def nodeset_lines(point):
    """.nodeset lines for the circuit's own nodes; a device's inner nodes are left out."""
    return [f".nodeset {name}={value:.9g}" for name, value in point.items()
            if name.startswith("v(") and "#" not in name and not name.startswith("v(m.")]


MISMATCH_ON = re.compile(r"^(\s*\.param\s+MC_MM_SWITCH\s*=\s*)1\s*$", re.I | re.M)
SEED = re.compile(r"^\s*\.option\s+seed\s*=\s*\d+\s*$", re.I | re.M)
HEADER_TEMP = re.compile(r"^[ \t]*\.temp[ \t]+\S+[ \t]*$", re.I | re.M)
HEADER_VDD = re.compile(r"^[ \t]*\.param[ \t]+vdd[ \t]*=[ \t]*\S+[ \t]*$", re.I | re.M)


def read_header(path=None):
    path = path or env("SIGNOFF_HEADER")
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise BenchError(f"cannot read the header: {error}") from None


def nominal_header(path=None):
    """A header with nominal devices: mismatch off, no seed."""
    text = read_header(path)
    path = os.path.join(env("SIGNOFF_DIR"), "nominal_header.spice")
    with open(path, "w") as handle:
        handle.write(SEED.sub("", MISMATCH_ON.sub(r"\g<1>0", text)))
    return path


def point_text(text):
    """Header text moved to the trim point, 27 C and 1.8 V; process, passives and seed kept."""
    for name, form in (("temperature", HEADER_TEMP), ("supply", HEADER_VDD)):
        if len(form.findall(text)) != 1:
            raise BenchError(f"the header must set its {name} once")
    text = HEADER_TEMP.sub(f".temp {TRIM_T}", text)
    return HEADER_VDD.sub(f".param vdd={TRIM_VDD}", text)


def point_header():
    """Path of the corner's header at the trim point.

    A corner and its supply and temperature crossings then give the trim and
    the nodeset one identical deck, which they share.
    """
    path = os.path.join(env("SIGNOFF_DIR"), "point_header.spice")
    with open(path, "w") as handle:
        handle.write(point_text(read_header()))
    return path


def nodeset():
    """Path of a nodeset from the operating point at code 16, 27 C and 1.8 V.

    Found from scratch, the whole filter's operating point takes about 3000
    iterations of gmin stepping; from the nodeset, about ten. It is made once
    for each process, on nominal devices, and serves the mismatch samples of
    that process too: it only guides the solution, which every analysis still
    finds to ngspice's tolerances on its own devices.
    """
    body = netlist([], start=False, vdd=TRIM_VDD, header=nominal_header(point_header()))
    control = alter_lines(16, TRIM_VDD, TRIM_T) + ["op", "set filetype=ascii", "write nodeset_op.raw"]
    text = deck("nodeset: operating point at code 16", body, control)
    digest = shared.key(text, env("SIGNOFF_DIR"))
    path = os.path.join(SHARED, f"nodeset-{digest}.inc")

    def make():
        run("nodeset", text)
        lines = nodeset_lines(raw_operating_point(os.path.join(env("SIGNOFF_DIR"), "nodeset_op.raw")))
        if len(lines) < 10:
            raise BenchError(f"the operating point names only {len(lines)} nodes")
        with open(path + ".part", "w") as handle:
            handle.write("* nodeset from the operating point at code 16, 27 C, 1.8 V (made by benches/rig.py)\n")
            handle.write("\n".join(lines) + "\n")
        os.replace(path + ".part", path)
        return path

    return shared.once(SHARED, "nodeset", digest, make)


def fc_code16(corner):
    """AC centre frequency of the whole filter at code 16 at the corner, in Hz."""
    lines = netlist(["Iac   ret iin dc 0 ac 1"])
    control = alter_lines(16, corner["vdd"], corner["temp"])
    control += ["ac dec 100 100k 10meg", "let gain = db(i(vload))", "wrdata ac16.txt gain"]
    text = deck("AC at code 16", lines, control)

    def make():
        run("ac16", text)
        data = measure.read_wrdata(os.path.join(env("SIGNOFF_DIR"), "ac16.txt"), 2)
        return measure.centre_frequency(data[:, 0], data[:, 1])

    return shared.once(SHARED, "ac16", shared.key(text, env("SIGNOFF_DIR")), make)


# ---- running -------------------------------------------------------------------

# ngspice's own forms of a failed run, anchored so that a deck title, node name
# or figure that merely contains a word such as "error" passes
ERROR_FORMS = re.compile(
    r"^\s*(Error|ERROR)\b"
    r"|^\s*doAnalyses:"
    r"|\bsimulation\(s\) aborted"
    r"|\bTimestep too small\b"
    r"|\bsingular matrix\b"
    r"|\bUnable to open\b"
    r"|\bCould not find include file\b"
    r"|\bmismatched XSPICE"
    r"|^\s*MIF-ERROR\b",
    re.M,
)


def check_log(name, log):
    """Raise on the first line of a log in which ngspice reports a failure."""
    match = ERROR_FORMS.search(log)
    if match:
        start = log.rfind("\n", 0, match.start()) + 1
        end = log.find("\n", match.end())
        raise BenchError(f"{name}: {log[start:end if end >= 0 else None].strip()}")


def run(name, text):
    # ngspice 45 ignores itl5, so no step count can bound a transient: each run
    # ends at its stop time or at ngspice's own minimum-step abort.
    run_dir = env("SIGNOFF_DIR")
    path = os.path.join(run_dir, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    proc = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run_dir,
                          capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    with open(os.path.join(run_dir, f"{name}.log"), "w") as handle:
        handle.write(log)
    if proc.returncode != 0:
        raise BenchError(f"ngspice failed on {name} (exit {proc.returncode}); see {name}.log")
    check_log(name, log)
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


def earliest_done(start):
    """Earliest time at which the counter can be DONE when test mode starts at start."""
    # run's two synchroniser flops, the settle timer, and 32 periods at an
    # oscillation faster than any trimmable fc
    return start + (2 + settle_cycles()) / CLOCK_HZ + PERIODS / F_OSC_MAX


def replay_ready(name, sess, pins, vdd, state):
    """ready() for Session.transient: the counter's RTL replayed on the pins recorded so far."""

    def ready(now):
        sess.send(f"wrdata {name}_pins.txt {pins}")
        record = measure.read_wrdata(os.path.join(env("SIGNOFF_DIR"), f"{name}_pins.txt"), 6)
        state["count"], state["done"] = replay(name, pin_records(record), vdd, now, **state.get("replay", {}))
        return state["done"]

    return ready


def pin_records(record):
    return {"test": record[:, :2], "osc": record[:, 2:4], "run": record[:, 4:]}


def level_now(sess, vector):
    """The value of a vector at the last point of the current transient."""
    text = sess.send(f"let level_now = {vector}[length(time)-1]", 'echo "level_now = $&level_now"')
    (value,) = need(figures(text), "level_now")
    return value


def test_mode_run(name, temp, vdd, code=16, cosim=True, header=None):
    """Test-mode transient: count, done, z1 record, offset probe.

    With cosim the counter runs in the transient. Without it the transient
    records the counter's inputs and the counter is replayed on them. Either
    way the run ends at the first checkpoint with DONE high, or at TEST_END.
    """
    run_dir = env("SIGNOFF_DIR")
    body = netlist([], counter=cosim, inputs=True, test_pulse=True, vdd=vdd, header=header)
    pins = "v(test) v(osc_ctr) v(run_ctr)"
    bits = " ".join(f"v(count{bit})" for bit in range(10))
    setup = ["set num_threads=1"] + alter_lines(code, vdd, temp)
    setup.append("save v(iin) v(xdut.vg) v(xdut.z1) " + (f"v(done) {bits}" if cosim else pins))
    tran = f"tran 10n {TEST_END} 0 20n"
    text = circuit(f"{name}: test mode at {temp} C, {vdd} V", body)
    with session.Session(name, text, run_dir, check_log) as sess:
        sess.send(*setup)
        state = {}
        if cosim:
            ready = lambda now: logic_level("DONE", level_now(sess, "v(done)"), vdd)  # noqa: E731
        else:
            ready = replay_ready(name, sess, pins, vdd, state)
        end = sess.transient(tran, TEST_END, earliest_done(TEST_RISE), CHECK_STEP, ready)
        early = end < TEST_END * (1 - 1e-9)
        if cosim and early:
            # COUNT settles with DONE; read it 0.1 us after a further 0.2 us
            sess.send("delete all", f"stop when time > {end + 0.2e-6:.6e}", "resume")
            end = sess.now()
        read = end - 0.1e-6 if (cosim or not early) else end
        out = sess.send("let probe0 = (v(iin)[0] - v(xdut.vg)[0]) * 1000", 'echo "probe_mv = $&probe0"')
        if cosim:
            out += sess.send(f"meas tran done_v find v(done) at={read:.6e}",
                             *(f"meas tran count{bit}_v find v(count{bit}) at={read:.6e}" for bit in range(10)))
        else:
            sess.send(f"wrdata {name}_pins.txt {pins}")
        # the run's own points: linearize would pad a run that ended early
        # with its last value up to the stop time of the tran command
        sess.send("let zz = v(xdut.z1) - v(xdut.vg)", f"wrdata {name}_z1.txt zz")
        sess.close()
    values = figures(out)
    if cosim:
        count, done = read_count(values, vdd)
    elif early:
        count, done = state["count"], state["done"]
    else:
        record = measure.read_wrdata(os.path.join(run_dir, f"{name}_pins.txt"), 6)
        count, done = replay(name, pin_records(record), vdd, read)
    (probe,) = need(values, "probe_mv")
    return {"count": count, "done": done, "probe_mv": probe, "end": end,
            "z1_file": os.path.join(run_dir, f"{name}_z1.txt")}


def replay_events(records, vdd, stop):
    """Edge lines for the replay, in time order: 'time_ns pin level'."""
    events = []
    for pin, record in records.items():
        first, changes = measure.edges(record[:, 0], record[:, 1], vdd / 2)
        if first:
            events.append((0.0, pin, 1))
        events += [(time, pin, level) for time, level in changes if time <= stop]
    return [f"{time * 1e9:.4f} {pin} {level}" for time, pin, level in sorted(events)]


def replay(name, records, vdd, stop, reset=201e-9):
    """COUNT and DONE of the counter's RTL driven by recorded pin waves at stop."""
    built = os.path.join(ROOT, "build", "cosim", "counter_replay.vvp")
    if not os.path.isfile(built):
        raise BenchError(f"{built} is missing: run make -f rtl/cosim.mk cosim")
    path = os.path.join(env("SIGNOFF_DIR"), f"{name}_edges.txt")
    with open(path, "w") as handle:
        handle.write("\n".join(replay_events(records, vdd, stop)) + "\n")
    proc = subprocess.run(["vvp", "-n", built, f"+events={path}", f"+stop_ns={stop * 1e9:.4f}",
                           f"+reset_ns={reset * 1e9:.4f}"], capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    with open(os.path.join(env("SIGNOFF_DIR"), f"{name}_replay.log"), "w") as handle:
        handle.write(log)
    values = figures(log)
    if proc.returncode != 0 or "FATAL" in log:
        raise BenchError(f"counter replay failed on {name}; see {name}_replay.log")
    done, count = need(values, "done", "count")
    if done not in (0, 1) or count != int(count) or not 0 <= count <= 1023:
        raise BenchError(f"counter replay of {name} reads done {done}, count {count}")
    return int(count), bool(done)


def logic_level(name, level, vdd):
    """True or False for a pin voltage within 20 % of a rail; anything else fails."""
    if isinstance(level, bool) or not isinstance(level, (int, float)) or not math.isfinite(level):
        raise ValueError(f"{name} reads {level!r}, not a voltage")
    if min(abs(level), abs(level - vdd)) > 0.2 * vdd:
        raise ValueError(f"{name} reads {level:.3f} V, neither low nor high")
    return level > vdd / 2


def count_from_levels(levels, vdd):
    """COUNT from its ten pin voltages, least significant first."""
    if len(levels) != 10:
        raise ValueError(f"COUNT has ten pins, {len(levels)} were read")
    return sum(logic_level(f"COUNT{bit}", level, vdd) << bit for bit, level in enumerate(levels))


def read_count(values, vdd):
    """COUNT and DONE from the logic levels measured at the end of the window."""
    done_v, *levels = need(values, "done_v", *(f"count{bit}_v" for bit in range(10)))
    try:
        return count_from_levels(levels, vdd), logic_level("DONE", done_v, vdd)
    except ValueError as error:
        raise BenchError(f"counter outputs: {error}") from None


def settle_cycles(path=os.path.join(ROOT, "rtl", "counter.sv")):
    """The counter's settle timer in clock periods, read from its source."""
    with open(path) as handle:
        found = re.findall(r"SETTLE_CYCLES\s*=\s*\d*'d(\d+)\s*;", handle.read())
    if len(found) != 1:
        raise BenchError(f"{path}: expected one SETTLE_CYCLES, found {len(found)}")
    return int(found[0])


def count_reach(settle_cycles):
    """Largest COUNT that the window of a test-mode run can hold with DONE high."""
    # the longest sample phase (ss, -40 C), run's two synchroniser flops, the
    # settle timer, one oscillation period at the slowest trimmable fc
    # (0.81 MHz) before the first counted edge
    clock = 1 / CLOCK_HZ
    start = TEST_RISE + SAMPLE_MAX + (2 + settle_cycles) * clock + 1 / 0.81e6
    return int((TEST_END - 0.1e-6 - start) / clock) - 2


def trim():
    """The tester procedure at 27 C and 1.8 V on this sample: returns code and probe.

    trimmed, thd and noise trim the same die: the first to ask runs it.
    """
    from tester import trim as tester

    header = point_header()
    body = netlist([], inputs=True, test_pulse=True, vdd=TRIM_VDD, header=header)
    text = deck("trim", body, alter_lines(16, TRIM_VDD, TRIM_T))
    sources = [os.path.join(ROOT, "benches", name) for name in ("rig.py", "session.py", "measure.py")]
    sources.append(os.path.join(ROOT, "build", "cosim", "counter_replay.vvp"))

    def make():
        result = test_mode_run("trim", TRIM_T, TRIM_VDD, cosim=False, header=header)
        return {name: result[name] for name in ("count", "done", "probe_mv", "end")}

    result = shared.once(SHARED, "trim", shared.key(text, env("SIGNOFF_DIR"), sources), make)
    code = tester.procedure(result["count"], result["done"])
    return code, result


def probe_control():
    """Offset probe at the tester's conditions and code 16, first in every later run."""
    return alter_lines(16, TRIM_VDD, TRIM_T) + ["op", PROBE, 'echo "probe_again_mv = $&probe_mv"']


# The trim reads the probe at its transient's first point and the later run
# from an op, two solutions of one circuit that agree to about 3 uV (ngspice's
# vntol is 1 uV). Another mismatch draw moves the probe by millivolts.
PROBE_TOLERANCE_MV = 0.01


def check_probe(first, values):
    (again,) = need(values, "probe_again_mv")
    emit("probe_trim_mv", first)
    emit("probe_measure_mv", again)
    if abs(first - again) > PROBE_TOLERANCE_MV:
        raise BenchError(f"offset probe moved from {first:.5f} to {again:.5f} mV: "
                         "the trim and the measurement saw different samples")


def main(body):
    try:
        body()
    except BenchError as error:
        print(f"bench error: {error}", file=sys.stderr)
        sys.exit(1)

# ==============================================================================
# testmode.py    test-mode start-up cases on section 1 with the counter
# ==============================================================================
import os
import sys

import rig
import measure
from tester import trim as tester

RESET_LATE = rig.RAMP + 0.2e-6
RESET_EARLY = 0.2e-6
EDGE = 5e-9
WINDOW = rig.TEST_END - rig.TEST_RISE
# the power-on reset holds the sample phase back for up to 29 us after the
# ramp (ss, -40 C)
POWER_ON = 30e-6

# case: supply ramp, TEST edges (time, level), counter reset, offset at comp's input
CASES = {
    "power_ramp":   {"ramp": True,  "test": [(0.0, 1)],                                   "reset": RESET_LATE,  "offset": 0.0},
    "retest":       {"ramp": False, "test": [(1e-6, 1), (20e-6, 0), (21e-6, 1)],         "reset": RESET_EARLY, "offset": 0.0},
    "late_test":    {"ramp": True,  "test": [(rig.RAMP + 10e-6, 1)],                      "reset": RESET_LATE,  "offset": 0.0},
    "offset_plus":  {"ramp": False, "test": [(rig.TEST_RISE, 1)],                         "reset": RESET_EARLY, "offset": 0.025},
    "offset_minus": {"ramp": False, "test": [(rig.TEST_RISE, 1)],                         "reset": RESET_EARLY, "offset": -0.025},
}

BANK = ("b1a b1b b1q rest rest rest rest rest rest rest btp btn "
        "c1a c1b c2a rest rest rest rest rest vr ck")


# ---- stimuli -----------------------------------------------------------------

def test_wave(edges, ramp=False):
    """TEST from its edges, each a real 5 ns edge. High from 0 s is tied to the supply."""
    if edges[0][0] <= 0:
        if len(edges) > 1 or not edges[0][1]:
            raise ValueError("TEST can start high only when it stays tied to the supply")
        return rig.supply_wave(ramp)
    points, level = [(0.0, 0)], 0
    for time, new in edges:
        if time <= points[-1][0] or new == level:
            raise ValueError(f"TEST edges must alternate and follow each other, not {edges}")
        points += [(time, level), (time + EDGE, new)]
        level = new
    return "pwl(" + " ".join(f"{t:.9g} {'{vdd}' if v else 0}" for t, v in points) + ")"


def test_start(case):
    """When test mode starts for the counter: the later of reset and the last TEST rise."""
    rises = [time for time, level in case["test"] if level]
    return max(case["reset"], max(rises))


def stop_time(case):
    return test_start(case) + WINDOW + (POWER_ON if case["ramp"] else 0.0)


# ---- counter outputs ------------------------------------------------------------

def error_pct(count, done, fc):
    """Centre frequency error of the count's prediction, in percent of the AC fc."""
    return measure.count_error_pct(tester.characterise_fc(count, done), fc)


# ---- one case ----------------------------------------------------------------------

def netlist(case):
    vdd = rig.supply_wave(case["ramp"])
    lines = [
        f".include {rig.env('SIGNOFF_HEADER')}",
        f".include {rig.cells_once()}",
        f".include {rig.ROOT}/levels/mcdta.spice",
        f".include {rig.ROOT}/levels/bq_bp.spice",
        "* supply, reference current, trim 16, TEST",
        f"Vdd   vdd 0 {vdd}",
        "Vsupr vddr 0 {vdd}",
        "Biref vddr iref i={10u*(temper+273.15)/300.15}",
        "Rref  vdd iref 10meg",
    ]
    for bit, level in enumerate(rig.code_levels(16, 1.0)):
        lines.append(f"Vt{bit} t{bit}d 0 {vdd if level else 0}")
        lines.append(f"Rt{bit} t{bit}d t{bit} 1k")
    lines += [
        f"Vtest testd 0 {test_wave(case['test'], case['ramp'])}",
        "Rtest testd test 1k",
        "* mixer: 100 kOhm returned to 0.80 V",
        "Vret  ret 0 0.8",
        "Rsrc  ret iin 100k",
        "Csrc  iin 0 0.5p",
        "* bias, reference and section 1 as in the analog top",
        f"Xbank iref t0 t1 t2 t3 t4 {BANK} vdd 0 biasbank",
        "* outputs of sections 2 and 3 into a diode-like 0.6 V",
        "Vrest rest 0 0.6",
        "Xref  vg vr vdd 0 vref",
        "Xs1   iin s12 z1 zref vg osc test testb sample run b1a b1b b1q btp btn c1a c1b vdd 0 bq_bp",
        "* section 2's input: its first cdi, outputs held at 0.80 V",
        "Xload s12 nload zload zcload vg c2a vdd 0 cdi",
        "Vzl   zload 0 0.8",
        "Vzcl  zcload 0 0.8",
        "Cnl   nload 0 30f",
        "* comparator, with the case's offset in series at its input",
        f"Voff  zin z1 {case['offset']}",
        "Xcmp  zin zref osc test sample ck vdd 0 comp",
        "Cw1   vg 0 150f",
        "Cw2   s12 0 40f",
        "Cw4   iin 0 60f",
        "* counter inputs",
        "Rosc  osc osc_ctr 100",
        "Cosc  osc_ctr 0 20f",
        "Rrun  run run_ctr 100",
        "Crun  run_ctr 0 20f",
    ]
    return lines


def run_case(name):
    """One case in the bench's folder; returns done, count and the start-up.

    The transient records the counter's inputs, and the counter's RTL is
    replayed on them, as the counter only listens to the analog blocks. The
    run ends at the first checkpoint with DONE high, or at its stop time.
    """
    case = CASES[name]
    run_dir = rig.env("SIGNOFF_DIR")
    vdd = rig.corner()["vdd"]
    stop = stop_time(case)
    start = test_start(case)
    reset = case["reset"] + 1e-9
    pins = "v(test) v(osc_ctr) v(run_ctr)"
    text = rig.circuit(f"testmode {name}", netlist(case))
    with rig.session.Session(name, text, run_dir, rig.check_log) as sess:
        sess.send(f"save v(z1) v(vg) {pins}")
        state = {"replay": {"reset": reset}}
        ready = rig.replay_ready(name, sess, pins, vdd, state)
        end = sess.transient(f"tran 10n {stop} 0 20n", stop, rig.earliest_done(start), rig.CHECK_STEP, ready)
        early = end < stop * (1 - 1e-9)
        sess.send(f"wrdata {name}_pins.txt {pins}")
        # the run's own points: linearize would pad a run that ended early
        sess.send("let zz = v(z1) - v(vg)", f"wrdata {name}_z1.txt zz")
        sess.close()
    record = measure.read_wrdata(os.path.join(run_dir, f"{name}_pins.txt"), 6)
    pins = rig.pin_records(record)
    if early:
        count, done = state["count"], state["done"]
    else:
        count, done = rig.replay(name, pins, vdd, stop - 0.1e-6, reset=reset)

    # start-up from the test start, and from the end of the sample phase
    # (run high), which the counter's timer must cover
    record = measure.read_wrdata(os.path.join(run_dir, f"{name}_z1.txt"), 2)
    ready_s = after_run = None
    try:
        ready_s = measure.settling_time(record[:, 0], record[:, 1], start)
        rises = [time for time, level in measure.edges(pins["run"][:, 0], pins["run"][:, 1], vdd / 2)[1] if level]
        if rises:
            after_run = start + ready_s - rises[-1]
    except ValueError as error:
        print(f"{name}: no settled oscillation: {error}", file=sys.stderr)
    return {"done": done, "count": count, "ready": ready_s, "after_run": after_run, "end": end}


# ---- bench ---------------------------------------------------------------------------

def body(name):
    if name not in CASES:
        raise rig.BenchError(f"no test-mode case {name!r}; the cases are {', '.join(CASES)}")
    fc = rig.fc_code16(rig.corner())
    result = run_case(name)

    rig.emit("fc_mhz", fc / 1e6, "{:.5f}")
    rig.emit("done", int(result["done"]), "{:d}")
    rig.emit("count", result["count"], "{:d}")
    rig.emit("end_us", result["end"] * 1e6, "{:.2f}")
    if result["ready"] is not None:
        rig.emit("ready_us", result["ready"] * 1e6)
    if result["after_run"] is not None:
        rig.emit("settled_after_run_us", result["after_run"] * 1e6)
    if result["done"]:
        try:
            rig.emit("error_pct", error_pct(result["count"], True, fc))
        except tester.TrimReject as error:
            print(f"{name}: {error}", file=sys.stderr)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print(f"usage: {sys.argv[0]} CASE, one of {', '.join(CASES)}", file=sys.stderr)
        sys.exit(2)
    rig.main(lambda: body(sys.argv[1]))

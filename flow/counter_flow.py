#!/usr/bin/env python3
# ==============================================================================
# counter_flow.py    counter through ORFS, timed and checked
# ==============================================================================
import json
import math
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
# worst-case wiring with the slow Liberty, best-case with the fast
RC_RULES = {"slow": "max", "fast": "min"}
RCX_FILE = "sky130A/libs.tech/openlane/rules.openrcx.sky130A.{rc}.calibre"
DRC_DECK = "sky130A/libs.tech/klayout/drc/sky130A_mr.drc"
# a report that lacks these rules comes from a deck that stopped early
DRC_RULES = {"poly.1a", "licon.1", "m1.1", "m5.1", "nwell_OFFGRID"}
SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)
ROUTER_METRIC = "detailedroute__route__drc_errors"

TIMING_TCL = """\
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)

# The technology LEF gives the cuts no resistance, so the extraction would
# leave them out. These are sky130A's nominal values.
foreach {layer ohms} {mcon 9.3 via 4.5 via2 3.41 via3 3.41 via4 0.38} {
    [[ord::get_db_tech] findLayer $layer] setResistance $ohms
}
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX)
write_spef $::env(FLOW_SPEF)
read_spef $::env(FLOW_SPEF)

read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
sta::set_recovery_removal_checks_enabled 1

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""


class FlowError(RuntimeError):
    pass


# ---- report parsing ----------------------------------------------------------

def worst_slacks(text):
    """(setup, hold) worst slack in ns from a log of report_worst_slack."""
    found = {}
    for side, value in SLACK.findall(text):
        if side in found:
            raise FlowError(f"the timing log holds two worst {side} slacks")
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"worst {side} slack {value!r} is not a number") from None
        # OpenSTA reports 1e30 or INF where no path was timed
        if not math.isfinite(number) or abs(number) > 1e6:
            raise FlowError(f"worst {side} slack is {value}: no path was timed")
        found[side] = number
    missing = sorted({"max", "min"} - found.keys())
    if missing:
        raise FlowError(f"the timing log has no worst {' or '.join(missing)} slack")
    return found["max"], found["min"]


def router_violations(report, metrics):
    """Violations in the detailed router's final report, which must agree with its metrics."""
    counted = 0
    for number, line in enumerate(report.splitlines(), 1):
        if line.startswith("violation type:"):
            counted += 1
        elif line.strip() and not (counted and line[0].isspace()):
            raise FlowError(f"line {number} of the router's report is not a violation: {line[:80]!r}")
    try:
        recorded = json.loads(metrics)[ROUTER_METRIC]
    except (ValueError, KeyError, TypeError):
        raise FlowError(f"the route metrics hold no {ROUTER_METRIC}") from None
    if not isinstance(recorded, int) or recorded != counted:
        raise FlowError(f"the router's report lists {counted} violations and its metrics {recorded}")
    return counted


def drc_markers(text):
    """Markers in a KLayout report database from the sky130 deck."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"the DRC report is not XML: {error}") from None
    if root.tag != "report-database":
        raise FlowError(f"the DRC report is a {root.tag}, not a report database")
    rules = {name.text for name in root.iterfind(".//category/name")}
    missing = sorted(DRC_RULES - rules)
    if missing:
        raise FlowError(f"the DRC report lacks the rules {', '.join(missing)}")
    items = root.find("items")
    if items is None:
        raise FlowError("the DRC report has no list of markers")
    return len(items.findall("item"))


def read(path, what):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise FlowError(f"no {what}: {error}") from None


# ---- tools -------------------------------------------------------------------

def run(argv, log, env=None, cwd=None):
    with open(log, "w") as stream:
        done = subprocess.run([str(word) for word in argv], stdout=stream, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, env=env, cwd=cwd)
    if done.returncode:
        tail = read(log, "log").splitlines()[-15:]
        raise FlowError(f"{Path(argv[0]).name} exited with {done.returncode}; see {log}\n" + "\n".join(tail))


def make_env():
    env = dict(os.environ)
    # A parent make's jobserver would run the flow's steps side by side.
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL"):
        env.pop(name, None)
    return env


def make(flow_home, work, targets, log):
    argv = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", *targets]
    run(argv, log, env=make_env())


def flow_variables(flow_home, work, names):
    argv = ["make", "-s", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            *(f"print-{name}" for name in names)]
    done = subprocess.run(argv, capture_output=True, text=True, env=make_env(), stdin=subprocess.DEVNULL)
    found = dict(re.findall(r"(?m)^(\w+): (.*)$", done.stdout))
    if done.returncode or set(names) - found.keys():
        raise FlowError(f"ORFS did not give {', '.join(names)}: {done.stderr.strip()[-300:]}")
    return {name: found[name].strip() for name in names}


def environment(name, hint=""):
    value = os.environ.get(name)
    if not value:
        raise FlowError(f"{name} is not set{hint}")
    return value


# ---- flow --------------------------------------------------------------------

def main():
    flow_home = Path(environment("FLOW_HOME"))
    pdk_root = Path(environment("PDK_ROOT"))
    work = Path(environment("SIGNOFF_DIR", ": run this bench through signoff")).resolve() / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    folders = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"]
    flow = flow_variables(flow_home, work, [*folders, "SLOW_LIB_FILES", "FAST_LIB_FILES"])
    results, reports, logs = (Path(flow[name]) for name in folders)

    # ---- synthesis to GDS ----
    make(flow_home, work, ["finish"], work / "make.log")
    odb, gds = results / "6_final.odb", results / "6_final.gds"
    for path in (odb, gds):
        if not path.is_file():
            raise FlowError(f"the flow ended without {path}")

    # ---- detailed router ----
    router = router_violations(read(reports / "5_route_drc.rpt", "router report"),
                               read(logs / "5_2_route.json", "route metrics"))

    # ---- KLayout DRC ----
    lyrdb, drc_log = work / "drc.lyrdb", work / "drc.log"
    run(["klayout", "-b", "-r", pdk_root / DRC_DECK, "-rd", f"input={gds}", "-rd", "top_cell=counter",
         "-rd", f"report={lyrdb}", "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1", "-rd", "thr=1"], drc_log)
    # KLayout exits with 0 even when the deck fails to write its report.
    if re.search(r"(?m)^ERROR", read(drc_log, "DRC log")):
        raise FlowError(f"the DRC deck reported an error; see {drc_log}")
    markers = drc_markers(read(lyrdb, "DRC report"))

    # ---- timing, one corner a session ----
    script = work / "timing.tcl"
    script.write_text(TIMING_TCL)
    slacks = {}
    for corner, rc in RC_RULES.items():
        libraries = flow[f"{corner.upper()}_LIB_FILES"].split()
        if len(libraries) != 1:
            raise FlowError(f"{corner.upper()}_LIB_FILES names {len(libraries)} files, not one")
        log = work / f"timing_{corner}.log"
        env = dict(os.environ, FLOW_LIBERTY=libraries[0], FLOW_ODB=str(odb), FLOW_SDC=str(SDC),
                   FLOW_RCX=str(pdk_root / RCX_FILE.format(rc=rc)), FLOW_SPEF=str(work / f"{corner}.spef"))
        run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", script], log, env=env, cwd=work)
        slacks[corner] = worst_slacks(read(log, f"{corner} timing log"))

    for corner in RC_RULES:
        setup, hold = slacks[corner]
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")
    print(f"route_violations = {router + markers}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"counter_flow: {error}")

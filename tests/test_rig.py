# ==============================================================================
# test_rig.py    log checks and counter readout of the bench rig
# ==============================================================================

import numpy as np
import pytest

from benches import rig
from tester import trim


# ---- ngspice logs ------------------------------------------------------------

GOOD_LOG = """Circuit: * error budget: test mode at 27 C
count_error_pct = 0.52
node xdut.erroramp settled
Note: No compatibility mode selected!
"""


def test_good_log_passes_though_words_contain_error():
    rig.check_log("good", GOOD_LOG)


@pytest.mark.parametrize("line", [
    "Error: no such vector v(xdut.z9)",
    "Error on line 12 : xq1 a b c nomodel",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-06, timestep = 1.25e-20",
    "tran simulation(s) aborted",
    "Warning: singular matrix:  check node xdut.fp",
    "Unable to open file counter_cosim.inc",
    "Error: mismatched XSPICE/co-simulator input counts",
])
def test_bad_log_fails_and_names_the_line(line):
    with pytest.raises(rig.BenchError, match="bad: "):
        rig.check_log("bad", GOOD_LOG + line + "\nngspice-45 done\n")
    with pytest.raises(rig.BenchError) as caught:
        rig.check_log("bad", line + "\n" + GOOD_LOG)
    assert line.strip() in str(caught.value)


# ---- counter readout ---------------------------------------------------------

def levels(count, done, vdd=1.8):
    values = {"done_v": vdd if done else 0.0}
    for bit in range(10):
        values[f"count{bit}_v"] = vdd if (count >> bit) & 1 else 0.0
    return values


@pytest.mark.parametrize("count", [1, 242, 320, 399, 512, 1023])
def test_read_count_known_words(count):
    assert rig.read_count(levels(count, True), 1.8) == (count, True)


def test_read_count_msb_is_count9():
    values = levels(0, True, vdd=1.62)
    values["count9_v"] = 1.62
    assert rig.read_count(values, 1.62) == (512, True)


def test_done_low_is_rejected_by_the_tester():
    count, done = rig.read_count(levels(0, False), 1.8)
    assert not done
    with pytest.raises(trim.TrimReject, match="DONE is low"):
        trim.procedure(count, done)


def test_read_count_missing_or_garbled_fails():
    values = levels(320, True)
    del values["count4_v"]
    with pytest.raises(rig.BenchError, match="count4_v"):
        rig.read_count(values, 1.8)
    values = levels(320, True)
    values["done_v"] = 7.0
    with pytest.raises(rig.BenchError, match="neither low nor high"):
        rig.read_count(values, 1.8)


# ---- window ----------------------------------------------------------------------

def test_window_holds_the_trim_range():
    reach = rig.count_reach(rig.settle_cycles())
    assert reach >= trim.COUNT_MAX


def test_window_reach_known_answer_and_direction(monkeypatch):
    # 1 us + 7 us + 322 clocks + 1.235 us = 41.43 us; (83.9 - 41.43) us / 100 ns = 424
    monkeypatch.setattr(rig, "TEST_END", 84e-6)
    assert rig.count_reach(320) == pytest.approx(422, abs=1)
    assert rig.count_reach(400) == rig.count_reach(320) - 80


def test_a_count_above_the_reach_never_shows():
    # the counter shows COUNT only with DONE, so a slower oscillation reads as
    # DONE low with COUNT 0, and the tester rejects the die
    count, done = rig.read_count(levels(0, False), 1.8)
    assert (count, done) == (0, False)
    with pytest.raises(trim.TrimReject, match="DONE is low"):
        trim.procedure(count, done)
    with pytest.raises(trim.TrimReject, match="DONE is low"):
        trim.characterise_fc(count, done)


def test_settle_cycles_garbled_source_fails(tmp_path):
    source = tmp_path / "counter.sv"
    source.write_text("localparam logic [8:0] SETTLE = 9'd320;\n")
    with pytest.raises(rig.BenchError, match="SETTLE_CYCLES"):
        rig.settle_cycles(str(source))
    source.write_text("localparam logic [8:0] SETTLE_CYCLES = 9'd320;\n")
    assert rig.settle_cycles(str(source)) == 320


# ---- supply meters ---------------------------------------------------------------

LEVEL_TEXT = """.subckt pair a b vdd vss
X1 a n vdd vss leaf w=1
X2 n b vdd
+ vss leaf
.ends pair
.subckt top a b vdd vss
Xp a b vdd vss pair
Xq a vss vss leaf
.ends top
"""


def test_meters_known_tree(tmp_path, monkeypatch):
    (tmp_path / "levels").mkdir()
    (tmp_path / "levels" / "demo.spice").write_text(LEVEL_TEXT)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    includes, meters = rig.metered_levels(str(tmp_path), ["demo"], "top")
    assert includes == [".include metered_demo.spice"]
    assert meters == [("i(v.xdut.vm_xp)", "xdut.xp", "pair"),
                      ("i(v.xdut.xp.vm_x1)", "xdut.xp.x1", "leaf"),
                      ("i(v.xdut.xp.vm_x2)", "xdut.xp.x2", "leaf")]
    text = (tmp_path / "metered_demo.spice").read_text()
    assert "Vm_x2 vdd vdd_x2 0" in text
    assert "X2 n b vdd_x2 vss leaf" in text
    assert "X1 a n vdd_x1 vss leaf w=1" in text
    assert "Xq a vss vss leaf" in text


def test_meters_of_the_real_levels(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    _, meters = rig.metered_levels(levels=rig.LEVELS)
    paths = [path for _, path, _ in meters]
    assert len(paths) == len(set(paths))
    for block in ("xdut.xbank", "xdut.xref", "xdut.xs1", "xdut.xs2", "xdut.xs3", "xdut.xcmp"):
        assert block in paths
    for level in rig.LEVELS:
        for line in rig.logical_lines((tmp_path / f"metered_{level}.spice").read_text()):
            if line[:1] in "xX":
                assert " vdd " not in f" {line} "


def test_meters_without_supply_fail(tmp_path, monkeypatch):
    (tmp_path / "levels").mkdir()
    (tmp_path / "levels" / "demo.spice").write_text(".subckt top a vss\nX1 a vss leaf\n.ends top\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(rig.BenchError, match="top"):
        rig.metered_levels(str(tmp_path), ["demo"], "top")


def test_listed_level_is_metered_as_a_whole(tmp_path, monkeypatch):
    (tmp_path / "cells.spice").write_text(".SUBCKT bq_hpn in out vg b2a b2b b2q b2z c2a c2b vdd vss\n.ends\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    includes, meters = rig.metered_levels()
    assert ".include metered_bq_hpn.spice" not in includes
    assert ".include metered_bq_lpn.spice" in includes
    paths = [path for _, path, _ in meters]
    assert ("i(v.xdut.vm_xs2)", "xdut.xs2", "bq_hpn") in meters
    assert not [path for path in paths if path.startswith("xdut.xs2.")]
    assert [path for path in paths if path.startswith("xdut.xs3.")]


# ---- levels against the cells under test ------------------------------------------

def test_defined_cells_follow_includes(tmp_path):
    (tmp_path / "sub").mkdir()
    (tmp_path / "sub" / "level.spice").write_text(".subckt Bq_Hpn a b\n.ends\n")
    (tmp_path / "cells.spice").write_text(
        "* cells\n.subckt cdi p n\n.ends cdi\n.include \"sub/level.spice\"\n.include cells.spice\n")
    assert rig.defined_cells(str(tmp_path / "cells.spice")) == {"cdi", "bq_hpn"}


def test_defined_cells_missing_files_fail(tmp_path):
    with pytest.raises(rig.BenchError, match="cannot read"):
        rig.defined_cells(str(tmp_path / "cells.spice"))
    (tmp_path / "cells.spice").write_text(".include gone.spice\n")
    with pytest.raises(rig.BenchError, match="gone.spice"):
        rig.defined_cells(str(tmp_path / "cells.spice"))


def test_unlisted_levels(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    netlist.write_text(".subckt ota inp inn o ib en vdd vss\n.ends ota\n.subckt bq_hpn in out\n.ends\n")
    assert rig.unlisted_levels() == [level for level in rig.LEVELS if level != "bq_hpn"]
    netlist.write_text(".subckt ota inp inn o ib en vdd vss\n.ends ota\n.subckt mcdta a b\n.ends\n.subckt bq_hpn in out\n.ends\n")
    assert rig.unlisted_levels() == ["bq_bp", "bq_lpn", "mekband"]


def test_drawn_level_without_its_extraction_fails(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    netlist.write_text(".subckt ota inp inn o ib en vdd vss\n.ends ota\n")
    with pytest.raises(rig.BenchError, match="bq_hpn is drawn"):
        rig.unlisted_levels()


def test_unlisted_levels_need_the_netlist(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(rig.BenchError, match="SIGNOFF_NETLIST"):
        rig.unlisted_levels()


# ---- counter replay ----------------------------------------------------------------

def square(start, period, stop, vdd=1.8, edge=2e-9):
    """Record (time, volts) of a square wave from start, high for half the period."""
    points, time = [(0.0, 0.0)], start
    while time + period <= stop:
        half = period / 2
        points += [(time, 0.0), (time + edge, vdd), (time + half, vdd), (time + half + edge, 0.0)]
        time += period
    points.append((stop, 0.0))
    return np.array(points)


def step(at, stop, vdd=1.8, edge=5e-9):
    return np.array([(0.0, 0.0), (at, 0.0), (at + edge, vdd), (stop, vdd)])


def records(period, stop=69.9e-6):
    return {"test": step(1e-6, stop), "run": step(5.5e-6, stop), "osc": square(6.3e-6, period, stop)}


def test_replay_events_in_time_order_and_cut_at_stop():
    lines = rig.replay_events(records(1e-6, 20e-6), 1.8, 8e-6)
    times = [float(line.split()[0]) for line in lines]
    assert times == sorted(times)
    assert lines[0] == "1002.5000 test 1"
    assert lines[1] == "5502.5000 run 1"
    assert max(times) <= 8000
    assert {line.split()[1] for line in lines} == {"test", "run", "osc"}


def test_replay_events_pin_high_from_the_start():
    high = {"osc": np.array([(0.0, 1.8), (1e-6, 1.8), (1.002e-6, 0.0), (2e-6, 0.0)])}
    assert rig.replay_events(high, 1.8, 2e-6) == ["0.0000 osc 1", "1001.0000 osc 0"]


@pytest.mark.parametrize("period, expected", [(1e-6, 320), (1.25e-6, 400), (0.8e-6, 256)])
def test_replay_counts_clock_periods_over_32_cycles(tmp_path, monkeypatch, period, expected):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    stop = 69.9e-6 if period < 1.2e-6 else 80e-6
    count, done = rig.replay("known", records(period, stop), 1.8, stop)
    assert done is True
    assert count == pytest.approx(expected, abs=1)


def test_replay_without_oscillation_has_no_done(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    quiet = {"test": step(1e-6, 69.9e-6), "run": step(5.5e-6, 69.9e-6)}
    assert rig.replay("quiet", quiet, 1.8, 69.9e-6) == (0, False)


def test_replay_without_run_never_counts(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    held = records(1e-6)
    held["run"] = np.array([(0.0, 0.0), (69.9e-6, 0.0)])
    assert rig.replay("held", held, 1.8, 69.9e-6) == (0, False)


def test_replay_garbled_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        rig.replay("garbled", {"osc": np.array([(0.0, 0.0), (1e-6, float("nan"))])}, 1.8, 2e-6)
    with pytest.raises(rig.BenchError, match="replay failed"):
        rig.replay("unknown", {"clk": step(1e-6, 2e-6)}, 1.8, 2e-6)


# ---- cells defined once ------------------------------------------------------------

LEAF = """.subckt leaf a b w=1
.param half = {w/2}
R1 a b {half}
.ends leaf
"""


def test_cells_once_keeps_a_netlist_without_repeats(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    path = tmp_path / "cells.spice"
    path.write_text("* cells\n" + LEAF)
    assert rig.cells_once(str(path)) == str(path)


def test_cells_once_drops_an_identical_repeat(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    path = tmp_path / "cells.spice"
    path.write_text("* cells\n" + LEAF + "* level\n" + LEAF + ".subckt top a\nX1 a 0 leaf\n.ends top\n")
    once = rig.cells_once(str(path))
    assert once != str(path)
    text = open(once).read()
    assert text.count(".subckt leaf") == 1
    assert ".subckt top" in text and "* level" in text


def test_cells_once_refuses_two_different_definitions(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    path = tmp_path / "cells.spice"
    path.write_text(LEAF + LEAF.replace("w/2", "w/3"))
    with pytest.raises(rig.BenchError, match="two different definitions of leaf"):
        rig.cells_once(str(path))
    path.write_text(LEAF + ".subckt open a b\nR1 a b 1\n")
    with pytest.raises(rig.BenchError, match="no .ends"):
        rig.cells_once(str(path))
    with pytest.raises(rig.BenchError, match="cannot read"):
        rig.cells_once(str(tmp_path / "missing.spice"))


# ---- trim point header -------------------------------------------------------------

HEADER = """* ff_hot temp=-40.0 vdd=1.62
.param MC_MM_SWITCH=1
.include /opt/pdk/sky130A/libs.tech/combined/corners/ff.spice
.option seed=7
.temp -40.0
.param vdd=1.62
"""


def test_point_text_moves_temperature_and_supply_only():
    text = rig.point_text(HEADER)
    assert ".temp 27.0" in text and ".temp -40" not in text
    assert ".param vdd=1.8\n" in text and ".param vdd=1.62" not in text
    assert ".option seed=7" in text and "MC_MM_SWITCH=1" in text and "corners/ff.spice" in text
    other = rig.point_text(HEADER.replace("-40.0", "85.0").replace("1.62", "1.98"))
    assert other.splitlines()[1:] == text.splitlines()[1:]


@pytest.mark.parametrize("cut", [".temp -40.0\n", ".param vdd=1.62\n"])
def test_point_text_needs_one_temperature_and_one_supply(cut):
    with pytest.raises(rig.BenchError, match="once"):
        rig.point_text(HEADER.replace(cut, ""))
    with pytest.raises(rig.BenchError, match="once"):
        rig.point_text(HEADER + cut)


# ---- offset probe ---------------------------------------------------------------

@pytest.mark.parametrize("again", [-0.13846, -0.14123])
def test_probe_of_the_same_die_passes(again, capsys):
    rig.check_probe(-0.13846, {"probe_again_mv": again})
    assert f"probe_measure_mv = {again:.4f}" in capsys.readouterr().out


@pytest.mark.parametrize("first, again", [(-0.14, 0.36), (0.36, -0.14), (-0.14, -0.17)])
def test_probe_of_another_die_fails(first, again):
    with pytest.raises(rig.BenchError, match="different samples"):
        rig.check_probe(first, {"probe_again_mv": again})


def test_probe_missing_fails():
    with pytest.raises(rig.BenchError, match="probe_again_mv"):
        rig.check_probe(-0.14, {})

# ==============================================================================
# test_session.py    ngspice pipe sessions, shared runs and the nodeset
# ==============================================================================

import json
import os
import sys
import threading
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import rig  # noqa: E402
import session  # noqa: E402
import shared  # noqa: E402

RC = """* rc driven by a 1 MHz sine
V1 a 0 sin(0 1 1meg)
R1 a b 1k
C1 b 0 159p
.end
"""


# ---- pipe session ------------------------------------------------------------

def test_session_ends_at_the_first_ready_checkpoint(tmp_path):
    seen = []

    def ready(now):
        seen.append(now)
        return now > 5.5e-6

    with session.Session("rc", RC, str(tmp_path), rig.check_log) as sess:
        sess.send("set num_threads=1")
        end = sess.transient("tran 10n 20u 0 20n", 20e-6, 2e-6, 1e-6, ready)
        sess.send("wrdata rc.txt v(b)")
        sess.close()
    # checkpoints 2, 3, 4, 5 and 6 us, each a point or so past its time
    assert len(seen) == 5
    assert seen[0] == pytest.approx(2e-6, abs=0.05e-6)
    assert end == pytest.approx(6e-6, abs=0.05e-6)
    data = np.loadtxt(tmp_path / "rc.txt")
    assert data[-1, 0] == pytest.approx(end)
    # the first-order RC at its corner: |H| = 1/sqrt(2) once settled
    late = data[:, 0] > 4e-6
    assert np.max(np.abs(data[late, 1])) == pytest.approx(2 ** -0.5, rel=0.03)
    assert "condition met" in (tmp_path / "rc.log").read_text()


def test_session_runs_to_the_stop_when_never_ready(tmp_path):
    with session.Session("rc", RC, str(tmp_path), rig.check_log) as sess:
        end = sess.transient("tran 10n 6u 0 20n", 6e-6, 2e-6, 1e-6, lambda now: False)
        sess.close()
    assert end == pytest.approx(6e-6)


def test_session_reports_a_failed_command(tmp_path):
    with pytest.raises(rig.BenchError, match="no such vector"):
        with session.Session("rc", RC, str(tmp_path), rig.check_log) as sess:
            sess.send("tran 10n 2u 0 20n")
            sess.send("wrdata bad.txt v(nowhere)")
    assert (tmp_path / "rc.log").exists()


def test_session_fails_when_ngspice_cannot_read_the_deck(tmp_path):
    with pytest.raises((rig.BenchError, session.SessionError)):
        with session.Session("bad", "* no end\nR1 a\n.include missing.spice\n.end\n", str(tmp_path), rig.check_log) as sess:
            sess.send("op")
            sess.close()


def test_pause_line_is_dropped_only_after_a_met_condition():
    paused = ("6 : condition met: stop  when time > 4.4e-05\n"
              "doAnalyses: Too many iterations without convergence\n")
    assert "doAnalyses" not in session.PAUSE.sub(r"\1", paused)
    assert "condition met" in session.PAUSE.sub(r"\1", paused)
    tenth = "10: condition met: stop  when time > 4.8e-05\ndoAnalyses: pause requested\n"
    assert "doAnalyses" not in session.PAUSE.sub(r"\1", tenth)
    alone = "doAnalyses: Too many iterations without convergence\n"
    assert session.PAUSE.sub(r"\1", alone) == alone
    with pytest.raises(rig.BenchError):
        rig.check_log("x", alone)


def test_transient_needs_checkpoints(tmp_path):
    with session.Session("rc", RC, str(tmp_path), rig.check_log) as sess:
        for first, step in ((0.0, 1e-6), (1e-6, 0.0), (1e-6, -1e-6)):
            with pytest.raises(ValueError):
                sess.transient("tran 10n 2u", 2e-6, first, step, lambda now: True)
        sess.close()


# ---- shared runs --------------------------------------------------------------

def test_key_reads_includes_and_ignores_their_comments(tmp_path):
    (tmp_path / "a.spice").write_text("* the cells of bench one\nR1 a b 1k\n")
    (tmp_path / "b.spice").write_text("* the cells of bench two\nR1 a b 1k\n")
    (tmp_path / "c.spice").write_text("* the cells of bench one\nR1 a b 2k\n")
    deck = "* t\n.include {}\n.end\n"
    ka = shared.key(deck.format("a.spice"), str(tmp_path))
    assert ka == shared.key(deck.format("b.spice"), str(tmp_path))
    assert ka != shared.key(deck.format("c.spice"), str(tmp_path))
    assert ka != shared.key(deck.format("a.spice").replace("* t", "* t\nR9 x 0 1"), str(tmp_path))
    (tmp_path / "dep").write_bytes(b"1")
    assert ka != shared.key(deck.format("a.spice"), str(tmp_path), [str(tmp_path / "dep")])


def test_key_fails_on_a_missing_include(tmp_path):
    with pytest.raises(OSError, match="missing.spice"):
        shared.key(".include missing.spice\n", str(tmp_path))


def test_once_makes_a_result_once(tmp_path):
    calls = []

    def make():
        calls.append(1)
        return {"count": 322}

    assert shared.once(str(tmp_path), "trim", "abc", make) == {"count": 322}
    assert shared.once(str(tmp_path), "trim", "abc", make) == {"count": 322}
    assert shared.once(str(tmp_path), "trim", "abd", make) == {"count": 322}
    assert len(calls) == 2
    stored = json.loads((tmp_path / "trim-abc.json").read_text())
    assert stored["result"] == {"count": 322}


def test_once_waits_for_a_run_in_progress(tmp_path):
    started, release, calls, results = threading.Event(), threading.Event(), [], []

    def slow():
        calls.append(1)
        started.set()
        release.wait(10)
        return 7

    first = threading.Thread(target=lambda: results.append(shared.once(str(tmp_path), "k", "d", slow)))
    first.start()
    started.wait(10)
    second = threading.Thread(target=lambda: results.append(shared.once(str(tmp_path), "k", "d", slow)))
    second.start()
    release.set()
    first.join(10)
    second.join(10)
    assert results == [7, 7] and len(calls) == 1


def test_once_leaves_no_result_when_the_run_fails(tmp_path):
    def broken():
        raise rig.BenchError("ngspice failed")

    with pytest.raises(rig.BenchError):
        shared.once(str(tmp_path), "trim", "abc", broken)
    assert not (tmp_path / "trim-abc.json").exists()
    assert shared.once(str(tmp_path), "trim", "abc", lambda: 5) == 5


# ---- nodeset --------------------------------------------------------------------

RAW = """Title: * op
Date: today
Plotname: Operating Point
Flags: real
No. Variables: 5
No. Points: 1
Variables:
\t0\tv(vdd)\tvoltage
\t1\tv(xdut.xs1.z)\tvoltage
\t2\tv(m.xdut.xs1.xm1.msky130_fd_pr__nfet_01v8#body)\tvoltage
\t3\tv(xdut.xs1.a#internal)\tvoltage
\t4\ti(vdd)\tcurrent
Values:
 0\t1.800000000000000e+00
\t8.123456789000000e-01
\t0.000000000000000e+00
\t1.000000000000000e-01
\t-6.000000000000000e-04
"""


def test_raw_operating_point_known_values(tmp_path):
    path = tmp_path / "op.raw"
    path.write_text(RAW)
    point = rig.raw_operating_point(str(path))
    assert point["v(vdd)"] == 1.8 and point["v(xdut.xs1.z)"] == pytest.approx(0.8123456789)
    assert point["i(vdd)"] == pytest.approx(-6e-4)
    assert rig.nodeset_lines(point) == [".nodeset v(vdd)=1.8", ".nodeset v(xdut.xs1.z)=0.812345679"]


@pytest.mark.parametrize("cut", [RAW.replace("Values:", "Value:"), RAW[:-40], RAW.replace("8.123456789000000e-01", "nan"), ""])
def test_raw_operating_point_garbled_fails(tmp_path, cut):
    path = tmp_path / "op.raw"
    path.write_text(cut)
    with pytest.raises(rig.BenchError):
        rig.raw_operating_point(str(path))


def test_raw_operating_point_missing_fails(tmp_path):
    with pytest.raises(rig.BenchError, match="cannot read"):
        rig.raw_operating_point(str(tmp_path / "none.raw"))


HEADER = """* {title}
.param MC_MM_SWITCH={switch}
.param MC_PR_SWITCH=0
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.option seed={seed} 
.temp 27
"""


def test_nominal_header_is_shared_by_the_samples_of_a_process(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    digests = []
    for title, switch, seed in (("tt", 0, 1), ("tt sample 7", 1, 7)):
        header = tmp_path / f"header{seed}.spice"
        header.write_text(HEADER.format(title=title, switch=switch, seed=seed))
        monkeypatch.setenv("SIGNOFF_HEADER", str(header))
        text = Path(rig.nominal_header()).read_text()
        assert ".param MC_MM_SWITCH=0" in text and "seed" not in text
        assert ".param MC_PR_SWITCH=0" in text and ".temp 27" in text
        digests.append(shared.netlist_digest(rig.nominal_header()))
    assert digests[0] == digests[1]


def test_nominal_header_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "none.spice"))
    with pytest.raises(rig.BenchError, match="header"):
        rig.nominal_header()


# ---- checkpoints ------------------------------------------------------------------

def test_earliest_done_known_answer():
    # two synchroniser clocks and the timer at 10 MHz, then 32 periods at 1.4 MHz
    cycles = rig.settle_cycles()
    assert rig.earliest_done(1e-6) == pytest.approx(1e-6 + (2 + cycles) * 1e-7 + 32 / 1.4e6)
    assert rig.earliest_done(11e-6) - rig.earliest_done(1e-6) == pytest.approx(10e-6)
    # never later than DONE at the fastest count the tester accepts
    from tester import trim
    assert rig.earliest_done(0) < (2 + cycles) * 1e-7 + trim.COUNT_MIN * 1e-7

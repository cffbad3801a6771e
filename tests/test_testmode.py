# ==============================================================================
# test_testmode.py    test-mode bench stimuli and counter readout
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import rig  # noqa: E402
import testmode  # noqa: E402
from tester import trim  # noqa: E402

VDD = 1.8


def levels(count, vdd=VDD):
    return [vdd if (count >> bit) & 1 else 0.0 for bit in range(10)]


# ---- counter readout ---------------------------------------------------------

@pytest.mark.parametrize("count", [0, 1, 320, 453, 512, 1023])
def test_count_known_values(count):
    assert rig.count_from_levels(levels(count), VDD) == count


def test_count_bit_order_is_least_first():
    assert rig.count_from_levels(levels(1), VDD) == 1
    assert rig.count_from_levels(list(reversed(levels(1))), VDD) == 512


def test_count_near_rails_accepted():
    near = [0.05 if level == 0 else VDD - 0.05 for level in levels(321)]
    assert rig.count_from_levels(near, VDD) == 321


@pytest.mark.parametrize("pins", [levels(5)[:9], levels(5) + [0.0], []])
def test_count_wrong_pin_count(pins):
    with pytest.raises(ValueError, match="ten pins"):
        rig.count_from_levels(pins, VDD)


@pytest.mark.parametrize("bad", [0.9, float("nan"), None, "1.8"])
def test_count_garbled_pin(bad):
    pins = levels(320)
    pins[3] = bad
    with pytest.raises(ValueError):
        rig.count_from_levels(pins, VDD)


# ---- error figure ------------------------------------------------------------

def test_error_pct_known_answer():
    fc = trim.K_TT * 1e6
    assert testmode.error_pct(320, True, fc) == pytest.approx(0.0, abs=1e-9)
    assert testmode.error_pct(320, True, fc * 1.01) == pytest.approx(100 * 0.01 / 1.01, rel=1e-9)
    assert testmode.error_pct(320, True, fc / 1.02) == pytest.approx(2.0, rel=1e-9)


def test_error_pct_count_direction():
    fc = trim.K_TT * 1e6
    # a higher count predicts a lower fc
    assert testmode.error_pct(330, True, fc) == pytest.approx(100 * (1 - 320 / 330), rel=1e-9)


@pytest.mark.parametrize("count, done", [(320, False), (0, True), (1023, True), (320.0, True)])
def test_error_pct_rejects(count, done):
    with pytest.raises(trim.TrimReject):
        testmode.error_pct(count, done, 1e6)


# ---- stimuli -----------------------------------------------------------------

def test_test_wave_edges_in_order():
    wave = testmode.test_wave([(1e-6, 1), (20e-6, 0), (21e-6, 1)])
    assert wave == ("pwl(0 0 1e-06 0 1.005e-06 {vdd} 2e-05 {vdd} 2.0005e-05 0 "
                    "2.1e-05 0 2.1005e-05 {vdd})")


def test_test_wave_tied_high_follows_supply():
    assert testmode.test_wave([(0.0, 1)], ramp=True) == testmode.rig.supply_wave(True)
    assert testmode.test_wave([(0.0, 1)], ramp=False) == "{vdd}"


@pytest.mark.parametrize("edges", [[(2e-6, 1), (1e-6, 0)], [(1e-6, 1), (2e-6, 1)], [(1e-6, 0)], [(0.0, 1), (5e-6, 0)]])
def test_test_wave_bad_edges(edges):
    with pytest.raises(ValueError):
        testmode.test_wave(edges)


def test_test_start_takes_later_of_reset_and_last_rise():
    assert testmode.test_start({"test": [(0.0, 1)], "reset": 10.2e-6}) == pytest.approx(10.2e-6)
    assert testmode.test_start({"test": [(1e-6, 1), (20e-6, 0), (21e-6, 1)], "reset": 0.2e-6}) == pytest.approx(21e-6)
    assert testmode.test_start({"test": [(20e-6, 1)], "reset": 10.2e-6}) == pytest.approx(20e-6)


def test_stop_time_waits_for_the_power_on_reset_after_a_ramp():
    steady = {"ramp": False, "test": [(1e-6, 1)], "reset": 0.2e-6}
    ramped = {"ramp": True, "test": [(1e-6, 1)], "reset": 0.2e-6}
    assert testmode.stop_time(steady) == pytest.approx(1e-6 + testmode.WINDOW)
    assert testmode.stop_time(ramped) - testmode.stop_time(steady) == pytest.approx(testmode.POWER_ON)


def test_every_case_has_its_fields():
    for name, case in testmode.CASES.items():
        assert set(case) == {"ramp", "test", "reset", "offset"}, name
        assert testmode.stop_time(case) > testmode.test_start(case)
    offsets = sorted(case["offset"] for case in testmode.CASES.values())
    assert offsets[0] == pytest.approx(-0.025) and offsets[-1] == pytest.approx(0.025)

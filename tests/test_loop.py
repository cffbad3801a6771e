# ==============================================================================
# test_loop.py    loop bench: sizes from the levels, phase margin known answers
# ==============================================================================

import cmath
import math
import pathlib

import pytest

from benches import rig  # noqa: F401  puts benches/ on the path for loop
from benches import loop

ROOT = pathlib.Path(__file__).resolve().parent.parent


# ---- sizes from the levels -----------------------------------------------------------

def test_uses_take_every_size_from_the_levels():
    sizes = loop.uses(loop.model_design.Design(str(ROOT / "levels" / "bq_hpn.spice")))
    # section 2's input cell with its own fold and drop, section 3's at the defaults
    assert [use for use, _ in sizes["cdi"]] == ["ldrop=16.155 leg=12 lfold=0.5 sinkn=23 sinkp=9 wfold=4",
                                                "ldrop=64.62 leg=18 lfold=0.35 sinkn=30 sinkp=17 wfold=9"]
    assert ("leg=12 lhead=145.38 sink=23", False) in sizes["conveyor"]
    assert len(sizes["conveyor"]) == 3 and len(sizes["cdin"]) == 1
    # only section 3's R1 follower has its output tied to VDD
    assert sizes["cfollow"] == [("leg=6 sink=10", False), ("leg=6 sink=21", True)]


class OneCell:
    """A design whose every role is one conveyor."""

    def role(self, section, role):
        return "conveyor", {"p": "p", "z": "z"}, {"sink": "21", "leg": "12"}


def test_uses_refuse_a_cell_with_no_instance():
    with pytest.raises(loop.rig.BenchError, match="cdi, cdin, cfollow"):
        loop.uses(OneCell())


# ---- phase margin -------------------------------------------------------------------

def write_loop(path, gain):
    with open(path, "w") as handle:
        for k in range(161):
            freq = 1e3 * 10 ** (k / 40)
            value = gain(freq)
            handle.write(f"{freq:.6e} {value.real:.9e} {value.imag:.9e}\n")


def two_poles(freq):
    return 1000 / ((1 + 1j * freq / 1e3) * (1 + 1j * freq / 1e6))


def test_margin_of_two_poles(tmp_path):
    path = tmp_path / "loop.txt"
    write_loop(path, two_poles)
    crossing, pm, dc_gain = loop.margin(str(path))
    # |T| = 1 where x sqrt(1 + x^2) = 1 with x = f / 1 MHz, far above the 1 kHz pole
    x = math.sqrt((math.sqrt(5) - 1) / 2)
    expected = 180 - math.degrees(math.atan(x * 1e3) + math.atan(x))
    assert crossing == pytest.approx(x * 1e6, rel=0.01)
    assert pm == pytest.approx(expected, abs=0.5)
    assert 50 < pm < 53
    assert dc_gain == pytest.approx(abs(two_poles(1e3)), rel=1e-6)


def test_margin_refuses_positive_feedback(tmp_path):
    path = tmp_path / "loop.txt"
    write_loop(path, lambda freq: -two_poles(freq))
    with pytest.raises(SystemExit):
        loop.margin(str(path))


def test_margin_refuses_a_loop_that_never_crosses(tmp_path):
    path = tmp_path / "loop.txt"
    write_loop(path, lambda freq: 1e9 * cmath.exp(-1j * freq / 1e9))
    with pytest.raises(SystemExit):
        loop.margin(str(path))


@pytest.mark.parametrize("text", ["", "1e3 garbled\n", "1e3 2.0\n" * 20])
def test_margin_refuses_missing_or_garbled_data(tmp_path, text):
    path = tmp_path / "loop.txt"
    path.write_text(text)
    with pytest.raises((SystemExit, ValueError)):
        loop.margin(str(path))

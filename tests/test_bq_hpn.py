# ==============================================================================
# test_bq_hpn.py    fixture cells of the section 2 bench
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import bq_hpn  # noqa: E402
import rig  # noqa: E402

SCHEMATIC = """.subckt cdi p n z zc vg ib vdd vss sinkp=20 sinkn=20 leg=12
.ends cdi
.subckt ota inp inn o ib en vdd vss units=64
.ends ota
.subckt bq_hpn in out vg b2a b2b b2q b2z c2a c2b vdd vss
Xc1 in n1 z1 out vg c2a vdd vss cdi sinkp=9 sinkn=23 leg=12
.ends bq_hpn
"""

EXTRACTED = """.subckt bq_hpn in out vg b2a b2b b2q b2z c2a c2b vdd vss
X0 z1 vg xc1_xib vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
.ends
"""


def includes(tmp_path, monkeypatch, text):
    netlist = tmp_path / "bq_hpn.spice"
    netlist.write_text(text)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    return [line.rsplit("/", 1)[-1] for line in bq_hpn.fixture_includes()]


def test_schematic_brings_its_own_cdi(tmp_path, monkeypatch):
    assert includes(tmp_path, monkeypatch, SCHEMATIC) == ["biasbank.spice", "vref.spice"]


def test_flat_layout_needs_the_load_cdi(tmp_path, monkeypatch):
    assert includes(tmp_path, monkeypatch, EXTRACTED) == ["biasbank.spice", "vref.spice", "cdi.spice"]


def test_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    with pytest.raises(rig.BenchError):
        bq_hpn.fixture_includes()

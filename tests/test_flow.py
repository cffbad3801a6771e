# ==============================================================================
# test_flow.py    counter flow report parsing
# ==============================================================================

from pathlib import Path

import pytest

from flow import counter_flow
from flow.counter_flow import FlowError

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


# ---- timing ------------------------------------------------------------------

def test_timing_known_answer():
    assert counter_flow.worst_slacks(case("flow_timing.log")) == (78.9055, -0.0125)


@pytest.mark.parametrize("old, new", [
    ("worst slack min -0.0125\n", ""),
    ("worst slack max 78.9055", "worst slack max INF"),
    ("worst slack max 78.9055", "worst slack max 1e+30"),
    ("worst slack min -0.0125", "worst slack min -0.01x5"),
    ("worst slack max 78.9055", "worst slack min 78.9055"),
])
def test_timing_garbled(old, new):
    text = case("flow_timing.log")
    assert old in text
    with pytest.raises(FlowError):
        counter_flow.worst_slacks(text.replace(old, new))


# ---- detailed router ---------------------------------------------------------

def test_router_known_answer():
    assert counter_flow.router_violations(case("flow_route_drc.rpt"), case("flow_route.json")) == 3


def test_router_clean():
    assert counter_flow.router_violations("", '{"detailedroute__route__drc_errors": 0}') == 0


@pytest.mark.parametrize("report, metrics", [
    (case("flow_route_drc.rpt"), case("flow_route.json").replace(": 3\n", ": 2\n")),
    (case("flow_route_drc.rpt"), case("flow_route.json")[:40]),
    (case("flow_route_drc.rpt"), '{"detailedroute__route__wirelength": 3230}'),
    ("srcs: net:net2\n" + case("flow_route_drc.rpt"), case("flow_route.json")),
    (case("flow_route_drc.rpt") + "Segmentation fault\n", case("flow_route.json")),
])
def test_router_garbled(report, metrics):
    with pytest.raises(FlowError):
        counter_flow.router_violations(report, metrics)


# ---- KLayout DRC -------------------------------------------------------------

RULES = ["nwell_OFFGRID", "poly.1a", "licon.1", "m1.1", "m5.1"]
MARKERS = ["m1.1", "poly.1a"]


def marker_database(rules=RULES, markers=MARKERS):
    """A KLayout marker database in the form the sky130A deck writes, with one item a marker."""
    categories = "".join(f"  <category>\n   <name>{rule}</name>\n   <description>{rule}</description>\n"
                         "   <categories>\n   </categories>\n  </category>\n" for rule in rules)
    items = "".join(f"  <item>\n   <tags/>\n   <category>{rule}</category>\n   <cell>counter</cell>\n"
                    "   <visited>false</visited>\n   <multiplicity>1</multiplicity>\n"
                    "   <values>\n    <value>edge-pair: (1,2;1,2.2)/(1.1,2.2;1.1,2)</value>\n   </values>\n"
                    "  </item>\n" for rule in markers)
    return ('<?xml version="1.0" encoding="utf-8"?>\n<report-database>\n'
            " <description>SKY130 DRC runset</description>\n <top-cell>counter</top-cell>\n"
            f" <categories>\n{categories} </categories>\n"
            " <cells>\n  <cell>\n   <name>counter</name>\n  </cell>\n </cells>\n"
            f" <items>\n{items} </items>\n</report-database>\n")


def test_drc_known_answer():
    assert counter_flow.drc_markers(marker_database()) == 2
    assert counter_flow.drc_markers(marker_database(markers=[])) == 0


def test_drc_truncated():
    text = marker_database()
    with pytest.raises(FlowError):
        counter_flow.drc_markers(text[:len(text) // 2])


def test_drc_rules_missing():
    with pytest.raises(FlowError):
        counter_flow.drc_markers(marker_database().replace("<name>m5.1</name>", ""))


def test_drc_items_missing():
    text = marker_database()
    start, end = text.index(" <items>"), text.index("</items>") + len("</items>\n")
    with pytest.raises(FlowError):
        counter_flow.drc_markers(text[:start] + text[end:])


# ---- missing reports ---------------------------------------------------------

def test_missing_report(tmp_path):
    with pytest.raises(FlowError):
        counter_flow.read(tmp_path / "5_route_drc.rpt", "router report")

# ==============================================================================
# test_merge_fingers.py    parallel fingers of the extraction merged
# ==============================================================================

import pytest

from layout import merge_fingers

NFET = "sky130_fd_pr__nfet_01v8_lvt"
MIM = "sky130_fd_pr__cap_mim_m3_1"


def netlist(*lines):
    return "\n".join([".subckt core a b vdd vss"] + list(lines) + [".ends"]) + "\n"


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("XF")]


def values(words):
    return dict(word.split("=") for word in words if "=" in word)


def test_parallel_fingers_become_one_instance_with_mult():
    text, counts = merge_fingers.merge(netlist(
        f"X0 a b vss vss {NFET} ad=1 pd=4 as=3 ps=8 w=2 l=1",
        f"X1 a b vss vss {NFET} ad=3 pd=6 as=1 ps=4 w=2 l=1",
        "C0 a vss 1f",
    ))
    (device,) = instances(text)
    assert device[1:6] == ["a", "b", "vss", "vss", NFET]
    found = values(device)
    assert (found["m"], found["mult"]) == ("2", "2")
    assert float(found["ad"]) == pytest.approx(2.0)
    assert float(found["ps"]) == pytest.approx(6.0)
    assert "C0 a vss 1f" in text
    assert counts == (2, 1, 0)


def test_a_finger_drawn_source_first_joins_with_its_areas_swapped():
    text, _ = merge_fingers.merge(netlist(
        f"X0 b a vss vss {NFET} ad=1 pd=4 as=5 ps=12 w=2 l=1",
        f"X1 vss a b vss {NFET} ad=7 pd=16 as=3 ps=8 w=2 l=1",
    ))
    (device,) = instances(text)
    drain, source = device[1], device[3]
    found = values(device)
    assert {drain, source} == {"b", "vss"}
    # the b side holds 1 and 3, the vss side 5 and 7, whichever is drain
    sides = {drain: float(found["ad"]), source: float(found["as"])}
    assert sides == {"b": pytest.approx(2.0), "vss": pytest.approx(6.0)}


def test_other_sizes_and_other_nets_stay_apart():
    text, counts = merge_fingers.merge(netlist(
        f"X0 a b vss vss {NFET} ad=1 pd=4 as=1 ps=4 w=2 l=1",
        f"X1 a b vss vss {NFET} ad=1 pd=4 as=1 ps=4 w=3 l=1",
        f"X2 a b vss vss {NFET} ad=1 pd=4 as=1 ps=4 w=2 l=2",
        f"X3 a vss vss vss {NFET} ad=1 pd=4 as=1 ps=4 w=2 l=1",
    ))
    assert len(instances(text)) == 4
    assert all("m" not in values(device) for device in instances(text))
    assert counts == (4, 4, 0)


def test_supply_dummies_dropped_and_signal_dummies_kept():
    text, counts = merge_fingers.merge(netlist(
        f"X0 vss vss vss vss {NFET} ad=1 pd=4 as=1 ps=4 w=2 l=1",
        f"X1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=2 l=1",
        f"X2 a a a vss {NFET} ad=1 pd=4 as=1 ps=4 w=2 l=1",
    ))
    assert [device[1:5] for device in instances(text)] == [["a", "a", "a", "vss"]]
    assert counts == (1, 1, 2)


def test_mim_units_merged():
    text, counts = merge_fingers.merge(netlist(*[f"X{k} a vss {MIM} l=29.49 w=29.49" for k in range(25)]))
    (unit,) = instances(text)
    assert unit[1:4] == ["a", "vss", MIM]
    assert (values(unit)["m"], values(unit)["mult"]) == ("25", "25")
    assert counts == (25, 1, 0)


@pytest.mark.parametrize("text, message", [
    (f"X0 a b vss vss {NFET} w=2 l=1\n", "one .subckt"),
    (netlist(f"X0 a b vss {NFET} ad=1 pd=4 as=1 ps=4 w=2 l=1"), "four nets"),
    (netlist(f"X0 a b vss vss {NFET} ad=1 pd=4 as=1 ps=4 w=2 l=1 m=2"), "already multiplied"),
    (netlist(f"X0 a b vss vss {NFET} ad=1 pd=4 as=1 ps=4 w=2 l=1 stray"), "unexpected word"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(merge_fingers.NetlistError, match=message):
        merge_fingers.merge(text)


def test_missing_size_fails():
    with pytest.raises(KeyError):
        merge_fingers.merge(netlist(f"X0 a b vss vss {NFET} ad=1 pd=4 as=1 ps=4 l=1"))

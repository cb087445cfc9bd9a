import re
from collections import Counter
from dataclasses import replace

import pytest

from rombic import rules as R
from rombic.primitives import poly_resistor
from rombic.tcl import Rect
from tests.cases.cells import builds_nothing

SETS = poly_resistor.PARAMETER_SETS


def devices(netlist):
    return [line.split() for line in netlist.splitlines() if line.startswith("XR")]


def length_of(words):
    return float(words[-1].removeprefix("l="))


@pytest.mark.parametrize("name", sorted(SETS))
def test_netlist_holds_one_device_per_leg_and_the_drawn_legs_run_in_series(name):
    parameters = SETS[name]
    lines = devices(poly_resistor.build(name, parameters).netlist)
    assert len(lines) == parameters.legs
    nets = poly_resistor.chain_nets(parameters.legs)
    assert [words[1:3] for words in lines] == [[start, end] for start, end in zip(nets, nets[1:])]
    assert all(words[3:6] == ["VSS", poly_resistor.MODEL, "w=0.35"] for words in lines)
    assert sum(length_of(words) for words in lines) == pytest.approx(parameters.length, abs=1e-9)
    assert len({length_of(words) for words in lines}) == 1

    # A and B end the chain, and every joint between them joins two legs
    drawn = poly_resistor.lay_out_legs(parameters.legs, poly_resistor.leg_length(parameters))
    ends = Counter(net for leg in drawn for net in (leg.lower, leg.upper))
    assert ends.pop("A") == ends.pop("B") == 1
    assert len(ends) == parameters.legs - 1 and set(ends.values()) == {2}


@pytest.mark.parametrize("name", sorted(SETS))
def test_ports_are_labelled_on_metal(name):
    parameters = SETS[name]
    built = poly_resistor.build(name, parameters)
    assert built.ports == ["A", "B", "VSS"]
    assert f".subckt {name} A B VSS" in built.netlist
    assert not re.search(r"\bm\s*=", built.netlist)
    assert sorted(label.text for label in built.cell.labels) == sorted(built.ports)
    for label in built.cell.labels:
        assert built.pins[label.text] == (label.layer, label.rect)
        assert label.layer in ("metal1", "metal2")

    # an even chain comes back to the end it started from
    same_end = built.pins["A"][1].y1 == built.pins["B"][1].y1
    assert same_end == (parameters.legs % 2 == 0)


@pytest.mark.parametrize("name", sorted(SETS))
def test_each_body_is_drawn_shorter_than_its_share_of_l_by_what_magic_adds(name):
    parameters = SETS[name]
    built = poly_resistor.build(name, parameters)
    bodies = built.cell.layers("uhrpoly")
    assert len(bodies) == parameters.legs
    for body in bodies:
        assert body.width == 350
        assert body.height == round(parameters.length * 1000) // parameters.legs - 160
    assert {head.height for head in built.cell.layers("xpc")} == {2160}


def test_legs_stand_at_the_smallest_pitch_and_the_ring_keeps_its_distance():
    cell = poly_resistor.build("poly_resistor_3", SETS["poly_resistor_3"]).cell
    bodies = cell.layers("uhrpoly")
    assert {b.x1 - a.x1 for a, b in zip(bodies, bodies[1:])} == {560}

    bottom, top, left, right = cell.layers("psd")
    poly = bodies[0]
    for rect in bodies + cell.layers("xpc"):
        poly = poly.union(rect)
    assert Rect(left.x2, bottom.y2, right.x1, top.y1) == poly.grow(R.XPOLY_DIFF_SPACE)


def test_sets_hold_the_sensor_and_two_smaller_ones():
    sensor = SETS["poly_resistor_1"]
    assert (sensor.length, sensor.legs) == (4500, 30)
    assert all(each.length < sensor.length for name, each in SETS.items() if name != "poly_resistor_1")
    assert len({each.legs for each in SETS.values()}) == 3
    assert any(each.legs % 2 for each in SETS.values())


@pytest.mark.parametrize("change, words", [
    ({"legs": 0}, "legs = 0: must be a whole number"),
    ({"legs": 2.5}, "legs = 2.5: must be a whole number"),
    ({"length": 0}, "positive number of um"),
    ({"length": "60"}, "positive number of um"),
    ({"length": 60.0025}, "length = 60.0025 um is off the 0.005 um grid"),
    ({"length": 60.005}, "gives 12.001 um a leg, which is off the 0.005 um grid"),
    ({"length": 2.5}, "gives 0.5 um a leg, under the 0.51 um that leaves a body of 0.35 um"),
])
def test_bad_resistor_stops_and_writes_nothing(tmp_path, monkeypatch, change, words):
    builds_nothing(tmp_path, monkeypatch, poly_resistor, "poly_resistor_3", replace(SETS["poly_resistor_3"], **change),
                   f"poly_resistor_3: .*{words}")


def test_shortest_leg_builds():
    built = poly_resistor.build("probe", replace(SETS["poly_resistor_3"], length=2.55))
    assert {body.height for body in built.cell.layers("uhrpoly")} == {350}

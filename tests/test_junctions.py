import re
from collections import Counter

import pytest

from rombic import build, magic, primitives
from rombic.blocks import ota as block
from rombic.primitives import common_centroid_pair, mim_array, poly_resistor
from rombic.tcl import DONE
from tests.cases.cells import instances

ROWS = {name: entry for name, entry in primitives.cells().items() if entry[0] not in (mim_array, poly_resistor)}
PAIRS = common_centroid_pair.PARAMETER_SETS
JUNCTION = re.compile(r"^(ad|as|pd|ps)=(\S+)$")


def junctions(words):
    """The junction parameters of one device line, as numbers."""
    return {match.group(1): float(match.group(2)) for match in map(JUNCTION.match, words) if match}


def test_ota_netlist_carries_junctions_on_every_transistor():
    lines = [line.split() for line in block.netlist().splitlines() if line.startswith("XM")]
    assert len(lines) > 100
    for words in lines:
        found = junctions(words)
        assert set(found) == {"ad", "as", "pd", "ps"}, words
        assert all(value > 0 for value in found.values()), words


@pytest.mark.parametrize("name", sorted(ROWS))
def test_every_finger_carries_nonzero_junctions(name):
    module, parameters = ROWS[name]
    for words in instances(module.build(name, parameters).netlist):
        found = junctions(words)
        assert set(found) == {"ad", "as", "pd", "ps"}, words
        assert all(value > 0 for value in found.values()), words


def test_pair_junctions_against_the_drawn_columns():
    # W = 1 um. An inner column is 0.17 um of contact and two 0.055 um gaps wide, shared by two fingers.
    # An end column reaches 0.145 um past its contact's centre and 0.14 um to the gate, and is whole.
    built = common_centroid_pair.build("common_centroid_pair_2", PAIRS["common_centroid_pair_2"])
    lines = instances(built.netlist)
    inner = {"ad": 0.14, "as": 0.14, "pd": 1.28, "ps": 1.28}
    assert junctions(lines[0]) == {"ad": 0.285, "as": 0.14, "pd": 2.57, "ps": 1.28}
    assert [junctions(words) for words in lines[1:-1]] == [inner] * 4
    assert junctions(lines[-1]) == {"ad": 0.14, "as": 0.285, "pd": 1.28, "ps": 2.57}


def test_each_net_sums_to_its_drawn_diffusion():
    built = common_centroid_pair.build("common_centroid_pair_4", PAIRS["common_centroid_pair_4"])
    area = Counter()
    for words in instances(built.netlist):
        found = junctions(words)
        area[words[1]] += found["ad"]
        area[words[3]] += found["as"]
    # pattern DAABBBBAAAABBBBAAD, W = 2.6 um: four inner columns each drain, nine inner and both end ones the source
    assert area["DA"] == pytest.approx(4 * 2.6 * 0.28)
    assert area["DB"] == pytest.approx(4 * 2.6 * 0.28)
    assert area["S"] == pytest.approx(9 * 2.6 * 0.28 + 2 * 2.6 * 0.285)


def extracted_devices(tmp_path, name):
    """Device lines that Magic extracts from the drawn cell, with the labels as net names."""
    module, parameters = primitives.cells()[name]
    built = module.build(name, parameters)
    gds = build.write(name, built.cell, built.netlist, tmp_path / "build")
    script = tmp_path / "extract.tcl"
    script.write_text(f"gds read {gds}\nload {name}\nextract all\next2spice lvs\next2spice cthresh infinite\n"
                      f"ext2spice -o {tmp_path / 'extracted.spice'}\nputs \"{DONE}\"\nquit -noprompt\n")
    magic.run(script, tmp_path / "extract")
    text = (tmp_path / "extracted.spice").read_text()
    return built, [line.split() for line in text.splitlines() if line.startswith("X") and "fet" in line]


def terminals(words):
    """Both diffusion terminals of a device with their area and perimeter, in either order."""
    found = junctions(words)
    return tuple(sorted([(words[1], found["ad"], found["pd"]), (words[3], found["as"], found["ps"])]))


def test_device_junctions_match_magic_extraction(tmp_path):
    # Magic splits a node's area oddly onto a dummy whose drain and source are one net, so dummies are left out
    built, extracted = extracted_devices(tmp_path, "common_centroid_pair_1")
    ours = Counter(terminals(words) for words in instances(built.netlist) if words[2] not in ("VSS", "VDD"))
    theirs = Counter(terminals(words) for words in extracted if words[2] not in ("VSS", "VDD"))
    assert sum(ours.values()) == 16
    assert ours == theirs

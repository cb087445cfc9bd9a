import numpy as np
import pytest

from rombic.sizing import lut
from rombic.sizing.lut import OutOfTable, Table, TableError, falling_branch, highest
from rombic.sizing.sweeps import FLAVOURS, QUANTITIES, VDS, VGS, VSB, table_path


@pytest.fixture(scope="module")
def nfet(tt_room_lut):
    return Table.load("nfet_01v8", "tt_room", tt_room_lut)


@pytest.fixture(scope="module")
def pfet_lvt(tt_room_lut):
    return Table.load("pfet_01v8_lvt", "tt_room", tt_room_lut)


# grid edges: on the edge passes, just past it fails and names the variable

EDGES = [
    ("L", dict(length=0.15), dict(length=0.149)),
    ("L", dict(length=4.0), dict(length=4.001)),
    ("VGS", dict(vgs=0.0), dict(vgs=-0.001)),
    ("VGS", dict(vgs=1.8), dict(vgs=1.801)),
    ("VDS", dict(vds=0.0), dict(vds=-0.001)),
    ("VDS", dict(vds=1.8), dict(vds=1.801)),
    ("VSB", dict(vsb=0.0), dict(vsb=-0.001)),
    ("VSB", dict(vsb=0.8), dict(vsb=0.801)),
]


@pytest.mark.parametrize("variable, inside, outside", EDGES)
def test_grid_edge_passes_and_just_past_it_fails(nfet, variable, inside, outside):
    bias = dict(length=1.0, vgs=0.9, vds=0.6, vsb=0.0)
    assert nfet.value("id", **{**bias, **inside}) >= 0
    with pytest.raises(OutOfTable, match=rf"^{variable} = .* covers"):
        nfet.value("id", **{**bias, **outside})


def test_low_threshold_pfet_starts_at_its_own_shortest_length(pfet_lvt):
    assert pfet_lvt.value("id", 0.35, 0.9, 0.6) > 0
    with pytest.raises(OutOfTable, match=r"L = 0.34 um .* 0.35 to 4 um"):
        pfet_lvt.value("id", 0.34, 0.9, 0.6)


def test_grid_point_is_returned_exactly(tt_room_lut, nfet):
    with np.load(table_path(tt_room_lut, "nfet_01v8", "tt_room")) as stored:
        expected = float(stored["gm"][6, 1, 32, 12])
    assert nfet.value("gm", 1.0, float(VGS[32]), float(VDS[12]), VSB[1]) == pytest.approx(expected, rel=1e-6)


def test_length_between_grid_points_lies_between_their_values(nfet):
    short, middle, long = (nfet.value("gds", length, 0.8, 0.6) for length in (1.0, 1.2, 1.5))
    assert long < middle < short


# inverse lookups

def test_density_lookup_inverts_the_current(nfet):
    for density in (1e-8, 0.5e-6, 20e-6):
        vgs = nfet.vgs_for_density(density, 1.0, 0.3)
        assert nfet.value("id", 1.0, vgs, 0.3) == pytest.approx(density, rel=0.02)


def test_density_outside_the_table_fails(nfet):
    with pytest.raises(OutOfTable, match=r"^current density = 1e\+06 uA/um is outside"):
        nfet.vgs_for_density(1.0, 1.0, 0.3)
    with pytest.raises(OutOfTable, match=r"^current density = 1e-12 uA/um is outside"):
        nfet.vgs_for_density(1e-18, 1.0, 0.3)


def test_size_meets_its_current_and_gm_id(nfet):
    device = nfet.size(10e-6, 15.0, 1.0, 0.6, 0.2)
    assert device.id == pytest.approx(10e-6, rel=1e-6)
    assert device.gm_id == pytest.approx(15.0, rel=0.02)
    assert device.width > 0 and 0 < device.vgs < 1.8
    assert device.gm == pytest.approx(device.width * nfet.value("gm", 1.0, device.vgs, 0.6, 0.2))


def test_higher_gm_id_gives_a_wider_device_at_lower_vgs(nfet):
    narrow, wide = (nfet.size(10e-6, ratio, 1.0, 0.6) for ratio in (8.0, 20.0))
    assert wide.width > 2 * narrow.width
    assert wide.vgs < narrow.vgs


def test_gm_id_outside_the_table_fails(nfet):
    with pytest.raises(OutOfTable, match=r"^gm/Id = 60 1/V is outside"):
        nfet.vgs_for_gm_id(60.0, 1.0, 0.6)
    with pytest.raises(OutOfTable, match=r"^gm/Id = 0.5 1/V is outside"):
        nfet.vgs_for_gm_id(0.5, 1.0, 0.6)


def test_gm_id_without_drain_voltage_fails(nfet):
    with pytest.raises(OutOfTable, match="no current at VDS = 0"):
        nfet.vgs_for_gm_id(10.0, 1.0, 0.0)


def test_size_of_no_current_fails(nfet):
    with pytest.raises(OutOfTable, match="current = 0 A must be positive"):
        nfet.size(0.0, 10.0, 1.0, 0.6)


# picks

@pytest.mark.parametrize("ratio, peak", [([5.0, 9.0, 7.0, 3.0], 1), ([9.0, 5.0, 4.0, 3.0], 0),
                                         ([4.0, 6.0, 9.0, 2.0], 2)])
def test_falling_branch_starts_at_the_greatest_value(ratio, peak):
    vgs, falling = falling_branch(np.arange(len(ratio)) * 0.1, np.array(ratio))
    assert falling[0] == 9.0
    assert vgs[0] == pytest.approx(peak * 0.1)


def test_falling_branch_that_rises_again_fails():
    with pytest.raises(OutOfTable, match="does not fall steadily"):
        falling_branch(np.arange(4) * 0.1, np.array([9.0, 5.0, 6.0, 3.0]))


def test_falling_branch_peaking_at_the_top_fails():
    with pytest.raises(OutOfTable, match="peaks at the top"):
        falling_branch(np.arange(3) * 0.1, np.array([1.0, 2.0, 3.0]))


@pytest.mark.parametrize("figures, expected", [
    ({"ss_cold": 0.68, "fs_cold": 0.69}, "fs_cold"),
    ({"fs_cold": 0.69, "ss_cold": 0.68}, "fs_cold"),
    ({"sf_cold": 1.26, "tt_cold": 1.21}, "sf_cold"),
    ({"tt_cold": 1.21, "sf_cold": 1.26}, "sf_cold"),
])
def test_highest_picks_the_greatest_in_either_order(figures, expected):
    assert highest(figures) == (expected, figures[expected])


def test_highest_of_nothing_fails():
    with pytest.raises(TableError, match="no figures"):
        highest({})


# missing and garbled tables

def test_missing_corner_fails_and_lists_what_is_there(tt_room_lut):
    with pytest.raises(TableError, match=r"no nfet_01v8 table at ss_hot .*present: tt_room"):
        Table.load("nfet_01v8", "ss_hot", tt_room_lut)


def test_unknown_flavour_fails(tt_room_lut):
    with pytest.raises(TableError, match="no table is swept for nokit_fet"):
        Table.load("nokit_fet", "tt_room", tt_room_lut)


def test_garbled_table_fails(tmp_path):
    path = table_path(tmp_path, "nfet_01v8", "tt_room")
    path.parent.mkdir(parents=True)
    path.write_bytes(b"PK\x03\x04 not a table")
    with pytest.raises(TableError, match="cannot read"):
        Table.load("nfet_01v8", "tt_room", tmp_path)


def stored_copy(tt_room_lut, tmp_path, change):
    with np.load(table_path(tt_room_lut, "nfet_01v8", "tt_room")) as stored:
        content = {key: stored[key] for key in stored.files}
    change(content)
    path = table_path(tmp_path, "nfet_01v8", "tt_room")
    path.parent.mkdir(parents=True)
    np.savez(path, **content)
    return tmp_path


def test_table_missing_a_quantity_fails(tt_room_lut, tmp_path):
    folder = stored_copy(tt_room_lut, tmp_path, lambda content: content.pop("cgd"))
    with pytest.raises(TableError, match="has no cgd"):
        Table.load("nfet_01v8", "tt_room", folder)


def test_table_with_a_value_that_is_not_a_number_fails(tt_room_lut, tmp_path):
    def spoil(content):
        content["gm"] = content["gm"].copy()
        content["gm"][3, 2, 10, 5] = np.nan

    folder = stored_copy(tt_room_lut, tmp_path, spoil)
    with pytest.raises(TableError, match="gm that is not a number"):
        Table.load("nfet_01v8", "tt_room", folder)


def test_table_of_the_wrong_shape_fails(tt_room_lut, tmp_path):
    folder = stored_copy(tt_room_lut, tmp_path, lambda content: content.update(vds=content["vds"][:-1]))
    with pytest.raises(TableError, match="of shape"):
        Table.load("nfet_01v8", "tt_room", folder)


def test_every_flavour_holds_every_quantity(tt_room_lut):
    for name in FLAVOURS:
        with np.load(table_path(tt_room_lut, name, "tt_room")) as stored:
            assert set(QUANTITIES) <= set(stored.files)


def test_report_fails_without_the_tables(tmp_path, capsys):
    assert lut.main(["--lut", str(tmp_path)]) == 1
    assert "no nfet_01v8 table at tt_room" in capsys.readouterr().err


def test_current_between_grid_points_is_their_geometric_mean(nfet):
    below, above = (nfet.value("id", 1.0, vgs, 0.6) for vgs in (0.3, 0.325))
    assert nfet.value("id", 1.0, 0.3125, 0.6) == pytest.approx((below * above) ** 0.5, rel=1e-9)
    assert below < above / 1.5

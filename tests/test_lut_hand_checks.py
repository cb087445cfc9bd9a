import pytest

from rombic import ngspice
from rombic.sizing.lut import Table
from rombic.sizing.sweeps import FLAVOURS, WIDTH

# one grid point per flavour: L, VGS, VDS, VSB as magnitudes
POINTS = {
    "nfet_01v8": (1.0, 0.8, 0.6, 0.2),
    "nfet_01v8_lvt": (1.0, 0.7, 0.6, 0.2),
    "pfet_01v8": (1.0, 1.2, 0.6, 0.2),
    "pfet_01v8_lvt": (1.0, 0.8, 0.6, 0.2),
}

# the sweep holds each source at 0 V; here it sits at 0.3 V (NMOS) or 1.8 V (PMOS)
SOURCE = {1: 0.3, -1: 1.8}
FREQUENCY = 1e6

# the permittivity of SiO2 and toxe of the kit's 1.8 V devices
EPSILON_OX = 3.9 * 8.854e-12
TOXE = {"nfet_01v8": 4.148e-9, "pfet_01v8": 4.23e-9}


def direct_deck(corner="tt"):
    """Each flavour biased alone: one copy for .op, and one per excited terminal for AC."""
    lines = ["* direct operating points", ngspice.header(corner=corner, temp=27).rstrip()]
    measures = []
    for flavour_index, (name, (length, vgs, vds, vsb)) in enumerate(POINTS.items()):
        flavour = FLAVOURS[name]
        sign = flavour.polarity
        source = SOURCE[sign]
        levels = {"g": source + sign * vgs, "d": source + sign * vds, "b": source - sign * vsb}
        for copy in ("op", "g", "d", "b"):
            tag = f"{flavour_index}{copy}"
            for terminal, level in levels.items():
                excitation = " ac 1" if copy == terminal else ""
                lines.append(f"V{terminal}{tag} {terminal}{tag} 0 {level:.4f}{excitation}")
            lines.append(f"Vs{tag} s{tag} 0 {source}")
            area, perimeter = WIDTH * 0.29, 2 * (WIDTH + 0.29)
            lines.append(f"x{tag} d{tag} g{tag} s{tag} b{tag} {flavour.model} w={WIDTH} l={length} "
                         f"ad={area:.4f} as={area:.4f} pd={perimeter:.4f} ps={perimeter:.4f}")
        device = f"@m.x{flavour_index}op.m{flavour.model}"
        # current into the drain, positive for a conducting device of either polarity
        measures += [f"let id_{flavour_index} = {-sign}*i(vd{flavour_index}op)"]
        measures += [f"let {quantity}_{flavour_index} = {device}[{quantity}]"
                     for quantity in ("gm", "gds", "gmbs", "vth", "vdsat")]
        omega = f"(2*pi*{FREQUENCY:g})"
        measures += [
            f"let gmac_{flavour_index} = -real(i(vd{flavour_index}g))",
            f"let gdsac_{flavour_index} = -real(i(vd{flavour_index}d))",
            f"let gmbac_{flavour_index} = -real(i(vd{flavour_index}b))",
            f"let cgg_{flavour_index} = -imag(i(vg{flavour_index}g))/{omega}",
            f"let cgd_{flavour_index} = imag(i(vg{flavour_index}d))/{omega}",
            f"let cdd_{flavour_index} = -imag(i(vd{flavour_index}d))/{omega}",
        ]
    ops = [line for line in measures if "real(" not in line and "imag(" not in line]
    acs = [line for line in measures if line not in ops]

    # each analysis starts a new plot, so print its figures before the next one
    lines += [".control", "op", *ops, *(f"print {line.split()[1]}" for line in ops)]
    lines += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", *acs, *(f"print {line.split()[1]}" for line in acs)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def direct(tmp_path_factory):
    log = ngspice.run(direct_deck(), tmp_path_factory.mktemp("direct"))
    return lambda name: ngspice.figures(log, name)[0]


@pytest.mark.parametrize("index, name", list(enumerate(POINTS)))
def test_table_point_matches_a_direct_operating_point(tt_room_lut, direct, index, name):
    table = Table.load(name, "tt_room", tt_room_lut)
    length, vgs, vds, vsb = POINTS[name]

    def stored(quantity):
        return table.value(quantity, length, vgs, vds, vsb)

    assert stored("id") * WIDTH == pytest.approx(direct(f"id_{index}"), rel=1e-4)
    assert stored("gm") * WIDTH == pytest.approx(direct(f"gm_{index}"), rel=1e-4)
    assert stored("gds") * WIDTH == pytest.approx(direct(f"gds_{index}"), rel=1e-4)
    assert stored("gmb") * WIDTH == pytest.approx(direct(f"gmbs_{index}"), rel=1e-4)
    assert stored("vth") == pytest.approx(direct(f"vth_{index}"), rel=1e-4)
    assert stored("vdsat") == pytest.approx(direct(f"vdsat_{index}"), rel=1e-4)


@pytest.mark.parametrize("index, name", list(enumerate(POINTS)))
def test_table_point_matches_small_signal_terminal_currents(tt_room_lut, direct, index, name):
    """A second simulation: AC currents at the terminals, which see the overlap and junction parts too."""
    table = Table.load(name, "tt_room", tt_room_lut)
    length, vgs, vds, vsb = POINTS[name]

    def stored(quantity):
        return table.value(quantity, length, vgs, vds, vsb) * WIDTH

    # the source and drain resistances lower the terminal conductances by about 0.5 %
    assert stored("gm") == pytest.approx(direct(f"gmac_{index}"), rel=0.01)
    assert stored("gds") == pytest.approx(direct(f"gdsac_{index}"), rel=0.01)
    assert stored("gmb") == pytest.approx(direct(f"gmbac_{index}"), rel=0.01)

    # the overlap parts come from the model's bias-free cgso and cgdo
    assert stored("cgg") == pytest.approx(direct(f"cgg_{index}"), rel=0.03)
    assert stored("cgd") == pytest.approx(direct(f"cgd_{index}"), rel=0.03)
    assert stored("cdd") == pytest.approx(direct(f"cdd_{index}"), rel=0.03)


@pytest.mark.parametrize("name", list(FLAVOURS))
def test_strong_inversion_follows_the_square_law(tt_room_lut, name):
    """At L = 4 um and VDS = 1.2 V: gm = 2 Id / Vov, and Id four times larger at twice the overdrive."""
    table = Table.load(name, "tt_room", tt_room_lut)
    length, vds = 4.0, 1.2
    vth = table.value("vth", length, 1.0, vds)
    low, high = vth + 0.25, vth + 0.5
    current_low, current_high = (table.value("id", length, vgs, vds) for vgs in (low, high))

    for vgs, current, overdrive in ((low, current_low, 0.25), (high, current_high, 0.5)):
        square_law_gm = 2 * current / overdrive
        assert 0.8 < table.value("gm", length, vgs, vds) / square_law_gm < 1.25

    assert 3.0 < current_high / current_low < 5.0


@pytest.mark.parametrize("name", ["nfet_01v8", "pfet_01v8"])
def test_gate_capacitance_follows_the_oxide(tt_room_lut, name):
    """Cgg near 2/3 W L Cox in saturation and W L Cox in triode, from the kit's toxe."""
    table = Table.load(name, "tt_room", tt_room_lut)
    length = 4.0
    oxide_per_um = EPSILON_OX / TOXE[name] * 1e-12 * length
    vth = table.value("vth", length, 1.0, 1.2)

    saturation = table.value("cgg", length, vth + 0.5, 1.2)
    triode = table.value("cgg", length, vth + 0.6, 0.0)
    assert saturation == pytest.approx(2 / 3 * oxide_per_um, rel=0.15)
    assert triode == pytest.approx(oxide_per_um, rel=0.15)


@pytest.mark.parametrize("name", list(FLAVOURS))
def test_body_effect_raises_the_threshold(tt_room_lut, name):
    table = Table.load(name, "tt_room", tt_room_lut)
    assert table.value("vth", 1.0, 1.0, 0.6, 0.8) > table.value("vth", 1.0, 1.0, 0.6, 0.0) + 0.05
    gm, gmb = (table.value(quantity, 1.0, 1.0, 0.6, 0.2) for quantity in ("gm", "gmb"))
    assert 0.05 < gmb / gm < 0.5


@pytest.mark.parametrize("name", list(FLAVOURS))
def test_saturation_and_triode_are_on_the_right_axes(tt_room_lut, name):
    """Id barely follows VDS in saturation and strongly follows VGS, so swapped axes show."""
    table = Table.load(name, "tt_room", tt_room_lut)
    vgs = table.value("vth", 1.0, 1.0, 1.2) + 0.3
    current = table.value("id", 1.0, vgs, 1.2)
    assert table.value("id", 1.0, vgs, 0.9) / current > 0.9
    assert table.value("id", 1.0, vgs, 0.05) / current < 0.6
    assert table.value("id", 1.0, vgs + 0.2, 1.2) / current > 1.5

"""Helpers the bench tests share: every cell's schematic netlist in a folder, some swapped for plain ones."""

import re
from pathlib import Path

from rombic import ngspice, primitives

BENCHES = Path(__file__).resolve().parents[2] / "benches"
STANDIN = Path(__file__).resolve().parent / "ota_standin.spice"


def deck_text(bench):
    """The committed deck of a bench, by its name."""
    return (BENCHES / f"{bench}.sp").read_text()


def write_netlists(folder, replace=None):
    """One .spice file per library cell, from the generators unless replace names the cell."""
    paths = []
    for name, (module, parameters) in primitives.cells().items():
        path = folder / f"{name}.spice"
        if replace and name in replace:
            path.write_text(replace[name])
        else:
            path.write_text(module.build(name, parameters).netlist)
        paths.append(path)
    return paths


def uses_kit(netlists):
    return any("sky130_fd_pr__" in Path(path).read_text() for path in netlists)


def run_deck(text, folder, title, netlists, **options):
    """Run a bench deck on the given netlists and return its log.

    Netlists of ideal elements only run without the kit's models, which take about 3.5 s to load.
    """
    options.setdefault("models", uses_kit(netlists))
    deck = ngspice.with_header(text, title, includes=netlists, **options)
    return ngspice.run(deck, folder / "run")


def bench_figures(bench, figure, folder, netlists):
    """Run a committed bench on the given netlists and return every value it printed under figure."""
    return ngspice.figures(run_deck(deck_text(bench), folder, f"{bench} bench", netlists), figure)


def run_ota(text, folder, title, netlists, cload=1e-12, **options):
    """Run an OTA deck with cload set as sign-off sets it, right under the title line."""
    title_line, body = text.split("\n", 1)
    return run_deck(f"{title_line}\n.param cload={cload}\n{body}", folder, title, netlists, **options)


def printed(log, names):
    """Every value that a log holds under each of names; a name that it never printed is left out."""
    values = {}
    for name in names:
        try:
            values[name] = ngspice.figures(log, name)
        except ngspice.SimulationError:
            pass
    return values


def single_values(log, names):
    """Each of names, printed exactly once, by name."""
    values = printed(log, names)
    assert sorted(values) == sorted(names), values
    assert all(len(numbers) == 1 for numbers in values.values()), values
    return {name: numbers[0] for name, numbers in values.items()}


def surviving(text, folder, netlists, names, title="bench"):
    """The figures that a run of a deck still printed, none when ngspice failed."""
    try:
        log = run_ota(text, folder, title, netlists)
    except ngspice.SimulationError:
        return {}
    return printed(log, names)


def write_cell(folder, text):
    """An OTA netlist for a bench run, as ota.spice in folder."""
    path = folder / "ota.spice"
    path.write_text(text)
    return path


def garbled_standin(folder):
    """The stand-in OTA cut off halfway through a device line, as a broken write leaves it."""
    lines = STANDIN.read_text().splitlines()
    middle = len(lines) // 2
    return write_cell(folder, "\n".join(lines[:middle] + [lines[middle][:len(lines[middle]) // 2]]))


# what each OTA bench prints when its run gives figures
OTA_FIGURES = {
    "ac": ["dc_gain_db", "ugf_mhz", "phase_margin_deg"],
    "cmfb": ["cm_phase_margin_deg", "cm_ugf_mhz", "cm_dc_gain_db", "cm_gain_low_edge_db", "cm_gain_high_edge_db"],
    "supply": ["current_ua"],
    "noise": ["vn_1mhz_nv"],
    "slew": ["slew_vus", "slew_rise_vus", "slew_fall_vus"],
    "swing": ["range_vpp", "low_edge_v", "high_edge_v", "cm_low_edge_v", "cm_high_edge_v"],
    "offset": ["vos_mv"],
}

# the OTA netlists that no bench may take a figure from
BROKEN = ("empty", "garbled")


def broken_ota(folder, kind):
    """An empty netlist, or the stand-in cut off halfway."""
    if kind == "empty":
        return write_cell(folder, "* no cell here\n")
    if kind == "garbled":
        return garbled_standin(folder)
    raise ValueError(f"no broken OTA named {kind!r}")


def deck_rule_breaks(text, parameters=("vdd", "cload")):
    """The rules of an OTA bench deck that text breaks: title line, the cell by name, its parameters, and no
    models or cells of its own."""
    lines = [line.strip() for line in text.splitlines()]
    breaks = []
    if not lines or not lines[0].startswith("* "):
        breaks.append("no title line")
    if not any(re.match(r"X1 .* ota$", line) for line in lines):
        breaks.append("no X1 ... ota")
    breaks += [f"no {{{name}}}" for name in parameters if f"{{{name}}}" not in text]
    breaks += [line for line in lines if re.match(r"\.(lib|inc|include|model|subckt)\b", line, re.IGNORECASE)]
    if "sky130" in text.lower():
        breaks.append("names the kit")
    return breaks


def printed_names(text):
    """Every figure name that a deck's print, echo and meas lines give, once for each line."""
    named = []
    for line in text.splitlines():
        words = line.split()
        if words[:1] in (["print"], ["echo"]):
            named += words[1:]
        elif words[:1] == ["meas"]:
            named.append(words[2])
    return named

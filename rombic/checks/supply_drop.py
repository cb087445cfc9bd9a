"""Supply drop at each cell's devices, from an operating point of Magic's full R-C netlist on the supply bench.

Devices are given to cells by model, size and signal nets; a dummy that fits several goes to the nearest.
"""

import argparse
import heapq
import math
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from rombic import kit, ngspice
from rombic.checks.verdict import verdict

NETLIST = Path("build/extracted/ota.spice")
SCHEMATIC = Path("build/netlist/ota.spice")
BENCH = Path("benches/supply.sp")
LIMITS = Path("signoff/ota.limits.toml")
OUT = Path("build/supply_drop")
TOP = "ota"
CORNER = "tt_room"
# the specification row of the supply bench, whose vdd the run takes
ROW = "supply_current"
SUPPLIES = ("VDD", "VSS")
SIZES = ("w", "l")

# 1 mV in nV; each drop is rounded to 1 nV, so that 1.000 mV passes whatever the last digits of the solve
LIMIT = 1_000_000

# signoff's ngspice start-up for the sky130 kit, so that the operating point is the bench's
INIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
RAW = "drop.raw"
# the whole OTA's operating point takes about 70 s
TIMEOUT = 1800

# log lines that void a run beyond those that rombic.ngspice reads; signoff reads these too
VOID = re.compile(r"simulation\(s\) aborted|no such command|^\s*undefined parameter|unable to open|"
                  r"too (few|many) parameters for subcircuit|is not a valid .* line, ignored", re.IGNORECASE)

# a netlist that cannot be read or run exits apart from a drop over the limit, so CI can tell them apart
UNREAD = 2


class SupplyDropError(RuntimeError):
    pass


@dataclass(frozen=True)
class Device:
    """One extracted device: its nodes in order, its model, and its w and l where the netlist gives them."""

    name: str
    nodes: tuple
    model: str
    sizes: tuple = ()


@dataclass
class Extraction:
    name: str
    ports: tuple
    devices: list = field(default_factory=list)
    resistors: list = field(default_factory=list)


@dataclass(frozen=True)
class Placed:
    """A schematic device with its nets named as in the flat extraction, and the top cell that holds it."""

    cell: str
    path: str
    model: str
    nets: tuple
    sizes: tuple


@dataclass(frozen=True)
class Worst:
    nanovolts: int
    piece: str
    device: str


def net_of(node):
    """signoff names a net's pieces NET__something, and SPICE names know no case."""
    return node.split("__")[0].upper()


def supply_of(node):
    net = net_of(node)
    return net if net in SUPPLIES else None


def finite(word, where, after=""):
    """A finite number, or an error that says where the word stood."""
    try:
        value = float(word)
    except ValueError:
        raise SupplyDropError(f"{where}: {word!r} is not a number{after}") from None
    if not math.isfinite(value):
        raise SupplyDropError(f"{where}: {word!r} is not a finite number{after}")
    return value


def value_of(word, line_number, line):
    return finite(word, f"line {line_number}", f": {line}")


def instance(line, line_number):
    """An X line as its name, its nodes, its last plain word (model or cell) and its key=value words."""
    words = line.split()
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) < 3 or words[1:len(plain) + 1] != plain:
        raise SupplyDropError(f"line {line_number}: an instance needs two nodes or more, its model, then "
                              f"key=value words: {line}")
    keys = {}
    for word in words[len(plain) + 1:]:
        key, _, value = word.partition("=")
        if not key or not value:
            raise SupplyDropError(f"line {line_number}: {word!r} is not key=value: {line}")
        keys[key.lower()] = value
    return words[0], tuple(plain[:-1]), plain[-1], keys


def sizes(keys, line_number, line):
    return tuple((key, value_of(keys[key], line_number, line)) for key in SIZES if key in keys)


def read_extraction(text):
    """Magic's flat R-C netlist: one subcircuit of R, C and X lines. Any other line fails."""
    found, ended = None, False
    for line_number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        head = stripped[:1].upper()
        lower = stripped.lower()
        if not stripped or head == "*":
            continue
        if head == "+":
            raise SupplyDropError(f"line {line_number}: a continued line is not read: {stripped}")
        if lower.startswith(".subckt"):
            words = stripped.split()
            if found is not None or len(words) < 3:
                raise SupplyDropError(f"line {line_number}: the netlist must hold one subcircuit with ports: "
                                      f"{stripped}")
            found = Extraction(words[1], tuple(words[2:]))
            continue
        if found is None or ended:
            raise SupplyDropError(f"line {line_number}: outside the subcircuit: {stripped}")
        if lower == ".ends" or lower.startswith(".ends "):
            ended = True
        elif head in ("R", "C"):
            words = stripped.split()
            if len(words) != 4:
                raise SupplyDropError(f"line {line_number}: a resistor or capacitor needs two nodes and a "
                                      f"value: {stripped}")
            value = value_of(words[3], line_number, stripped)
            if head == "R":
                if value <= 0:
                    raise SupplyDropError(f"line {line_number}: a resistor of {value:g} ohm: {stripped}")
                found.resistors.append((words[1], words[2], value))
        elif head == "X":
            name, nodes, model, keys = instance(stripped, line_number)
            found.devices.append(Device(name, nodes, model, sizes(keys, line_number, stripped)))
        else:
            raise SupplyDropError(f"line {line_number}: a line of kind {stripped[:1]!r} is not read: {stripped}")

    # the supply ports, without which no drop can be read
    if found is None:
        raise SupplyDropError("the netlist holds no subcircuit")
    if not ended:
        raise SupplyDropError(f"the netlist's subcircuit {found.name} has no .ends")
    missing = [supply for supply in SUPPLIES if supply not in [port.upper() for port in found.ports]]
    if missing:
        raise SupplyDropError(f"the netlist's subcircuit {found.name} has no {' or '.join(missing)} port")
    if not found.devices:
        raise SupplyDropError("the netlist holds no device")
    return found


def read_subcircuits(text):
    """The schematic's subcircuits: {name: (ports, [(line number, X line)])}."""
    found, current = {}, None
    for line_number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        lower = stripped.lower()
        if lower.startswith(".subckt") and len(stripped.split()) >= 2:
            words = stripped.split()
            current = words[1]
            found[current] = (tuple(words[2:]), [])
        elif lower.startswith(".ends"):
            current = None
        elif stripped[:1].upper() == "X" and current is not None:
            found[current][1].append((line_number, stripped))
        else:
            raise SupplyDropError(f"schematic line {line_number}: not read: {stripped}")
    return found


def flatten(subcircuits, top=TOP):
    """Every device of the top subcircuit. An inner net of instance Xa/Xb is XA_XB_NET, as Magic flattens it."""
    if top not in subcircuits:
        raise SupplyDropError(f"the schematic has no subcircuit {top}")
    found = []

    def walk(name, nets, path, cell):
        ports, lines = subcircuits[name]
        if len(ports) != len(nets):
            raise SupplyDropError(f"schematic: {'/'.join(path)} gives {len(nets)} nets to {name}'s "
                                  f"{len(ports)} ports")
        prefix = "_".join(path) + "_" if path else ""
        local = dict(zip((port.upper() for port in ports), nets))
        for line_number, line in lines:
            label, nodes, model, keys = instance(line, line_number)
            mapped = tuple(local.get(node.upper(), (prefix + node).upper()) for node in nodes)
            if model in subcircuits:
                walk(model, mapped, path + [label], cell or label[1:])
            else:
                found.append(Placed(cell or label[1:], "/".join(path + [label]), model, mapped,
                                    sizes(keys, line_number, line)))

    ports, _ = subcircuits[top]
    walk(top, tuple(port.upper() for port in ports), [], None)
    return found


def cells_of(subcircuits, top=TOP):
    """The top subcircuit's cells, in the schematic's order."""
    return [instance(line, line_number)[0][1:] for line_number, line in subcircuits[top][1]]


def orders(model, count):
    """The node orders that are one device: a MOS device's drain and source, or a two-ended device's ends."""
    identity = tuple(range(count))
    swapped = list(identity)
    first, second = (0, 2) if "fet" in model.lower() and count == 4 else (0, 1)
    swapped[first], swapped[second] = swapped[second], swapped[first]
    return identity, tuple(swapped)


def same_sizes(extracted, drawn):
    drawn = dict(drawn)
    return all(key in drawn and math.isclose(value, drawn[key], rel_tol=1e-6) for key, value in extracted)


def candidates(extraction, placed):
    """{device name: the cells whose schematic devices match it by model, sizes and nets}.

    A net that only one side names (Magic's unlabelled net_..., or a schematic net that the layout does not
    label) matches only such a net on the other side.
    """
    extracted_nets = {net_of(node) for device in extraction.devices for node in device.nodes}
    known = extracted_nets & {net for device in placed for net in device.nets}

    def named(net):
        return net if net in known else None

    by_kind = {}
    for device in placed:
        by_kind.setdefault((device.model.lower(), len(device.nets)), []).append(
            (device.cell, tuple(named(net) for net in device.nets), device.sizes))
    found = {}
    for device in extraction.devices:
        nets = tuple(named(net_of(node)) for node in device.nodes)
        cells = set()
        for cell, drawn, drawn_sizes in by_kind.get((device.model.lower(), len(nets)), []):
            if cell in cells or not same_sizes(device.sizes, drawn_sizes):
                continue
            if any(tuple(nets[index] for index in order) == drawn for order in orders(device.model, len(nets))):
                cells.add(cell)
        found[device.name] = cells
    return found


def mesh(resistors):
    """The resistors as a graph, {node: [(neighbour, ohms)]}; Magic's resistors join pieces of one net only."""
    graph = {}
    for first, second, ohms in resistors:
        graph.setdefault(first, []).append((second, ohms))
        graph.setdefault(second, []).append((first, ohms))
    return graph


def nearest(starts, targets, graph):
    """The cells of the targets nearest to the start nodes through the graph, all those at the least
    resistance; empty where none is reached. targets is {node: cells}."""
    distance = {node: 0.0 for node in starts}
    queue = [(0.0, node) for node in sorted(starts)]
    heapq.heapify(queue)
    best, found = None, set()
    while queue:
        ohms, node = heapq.heappop(queue)
        if ohms > distance.get(node, math.inf) or (best is not None and ohms > best):
            continue
        if node in targets:
            best = ohms
            found |= targets[node]
            continue
        for neighbour, step in graph.get(node, ()):
            if ohms + step < distance.get(neighbour, math.inf):
                distance[neighbour] = ohms + step
                heapq.heappush(queue, (ohms + step, neighbour))
    return found


def attribute(extraction, placed):
    """{device name: cell}, and {device name: candidate cells} of the devices left unattributed.

    A device that fits one cell is that cell's. A device that fits several, mostly a shorted dummy, goes to
    the nearest device of those cells through the resistors from its own nodes; a tie or no path leaves it
    unattributed, and it is reported under the cells that it fits.
    """
    fits = candidates(extraction, placed)
    given = {name: next(iter(cells)) for name, cells in fits.items() if len(cells) == 1}

    # the nodes of the devices that fit one cell
    targets = {}
    for device in extraction.devices:
        if device.name in given:
            for node in device.nodes:
                targets.setdefault(node, set()).add(given[device.name])

    # nearness by resistance, since Magic gives supply pieces no position
    graph = mesh(extraction.resistors)
    unattributed = {}
    for device in extraction.devices:
        cells = fits[device.name]
        if len(cells) == 1:
            continue
        reachable = {node: found & cells for node, found in targets.items() if found & cells}
        found = nearest(set(device.nodes), reachable, graph) if cells else set()
        if len(found) == 1:
            given[device.name] = next(iter(found))
        else:
            unattributed[device.name] = cells
    return given, unattributed


def unattributed_label(cells):
    """The report's row of the devices that fit several cells, or none."""
    return " or ".join(sorted(cells)) if cells else "unattributed"


def section(path, name):
    """A model library's section as signoff writes it: its cards, with whole paths and called sections expanded."""
    match = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)
    if not match:
        raise SupplyDropError(f"{path} has no section {name}")
    for line in match[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def corner(limits, name=CORNER, row=ROW):
    """The corner's process, temperature and parameters, and the vdd at which the supply row is measured."""
    table = tomllib.loads(Path(limits).read_text())
    entry = next((entry for entry in table.get("corner", []) if entry.get("name") == name), None)
    if entry is None:
        raise SupplyDropError(f"{limits} has no corner {name}")
    if entry.get("res", "typ") != "typ" or entry.get("cap", "typ") != "typ":
        raise SupplyDropError(f"corner {name}: only typical passives are read here")
    spec = next((entry for entry in table.get("spec", []) if entry.get("name") == row), None)
    if spec is None or "vdd" not in spec.get("at", {}):
        raise SupplyDropError(f"{limits} has no row {row} with its vdd")
    return entry["process"], entry["temp"], spec["at"]["vdd"], dict(entry.get("params", {}))


def header(process, temp, vdd, params):
    """Models, seed, temperature and parameters, as signoff writes them for the corner."""
    lines = list(section(kit.path("libs.tech", "combined", "sky130.lib.spice"), process))
    lines += [".option seed=1", f".temp {temp}", f".param vdd={vdd}"]
    lines += [f".param {key}={value}" for key, value in params.items()]
    return "\n".join(lines) + "\n"


def bench_instance(bench_text, name=TOP):
    """The bench's instance of the subcircuit: its name in lower case and its nodes, port by port."""
    for line in bench_text.splitlines():
        words = line.split()
        if words and words[0][:1].upper() == "X" and words[-1] == name:
            return words[0].lower(), [node.lower() for node in words[1:-1]]
    raise SupplyDropError(f"the supply bench instantiates no {name}")


def deck(bench_text, netlist, corner_header):
    """The supply bench around the netlist, writing every node voltage once the operating point is found."""
    lines = bench_text.splitlines()
    body = lines[1:]
    operating = [index for index, line in enumerate(body) if line.strip().lower() == "op"]
    if len(operating) != 1:
        raise SupplyDropError("the supply bench must run one op in its control section")
    body[operating[0] + 1:operating[0] + 1] = ["set filetype=ascii", f"write {RAW}"]
    return "\n".join([f"* supply drop: {lines[0].lstrip('* ')}", corner_header.rstrip("\n"),
                      f'.include "{Path(netlist).resolve()}"', *body]) + "\n"


def read_raw(text):
    """{node in lower case: volts} of an ASCII rawfile of one point."""
    lines = text.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise SupplyDropError("the rawfile has no variables or values") from None
    names = []
    for line in lines[start:start + count]:
        words = line.split()
        if len(words) < 3:
            raise SupplyDropError(f"rawfile variable not read: {line.strip()}")
        names.append((words[1], words[2]))
    values = " ".join(lines[values_at:]).split()
    if len(names) != count or len(values) != count + 1:
        raise SupplyDropError(f"the rawfile holds {len(values) - 1} values of {count} variables")
    found = {}
    for (name, kind), word in zip(names, values[1:]):
        value = finite(word, f"{name} in the rawfile")
        if kind == "voltage" and name.startswith("v(") and name.endswith(")"):
            found[name[2:-1].lower()] = value
    return found


def simulate(netlist, bench_text, limits, out):
    """Node voltages of the operating point, and the supply current that the bench prints, in uA."""
    text = deck(bench_text, netlist, header(*corner(limits)))
    try:
        log = ngspice.run(text, out, timeout_count=TIMEOUT, init=INIT)
        current = ngspice.figures(log, "current_ua")[-1]
    except ngspice.SimulationError as error:
        raise SupplyDropError(str(error)) from None
    except subprocess.TimeoutExpired:
        raise SupplyDropError(f"ngspice ran past {TIMEOUT} s in {out}") from None
    void = [line.strip() for line in log.splitlines() if VOID.search(line)]
    if void:
        raise SupplyDropError(f"ngspice failed in {out}: " + "; ".join(void[:5]))
    raw = Path(out, RAW)
    if not raw.is_file():
        raise SupplyDropError(f"ngspice wrote no {raw}")
    return read_raw(raw.read_text()), current


def drops(extraction, given, unattributed, voltages, label, bench_nodes):
    """{cell: {supply: Worst}}: the largest drop below the VDD pin and rise above the VSS pin at any device
    terminal on that supply. A device left unattributed stands under the cells that it fits."""
    outside = {port.upper(): node for port, node in zip(extraction.ports, bench_nodes)}

    def volts(node):
        name = outside.get(node.upper(), f"{label}.{node.lower()}")
        if name in ("0", "gnd"):
            return 0.0
        if name not in voltages:
            raise SupplyDropError(f"the run wrote no voltage of node {node} ({name})")
        return voltages[name]

    pins = {supply: volts(supply) for supply in SUPPLIES}
    found = {}
    for device in extraction.devices:
        cell = given.get(device.name) or unattributed_label(unattributed[device.name])
        for node in device.nodes:
            supply = supply_of(node)
            if not supply:
                continue
            difference = pins["VDD"] - volts(node) if supply == "VDD" else volts(node) - pins["VSS"]
            worst = Worst(round(difference * 1e9), node, device.name)
            held = found.setdefault(cell, {}).get(supply)
            if held is None or worst.nanovolts > held.nanovolts:
                found[cell][supply] = worst
    return found


WORDS = {"VDD": "drop below the VDD pin", "VSS": "rise above the VSS pin"}


def failures(found, limit=LIMIT):
    lines = []
    for cell, worst in found.items():
        for supply in SUPPLIES:
            if supply in worst and worst[supply].nanovolts > limit:
                lines.append(f"{cell}: {worst[supply].nanovolts / 1e6:.6f} mV {WORDS[supply]} at "
                             f"{worst[supply].piece} (device {worst[supply].device}), over {limit / 1e6:g} mV")
    return lines


def worst_lines(found):
    """The worst cell of each supply."""
    lines = []
    for supply in SUPPLIES:
        held = [(worst[supply].nanovolts, cell, worst[supply]) for cell, worst in found.items() if supply in worst]
        if held:
            nanovolts, cell, worst = max(held, key=lambda item: item[0])
            lines.append(f"worst {WORDS[supply].split(' ')[0]} on {supply}: {cell}, {nanovolts / 1e6:.3f} mV at "
                         f"{worst.piece} (device {worst.device})")
    return lines


def ordered(found, order):
    """The cells in the schematic's order, then the rows of unattributed devices."""
    return [cell for cell in order if cell in found] + sorted(set(found) - set(order))


def table(found, order, counts):
    rows = [f"{'cell':<14} {'devices':>7}  {'VDD drop mV':>11}  {'at':<20} {'VSS rise mV':>11}  at"]
    for cell in ordered(found, order):
        parts = [f"{cell:<14} {counts.get(cell, 0):>7}"]
        for supply, width in (("VDD", 20), ("VSS", 0)):
            worst = found[cell].get(supply)
            parts.append(f"{worst.nanovolts / 1e6:>11.3f}  {worst.piece:<{width}}" if worst else
                         f"{'-':>11}  {'':<{width}}")
        rows.append(" ".join(parts).rstrip())
    return "\n".join(rows)


def unattributed_lines(unattributed):
    """One line for each set of cells that unattributed devices fit alike."""
    groups = {}
    for name, cells in unattributed.items():
        groups.setdefault(unattributed_label(cells), []).append(name)
    lines = []
    for label, names in sorted(groups.items()):
        count = f"{len(names)} devices fit" if len(names) > 1 else "1 device fits"
        where = "no cell of the schematic" if label == unattributed_label(set()) else f"{label} alike"
        lines.append(f"unattributed: {count} {where}: "
                     f"{', '.join(sorted(names, key=lambda name: (len(name), name)))}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--netlist", default=str(NETLIST), help="Magic's R-C netlist (make extract)")
    parser.add_argument("--schematic", default=str(SCHEMATIC), help="the OTA netlist (make layouts)")
    parser.add_argument("--bench", default=str(BENCH))
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--out", default=str(OUT), help="folder of the ngspice run")
    options = parser.parse_args(argv)
    started = time.monotonic()
    try:
        extraction = read_extraction(Path(options.netlist).read_text())
        subcircuits = read_subcircuits(Path(options.schematic).read_text())
        given, unattributed = attribute(extraction, flatten(subcircuits))
        bench_text = Path(options.bench).read_text()
        label, nodes = bench_instance(bench_text)
        if len(nodes) != len(extraction.ports):
            raise SupplyDropError(f"the bench gives {len(nodes)} nodes to the {len(extraction.ports)} ports of "
                                  f"the netlist's {extraction.name}")
        voltages, current = simulate(options.netlist, bench_text, options.limits, options.out)
        found = drops(extraction, given, unattributed, voltages, label, nodes)
    except (OSError, tomllib.TOMLDecodeError, kit.KitError, SupplyDropError) as error:
        verdict("supply-drop", [f"cannot run: {error}"], 0)
        return UNREAD

    # the report
    counts = {}
    for name in given.values():
        counts[name] = counts.get(name, 0) + 1
    for cells in unattributed.values():
        counts[unattributed_label(cells)] = counts.get(unattributed_label(cells), 0) + 1
    print(table(found, cells_of(subcircuits), counts))
    for line in unattributed_lines(unattributed) + worst_lines(found):
        print(line)
    print(f"supply drop: {options.netlist} at {CORNER}, {current:.2f} uA from the supply, "
          f"{time.monotonic() - started:.0f} s")
    order = ordered(found, cells_of(subcircuits))
    return verdict("supply-drop", failures({cell: found[cell] for cell in order}), len(found))


if __name__ == "__main__":
    sys.exit(main())

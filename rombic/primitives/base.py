"""What every primitive generator returns, and the parameter checks they share."""

from dataclasses import dataclass

from rombic import rules as R
from rombic.row import LayoutError
from rombic.tcl import Cell


@dataclass(frozen=True)
class Device:
    """W and L in um per finger, and the fingers of one unit."""

    flavour: str
    w: float
    l: float
    fingers: int


@dataclass
class Primitive:
    """A drawn cell, its netlist text, the rows it holds, its ports in order and the metal of each."""

    cell: Cell
    netlist: str
    rows: list
    ports: list
    pins: dict

    @property
    def rail(self):
        return self.ports[-1]

    @property
    def row(self):
        return self.rows[0]


def nanometres(name, value):
    scaled = round(value * 1000)
    if abs(scaled - value * 1000) > 1e-6 or scaled % R.GRID:
        raise LayoutError(f"{name} = {value} um is off the {R.GRID / 1000} um grid")
    return int(scaled)


def check_count(name, value, least=1):
    if not isinstance(value, int) or isinstance(value, bool) or value < least:
        raise LayoutError(f"{name} = {value}: must be a whole number of at least {least}")


def label_ports(cell, pins, ports):
    """Label each port once, on the metal that the generator gave for it."""
    for net in ports:
        layer, rect = pins[net]
        cell.label(net, layer, rect)

"""Magic Tcl writer: rectangles in nanometres become box, paint and label commands."""

from dataclasses import dataclass, field
from pathlib import Path

DONE = "ROMBIC_SCRIPT_DONE"


def um(value):
    return f"{value / 1000:.3f}um"


@dataclass(frozen=True)
class Rect:
    x1: int
    y1: int
    x2: int
    y2: int

    def __post_init__(self):
        if self.x2 < self.x1 or self.y2 < self.y1:
            raise ValueError(f"rectangle with negative size: {self}")

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1

    @property
    def center(self):
        return ((self.x1 + self.x2) / 2, (self.y1 + self.y2) / 2)

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.x1 - dx, self.y1 - dy, self.x2 + dx, self.y2 + dy)

    def union(self, other):
        return Rect(min(self.x1, other.x1), min(self.y1, other.y1),
                    max(self.x2, other.x2), max(self.y2, other.y2))

    def shift(self, dx, dy):
        return Rect(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)


@dataclass
class Shape:
    layer: str
    rect: Rect


@dataclass
class Label:
    text: str
    layer: str
    rect: Rect
    port: bool = True


@dataclass(frozen=True)
class Instance:
    """A subcell placed with its (0, 0) at origin, turned as Magic's getcell names it; box is where it lands."""

    cell: "Cell"
    origin: tuple
    orientation: str
    box: Rect


@dataclass
class Cell:
    """A cell as Magic will paint it: subcells, shapes in order, then labels."""

    name: str
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    instances: list = field(default_factory=list)

    def paint(self, layer, rect):
        self.shapes.append(Shape(layer, rect))
        return rect

    def label(self, text, layer, rect, port=True):
        self.labels.append(Label(text, layer, rect, port))

    def bbox(self):
        rects = [shape.rect for shape in self.shapes] + [instance.box for instance in self.instances]
        box = rects[0]
        for rect in rects[1:]:
            box = box.union(rect)
        return box

    def layers(self, layer):
        return [shape.rect for shape in self.shapes if shape.layer == layer]

    def place(self, other, dx=0, dy=0, labels=True):
        """Paint another cell's shapes, and its labels unless told not to, moved by (dx, dy)."""
        for shape in other.shapes:
            self.paint(shape.layer, shape.rect.shift(dx, dy))
        if labels:
            for label in other.labels:
                self.label(label.text, label.layer, label.rect.shift(dx, dy), label.port)


def internal(value):
    """nm as Magic's internal units, 0.005 um under the kit's magscale."""
    if value % 5:
        raise ValueError(f"{value} nm is off Magic's 5 nm internal grid")
    return value // 5


def place_lines(cell, gds_folder):
    """Read each subcell's own GDS unchanged, then place every instance."""
    lines = ["gds readonly true"] if cell.instances else []
    read = set()
    for child in cell.instances:
        if child.cell.name not in read:
            read.add(child.cell.name)
            lines.append(f"gds read {gds_folder}/{child.cell.name}.gds")
    lines += [f"cellname rename (UNNAMED) {cell.name}", f"load {cell.name} -quiet", "box values 0 0 0 0"]
    for instance in cell.instances:
        x, y = instance.origin
        turn = "" if instance.orientation == "0" else f" {instance.orientation}"
        lines.append(f"getcell {instance.cell.name}{turn} child 0 0 parent {internal(x)} {internal(y)}")
    return lines


def script(cell, gds_path, mag_dir=None):
    """Magic batch script that draws the cell and writes its GDS."""
    folder = str(Path(gds_path).parent)
    lines = ["drc off", "snap internal"] + place_lines(cell, folder)
    for shape in cell.shapes:
        rect = shape.rect
        lines.append(f"box {um(rect.x1)} {um(rect.y1)} {um(rect.x2)} {um(rect.y2)}")
        lines.append(f"paint {shape.layer}")

    index = 1
    for label in cell.labels:
        rect = label.rect
        lines.append(f"box {um(rect.x1)} {um(rect.y1)} {um(rect.x2)} {um(rect.y2)}")
        lines.append(f"label {label.text} c {label.layer}")
        if label.port:
            lines.append(f"port make {index}")
            index += 1

    lines += [
        "select top cell",
        "box values 0 0 0 0",
    ]
    if mag_dir:
        lines.append(f"save {mag_dir}/{cell.name}.mag")
    lines += [
        f"gds write {gds_path}",
        f'puts "{DONE}"',
        "quit -noprompt",
    ]
    return "\n".join(lines) + "\n"

"""Writes benches/cascode.sp from the cascode parameter sets, so each cell is measured at its design current."""

import sys

from benches.deck import assemble, write_beside
from rombic.primitives import cascode_stack
from rombic.row import FLAVOURS

# Volts between the rail and the middle node, and between the rail and the stack's drain.
MIDDLE = 0.4
DRAIN = 0.8

HEADER = f"""\
* Cascode bench: output resistance of every cascode-stack cell over that of its lower device alone
* Written by benches/cascode.py from the cascode parameter sets; do not edit.
*
* Instance A is the whole stack. An ideal source sets its design current into the drain
* (out of it, for PMOS) and carries a 1 A AC drive. A slow servo on the lower gate holds
* the drain {DRAIN:g} V from the rail, and one on the upper gate holds the middle node {MIDDLE:g} V
* from the rail; each servo reaches its gate through 1 GOhm with 1 F to ground, so both
* gates are at AC ground at 1 kHz and v(D) there is the stack's output resistance.
* Instance B is a second copy with its upper device switched off and its drain joined to
* the middle node, so only the lower device carries the same current and AC drive; its
* lower-gate servo holds the middle node at instance A's middle voltage. The figure is
* |v(D) of A| / |v(MID) of B| at 1 kHz.

VSUPPLY vdd 0 {{vdd}}
"""

SERVO_GAIN = 1000


def servo(name, gate, sense, target, sign):
    """A slow loop that moves gate until sense equals target; sign +1 raises the gate when sense is
    above target, sign -1 lowers it.
    """
    plus, minus = (sense, target) if sign > 0 else (target, sense)
    return [
        f"E{name} {name.lower()}_out 0 {plus} {minus} {SERVO_GAIN}",
        f"R{name} {name.lower()}_out {gate} 1G",
        f"C{name} {gate} 0 1",
    ]


def cell_lines(index, name, parameters):
    nmos = FLAVOURS[parameters.lower.flavour].rail == "VSS"
    rail = "0" if nmos else "vdd"
    current = f"{parameters.current:g}u"
    drain_level = f"{DRAIN:g}" if nmos else f"{{vdd - {DRAIN:g}}}"
    middle_level = f"{MIDDLE:g}" if nmos else f"{{vdd - {MIDDLE:g}}}"
    a, b = f"{index}a", f"{index}b"
    # In either type a drain above its target means the lower device passes too little (NMOS)
    # or too much (PMOS) current, and either way its gate must rise. The middle node follows
    # the upper gate as a source follower, so that gate must fall when the node is high.
    lower_sign, upper_sign = 1, -1
    lines = [
        f"* {name}: {parameters.current:g} uA",
        f"VDRAIN{index} drain{index} 0 {drain_level}",
        f"VMIDDLE{index} middle{index} 0 {middle_level}",
        f"X{a} d{a} gu{a} mid{a} gl{a} {rail} {rail} {name}",
        f"I{a} vdd d{a} dc {current} ac 1" if nmos else f"I{a} d{a} 0 dc {current} ac 1",
        *servo(f"GL{a}", f"gl{a}", f"d{a}", f"drain{index}", lower_sign),
        *servo(f"GU{a}", f"gu{a}", f"mid{a}", f"middle{index}", upper_sign),
        f"X{b} mid{b} {rail} mid{b} gl{b} {rail} {rail} {name}",
        f"I{b} vdd mid{b} dc {current} ac 1" if nmos else f"I{b} mid{b} 0 dc {current} ac 1",
        *servo(f"GL{b}", f"gl{b}", f"mid{b}", f"mid{a}", lower_sign),
    ]
    return lines


def measure(index, name, parameters):
    return [
        f"let rout_ratio = real(mag(v(d{index}a)) / mag(v(mid{index}b)))",
        "print rout_ratio",
    ]


def deck(cells):
    return assemble(HEADER, cells, cell_lines, "ac lin 1 1k 1k", measure)


def all_cells():
    return dict(cascode_stack.PARAMETER_SETS)


def main():
    return write_beside(__file__, deck(all_cells()))


if __name__ == "__main__":
    sys.exit(main())

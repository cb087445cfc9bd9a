"""n-well guard ring: an n-well with a closed n+ tap ring tied to VDD, around a box or a PMOS primitive."""

from rombic.primitives import guard_ring
from rombic.primitives.guard_ring import RingParameters

PARAMETER_SETS = {
    "nwell_ring_1": RingParameters(width=14.0, height=8.0, inside="interdigitated_pair_3", contacts=2),
    "nwell_ring_2": RingParameters(inside="current_mirror_2"),
    "nwell_ring_3": RingParameters(inside="cascode_stack_2"),
}


def build(name, parameters):
    return guard_ring.build(name, parameters, "ntap")

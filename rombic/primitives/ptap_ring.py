"""p-tap guard ring: p+ tap tied to VSS around a box or an NMOS primitive."""

from rombic.primitives import guard_ring
from rombic.primitives.guard_ring import RingParameters

PARAMETER_SETS = {
    "ptap_ring_1": RingParameters(width=8.0, height=7.0, inside="current_mirror_3"),
    "ptap_ring_2": RingParameters(inside="current_mirror_1"),
    "ptap_ring_3": RingParameters(inside="cascode_stack_1", contacts=2),
}


def build(name, parameters):
    return guard_ring.build(name, parameters, "ptap")

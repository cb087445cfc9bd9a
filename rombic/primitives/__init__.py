"""Primitive cells by name: each module gives its parameter sets and a build function."""

from rombic.primitives import (cascode_stack, common_centroid_pair, current_mirror, interdigitated_pair,
                               mim_array, nwell_ring, poly_resistor, ptap_ring, transmission_gate)

KINDS = {
    "interdigitated_pair": interdigitated_pair,
    "common_centroid_pair": common_centroid_pair,
    "current_mirror": current_mirror,
    "cascode_stack": cascode_stack,
    "ptap_ring": ptap_ring,
    "nwell_ring": nwell_ring,
    "mim_array": mim_array,
    "transmission_gate": transmission_gate,
    "poly_resistor": poly_resistor,
}


def cells():
    """Every primitive cell name with its module and parameters, in a fixed order."""
    found = {}
    for module in KINDS.values():
        for name, parameters in module.PARAMETER_SETS.items():
            found[name] = (module, parameters)
    return found


def matched():
    """Cells whose generator names a matching kind, with the nets that tell its devices apart.

    A transistor device is given by its gate and drain nets, a capacitor group by its top and bottom plates.
    """
    found = {}
    for name, (module, parameters) in cells().items():
        kind = getattr(module, "MATCHING", None)
        if kind is None:
            continue
        if hasattr(module, "matched_nets"):
            found[name] = (kind, module.matched_nets(parameters))
        else:
            row = module.build(name, parameters).row
            found[name] = (kind, tuple(row.device_nets().values()))
    return found

"""Primitive cells by name: each module gives its parameter sets and a build function."""

from rombic.primitives import common_centroid_pair, interdigitated_pair

KINDS = {
    "interdigitated_pair": interdigitated_pair,
    "common_centroid_pair": common_centroid_pair,
}


def cells():
    """Every primitive cell name with its module and parameters, in a fixed order."""
    found = {}
    for module in KINDS.values():
        for name, parameters in module.PARAMETER_SETS.items():
            found[name] = (module, parameters)
    return found


def matched():
    """Cells whose generator names a matching kind, with the gate nets of the devices it draws."""
    found = {}
    for name, (module, parameters) in cells().items():
        kind = getattr(module, "MATCHING", None)
        if kind is not None:
            _, _, row = module.build(name, parameters)
            found[name] = (kind, tuple(row.device_gates().values()))
    return found

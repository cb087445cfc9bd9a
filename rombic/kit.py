"""Where the sky130A kit lives on this machine."""

import os
from pathlib import Path


class KitError(RuntimeError):
    pass


def path(*parts):
    """A file of the sky130A kit under PDK_ROOT; fails when it is not there."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, so the sky130A kit cannot be found")
    found = Path(root, "sky130A", *parts)
    if not found.is_file():
        raise KitError(f"the kit has no {found}")
    return found

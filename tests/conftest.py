import pytest

from rombic.sizing import sweeps


@pytest.fixture(scope="session")
def tt_room_lut(tmp_path_factory):
    """Every flavour swept at tt_room on the production grid, with the raw file kept."""
    folder = tmp_path_factory.mktemp("lut")
    corner = next(corner for corner in sweeps.corners() if corner.name == "tt_room")
    sweeps.sweep_corner(corner, folder, keep_raw=True)
    return folder

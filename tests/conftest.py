import pytest

from jamlimit import shipped


@pytest.fixture(scope="session")
def inverter_lib():
    """INVx8 RVT from the kit's INVBUF TT file. It is shared, so tests must not change it."""
    path = shipped.shipped_path(shipped.lib_dir("asap7"), "INVx8", "R", "tt")
    return shipped.read_cell(path, "INVx8_ASAP7_75t_R")

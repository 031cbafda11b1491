import pytest

from gilt import sizing


@pytest.fixture(scope="session")
def cell_sizes():
    return sizing.load(need=("inpair", "chopper"))

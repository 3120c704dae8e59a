import pytest

from plexbit import draw
from plexbit.frame import Frame


@pytest.fixture(scope="session")
def frame():
    return Frame()


@pytest.fixture(scope="session")
def wld(frame):
    return draw.build("px_wld_2", frame=frame)


@pytest.fixture(scope="session")
def rdrv(frame):
    return draw.build("px_rdrv_1", frame=frame)


@pytest.fixture(scope="session")
def bit(frame):
    return draw.build("px_bit_1", frame=frame)

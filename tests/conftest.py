from pathlib import Path

import pytest

from kurowire.kit import Kit


@pytest.fixture(scope="session")
def cases():
    return Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="session")
def kit():
    return Kit.open()

# ------------------------------------------------------------------
# conftest.py    kit and flow locations for the tests
# ------------------------------------------------------------------

import os
from pathlib import Path

import pytest


def environment_folder(name):
    value = os.environ.get(name)
    if not value or not Path(value).is_dir():
        pytest.fail(f"{name} must name an installed folder, found {value!r}")
    return Path(value)


@pytest.fixture
def pdk_root():
    return environment_folder("PDK_ROOT")


@pytest.fixture
def flow_home():
    return environment_folder("FLOW_HOME")

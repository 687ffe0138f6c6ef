import os
from pathlib import Path

import pytest


@pytest.fixture(scope="session")
def library():
    """The kit's combined model library."""
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set, so the kit's models can't be found")
    path = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    if not path.is_file():
        pytest.fail(f"{path} is missing")
    return path

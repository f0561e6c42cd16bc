# Shared test settings
import os
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
BUILD = pathlib.Path(os.environ.get("BUILD", ROOT / "build"))


@pytest.fixture
def acslice():
    path = BUILD / "cmake" / "acslice"
    if not path.exists():
        pytest.fail(f"{path} is missing; run make first")
    return path


@pytest.fixture
def devices():
    path = BUILD / "devices"
    if not (path / "npn13G2_nx1.gds").exists():
        pytest.fail(f"{path}/npn13G2_nx1.gds is missing; run make first")
    return path

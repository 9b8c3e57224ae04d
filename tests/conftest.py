import json
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def hand_results():
    """Hand analysis of both kits, measured once per test session."""
    from zapshift import KITS, build_dir
    from zapshift.hand import analyse
    from zapshift.kit import load_kit
    from zapshift.spec import load_spec
    spec = load_spec()
    return {k: analyse(load_kit(k), spec, quiet=True) for k in KITS}

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from iroprim import kit as k  # noqa: E402


@pytest.fixture(scope="session")
def kit():
    return k.load()  # PDK and PDK_ROOT, as the library reads them


@pytest.fixture(scope="session")
def cases() -> Path:
    return Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def fixtures() -> Path:
    return Path(__file__).parent / "fixtures"


@pytest.fixture(scope="session")
def root() -> Path:
    return ROOT


@pytest.fixture(scope="session")
def kit_header(kit, root):
    """Sign-off's header at tt 27 C with the res_xhigh_po correction ahead
    of the kit's models, and the kit's mismatch switched on (1) or off (0):
    header(switch) -> text, for decks that place the kit's devices."""
    from iroprim.sim import bench, corners

    def header(switch: int) -> str:
        typical = corners.by_name(corners.load(root=root), "tt_27")
        text = bench.corrected(corners.header(typical, kit), kit)
        return text.replace(".param MC_MM_SWITCH=0", f".param MC_MM_SWITCH={switch}")
    return header

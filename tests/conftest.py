import os
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO))


def kit_root():
    # PDK_ROOT names either the kit itself or the folder that holds the kits
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk/ihp-sg13g2"))
    if (root / "libs.tech").is_dir():
        return root
    return root / "ihp-sg13g2"


@pytest.fixture(scope="session")
def kit():
    return kit_root()


@pytest.fixture(scope="session")
def kit_json(kit):
    return kit / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


@pytest.fixture(scope="session")
def stdcell_gds(kit):
    return kit / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"

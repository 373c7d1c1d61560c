import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from tel import primitives, rules
from tel.cells import sr2tel_x1, tel_and2, tel_dffr, tel_inv

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"
MODULES = {"TEL_INV": tel_inv, "TEL_AND2": tel_and2, "SR2TEL_X1": sr2tel_x1, "TEL_DFFR": tel_dffr}

CONTACTS = """
import json
from tel import rules
from tel.cells import sr2tel_x1, tel_and2, tel_dffr, tel_inv
table = rules.load(), rules.template()
print(json.dumps({module.NAME: module.draw_cell(*table)[0].boxes("Cont")
                  for module in (tel_inv, tel_and2, sr2tel_x1, tel_dffr)}))
"""


@pytest.fixture(scope="module")
def table():
    return rules.load(), rules.template()


def _draw(table, supply=1.0, gate=1.25, drain=1.5, **options):
    canvas = primitives.Canvas(*table, "probe")
    drawn = primitives.output_inverter(canvas, supply, gate, drain, 0.13, 0.5, 0.5, 2.2, 0.8, "Y", 3.0,
                                       **options)
    return canvas, drawn


@pytest.mark.parametrize("supply, gate, drain", [
    (1.0, 1.0, 1.5),
    (1.0, 1.5, 1.5),
    (1.5, 1.25, 1.0),
])
def test_columns_out_of_order_are_refused(table, supply, gate, drain):
    with pytest.raises(ValueError, match="supply, gate, drain"):
        _draw(table, supply, gate, drain)


def test_bare_inverter_has_no_pads(table):
    canvas, drawn = _draw(table)
    assert drawn.pad is None and drawn.keeper is None
    assert {round((box[0] + box[2]) / 2, 4) for box in canvas.boxes("Cont")} == {1.0, 1.5}
    assert canvas.boxes("Metal1", "DYN") == []
    assert len(canvas.boxes("GatPoly")) == 1


def test_pads_land_on_their_nets(table):
    canvas, drawn = _draw(table, dynamic="DYN", dynamic_level=1.4, keeper=0.4, keeper_level=1.8)
    assert canvas.boxes("Metal1", "DYN") == [drawn.pad]
    assert drawn.keeper in canvas.boxes("Metal1", "Y")
    left, right = drawn.strip
    assert drawn.pad[2] < left
    wire = [box for box in canvas.boxes("Metal1", "Y") if box[0] == drawn.keeper[0] and box[2] == right]
    assert len(wire) == 1


def _keeper_contact(module, table):
    """The Cont of the keeper gate's pad on the true rail."""
    at = module._plan(*table)
    x = at.evaluate if module is tel_inv else at.keeper
    half = table[0]["Cnt.a"] / 2
    y = at.level_output
    return [round(v, 4) for v in (x - half, y - half, x + half, y + half)]


# Every keeper fault patches the one function that draws the output inverters, so each patch must
# take the contact out of its own cell and leave the other two as they are.
@pytest.mark.parametrize("cell", sorted(MODULES))
def test_keeper_fault_breaks_only_its_cell(tmp_path, table, cell):
    if shutil.which("patch") is None:
        pytest.fail("patch is not installed")
    for folder in ("tel", "tech", "cells"):
        shutil.copytree(ROOT / folder, tmp_path / folder, ignore=shutil.ignore_patterns("__pycache__"))
    patch = FAULTS / f"keeper_contact_{cell.lower()}.patch"
    assert patch.read_text().lower().startswith("deliberate test bug")
    result = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    result = subprocess.run([sys.executable, "-c", CONTACTS], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    patched = json.loads(result.stdout)

    for name, module in MODULES.items():
        clean = [list(box) for box in module.draw_cell(*table)[0].boxes("Cont")]
        contact = _keeper_contact(module, table)
        assert contact in clean, name
        if name == cell:
            missing = list(clean)
            missing.remove(contact)
            assert patched[name] == missing
        else:
            assert patched[name] == clean, name

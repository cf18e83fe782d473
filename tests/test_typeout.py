# ------------------------------------------------------------------
# test_typeout.py  Generated schematics match their tables
# ------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

XSCHEM = Path(__file__).resolve().parents[1] / "xschem"


def typeout():
    spec = importlib.util.spec_from_file_location("typeout", XSCHEM / "typeout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("name", ["bias", "gm_test"])
def test_committed_schematic_is_the_tables_output(name):
    module = typeout()
    assert (XSCHEM / f"{name}.sch").read_text() == module.schematic(name, module.CELLS[name])


def test_every_row_has_its_fields():
    module = typeout()
    for cell in module.CELLS.values():
        for _, rows in cell["sections"]:
            for row in rows:
                assert len(row) in (7, 10)


def test_an_unknown_cell_is_refused():
    assert typeout().main(["unknown_cell"]) == 2

"""Small GDS cases written by the KLayout interpreter, for the known-answer tests of the layout checks."""
import json
import os
import pathlib
import shutil
import subprocess
import tempfile
import unittest

PYTHON = os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python3"

# Writes one GDS per case; a case maps cell names to their shapes (layer, datatype, box in um) and
# instances, and its first cell is the top.
GENERATOR = """
import json
import sys

import klayout.db as db

folder, cases = sys.argv[1], json.loads(sys.argv[2])
for name, cells in cases.items():
    layout = db.Layout()
    layout.dbu = 0.001
    made = {cell: layout.create_cell(cell) for cell in cells}
    for cell, content in cells.items():
        for layer, datatype, box in content.get("shapes", []):
            made[cell].shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
        for child, x, y in content.get("instances", []):
            made[cell].insert(db.DCellInstArray(made[child].cell_index(), db.DTrans(x, y)))
    layout.write(f"{folder}/{name}.gds")
"""


def interpreter():
    if shutil.which(PYTHON) is None:
        raise AssertionError(f"no KLayout interpreter at {PYTHON}; set PYTHON_EXE")
    return PYTHON


class GeneratedLayouts(unittest.TestCase):
    """Writes the class's CASES into a temporary folder before its tests and removes it after."""

    CASES = {}
    PREFIX = "gds_"

    @classmethod
    def setUpClass(cls):
        cls.folder = pathlib.Path(tempfile.mkdtemp(prefix=cls.PREFIX))
        run = subprocess.run([interpreter(), "-c", GENERATOR, str(cls.folder), json.dumps(cls.CASES)],
                             capture_output=True, text=True, timeout=120)
        if run.returncode:
            shutil.rmtree(cls.folder)
            raise AssertionError(f"layout generator failed:\n{run.stderr}")

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

import json
import os
import subprocess
import sys
import tempfile

import gdstk

# runs inside the klayout module of the kit's python
GENERATOR = r"""
import json, os, sys
library = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [library, os.path.join(library, "pycell4klayout-api", "source", "python")]
import pya
import sg13g2_pycell_lib

wanted = json.load(sys.stdin)
layout = pya.Layout()
layout.dbu = 0.001
options = pya.SaveLayoutOptions()
options.write_context_info = False
options.clear_cells()
for name, (pcell, parameters) in wanted.items():
    variant = layout.create_cell(pcell, "SG13_dev", parameters)
    if variant is None:
        sys.exit(f"SG13_dev has no PCell {pcell}")
    cell = layout.create_cell(name)
    cell.copy_tree(variant)
    options.add_cell(cell.cell_index())
layout.write(sys.argv[1], options)
"""


def generate(wanted):
    """Draw each {name: (pcell, parameters)} with the kit's PCells and return {name: gdstk.Cell}."""
    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    if "PDK_ROOT" not in os.environ:
        sys.exit("PDK_ROOT is not set")
    with tempfile.TemporaryDirectory(prefix="brc_pcells_") as folder:
        # the PCell library writes and deletes <module>_pre.py in TMPDIR, so each run gets its own
        # and KLAYOUT must stay unset, since the ptap1 and ntap1 lose parameters when it is set
        environment = {key: value for key, value in os.environ.items() if key.upper() != "KLAYOUT"}
        environment["TMPDIR"] = folder
        path = os.path.join(folder, "pcells.gds")
        run = subprocess.run([python, "-c", GENERATOR, path], input=json.dumps(wanted), text=True,
                             capture_output=True, env=environment)
        if run.returncode or not os.path.exists(path):
            sys.exit(f"PCell generation failed:\n{run.stdout}{run.stderr}")
        library = gdstk.read_gds(path)
    cells = {cell.name: cell for cell in library.cells}
    missing = set(wanted) - set(cells)
    if missing:
        sys.exit(f"PCells missing from the generated GDS: {sorted(missing)}")
    return cells

# run as: klayout -zz -r layout/cmim.py -rd w=73 -rd l=73 -rd name=CELL -rd out=FILE
import os
import sys

import pya

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise SystemExit("the kit's SG13_dev PCell library did not load")

layout = pya.Layout()
plate = layout.create_cell("cmim", "SG13_dev", {"w": f"{float(w)}u", "l": f"{float(l)}u"})
top = layout.create_cell(name)
top.insert(pya.CellInstArray(plate.cell_index(), pya.Trans()))
top.flatten(True)
if top.bbox().empty():
    raise SystemExit(f"the cmim PCell drew nothing for w={w} l={l}")
layout.write(out)

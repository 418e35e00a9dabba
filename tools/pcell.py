# runs in KLayout: `$PYTHON_EXE tools/pcell.py SPEC` or `klayout -zz -r tools/pcell.py -rd spec=SPEC`,
# where SPEC is {"cell": "pmosHV", "params": {"w": "40u", ...}, "out": "path.gds"}
import json
import os
import sys

import pya

kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

text = globals().get("spec") or sys.argv[1]
request = json.loads(text)

layout = pya.Layout()
device = layout.create_cell(request["cell"], "SG13_dev", request["params"])
if device is None:
    sys.exit(f"pcell: SG13_dev has no {request['cell']}")
top = layout.create_cell("top")
top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
top.flatten(True)
layout.write(request["out"])

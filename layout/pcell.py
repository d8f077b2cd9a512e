"""Write one IHP SG13G2 PCell as a plain GDS cell: pcell.py OUT.gds CELL KIND key=value ..."""

import os
import sys

kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api/source/python")]

import klayout.db as db

sys.modules["pya"] = db
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

out, name, kind, *pairs = sys.argv[1:]
params = dict(pair.split("=", 1) for pair in pairs)
if "ng" in params:
    params["ng"] = int(params["ng"])

layout = db.Layout()
layout.dbu = 0.001
device = layout.create_cell(kind, "SG13_dev", params)
if device is None or device.bbox().empty():
    sys.exit(f"{kind} {params}: the PCell drew nothing")

# Plain drawing shapes only. The PCells' texts, pin shapes and the pmos body pin on Substrate (40/0)
# would reach Magic as labels and substrate cuts.
cell = layout.create_cell(name)
for index in layout.layer_indexes():
    info = layout.get_info(index)
    if info.datatype != 0 or info.layer == 63 or (info.layer == 40 and kind in ("nmos", "pmos")):
        continue
    region = db.Region(device.begin_shapes_rec(index)).merged()
    cell.shapes(index).insert(region)

options = db.SaveLayoutOptions()
options.write_context_info = False
options.add_cell(cell.cell_index())
layout.write(out, options)

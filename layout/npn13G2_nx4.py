# the kit's GDS holds only the one-emitter npn13G2, so the Nx=4 device comes from
# KLayout's PCell, flattened under its own name to keep it apart from the kit cell
import os, sys
pycells = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [pycells, pycells + "/pycell4klayout-api/source/python"]
import klayout.db as db, sg13g2_pycell_lib

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("npn13G2_nx4")
device = layout.create_cell("npn13G2", "SG13_dev", {"Nx": 4})
top.insert(db.CellInstArray(device.cell_index(), db.Trans()))
top.flatten(True)
layout.write(os.path.join(sys.argv[1], "npn13G2_nx4.gds"))

# Run by pcell.draw() as: klayout -zz -rd w=10u -rd s=2.1u -rd d=117.6u -rd nr=2 -rd out=X.gds -r inductor2_pcell.py
import os
import sys

import pya

root = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path.append(os.path.join(root, "python"))
sys.path.append(os.path.join(root, "python", "pycell4klayout-api", "source", "python"))

# Importing the kit's library registers SG13_dev with KLayout
import sg13g2_pycell_lib

# w, s, d, nr and out are set by klayout's -rd options
layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("choke")
cell = layout.create_cell("inductor2", "SG13_dev", {"w": w, "s": s, "d": d, "nr_r": int(nr)})
if cell is None:
    raise RuntimeError("the SG13_dev library has no inductor2 PCell")
top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans()))

options = pya.SaveLayoutOptions()
options.format = "GDS2"
layout.write(out, options)

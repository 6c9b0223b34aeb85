"""gds_bbox.py -- prints the top cell's bounding box of a GDS in um:
   llx lly urx ury   (KLayout; used by mk/views.mk for the LEF abstract)."""
import sys
import klayout.db as db

if len(sys.argv) != 2:
    sys.exit("usage: gds_bbox.py FILE.gds")
layout = db.Layout()
layout.read(sys.argv[1])
box = layout.top_cell().dbbox()
print(f"{box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}")

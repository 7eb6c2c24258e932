"""Twin for the kit-cell XOR (flow/kitxor.py): a kit cell copied and renamed into a fake ulx cell.
Usage: /opt/eda/bin/python tests/make_kitcopy.py <kit cell> <fake name> <trans> <out.gds>
  <trans>: a KLayout transformation, e.g. "r0 0,0" or "m45 1.23,4.56" (um): the copy is placed so,
  flattened, as the only content of the fake cell. Written into build/ only; never committed.
"""
import glob
import os
import sys

import klayout.db as db

if len(sys.argv) != 5:
    print(__doc__, file=sys.stderr)
    sys.exit(2)
kit_cell, fake, trans, out = sys.argv[1:]
pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
src = None
for f in sorted(glob.glob(os.path.join(pdk, "ihp-sg13g2", "libs.ref", "*", "gds", "*.gds"))):
    ly = db.Layout()
    ly.read(f)
    if ly.has_cell(kit_cell):
        src = ly
        break
if src is None:
    print("error: no kit cell %s in libs.ref/*/gds" % kit_cell, file=sys.stderr)
    sys.exit(2)
t = db.DCplxTrans.from_s(trans)
dst = db.Layout()
dst.dbu = src.dbu
top = dst.create_cell(fake)
c = src.cell(kit_cell)
for li in src.layer_indexes():
    info = src.get_info(li)
    lo = dst.layer(info)
    r = db.Region(c.begin_shapes_rec(li))
    top.shapes(lo).insert(r.transformed(t.to_itrans(src.dbu)))
os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
dst.write(out)
print("twin: kit %s copied as %s under %s into %s" % (kit_cell, fake, trans, out))

# KLayout: merge the routed DEF of ulx_block with the cells' GDS into one GDS, top cell ulx_block.
# Usage: /opt/eda/bin/python block/merge.py --def F --lefs "A.lef B.lef" --gds "a.gds b.gds" --out F
#        [--drop INSTANCE]   (negative twin: that instance left out of the layout)
# The kit's KLayout technology (sg13g2.lyt and its sg13g2.map) maps DEF/LEF layers to GDS layers;
# routing and rails come from the DEF, each cell's layout from its own GDS (the LEF FOREIGN name),
# never from the LEF abstract. Pins of the DEF become labels on the metal text datatype (25).
import argparse
import os
import sys

import klayout.db as db

ap = argparse.ArgumentParser()
ap.add_argument("--def", dest="def_", required=True)
ap.add_argument("--lefs", required=True)
ap.add_argument("--gds", required=True)
ap.add_argument("--out", required=True)
ap.add_argument("--drop", default="")
a = ap.parse_args()


def die(msg):
    print("error: merge: " + msg, file=sys.stderr)
    sys.exit(2)


pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
techdir = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "klayout", "tech")
techlef = os.path.join(pdk, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef")
lefs = [os.path.abspath(f) for f in a.lefs.split()]
gds = [os.path.abspath(f) for f in a.gds.split()]
for f in [a.def_, techlef, os.path.join(techdir, "sg13g2.lyt")] + lefs + gds:
    if not os.path.exists(f):
        die("no file " + f)

tech = db.Technology()
tech.load(os.path.join(techdir, "sg13g2.lyt"))
opt = tech.load_layout_options
cfg = opt.lefdef_config
cfg.map_file = os.path.join(techdir, "sg13g2.map")
cfg.read_lef_with_def = False
cfg.lef_files = [techlef] + lefs
cfg.macro_resolution_mode = 2          # never LEF geometry: every macro is its FOREIGN layout
cfg.macro_layout_files = gds
cfg.produce_lef_pins = False
opt.lefdef_config = cfg

ly = db.Layout()
try:
    ly.read(a.def_, opt)
except RuntimeError as e:
    die("cannot read the routed DEF %s: %s" % (a.def_, str(e).strip()))
top = ly.cell("ulx_block")
if top is None:
    die("the DEF has no design ulx_block")

# every instance must have found its cell's layout (a FOREIGN cell with shapes)
masters = {}
for inst in top.each_inst():
    c = inst.cell
    if c.name.startswith("VIA") or c.name.startswith("Via"):
        continue
    masters.setdefault(c.name, []).append(inst)
if not masters:
    die("the DEF %s places no cell" % a.def_)
for name in masters:
    c = ly.cell(name)
    if c.bbox().empty():
        die("cell %s has no layout from the GDS files (%s)" % (name, " ".join(gds)))

if a.drop:
    # negative twin: remove one placed cell (the DEF reader keeps the component name as a property)
    dropped = False
    for inst in list(top.each_inst()):
        vals = [v for _, v in ly.properties(inst.prop_id)] if inst.prop_id else []
        if a.drop in vals:
            inst.delete()
            dropped = True
            break
    if not dropped:
        die("no instance %s to drop" % a.drop)

# Minimum-area patches. The detailed router leaves some via-stack landings (Via3 and Via4 a few
# nm apart on one Metal4 pad) below the layer's minimum area although its own check reports none
# (OpenROAD-flow-scripts issues 1681, 2574 on ihp-sg13g2). Every routed polygon below the tech LEF's
# AREA gets a patch along the layer's preferred direction, centred on it, on the 5 nm grid; the kit
# DRC and LVS then check the patched layout like everything else.
def lef_layers(path):
    out, cur = {}, None
    for line in open(path):
        w = line.split()
        if len(w) >= 2 and w[0] == "LAYER" and not line.startswith(" "):
            cur = w[1]
            out[cur] = {}
        elif cur and len(w) >= 2 and w[0] == "END" and w[1] == cur:
            cur = None
        elif cur and len(w) >= 2 and w[0] in ("AREA", "DIRECTION") and w[-1] == ";":
            out[cur][w[0]] = w[1]
    return out


def map_layers(path):
    out = {}
    for line in open(path):
        w = line.split()
        if len(w) == 4 and "NET" in w[1].split(","):
            out[w[0]] = (int(w[2]), int(w[3]))
    return out


def lef_number(text, line):
    try:
        return float(text)
    except ValueError:
        die("cannot read a number in the tech LEF line '%s'" % line.strip())


def min_space(layer):
    # the LEF's SPACINGTABLE first value (its first "WIDTH w s ..." row) / SPACING of the layer;
    # "WIDTH w ;" is the layer's width, not a spacing row
    cur, val = None, None
    for line in open(techlef):
        w = line.split()
        if len(w) >= 2 and w[0] == "LAYER" and not line.startswith(" "):
            cur = w[1]
        elif cur == layer and w[:1] == ["WIDTH"] and len(w) >= 3 and w[2] != ";" and val is None:
            val = lef_number(w[2], line)
        elif cur == layer and w[:1] == ["SPACING"] and len(w) >= 2 and val is None:
            val = lef_number(w[1], line)
    if val is None:
        die("no spacing for " + layer + " in the tech LEF")
    return val


grid = 0.005
lefl = lef_layers(techlef)
gdsl = map_layers(os.path.join(techdir, "sg13g2.map"))
libcells = [ly.cell(n).cell_index() for n in masters]
patches = {}
for name in ("Metal2", "Metal3", "Metal4", "Metal5"):
    if name not in gdsl or "AREA" not in lefl.get(name, {}) or "DIRECTION" not in lefl[name]:
        die("no GDS layer, AREA or DIRECTION for " + name)
    li = ly.layer(*gdsl[name])
    minarea = lef_number(lefl[name]["AREA"], "AREA " + lefl[name]["AREA"])
    if lefl[name]["DIRECTION"] not in ("HORIZONTAL", "VERTICAL"):
        die("%s: DIRECTION %s in the tech LEF" % (name, lefl[name]["DIRECTION"]))
    horizontal = lefl[name]["DIRECTION"] == "HORIZONTAL"
    allm = db.Region(top.begin_shapes_rec(li)).merged()
    it = top.begin_shapes_rec(li)
    it.unselect_cells(libcells)
    routed = db.Region(it)
    if routed.is_empty():
        patches[name] = 0        # no routed shape on this layer: nothing to patch
        continue
    small = allm.interacting(routed)
    space = int(round(min_space(name) / ly.dbu))
    placed = db.Region()
    n = 0
    for poly in small.each():
        area = poly.area() * ly.dbu * ly.dbu
        if area >= minarea:
            continue
        b = poly.bbox()
        w = (b.height() if horizontal else b.width()) * ly.dbu
        g = int(round(grid / ly.dbu))
        steps = int(minarea / w / grid) + 1            # patch length in grid steps
        cx, cy = (b.center().x // g) * g, (b.center().y // g) * g
        lo = (b.left // g) * g if horizontal else (b.bottom // g) * g
        hi = -((-b.right) // g) * g if horizontal else -((-b.top) // g) * g
        full = steps * g
        # candidates: centred, then grown towards the one side, then the other
        cands = [(cx if horizontal else cy) - (steps // 2) * g, lo, hi - full]
        others = (allm + placed) - db.Region(poly)
        others = others.merged().not_interacting(db.Region(poly))
        pick = None
        for c0 in cands:
            r = db.Box(c0, b.bottom, c0 + full, b.top) if horizontal else db.Box(b.left, c0, b.right, c0 + full)
            if others.interacting(db.Region(r).sized(space - 1)).is_empty():
                pick = r
                break
        if pick is None:
            print("merge: no clear room for a %s minimum-area patch at %s" % (name, b.center() * ly.dbu))
            r = db.Box(cands[0], b.bottom, cands[0] + full, b.top) if horizontal else db.Box(b.left, cands[0], b.right, cands[0] + full)
            pick = r
        top.shapes(li).insert(pick)
        placed.insert(pick)
        n += 1
    patches[name] = n

top.name = "ulx_block"
ly.write(a.out)
print("merge: wrote %s (%s; %d instances of %s%s); minimum-area patches: %s" % (
    a.out, top.name, sum(len(v) for v in masters.values()), ", ".join(sorted(masters)),
    (", %s left out" % a.drop) if a.drop else "", ", ".join("%s %d" % kv for kv in patches.items())))
with open(os.path.splitext(a.out)[0] + ".patches.json", "w") as f:
    f.write("{%s}\n" % ", ".join('"%s": %d' % kv for kv in patches.items()))

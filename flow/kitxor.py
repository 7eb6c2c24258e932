"""No cell of ours equals a cell of the kit's libraries (issue 6, item 6).

Usage: /opt/eda/bin/python flow/kitxor.py [--kit-gds 'glob'] [--out report.json] OUR.gds [OUR.gds ...]

Every cell of each of our GDS files (the library cell and each of its sub-cells), flattened, is
compared with every cell (flattened) of every GDS under $PDK_ROOT/ihp-sg13g2/libs.ref/*/gds/, on the
kit's Activ, GatPoly and Metal1 drawing layers (numbers read from the kit's LVS layer definitions).

A copy may sit at any placement: any of the 8 orientations (4 rotations, with and without
mirroring) and any offset. Equal shapes have equal area per layer under every orientation, so the
per-layer areas (exact, in database units squared) and the union's bounding-box size (w x h, or
h x w under a quarter turn) pick the candidates. Each candidate is then XORed, layer by layer, under
each of the 8 orientations with its bounding box moved onto ours (an equal copy's bounding box
coincides with ours, so this covers every offset). A cell is equal when all three XORs are empty.

Device sub-cells: the kit's own device generators (allowed by the project's rules) draw an npn13G2
exactly as the kit's primitive-device library sg13g2_pr holds it, so a sub-cell (never a library
cell, i.e. never a top cell of any of our GDS files) equal to a cell of sg13g2_pr is reported as a
kit device and does not fail. Any other equality fails.

A tree's GDS holds the slices it places and their device cells under the names the slices' own GDS
files give them: a library cell there is a sub-cell, so "library cell" means the top of any of the
given files (a slice inside a tree is judged as the library cell it is), and a cell met again under
the same name with the same shapes on the three layers (XOR empty) is compared once. A cell of the
same name with other shapes is compared too, on its own (kit equality does not go by name).
Exit 1 when any of our cells equals a kit cell (outside that case), 0 otherwise; 2 on bad input.
Bad input is never a pass: a GDS (ours or the kit's) that KLayout cannot read whole (cut short,
garbled), one of our GDS files without a top cell, a top cell (a library cell) without Activ,
GatPoly and Metal1, a kit read as holding no cell on those layers, or a candidate pair whose
database units cannot be brought onto one grid (its XOR cannot be decided) stops the run with an
error that names the file and the reason.
"""
import argparse
import glob
import json
import os
import re
import sys
import time

import klayout.db as db

LAYER_NAMES = ("activ", "gatpoly", "metal1")
DEVICE_LIB = "sg13g2_pr"


def die(msg):
    print("error: " + msg, file=sys.stderr)
    sys.exit(2)


def kit_layers(pdk):
    """(layer, datatype) of Activ, GatPoly, Metal1 drawing, from the kit's own LVS deck."""
    f = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "klayout", "tech", "lvs", "rule_decks", "layers_definitions.lvs")
    if not os.path.exists(f):
        die("no kit layer definitions at " + f)
    text = open(f).read()
    out = []
    for n in LAYER_NAMES:
        m = re.search(r"^%s_drw\s*=\s*get_polygons\((\d+),\s*(\d+)\)" % n, text, re.M)
        if not m:
            die("no %s_drw in %s" % (n, f))
        out.append((int(m.group(1)), int(m.group(2))))
    return out


def load(path, layers):
    opt = db.LoadLayoutOptions()
    lm = db.LayerMap()
    for i, (l, d) in enumerate(layers):
        lm.map(db.LayerInfo(l, d), i)
    opt.layer_map = lm
    opt.create_other_layers = False
    ly = db.Layout()
    try:
        ly.read(path, opt)
    except RuntimeError as e:
        # KLayout's message says where the stream broke (record, position, cell)
        die("cannot read GDS %s: %s" % (path, str(e).split(" in Layout.read")[0]))
    idx = [ly.layer(db.LayerInfo(l, d)) for (l, d) in layers]
    return ly, idx


class Sig:
    """A cell flattened on the three layers: merged regions, exact areas, union box."""

    def __init__(self, src, ly, cell, idx):
        self.src = src
        self.name = cell.name
        self.dbu = ly.dbu
        self.regions = []
        for li in idx:
            r = db.Region(cell.begin_shapes_rec(li))
            r.merge()
            self.regions.append(r)
        self.areas = tuple(r.area() for r in self.regions)
        box = db.Box()
        for r in self.regions:
            box += r.bbox()
        self.box = box

    def empty(self):
        return all(a == 0 for a in self.areas)

    def dims(self):
        return (self.box.width(), self.box.height())


def regions_in_dbu(sig, dbu):
    """The signature's regions scaled to database unit dbu (kit and our GDS may differ)."""
    if abs(sig.dbu - dbu) < 1e-12:
        return sig.regions
    f = sig.dbu / dbu
    if abs(f - round(f)) > 1e-9:
        return None
    t = db.ICplxTrans(round(f))
    return [r.transformed(t) for r in sig.regions]


def same_shapes(a, b):
    """Two of our cells draw the same on the three layers, where they are (no orientation or offset:
    the same cell in two of our files)."""
    if a.dbu != b.dbu or a.areas != b.areas or a.box != b.box:
        return False
    return all((ra ^ rb).is_empty() for ra, rb in zip(a.regions, b.regions))


class Box:
    def __init__(self, src, dbu, box):
        self.src, self.dbu, self.box = src, dbu, box


ORIENTS = [db.Trans(rot, mirror, 0, 0) for mirror in (False, True) for rot in range(4)]


def equal_under(ours, kit):
    """(orientation under which kit's shapes equal ours after moving box onto box, or None; XORs run)."""
    kr = regions_in_dbu(kit, ours.dbu)
    if kr is None:
        return None, 0
    n = 0
    for t in ORIENTS:
        tr = [r.transformed(t) for r in kr]
        b = db.Box()
        for r in tr:
            b += r.bbox()
        if b.width() != ours.box.width() or b.height() != ours.box.height():
            continue
        d = db.Trans(ours.box.p1 - b.p1)
        n += 1
        if all((r.transformed(d) ^ o).is_empty() for r, o in zip(tr, ours.regions)):
            return str(t), n
    return None, n


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("ours", nargs="+")
    ap.add_argument("--kit-gds", default=None, help="glob of kit GDS files (default: libs.ref/*/gds/*.gds)")
    ap.add_argument("--out", default=None)
    a = ap.parse_args()
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    layers = kit_layers(pdk)
    pattern = a.kit_gds or os.path.join(pdk, "ihp-sg13g2", "libs.ref", "*", "gds", "*.gds")
    kit_files = sorted(glob.glob(pattern))
    if not kit_files:
        die("no kit GDS matches " + pattern)
    t0 = time.time()

    files = []
    for p in a.ours:
        if not os.path.exists(p):
            die("no GDS at " + p)
        ly, idx = load(p, layers)
        tops = set(ly.each_top_cell())
        if not tops:
            die("%s holds no top cell" % p)
        files.append((p, ly, idx, tops))
    # the library cells: the top cells of all our files (a tree's slices are sub-cells of its file)
    library = {ly.cell(t).name for _, ly, _, tops in files for t in tops}
    ours = []
    seen = {}  # name -> signatures of that name already taken
    n_same = 0
    for p, ly, idx, tops in files:
        for c in ly.each_cell():
            s = Sig(p, ly, c, idx)
            s.top = c.name in library
            if s.empty():
                # a sub-cell may draw none of the three layers; a library cell always does
                if s.top:
                    die("%s: its library cell %s has no Activ, GatPoly or Metal1: nothing to compare" % (p, c.name))
                print("kitxor: %s:%s has no Activ/GatPoly/Metal1, nothing to compare" % (os.path.basename(p), c.name))
                continue
            earlier = [o for o in seen.get(c.name, []) if same_shapes(o, s)]
            if earlier:
                n_same += 1
                continue
            seen.setdefault(c.name, []).append(s)
            if len(seen[c.name]) > 1:
                print("kitxor: %s:%s differs from %s:%s of the same name: both compared" % (
                    os.path.basename(p), c.name, os.path.basename(seen[c.name][0].src), c.name))
            ours.append(s)
    if not ours:
        die("none of our cells has Activ, GatPoly or Metal1")
    if n_same:
        print("kitxor: %d cells met again under their name with the same shapes (device cells of several slices, the slices a tree places), compared once" % n_same)

    dims = set()
    for o in ours:
        if any(abs(o.dbu - ours[0].dbu) > 1e-12 for o in ours):
            die("our GDS files have different database units")
        dims.add(o.dims())
        dims.add(o.dims()[::-1])
    # candidates: same box size up to a quarter turn, then the same exact area per layer (in our dbu) and same box size up to a quarter turn
    n_kit = n_cand = n_xor = 0
    hits = []
    devices = []
    undecided = []
    for kf in kit_files:
        ly, idx = load(kf, layers)
        for c in ly.each_cell():
            # the union box from the hierarchy's per-layer boxes: no flattening for the prefilter
            box = db.Box()
            for li in idx:
                box += c.bbox(li)
            if box.empty():
                continue
            k = Box(kf, ly.dbu, box)
            n_kit += 1
            f = k.dbu / ours[0].dbu
            kd = (round(k.box.width() * f), round(k.box.height() * f))
            if kd not in dims:
                continue
            k = Sig(kf, ly, c, idx)
            ka = tuple(round(x * f * f) for x in k.areas)
            for o in ours:
                if o.areas != ka or o.dims() not in (kd, kd[::-1]):
                    continue
                n_cand += 1
                if regions_in_dbu(k, o.dbu) is None:
                    undecided.append("%s:%s against kit %s:%s (database units %g and %g)" % (
                        os.path.basename(o.src), o.name, os.path.relpath(kf, pdk), k.name, o.dbu, k.dbu))
                    continue
                t, n = equal_under(o, k)
                n_xor += n
                if t is None:
                    continue
                what = "%s:%s == kit %s:%s (orientation %s): Activ, GatPoly and Metal1 XOR empty" % (
                    os.path.basename(o.src), o.name, os.path.relpath(kf, pdk), k.name, t)
                if not o.top and os.path.basename(kf) == DEVICE_LIB + ".gds":
                    devices.append(what)
                    print("kitxor: kit device (sub-cell from the kit's device generator): " + what)
                else:
                    hits.append((o, k, t))
                    print("kitxor: EQUAL " + what)
    secs = time.time() - t0
    print("kitxor: %d of our cells x %d kit cells (%d kit GDS files), %d candidates, %d XORs, %.1f s"
          % (len(ours), n_kit, len(kit_files), n_cand, n_xor, secs))
    if not n_kit:
        die("no cell of the kit GDS files (%s) has Activ, GatPoly or Metal1: the kit was read as empty" % pattern)
    if undecided:
        die("%d candidate pairs could not be XORed on one grid: %s" % (len(undecided), "; ".join(undecided)))
    if a.out:
        os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
        json.dump({"ours": [o.src + ":" + o.name for o in ours], "kit_cells": n_kit, "kit_files": len(kit_files),
                   "candidates": n_cand, "xors": n_xor, "kit_devices": devices, "equal": [[o.name, os.path.relpath(k.src, pdk) + ":" + k.name, t] for o, k, t in hits],
                   "seconds": round(secs, 1)}, open(a.out, "w"), indent=1)
    if hits:
        print("kitxor FAIL: %d of our cells equal a kit cell" % len(hits))
        sys.exit(1)
    print("kitxor PASS: no cell equals a kit cell")


if __name__ == "__main__":
    main()

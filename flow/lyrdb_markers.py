# Where each DRC marker of KLayout report databases lies, in the coordinates of the report's top cell.
# A deep-mode run reports a marker in the cell it arises in (local coordinates), and that cell lists
# its references (parent, transformation); the marker is mapped up every reference path to the top.
# Prints one Tcl list per item: {category} {{x1 y1 x2 y2} ...} (one box per placement of the item's
# cell; um). An item with no geometry or whose cell does not reach the top: exits 2 (the caller
# cannot place it, so it must not be dropped silently).
# Usage: python flow/lyrdb_markers.py ?--layout checked.gds? a.lyrdb [b.lyrdb ...]
# --layout: the placements of a marker's cell are taken from the checked layout's hierarchy, every
# instance path from the top to the cell, instead of the report's references. The report lists ONE
# reference per cell (KLayout writes one path to the top to show the cell in context: a cell placed
# in three places has one), so without the layout a marker in a cell placed several times is mapped
# to one of its placements only. flow/drc_batch.tcl needs them all: a cell that several inputs hold
# (a tree and the slice it places) is one cell of the merged layout, and its markers count for every
# input that places it. A marker's cell that the layout does not hold under the report's top stops
# the run: it cannot be placed.
import sys
import klayout.db as kdb  # binds DCplxTrans and the geometry types the rdb values return
import klayout.rdb as rdb


def die(msg):
    sys.stderr.write(f"error: lyrdb_markers: {msg}\n")
    sys.exit(2)


def value_box(v):
    """Bounding box of one geometric value, None for a float or string value."""
    for test, get in (("is_edge_pair", "edge_pair"), ("is_polygon", "polygon"), ("is_box", "box"),
                      ("is_edge", "edge"), ("is_path", "path"), ("is_text", "text")):
        if getattr(v, test)():
            return getattr(v, get)().bbox()
    return None


def paths_to_top(db, cell_id, memo, depth=0):
    """Every transformation from the cell's coordinates to the top cell's."""
    if cell_id in memo:
        return memo[cell_id]
    if depth > 1000:
        die("report cell references form a loop")
    cell = db.cell_by_id(cell_id)
    refs = list(cell.each_reference())
    if not refs:
        result = [kdb.DCplxTrans()] if cell.name() == db.top_cell_name else []
    else:
        result = [up * ref.trans for ref in refs
                  for up in paths_to_top(db, ref.parent_cell_id, memo, depth + 1)]
    memo[cell_id] = result
    return result


def layout_paths(path, top_name):
    """cell name -> every transformation from the cell's coordinates to the top cell's (um), over
    every instance path of the layout's top cell named top_name (array members one by one)."""
    ly = kdb.Layout()
    try:
        ly.read(path)
    except Exception as e:
        die(f"cannot read {path}: {e}")
    top = ly.cell(top_name)
    if top is None:
        die(f"{path} has no cell {top_name} (the report's top)")
    dbu = ly.dbu
    paths = {top.cell_index(): [kdb.DCplxTrans()]}
    for ci in ly.each_cell_top_down():
        if ci not in paths:
            continue  # not under the report's top
        for inst in ly.cell(ci).each_inst():
            child = paths.setdefault(inst.cell_index, [])
            for t in inst.cell_inst.each_cplx_trans():
                d = kdb.DCplxTrans(t.mag, t.angle, t.is_mirror(), t.disp.x * dbu, t.disp.y * dbu)
                child.extend(up * d for up in paths[ci])
    return {ly.cell(ci).name: ts for ci, ts in paths.items()}


def tcl_box(b):
    return "{%.4f %.4f %.4f %.4f}" % (b.left, b.bottom, b.right, b.top)


def main():
    args = sys.argv[1:]
    layout = None
    if args[:1] == ["--layout"]:
        if len(args) < 2:
            die("--layout needs a GDS")
        layout, args = args[1], args[2:]
    if not args:
        die("usage: lyrdb_markers.py ?--layout checked.gds? report.lyrdb ...")
    for f in args:
        db = rdb.ReportDatabase("")
        try:
            db.load(f)
        except Exception as e:
            die(f"cannot read {f}: {e}")
        memo = {}
        placements = layout_paths(layout, db.top_cell_name) if layout else None
        for item in db.each_item():
            # the category as the XML names it, quotes dropped (as ulx::lyrdb_counts counts it)
            cat = db.category_by_id(item.category_id()).path().replace("'", "")
            local = kdb.DBox()
            for v in item.each_value():
                b = value_box(v)
                if b is not None:
                    local += b
            cell = db.cell_by_id(item.cell_id())
            if local.empty():
                die(f"{f}: a {cat} item in cell {cell.qname()} has no geometry")
            if placements is None:
                trans = paths_to_top(db, item.cell_id(), memo)
            else:
                name = cell.layout_name() or cell.name()
                if name not in placements:
                    die(f"{f}: cell {cell.qname()} of a {cat} item is no cell under {db.top_cell_name} in {layout}")
                trans = placements[name]
            if not trans:
                die(f"{f}: cell {cell.qname()} of a {cat} item has no path to the top {db.top_cell_name}")
            print("{%s} {%s}" % (cat, " ".join(tcl_box(local.transformed(t)) for t in trans)))


main()

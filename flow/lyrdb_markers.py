# Where each DRC marker of KLayout report databases lies, in the coordinates of the report's top cell.
# A deep-mode run reports a marker in the cell it arises in (local coordinates), and that cell lists
# its references (parent, transformation); the marker is mapped up every reference path to the top.
# Prints one Tcl list per item: {category} {{x1 y1 x2 y2} ...} (one box per placement of the item's
# cell; um). An item with no geometry or whose cell does not reach the top: exits 2 (the caller
# cannot place it, so it must not be dropped silently).
# Usage: python flow/lyrdb_markers.py a.lyrdb [b.lyrdb ...]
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


def tcl_box(b):
    return "{%.4f %.4f %.4f %.4f}" % (b.left, b.bottom, b.right, b.top)


def main():
    if len(sys.argv) < 2:
        die("usage: lyrdb_markers.py report.lyrdb ...")
    for f in sys.argv[1:]:
        db = rdb.ReportDatabase("")
        try:
            db.load(f)
        except Exception as e:
            die(f"cannot read {f}: {e}")
        memo = {}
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
            trans = paths_to_top(db, item.cell_id(), memo)
            if not trans:
                die(f"{f}: cell {cell.qname()} of a {cat} item has no path to the top {db.top_cell_name}")
            print("{%s} {%s}" % (cat, " ".join(tcl_box(local.transformed(t)) for t in trans)))


main()

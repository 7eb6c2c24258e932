# Places the top cell of each given GDS in one new top cell, side by side in x, for one kit DRC run
# over many cells (flow/drc_batch.tcl). Each placed cell keeps its own subcell tree (copied, so two
# inputs with same-named subcells of different content never mix). Writes the merged GDS and, per
# placed cell, its bounding box in the merged top (um): "<cell> x1 y1 x2 y2" lines.
# Usage: python flow/drc_merge.py <out.gds> <boxes.txt> <top> <gap_um> <a.gds> [<b.gds> ...]
import sys
import klayout.db as kdb


def die(msg):
    sys.stderr.write(f"error: drc_merge: {msg}\n")
    sys.exit(2)


def read_top(path):
    """The single top cell of one GDS, in its own layout."""
    src = kdb.Layout()
    try:
        src.read(path)
    except Exception as e:  # unreadable or not a layout
        die(f"cannot read {path}: {e}")
    tops = src.top_cells()
    if len(tops) != 1:
        die(f"{path} has {len(tops)} top cells ({', '.join(c.name for c in tops)}), expected one")
    if tops[0].bbox().empty():
        die(f"{path}: top cell {tops[0].name} is empty")
    return src, tops[0]


def main():
    if len(sys.argv) < 6:
        die("usage: drc_merge.py <out.gds> <boxes.txt> <top> <gap_um> <a.gds> ...")
    out, boxes_file, top_name, gap = sys.argv[1], sys.argv[2], sys.argv[3], float(sys.argv[4])
    inputs = sys.argv[5:]
    merged = kdb.Layout()
    merged.dbu = 0.001
    top = merged.create_cell(top_name)
    x = 0.0
    seen = {}
    boxes = []
    for path in inputs:
        src, cell = read_top(path)
        if cell.name == top_name:
            die(f"{path}: its top cell is named {top_name}, the batch's own top")
        if cell.name in seen:
            die(f"two inputs hold a cell named {cell.name}: {seen[cell.name]} and {path}")
        seen[cell.name] = path
        # create_cell for the top, copy_tree for its children: children get fresh cells (renamed on a
        # clash), the top keeps its name so the report can be read back per cell
        placed = merged.create_cell(cell.name)
        placed.copy_tree(cell)
        if placed.name != cell.name:
            die(f"cell {cell.name} of {path} clashes with a subcell of an earlier input")
        bb = placed.dbbox()
        # left edge of this cell's box at x
        trans = kdb.DCplxTrans(1.0, 0, False, x - bb.left, 0.0)
        top.insert(kdb.DCellInstArray(placed.cell_index(), trans))
        pb = bb.transformed(trans)
        boxes.append((cell.name, pb))
        x = pb.right + gap
    # a subcell of an input copied under the same name as a later input's top would have been
    # caught above; a later input's subcell never takes an earlier top's name (copy_tree renames)
    merged.write(out)
    with open(boxes_file, "w") as fh:
        for name, b in boxes:
            fh.write(f"{name} {b.left:.4f} {b.bottom:.4f} {b.right:.4f} {b.top:.4f}\n")


main()

# Places the top cell of each given GDS in one new top cell, side by side in x, for one kit DRC run
# over many cells (flow/drc_batch.tcl). Writes the merged GDS and, per placed cell, its bounding box
# in the merged top (um): "<cell> x1 y1 x2 y2" lines.
# Usage: python flow/drc_merge.py <out.gds> <boxes.txt> <top> <gap_um> <a.gds> [<b.gds> ...]
#
# One name, one cell: a tree's GDS holds the slices it places (ulx_ecl_demux2, ...) and their device
# cells (npn13g2_base, ...) under the names the slices' own GDS files give them. A name met in
# several inputs is one cell of the merged layout when it is the same cell in each: the same
# geometry on every layer (the XOR of its own shapes, layer by layer, is empty), the same texts and
# the same instances (child name, transformation, array). Its children are compared under their
# own names, so a shared cell is the same all the way down. Two different cells of one name stop
# the merge (which of them would a DRC marker in that name belong to? and a renamed copy is a cell
# no source holds). A name that is the top cell of two inputs stops it too: their verdicts could
# not be told apart.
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


def inst_key(layout, inst):
    """An instance as a comparable tuple: child name, transformation, array vectors and counts."""
    ci = inst.cell_inst
    arr = (str(ci.a), str(ci.b), ci.na, ci.nb) if ci.is_regular_array() else ()
    return (layout.cell(ci.cell_index).name, str(ci.cplx_trans), arr)


class Content:
    """What one cell draws itself (its own shapes, not its children's): per (layer, datatype) the
    merged region and the sorted texts; its instances."""

    def __init__(self, path, layout, cell):
        self.path = path
        self.layers = {}
        for li in layout.layer_indexes():
            shapes = cell.shapes(li)
            if shapes.is_empty():
                continue
            info = layout.get_info(li)
            region = kdb.Region(shapes)  # polygons, boxes, paths (texts are not area)
            region.merge()
            texts = sorted(str(s.text) for s in shapes.each() if s.is_text())
            self.layers[(info.layer, info.datatype)] = (region, texts)
        self.insts = sorted(inst_key(layout, i) for i in cell.each_inst())

    def differs(self, other):
        """'' when both draw the same, else what differs first."""
        for key in sorted(set(self.layers) | set(other.layers)):
            if key not in self.layers or key not in other.layers:
                return f"layer {key[0]}/{key[1]} drawn in one only"
            (ra, ta), (rb, tb) = self.layers[key], other.layers[key]
            if not (ra ^ rb).is_empty():
                return f"layer {key[0]}/{key[1]}: geometry differs"
            if ta != tb:
                return f"layer {key[0]}/{key[1]}: texts differ"
        if self.insts != other.insts:
            return "instances differ"
        return ""


def copy_cell(merged, src, cell, index):
    """A new cell of the merged layout with the cell's own shapes and its instances, the children
    taken from index (name -> merged cell index; children are copied before their parents)."""
    new = merged.create_cell(cell.name)
    if new.name != cell.name:
        die(f"cell {cell.name} got the name {new.name} in the merged layout")
    for li in src.layer_indexes():
        if not cell.shapes(li).is_empty():
            new.shapes(merged.layer(src.get_info(li))).insert(cell.shapes(li))
    for inst in cell.each_inst():
        ci = inst.cell_inst.dup()
        ci.cell_index = index[src.cell(ci.cell_index).name]
        new.insert(ci)
    return new.cell_index()


def main():
    if len(sys.argv) < 6:
        die("usage: drc_merge.py <out.gds> <boxes.txt> <top> <gap_um> <a.gds> ...")
    out, boxes_file, top_name, gap = sys.argv[1], sys.argv[2], sys.argv[3], float(sys.argv[4])
    inputs = sys.argv[5:]
    merged = kdb.Layout()
    index = {}    # cell name -> cell index in the merged layout
    origin = {}   # cell name -> Content of its first input
    tops = {}     # top cell name -> its input
    placed = []   # (top cell name, path)
    for path in inputs:
        src, cell = read_top(path)
        if not placed:
            merged.dbu = src.dbu
        elif abs(src.dbu - merged.dbu) > 1e-12:
            die(f"{path}: database unit {src.dbu} um, the earlier inputs' {merged.dbu} um")
        if cell.name == top_name:
            die(f"{path}: its top cell is named {top_name}, the batch's own top")
        # children first: a cell's instances point at cells already in the merged layout
        tree = set(cell.called_cells()) | {cell.cell_index()}
        for ci in src.each_cell_bottom_up():
            if ci not in tree:
                continue
            c = src.cell(ci)
            if c.name == top_name:
                die(f"{path}: its cell {c.name} has the name of the batch's own top")
            content = Content(path, src, c)
            if c.name in origin:
                why = content.differs(origin[c.name])
                if why:
                    die(f"two inputs hold a cell named {c.name} that is not the same cell ({why}): "
                        f"{origin[c.name].path} and {path}")
                continue
            origin[c.name] = content
            index[c.name] = copy_cell(merged, src, c, index)
        if cell.name in tops:
            die(f"two inputs hold a cell named {cell.name} as their top cell: {tops[cell.name]} and {path} "
                "(their verdicts could not be told apart)")
        tops[cell.name] = path
        placed.append((cell.name, path))
    top = merged.create_cell(top_name)
    x = 0.0
    boxes = []
    for name, path in placed:
        c = merged.cell(index[name])
        bb = c.dbbox()
        # left edge of this cell's box at x
        trans = kdb.DCplxTrans(1.0, 0, False, x - bb.left, 0.0)
        top.insert(kdb.DCellInstArray(c.cell_index(), trans))
        pb = bb.transformed(trans)
        boxes.append((name, pb))
        x = pb.right + gap
    merged.write(out)
    with open(boxes_file, "w") as fh:
        for name, b in boxes:
            fh.write(f"{name} {b.left:.4f} {b.bottom:.4f} {b.right:.4f} {b.top:.4f}\n")


main()

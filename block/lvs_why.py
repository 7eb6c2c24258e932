# Reads the kit LVS's database (.lvsdb) with KLayout's own reader and prints its verdict: every
# circuit pair of the netlist cross-reference, and for each that does not match, the mismatched and
# one-sided nets and subcircuits.  Usage: /opt/eda/bin/python block/lvs_why.py <run_dir>/<top>.lvsdb
# Exit 0: the database holds a cross-reference and every circuit pair matches; 1: a pair does not
# match; 2: the database cannot be read, or holds no cross-reference (the compare did not run).
import sys

import klayout.db as db


def die(msg):
    print("LVS database %s: %s" % (sys.argv[1] if len(sys.argv) > 1 else "-", msg))
    sys.exit(2)


if len(sys.argv) != 2:
    die("usage: python block/lvs_why.py <file>.lvsdb")
lvs = db.LayoutVsSchematic()
try:
    lvs.read(sys.argv[1])
except RuntimeError as e:
    die("cannot read it: %s" % str(e).strip())
xref = lvs.xref()
if xref is None:
    die("no netlist cross-reference in it")
ok = db.NetlistCrossReference.Match
warn = db.NetlistCrossReference.MatchWithWarning
pairs = list(xref.each_circuit_pair())
if not pairs:
    die("no circuit pair in its cross-reference")
bad = 0
for cp in pairs:
    if cp.status() == ok:
        continue
    name = (cp.first() or cp.second()).name
    if cp.status() == warn:
        print("LVS circuit %s: matches with warnings" % name)
        continue
    bad += 1
    mism, lonly, sonly, subs = [], [], [], []
    for np in xref.each_net_pair(cp):
        if np.status() == ok:
            continue
        a, b = np.first(), np.second()
        if a and b:
            mism.append(a.expanded_name())
        elif a:
            lonly.append(a.expanded_name())
        else:
            sonly.append(b.expanded_name())
    for sp in xref.each_subcircuit_pair(cp):
        if sp.status() != ok:
            a, b = sp.first(), sp.second()
            subs.append("%s/%s" % (a.expanded_name() if a else "-", b.expanded_name() if b else "-"))
    print("LVS circuit %s: mismatched nets: %s" % (name, " ".join(sorted(mism)) or "-"))
    print("LVS circuit %s: layout-only nets: %s" % (name, " ".join(sorted(lonly)) or "-"))
    print("LVS circuit %s: schematic-only nets: %s" % (name, " ".join(sorted(sonly)) or "-"))
    print("LVS circuit %s: mismatched subcircuits (layout/schematic): %s" % (name, " ".join(subs) or "-"))
print("LVS database %s: %d of %d circuit pairs match" % (sys.argv[1], len(pairs) - bad, len(pairs)))
sys.exit(1 if bad else 0)

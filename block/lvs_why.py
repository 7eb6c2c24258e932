# Prints why the kit LVS did not match: the mismatched and one-sided nets and subcircuits of each
# circuit, from the deck's .lvsdb.  Usage: /opt/eda/bin/python block/lvs_why.py <run_dir>/<top>.lvsdb
import sys

import klayout.db as db

lvs = db.LayoutVsSchematic()
lvs.read(sys.argv[1])
xref = lvs.xref()
ok = db.NetlistCrossReference.Match
for cp in xref.each_circuit_pair():
    if cp.status() == ok:
        continue
    name = (cp.first() or cp.second()).name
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

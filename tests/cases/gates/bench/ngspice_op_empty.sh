#!/usr/bin/env bash
# DELIBERATE TEST DAMAGE: a stand-in for ngspice that runs the real one and then cuts the operating
# point's results (op.dat) down to its header line, as a run that wrote no sample of its devices.
# A test puts the folder holding a link named "ngspice" to this script first in PATH, so that a bench
# reads results without the measures its headroom check needs; the product is not changed.
# It acts only in the run folder ngspice runs in (the current directory) and never on another file.
self_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
link_dir=$(cd "$(dirname "$0")" && pwd)
real=""
IFS=: read -r -a dirs <<< "$PATH"
for d in "${dirs[@]}"; do
    [ -z "$d" ] && continue
    d=$(cd "$d" 2>/dev/null && pwd) || continue
    [ "$d" = "$link_dir" ] || [ "$d" = "$self_dir" ] && continue
    if [ -x "$d/ngspice" ]; then real="$d/ngspice"; break; fi
done
[ -n "$real" ] || { echo "ngspice_op_empty.sh: no real ngspice in PATH" >&2; exit 127; }
"$real" "$@"
rc=$?
if [ -f op.dat ]; then head -n 1 op.dat > op.dat.cut && mv -f op.dat.cut op.dat; fi
exit $rc

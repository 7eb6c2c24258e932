#!/usr/bin/env bash
# tests/kit/test_kit_devices.sh -- check the fixed Magic kit against the
# kit's own KLayout DRC/LVS decks (which are the judge and are not touched).
#
#   bash tests/kit/test_kit_devices.sh
#
# 1. builds the fixed kit (flow/kit_overlay.tcl -> $ULX_KIT)
# 2. generates with Magic: npn13G2 Nx=1,2,4 (le=0.9u), rppd w=0.5u l=2u/5u,
#    a ptap1 ring; one cell and one GDS each, in build/kit_test/
# 3. run_drc.py --no_density on each GDS: zero items in the .lyrdb required
# 4. run_lvs.py --run_mode=deep against tests/kit/cases/<cell>.cdl: must
#    match; the negative twin npn_nx2_CB_swapped.cdl must NOT match
# 5. Magic's own extraction of the npn cells: device npn13G2, C/B/E on the
#    right nets, we=70n le=0.9u, Nx devices
# 6. ngspice (kit models, cornerHBT.lib hbt_typ) simulates Magic's extracted
#    netlist; Ic scales with Nx
# Env: PDK_ROOT (/opt/pdk), ULX_KIT (see kit_overlay.tcl), ULX_MAGICRC (use
# another magicrc, e.g. the unpatched kit's, to show the "before" state),
# ULX_JOBS (parallel DRC runs, default 4).
set -u
REPO=$(cd "$(dirname "$0")/../.." && pwd)
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK=ihp-sg13g2
KIT=$PDK_ROOT/ihp-sg13g2
PY=${ULX_PYTHON:-/opt/eda/bin/python}
DRC=$KIT/libs.tech/klayout/tech/drc/run_drc.py
LVS=$KIT/libs.tech/klayout/tech/lvs/run_lvs.py
OUT=$REPO/build/kit_test
CASES=$REPO/tests/kit/cases
JOBS=${ULX_JOBS:-4}
export ULX_KIT=${ULX_KIT:-$HOME/.cache/ulvex/sg13g2-magic}

npass=0; nfail=0
result() {  # result PASS|FAIL name detail
    printf '%-4s %-34s %s\n' "$1" "$2" "$3"
    if [ "$1" = PASS ]; then npass=$((npass+1)); else nfail=$((nfail+1)); fi
}
now() { date +%s.%N; }
dt() { awk -v a="$1" -v b="$(now)" 'BEGIN{printf "%.1fs", b-a}'; }

rm -rf "$OUT"; mkdir -p "$OUT"
T0=$(now)

# --- 1. fixed kit ----------------------------------------------------------
if [ -z "${ULX_MAGICRC:-}" ]; then
    t=$(now)
    if tclsh "$REPO/flow/kit_overlay.tcl" > "$OUT/overlay.log" 2>&1; then
        result PASS overlay "$ULX_KIT ($(dt $t))"
    else
        result FAIL overlay "see $OUT/overlay.log"; cat "$OUT/overlay.log"; exit 1
    fi
    RC=$ULX_KIT/ihp-sg13g2.magicrc
else
    RC=$ULX_MAGICRC
    echo "NOTE using magicrc $RC (overlay not applied)"
fi

# --- 2. generate ------------------------------------------------------------
t=$(now)
( cd "$OUT" && ULX_OUT="$OUT" magic -dnull -noconsole -rcfile "$RC" \
      "$REPO/tests/kit/gen_devices.tcl" ) > "$OUT/magic_gen.log" 2>&1 </dev/null
CELLS="npn_nx1 npn_nx2 npn_nx4 rppd_w0p5_l2 rppd_w0p5_l5 ptap1_ring"
miss=""
for c in $CELLS; do [ -s "$OUT/$c.gds" ] || miss="$miss $c"; done
if grep -q ULX_GEN_DONE "$OUT/magic_gen.log" && [ -z "$miss" ]; then
    result PASS magic-generate "$(dt $t)"
else
    result FAIL magic-generate "missing:$miss (see $OUT/magic_gen.log)"
fi

# GDS bounding boxes (informative)
"$PY" - "$OUT" $CELLS > "$OUT/bbox.txt" 2>&1 <<'EOF'
import sys, klayout.db as db
out = sys.argv[1]
for c in sys.argv[2:]:
    try:
        l = db.Layout(); l.read(f"{out}/{c}.gds"); b = l.cell(c).dbbox()
        print(f"BBOX {c} ({b.left:.3f},{b.bottom:.3f})-({b.right:.3f},{b.top:.3f}) = {b.width():.3f} x {b.height():.3f} um")
    except Exception as e:
        print(f"BBOX {c} ? {e}")
EOF
cat "$OUT/bbox.txt"

# --- 3. DRC (kit deck) ------------------------------------------------------
# flow/drc.tcl runs the deck and judges the run whole (ulx::run_kit_drc: every rule table completed,
# one whole report, exit status and verdict agree) before it counts the report's items; a missing
# GDS is a FAIL here, never a skipped cell. Each run on one process (-mp 1): JOBS small runs go side
# by side.
t=$(now)
running=0
for c in $CELLS; do
    ( PYTHON_EXE="$PY" tclsh "$REPO/flow/drc.tcl" -gds "$OUT/$c.gds" -top "$c" -out "$OUT/drc_$c/drc.json" -mp 1 \
        > "$OUT/drc_$c.log" 2>&1 ) &
    running=$((running+1))
    if [ $running -ge "$JOBS" ]; then wait -n; running=$((running-1)); fi
done
wait
for c in $CELLS; do
    if tclsh "$REPO/flow/verdict.tcl" drc "$OUT/drc_$c/drc.json" > "$OUT/drc_$c.verdict" 2>&1; then
        result PASS "drc $c" "0 errors"
    else
        result FAIL "drc $c" "$(tr '\n' ' ' < "$OUT/drc_$c.verdict") $(grep -m1 '^error:' "$OUT/drc_$c.log")"
    fi
done
echo "     (DRC wall time $(dt $t), $JOBS parallel)"

# --- 4. LVS (kit deck) ------------------------------------------------------
# flow/lvs.tcl: match only when the comparer says so and the deck ended with status 0 and read every
# line of the schematic; mismatch when the comparer says the netlists differ; anything else is error
lvs() {  # lvs cell cdl expect(match|mismatch) label
    local c=$1 cdl=$2 want=$3 label=$4 t got
    t=$(now)
    PYTHON_EXE="$PY" tclsh "$REPO/flow/lvs.tcl" -gds "$OUT/$c.gds" -top "$c" -cdl "$cdl" \
        -out "$OUT/lvs_$label/lvs.json" > "$OUT/lvs_$label.log" 2>&1
    got=$(sed -n 's/.*"verdict" *: *"\([a-z]*\)".*/\1/p' "$OUT/lvs_$label/lvs.json" 2>/dev/null)
    [ -n "$got" ] || got="no verdict ($(grep -m1 'error' "$OUT/lvs_$label.log"))"
    local ext=$(grep -h -v '^\*\|^\.\|^$' "$OUT"/lvs_$label/lvs_run_lvs/*_extracted.cir 2>/dev/null | head -4 | tr '\n' ';')
    if [ "$got" = "$want" ]; then result PASS "lvs $label" "$got as expected ($(dt $t)) layout: $ext"
    else result FAIL "lvs $label" "got $got, want $want (see $OUT/lvs_$label.log) layout: $ext"; fi
}
t=$(now)
for c in $CELLS; do
    [ -s "$OUT/$c.gds" ] || { result FAIL "lvs $c" "no GDS"; continue; }
    lvs "$c" "$CASES/$c.cdl" match "$c"
done
if [ -s "$OUT/npn_nx2.gds" ]; then lvs npn_nx2 "$CASES/npn_nx2_CB_swapped.cdl" mismatch npn_nx2_CB_swapped
else result FAIL "lvs npn_nx2_CB_swapped" "no GDS npn_nx2"; fi
echo "     (LVS wall time $(dt $t))"

# --- 5. Magic's own extraction ---------------------------------------------
for nx in 1 2 4; do
    f=$OUT/ext/npn_nx${nx}_lvs.spice
    if [ ! -s "$f" ]; then result FAIL "magic-ext npn_nx$nx" "no netlist"; continue; fi
    if tclsh "$REPO/tests/kit/check_magic_ext.tcl" "$f" npn_nx$nx $nx > "$OUT/magic_ext_$nx.txt" 2>&1; then
        result PASS "magic-ext npn_nx$nx" "$(head -1 "$OUT/magic_ext_$nx.txt" | sed 's/^ *//') (x$nx)"
    else
        result FAIL "magic-ext npn_nx$nx" "$(tr '\n' ';' < "$OUT/magic_ext_$nx.txt")"
    fi
done

# --- 6. ngspice on Magic's extracted netlist -------------------------------
SIM=$OUT/sim; mkdir -p "$SIM"
cp "$KIT/libs.tech/ngspice/.spiceinit" "$SIM/"
declare -A IC
for nx in 1 2 4; do
    f=$OUT/ext/npn_nx${nx}_sim.spice
    [ -s "$f" ] || { result FAIL "ngspice npn_nx$nx" "no netlist"; continue; }
    cp "$f" "$SIM/"
    ports=$(awk 'tolower($1)==".subckt" && $2=="npn_nx'$nx'" {$1="";$2=""; print}' "$f")
    cat > "$SIM/tb_nx$nx.spice" <<EOF
* Magic-extracted npn_nx$nx (ports: $ports), VBE=0.85 VCE=1.2
.lib cornerHBT.lib hbt_typ
.include npn_nx${nx}_sim.spice
X1 $ports npn_nx$nx
VB B 0 0.85
VC C 0 1.2
VE E 0 0
.control
op
let ic = -i(VC)
let ib = -i(VB)
print ic
print ib
.endc
.end
EOF
    ( cd "$SIM" && ngspice -b "tb_nx$nx.spice" ) > "$SIM/tb_nx$nx.log" 2>&1
    ic=$(awk '$1=="ic" && $2=="=" {print $3}' "$SIM/tb_nx$nx.log")
    ib=$(awk '$1=="ib" && $2=="=" {print $3}' "$SIM/tb_nx$nx.log")
    if [ -n "$ic" ] && awk -v i="$ic" 'BEGIN{exit !(i+0>1e-5)}' && ! grep -qi "error" "$SIM/tb_nx$nx.log"; then
        IC[$nx]=$ic
        result PASS "ngspice npn_nx$nx" "Ic=$ic Ib=$ib"
    else
        result FAIL "ngspice npn_nx$nx" "see $SIM/tb_nx$nx.log"
    fi
done
if [ -n "${IC[1]:-}" ] && [ -n "${IC[4]:-}" ]; then
    r=$(awk -v a="${IC[1]}" -v b="${IC[4]}" 'BEGIN{printf "%.3f", b/a}')
    if awk -v r="$r" 'BEGIN{exit !(r>3.6 && r<4.4)}'; then result PASS "ngspice Ic(nx4)/Ic(nx1)" "$r"
    else result FAIL "ngspice Ic(nx4)/Ic(nx1)" "$r (want ~4)"; fi
fi

echo "SUMMARY: $npass passed, $nfail failed, total $(dt $T0)"
[ "$nfail" -eq 0 ]

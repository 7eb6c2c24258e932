# The kit's CMOS comparison cells (bench/kit_cmos.tcl): tt 27 C at a coarse search resolution
# (the full table is `make kit-cmos`), its numbers sane; the divider wired D=Q must be reported as
# not dividing; bad input is refused.
set kc "tclsh bench/kit_cmos.tcl -jobs 2"
check "kit CMOS: sg13g2_dfrbp_1 divides, sg13g2_dlhq_1 latches at mos_tt 27 C 1.2 V, figures sane" pass \
    "$kc -corners mos_tt/27/1.2 -fres 0.5 -out build/tests/kit_cmos/results.json && tclsh tests/bench/kit_cmos_sane.tcl build/tests/kit_cmos/results.json" \
    "kit_cmos sane: ok"
check "kit CMOS twin: sg13g2_dfrbp_1 with D tied to Q (not Q_N) is reported as not dividing" fail \
    "$kc -corners mos_tt/27/1.2 -cells div -dfb Q -out build/tests/kit_cmos_twin/results.json" \
    "(D tied to Q) is not dividing"
check "kit CMOS: an unknown MOS corner is refused" fail \
    "$kc -corners mos_xx/27/1.2 -out build/tests/kit_cmos_bad/results.json" "unknown corner 'mos_xx'"

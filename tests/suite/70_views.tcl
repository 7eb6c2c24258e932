# Views (LEF abstract, Liberty, Verilog model) proven against the layout and the extraction; every
# proof with a damaged copy (tests/make_view_twin.tcl, into build/twins/views) that must fail.
set R [pwd]/build/regen
set T build/twins/views
set tw "tclsh tests/make_view_twin.tcl"
set libs [lsort [glob -nocomplain lib/ulvex_*.lib]]

# ---- committed views equal the regenerated ones (from the .mag, in a build tree of their own)
check "views: LEF regenerated from every .mag equals lef/ byte for byte" pass \
    "rm -rf $R/lef && make --no-print-directory lef BUILD=$R/build LEF_DIR=$R/lef && diff -r lef $R/lef && echo LEF SAME" "LEF SAME"
# (started at the beginning of the run in the background: tests/background.tcl)
check_bg "views: Liberty re-characterised from every extraction equals lib/ byte for byte (each committed setup/hold value proved by its two boundary runs, or bisected)" pass lib_regen "LIB SAME"
check "views: Verilog models rewritten from the Liberty equal verilog/" pass \
    "rm -rf $R/verilog && make --no-print-directory verilog VLOG_DIR=$R/verilog && diff -r verilog $R/verilog && echo VLOG SAME" "VLOG SAME"
set l0 lib/ulvex_hbt_typ_27C.lib
check "views twin: a Liberty file with a delay halved differs from the regenerated one" fail \
    "$tw libhalf $l0 $T/libhalf/[file tail $l0] && cmp $T/libhalf/[file tail $l0] $R/lib/[file tail $l0]" "differ"
# the halved typical library next to the untouched -40 C and 125 C ones (the model's min and max)
set half "$tw libhalf $l0 $T/libhalf/[file tail $l0] && cp lib/ulvex_hbt_typ_m40C.lib lib/ulvex_hbt_wcs_125C.lib $T/libhalf/"
check "views twin: a Verilog model written from the halved Liberty differs from verilog/" fail \
    "$half && make --no-print-directory verilog LIB_DIR=[pwd]/$T/libhalf VLOG_DIR=[pwd]/$T/vlog_half && diff -rq verilog $T/vlog_half" "differ"

# The per-cell checks below share no outputs (each twin and run writes its own file or folder), so
# they run side by side (check_parallel); the extractions they read are brought up to date first, and
# the halved Liberty copy they share was written by the twin above.
check "views: every cell's extraction is up to date for the re-simulations" pass \
    "for c in $::cells; do make --no-print-directory CELL=\$c pex >/dev/null || exit 1; done && echo PEX OK" "PEX OK"

# ---- damaged inputs (issue 25): every gate of this suite, once with an input removed (a path that
# does not exist) and once with it cut short or holding a line its reader cannot parse, on copies
# in build/damaged/views; each must fail, naming the input and the reason. One cell, one corner:
# each fails before any simulation. Liberty: the garbage line goes into the cell's group
# (tests/cases/gates/views/garble_after.tcl), since the file starts with a comment in which any
# line is legal.
set D build/damaged/views
file mkdir $D
set dmg "tclsh tests/cases/damage.tcl"
set lc ulx_cml_latch
set lt [file tail $l0]
set libgarble "tclsh tests/cases/gates/views/garble_after.tcl $l0"
set lcell "^\\s*cell \\($lc\\)"
# Liberty equality (diff -r of the regenerated lib/ against the committed one, and lib_cell_cmp)
check "damaged input: Liberty equality (diff -r) with $lt removed from the regenerated copy names the file" fail \
    "rm -rf $D/libeq_rm && cp -r lib $D/libeq_rm && rm $D/libeq_rm/$lt && diff -r lib $D/libeq_rm" "Only in lib: $lt"
check "damaged input: Liberty equality (diff -r) with a garbage line in $lc's group of $lt names the file and the line" fail \
    "rm -rf $D/libeq_gb && cp -r lib $D/libeq_gb && $libgarble $D/libeq_gb/$lt '$lcell' && diff -r lib $D/libeq_gb" \
    "diff -r lib/$lt $D/libeq_gb/$lt*@@ ulvex damaged input"
check "damaged input: lib_cell_cmp with $lt removed names the file" fail \
    "tclsh tests/lib_cell_cmp.tcl $l0 $D/nosuch/$lt $lc" "error: $D/nosuch/$lt: no such Liberty file"
check "damaged input: lib_cell_cmp with $lt cut short names the file and where it ends" fail \
    "$dmg cut $l0 $D/libcmp_cut/$lt && tclsh tests/lib_cell_cmp.tcl $l0 $D/libcmp_cut/$lt $lc" \
    "error: $D/libcmp_cut/$lt: line *: the file ends inside the group * (cut short?)"
# arc check
check "damaged input: arc check with its Liberty file removed" fail \
    "tclsh bench/arc_check.tcl -cell $lc -netlist build/$lc/$lc.pex.spice -lib $D/nosuch/$lt -out $D/arc_rm" \
    "error: no Liberty file $D/nosuch/$lt"
check "damaged input: arc check with a garbage line in $lc's group of its Liberty file" fail \
    "$libgarble $D/arc_gb/$lt '$lcell' && tclsh bench/arc_check.tcl -cell $lc -netlist build/$lc/$lc.pex.spice -lib $D/arc_gb/$lt -out $D/arc_gb/run" \
    "error: $D/arc_gb/$lt: line *: cannot parse '@@ ulvex damaged input"
# model check
check "damaged input: model check with its Verilog model removed" fail \
    "tclsh bench/model_check.tcl -cell $lc -netlist build/$lc/$lc.pex.spice -verilog $D/nosuch/$lc.v -corner hbt_typ -temp 27 -out $D/model_rm" \
    "error: no Verilog model $D/nosuch/$lc.v"
check "damaged input: model check with its Verilog model cut short" fail \
    "$dmg cut verilog/$lc.v $D/model_cut/$lc.v && tclsh bench/model_check.tcl -cell $lc -netlist build/$lc/$lc.pex.spice -verilog $D/model_cut/$lc.v -corner hbt_typ -temp 27 -out $D/model_cut/run" \
    "error: $D/model_cut/$lc.v: the model does not compile in Icarus:*syntax error"
# LEF check: the LEF and the .mag
check "damaged input: LEF check with the LEF removed" fail \
    "tclsh flow/lef_check.tcl cells/$lc/$lc.mag $D/nosuch/$lc.lef" "lef_check: error: $D/nosuch/$lc.lef: no such LEF file"
check "damaged input: LEF check with the LEF cut short" fail \
    "$dmg cut lef/$lc.lef $D/lef_cut/$lc.lef && tclsh flow/lef_check.tcl cells/$lc/$lc.mag $D/lef_cut/$lc.lef" \
    "lef_check: error: $D/lef_cut/$lc.lef: line *: the file ends inside * (cut short?)"
check "damaged input: LEF check with the .mag removed" fail \
    "tclsh flow/lef_check.tcl $D/nosuch/$lc.mag lef/$lc.lef" "lef_check: error: $D/nosuch/$lc.mag: no such .mag file"
check "damaged input: LEF check with a garbage line in the .mag" fail \
    "$dmg garble cells/$lc/$lc.mag $D/mag_gb/$lc.mag && tclsh flow/lef_check.tcl $D/mag_gb/$lc.mag lef/$lc.lef" \
    "lef_check: error: $D/mag_gb/$lc.mag: line 2: cannot parse '@@ ulvex damaged input"
# pin check: the Liberty file, the LEF and the Verilog model
set pc "tclsh flow/pins_check.tcl $lc cells/$lc/$lc.cdl"
check "damaged input: pin check with its Liberty file removed" fail \
    "$pc lef/$lc.lef $D/nosuch/$lt verilog/$lc.v" "PINS FAIL $lc:*no Liberty file '$D/nosuch/$lt'"
check "damaged input: pin check with a garbage line in $lc's group of its Liberty file" fail \
    "$libgarble $D/pins_libgb/$lt '$lcell' && $pc lef/$lc.lef $D/pins_libgb/$lt verilog/$lc.v" \
    "PINS FAIL $lc:*Liberty: $D/pins_libgb/$lt: line *: cannot parse '@@ ulvex damaged input"
check "damaged input: pin check with the LEF removed" fail \
    "$pc $D/nosuch/$lc.lef $l0 verilog/$lc.v" "PINS FAIL $lc:*no LEF file '$D/nosuch/$lc.lef'"
check "damaged input: pin check with a garbage line in the LEF" fail \
    "$dmg garble lef/$lc.lef $D/pins_lefgb/$lc.lef && $pc $D/pins_lefgb/$lc.lef $l0 verilog/$lc.v" \
    "PINS FAIL $lc:*LEF: $D/pins_lefgb/$lc.lef: line 2: cannot parse '@@ ulvex damaged input"
check "damaged input: pin check with the hand CDL removed" fail \
    "tclsh flow/pins_check.tcl $lc $D/nosuch/$lc.cdl lef/$lc.lef $l0 verilog/$lc.v" "PINS FAIL $lc:*no CDL file '$D/nosuch/$lc.cdl'"
check "damaged input: pin check with a garbage line in the hand CDL" fail \
    "$dmg garble cells/$lc/$lc.cdl $D/pins_cdlgb/$lc.cdl && tclsh flow/pins_check.tcl $lc $D/pins_cdlgb/$lc.cdl lef/$lc.lef $l0 verilog/$lc.v" \
    "PINS FAIL $lc:*CDL: $D/pins_cdlgb/$lc.cdl: line 2 is no SPICE line"
check "damaged input: pin check with the Verilog model removed" fail \
    "$pc lef/$lc.lef $l0 $D/nosuch/$lc.v" "PINS FAIL $lc:*no Verilog file '$D/nosuch/$lc.v'"
check "damaged input: pin check with a garbage line in the Verilog model" fail \
    "$dmg garble verilog/$lc.v $D/pins_vgb/$lc.v && $pc lef/$lc.lef $l0 $D/pins_vgb/$lc.v" \
    "PINS FAIL $lc:*Verilog: $D/pins_vgb/$lc.v does not compile in Icarus*syntax error"
# OpenSTA's reading (flow/sta_check.tcl)
check "damaged input: STA check with its Liberty file removed" fail \
    "tclsh flow/sta_check.tcl -lib $D/nosuch/$lt -cells $lc -out $D/sta_rm" "sta_check: error: no Liberty file '$D/nosuch/$lt'"
check "damaged input: STA check with its Liberty file cut short" fail \
    "$dmg cut $l0 $D/sta_cut/$lt && tclsh flow/sta_check.tcl -lib $D/sta_cut/$lt -cells $lc -out $D/sta_cut/run" \
    "STA FAIL $lt:*$D/sta_cut/$lt: line *: the file ends inside the group * (cut short?)"
# ---- the characterisation's constraint hints (make lib probes the committed setup/hold values
# first, CHAR_HINTS): a value one bisection step off is refuted and bisected to the committed value
set lc ulx_cml_latch
foreach {k how} {consup larger consdown smaller} {
    set d $T/$k
    check "views twin: $lc's first setup value 0.5 ps $how in the hint library is refuted; the rebuild gives the committed value, not the twin's" fail \
        "rm -rf $d && $tw $k $l0 $d/[file tail $l0] $lc && tclsh bench/char_cell.tcl -cell $lc -netlist build/$lc/$lc.pex.spice -corners hbt_typ -temps 27 -jobs [exec nproc] -hints $d -out $d/build/$lc/char.tcl && tclsh flow/liberty.tcl -outdir $d/out -build $d/build -cells $lc -corners hbt_typ -temps 27 && tclsh tests/lib_cell_cmp.tcl $l0 $d/out/[file tail $l0] $lc && tclsh tests/lib_cell_cmp.tcl $d/[file tail $l0] $d/out/[file tail $l0] $lc" \
        "1 refuted*CELL SAME*$lc differs"
}

set specs {}
# A tree has no views yet (the 1:4 tree's part 3): its row stands in the list of unmet figures
foreach t $::trees {
    check "$t: no views yet; the list of unmet figures says so (flow/unmet.tcl)" pass \
        "tclsh flow/unmet.tcl -out build/tests/unmet_trees_views.md | grep -F '| $t: views (LEF, Liberty, Verilog model, datasheet)' | grep -F '| not built |'" "not built"
}
foreach c $::slices {
    set p build/$c/$c.pex.spice
    # ---- LEF pins on their .mag shapes
    lappend specs [list "$c: LEF pins lie on the .mag's port shapes, size and site as the slice" pass \
        "tclsh flow/lef_check.tcl cells/$c/$c.mag lef/$c.lef" "LEF PASS $c"]
    lappend specs [list "$c twin: a LEF pin moved off its shape is caught" fail \
        "$tw lefmove lef/$c.lef $T/$c.lefmove.lef && tclsh flow/lef_check.tcl cells/$c/$c.mag $T/$c.lefmove.lef" "is off the port's"]
    # ---- the pins agree across the views
    lappend specs [list "$c: CDL, LEF, Liberty and Verilog name the same pins" pass \
        "tclsh flow/pins_check.tcl $c cells/$c/$c.cdl lef/$c.lef $l0 verilog/$c.v" "PINS PASS"]
    lappend specs [list "$c twin: a Verilog model with an output renamed is caught" fail \
        "$tw vlogpin verilog/$c.v $T/$c.pin.v && tclsh flow/pins_check.tcl $c cells/$c/$c.cdl lef/$c.lef $l0 $T/$c.pin.v" "Verilog pins"]
    # ---- one arc re-simulated within 10 % of the table
    foreach l {lib/ulvex_hbt_typ_27C.lib lib/ulvex_hbt_wcs_125C.lib} {
        lappend specs [list "$c: clock arc (a buffer: its data arc) re-simulated on the extraction within 10 % of [file tail $l]" pass \
            "tclsh bench/arc_check.tcl -cell $c -netlist $p -lib $l" "ARC PASS"]
    }
    lappend specs [list "$c twin: the halved clock arc (a buffer: data arc) is caught by the re-simulation" fail \
        "tclsh bench/arc_check.tcl -cell $c -netlist $p -lib $T/libhalf/[file tail $l0] -out build/twins/views/arc_$c" "off by more than 10"]
    # ---- ngspice on the extraction against the Verilog model, cycle by cycle
    foreach {corner temp} {hbt_typ 27 hbt_wcs 125} {
        lappend specs [list "$c: ngspice (extraction) matches the Verilog model cycle by cycle, $corner $temp C, stated swing" pass \
            "tclsh bench/model_check.tcl -cell $c -netlist $p -verilog verilog/$c.v -corner $corner -temp $temp" "MODEL PASS"]
    }
    lappend specs [list "$c twin: a Verilog model with the clock sense (a buffer: the output sense) inverted is caught" fail \
        "$tw vlogedge verilog/$c.v $T/$c.edge.v && tclsh bench/model_check.tcl -cell $c -netlist $p -verilog $T/$c.edge.v -corner hbt_typ -temp 27 -out build/twins/views/model_$c" "MODEL FAIL"]
    # ---- the stated stored states of the static figures (params.tcl hold_latches)
    set ip [interp create]; $ip eval [list source cells/$c/params.tcl]; set hl [$ip eval {info exists hold_latches}]; interp delete $ip
    if {$hl} {
        lappend specs [list "$c twin: hold_latches naming each latch's other clock pin is refused by the characterisation (it would clamp the transparent latches)" fail \
            "$tw holdswap cells/$c/params.tcl $T/$c.holdswap.tcl && tclsh bench/char_cell.tcl -cell $c -netlist $p -params $T/$c.holdswap.tcl -corners hbt_typ -temps 27 -jobs 2 -out build/twins/views/hold_$c/char.tcl" "should hold but its data pair is on"]
    }
}
check_parallel $specs

# ---- OpenSTA reads every Liberty file and times a netlist of every cell
foreach l $libs {
    check "views: OpenSTA reads [file tail $l] and times every cell's arcs" pass \
        "tclsh flow/sta_check.tcl -lib $l -out build/views/sta" "STA PASS"
}
set c0 [lindex $::slices 0]
check "views twin: a Liberty file with $c0's arcs removed leaves it untimed in OpenSTA" fail \
    "$tw libnoarc $l0 $T/noarc/[file tail $l0] $c0 && tclsh flow/sta_check.tcl -lib $T/noarc/[file tail $l0] -out build/twins/views/sta" "no timed path through u_$c0"

# Liberty view of the library: one file per corner AND temperature,
#   <outdir>/ulvex_<corner>_<T>C.lib   (T = m40, 27, 125, 150; 150 C is reported, not checked)
# from the characterisation of every cell (build/<cell>/char.tcl, bench/char_cell.tcl on the
# Magic extraction). Deterministic: no date, fixed print precision, cells in name order.
#
# Usage: tclsh flow/liberty.tcl -outdir lib -build build -cells {ulx_a ulx_b} [-cellsdir cells]
#        [-corners {hbt_typ hbt_wcs}] [-temps {-40 27 125 150}]
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow atomic.tcl]
# Input capacitance in fF to 0.01 fF (4 significant digits). Why not the 0.001 fF the bench reports:
# Magic numbers the extracted resistor-network nodes differently from run to run (the order
# follows its memory layout), so a rebuilt extraction is the same network under other node
# names, which ngspice solves to the same result within about 1e-6; a mean that falls within that
# of a 0.001 fF rounding boundary printed one digit differently in a clean rebuild (62.050 against
# 62.051 fF, ulx_ecl_demux2 CK at hbt_typ 150 C). At 0.01 fF the table holds what the flow reproduces.
proc pin_cap {c} { return [format %.2f $c] }
proc die {msg} { puts stderr "liberty: error: $msg"; exit 2 }
array set opt [list -outdir [file join $root lib] -build [file join $root build] -cells {} \
    -cellsdir [file join $root cells] -corners {hbt_typ hbt_wcs} -temps {-40 27 125 150}]
if {[llength $argv] % 2} { die "odd arguments" }
foreach {k v} $argv { if {![info exists opt($k)]} { die "unknown option $k" }; set opt($k) $v }
if {![llength $opt(-cells)]} { die "no cells given" }

proc tname {t} { return [string map {- m} $t] }
proc libname {corner t} { return "ulvex_${corner}_[tname $t]C" }

# ---- read the characterisations
# A characterisation (bench/char_cell.tcl) is its header line and one line "<key> <value>" per key,
# every key once: a line that is not that (garbled, or cut in the middle of its value), an unknown
# or repeated key, a missing key (a file cut short) or another cell's file is refused, naming the
# file and the line; a library written from part of a characterisation would lack what was lost.
set char_keys {cell kind pins inputs outputs slews_ps loads_ff stated_swing_mv runs}
proc read_char {f c} {
    set fh [open $f]; set txt [read $fh]; close $fh
    set lines [split [string trimright $txt \n] \n]
    if {![string match "# characterisation of $c *" [lindex $lines 0]]} { die "$f: line 1 is not the header '# characterisation of $c ...'" }
    set d [dict create]
    set n 1
    foreach line [lrange $lines 1 end] {
        incr n
        if {[catch {llength $line} len] || $len != 2} { die "$f: line $n: cannot parse '[string range $line 0 60]...' (not one key and its value)" }
        lassign $line k v
        if {$k ni $::char_keys} { die "$f: line $n: unknown key '$k'" }
        if {[dict exists $d $k]} { die "$f: line $n: key $k a second time" }
        dict set d $k $v
    }
    foreach k $::char_keys { if {![dict exists $d $k]} { die "$f: no $k (cut short?)" } }
    if {[dict get $d cell] ne $c} { die "$f: the characterisation of [dict get $d cell], not of $c" }
    if {[catch {dict size [dict get $d runs]}]} { die "$f: runs is not a dict of corner/temperature runs" }
    return $d
}
set chars {}
foreach c [lsort $opt(-cells)] {
    set f [file join $opt(-build) $c char.tcl]
    if {![file exists $f]} { die "no characterisation $f (make CELL=$c char)" }
    set d [read_char $f $c]
    set mag [file join $opt(-cellsdir) $c $c.mag]
    if {![file exists $mag]} { die "no $mag" }
    set fh [open $mag]; set m [read $fh]; close $fh
    if {![regexp {string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $m -> x1 y1 x2 y2]} { die "no FIXED_BBOX in $mag" }
    # the .mag's unit is 0.01 um * a / b (magscale a b): no default, a .mag without it has no unit
    if {![regexp -line {^magscale (\d+) (\d+)$} $m -> ma mb] || !$ma || !$mb} { die "no magscale in $mag" }
    dict set d area [format %.2f [expr {($x2-$x1)*($y2-$y1)*$ma*$ma/($mb*$mb*10000.0)}]]
    lappend chars $d
}
# every cell shares the slew index (the constraint template); the load index is the cell's own: a
# buffer that drives a fan-out has a longer one than a latch (bench/char_cell.tcl). One template per
# load index: the shortest is ulx_delay / ulx_energy, a longer one ulx_delay_<largest load>f.
set c0 [lindex $chars 0]
foreach d $chars {
    if {[dict get $d slews_ps] ne [dict get $c0 slews_ps]} { die "[dict get $d cell]: slews_ps differs from [dict get $c0 cell]" }
}
set slews [dict get $c0 slews_ps]
set loadsets [lsort -unique [lmap d $chars {dict get $d loads_ff}]]
set loadsets [lsort -command {apply {{a b} { expr {[llength $a] != [llength $b] ? [llength $a] - [llength $b] : [string compare $a $b]} }}} $loadsets]
proc tpl_sfx {loads} { return [expr {$loads eq [lindex $::loadsets 0] ? "" : "_[lindex $loads end]f"}] }

proc jl {l} { return [join $l ", "] }
proc tbl {ind name tpl rows {i1 ""} {i2 ""}} {
    set s "$ind$name ($tpl) \{\n"
    append s "$ind  values ( \\\n"
    set r {}
    foreach row $rows { lappend r "$ind    \"[jl $row]\"" }
    append s "[join $r ", \\\n"] \\\n$ind  );\n$ind\}\n"
    return $s
}
# the timing group of one arc onto output pin p; inv: the pin is the N side (rise/fall swapped)
proc timing_group {ind from type a inv sense {tpl ulx_delay}} {
    set sw [expr {$inv ? {rise fall fall rise} : {rise rise fall fall}}]
    set s "${ind}timing () \{\n"
    append s "$ind  related_pin : \"$from\" ;\n"
    if {$type ne "combinational"} { append s "$ind  timing_type : $type ;\n" } else { append s "$ind  timing_sense : $sense ;\n" }
    foreach {lib src} $sw {
        append s [tbl "$ind  " cell_$lib $tpl [dict get $a ${src}_delay]]
        append s [tbl "$ind  " ${lib}_transition $tpl [dict get $a ${src}_trans]]
    }
    append s "${ind}\}\n"
    return $s
}

proc write_lib {corner t file} {
    global chars slews loadsets opt
    set key $corner/$t
    set name [libname $corner $t]
    set L "/*\n * $name: Ulvex npn13G2 current-mode (CML/ECL) cells, IHP SG13G2, cornerHBT $corner, [expr {$t}] C"
    append L [expr {$t > 125 ? " (reported only: outside the checked -40..125 C range)" : ""}] ".\n"
    append L " * Written by flow/liberty.tcl from bench/char_cell.tcl: ngspice 45 on the Magic extraction\n"
    append L " * (parasitic R and C) with the kit's HBT models, VEE -3.3 V, VCC 0 V, tail mirror on VBIAS.\n"
    append L " * Every logic signal is a differential pair: P is a logic pin with complementary_pin naming its N\n"
    append L " * side. A delay runs from the input pair's differential zero crossing to the output pair's; a\n"
    append L " * transition is the 20-80 % time of the differential signal. The N output's arcs are the same\n"
    append L " * events as its P output's, with rise and fall exchanged.\n"
    append L " * Power: these cells steer constant tail currents, so the static draw |VEE| x I(VEE) is the\n"
    append L " * cell_leakage_power (mW); internal_power (fJ, on the P output only) is the energy drawn from VEE\n"
    append L " * above that static draw around the output transition, and is close to zero.\n"
    append L " */\n"
    append L "library ($name) \{\n"
    append L "  technology (cmos) ;\n  delay_model : table_lookup ;\n"
    append L "  time_unit : \"1ps\" ;\n  voltage_unit : \"1V\" ;\n  current_unit : \"1mA\" ;\n"
    append L "  pulling_resistance_unit : \"1kohm\" ;\n  leakage_power_unit : \"1mW\" ;\n  capacitive_load_unit (1, ff) ;\n"
    foreach x {rise fall} {
        append L "  input_threshold_pct_$x : 50 ;\n  output_threshold_pct_$x : 50 ;\n"
        append L "  slew_lower_threshold_pct_$x : 20 ;\n  slew_upper_threshold_pct_$x : 80 ;\n"
    }
    append L "  slew_derate_from_library : 1 ;\n"
    append L "  nom_process : 1 ;\n  nom_temperature : $t ;\n  nom_voltage : 3.3 ;\n"
    append L "  voltage_map (VCC, 0) ;\n  voltage_map (VEE, -3.3) ;\n"
    append L "  operating_conditions (${corner}_[tname $t]C) \{\n    process : 1 ;\n    temperature : $t ;\n    voltage : 3.3 ;\n  \}\n"
    append L "  default_operating_conditions : ${corner}_[tname $t]C ;\n"
    append L "  default_max_transition : [lindex $slews end] ;\n"
    foreach loads $loadsets {
        append L "  lu_table_template (ulx_delay[tpl_sfx $loads]) \{\n    variable_1 : input_net_transition ;\n    variable_2 : total_output_net_capacitance ;\n"
        append L "    index_1 (\"[jl $slews]\") ;\n    index_2 (\"[jl $loads]\") ;\n  \}\n"
    }
    append L "  lu_table_template (ulx_cons) \{\n    variable_1 : constrained_pin_transition ;\n    variable_2 : related_pin_transition ;\n"
    append L "    index_1 (\"[jl $slews]\") ;\n    index_2 (\"[jl $slews]\") ;\n  \}\n"
    foreach loads $loadsets {
        append L "  power_lut_template (ulx_energy[tpl_sfx $loads]) \{\n    variable_1 : input_transition_time ;\n    variable_2 : total_output_net_capacitance ;\n"
        append L "    index_1 (\"[jl $slews]\") ;\n    index_2 (\"[jl $loads]\") ;\n  \}\n"
    }
    foreach d $chars {
        set cell [dict get $d cell]
        if {![dict exists $d runs $key]} { die "$cell: no characterisation at $key" }
        set r [dict get $d runs $key]
        set kind [dict get $d kind]
        set arcs [dict get $r arcs]
        set loads [dict get $d loads_ff]
        set sfx [tpl_sfx $loads]
        append L "  cell ($cell) \{\n"
        append L "    area : [dict get $d area] ;\n"
        append L "    cell_leakage_power : [dict get $r leakage_mw] ;\n"
        append L "    leakage_power () \{\n      value : [dict get $r leakage_mw] ;\n    \}\n"
        append L "    pg_pin (VCC) \{\n      pg_type : primary_power ;\n      voltage_name : VCC ;\n    \}\n"
        append L "    pg_pin (VEE) \{\n      pg_type : primary_ground ;\n      voltage_name : VEE ;\n    \}\n"
        # sequential function
        switch $kind {
            latch { append L "    latch (IQ, IQN) \{\n      enable : \"CK\" ;\n      data_in : \"D\" ;\n    \}\n" }
            div2 {
                set ed [lindex [lmap a [dict keys $arcs] {expr {[lindex $a 0] eq "CK" ? [lindex $a 2] : [continue]}}] 0]
                set clk [expr {$ed eq "falling_edge" ? "!CK" : "CK"}]
                append L "    ff (IQ, IQN) \{\n      clocked_on : \"$clk\" ;\n      next_state : \"IQN\" ;\n    \}\n"
            }
            demux2 {
                # each output is D sampled on one clock edge and passed on to the edge it updates on
                # (lag half periods later): a chain of ff groups, one per clock edge
                if {![dict exists $r seq]} { die "$cell: no function found for the demux outputs" }
                dict for {pr sq} [dict get $r seq] {
                    set o [lindex $pr 0]; set u [dict get $sq update]; set lag [dict get $sq lag]
                    set prev D
                    for {set j 0} {$j <= $lag} {incr j} {
                        set dj [expr {($lag-$j) % 2 ? ($u eq "rise" ? "fall" : "rise") : $u}]
                        set var [expr {$j == $lag ? "I$o" : "I${o}_S$j"}]
                        append L "    ff ($var, ${var}N) \{\n      clocked_on : \"[expr {$dj eq "rise" ? "CK" : "!CK"}]\" ;\n      next_state : \"$prev\" ;\n    \}\n"
                        set prev $var
                    }
                }
            }
            buf {
                # a buffer / level shifter: no state, Q follows D (function below, arc D -> Q combinational)
            }
            default { die "$cell: no Liberty model for bench_kind $kind" }
        }
        # VBIAS: the tail-mirror base, an analog input on its own track
        append L "    pin (VBIAS) \{\n      direction : input ;\n      is_analog : true ;\n      related_power_pin : VCC ;\n      related_ground_pin : VEE ;\n    \}\n"
        set caps [dict get $r cap_ff]
        foreach pr [dict get $d inputs] {
            lassign $pr p pn
            append L "    pin ($p) \{\n      direction : input ;\n      complementary_pin : \"$pn\" ;\n"
            append L "      related_power_pin : VCC ;\n      related_ground_pin : VEE ;\n"
            append L "      capacitance : [pin_cap [dict get $caps $p]] ;\n      max_transition : [lindex $slews end] ;\n"
            if {$p eq "CK"} { append L "      clock : true ;\n" }
            if {[dict exists $r constraints]} {
                dict for {ck cs} [dict get $r constraints] {
                    lassign $ck cp rel edge
                    if {$cp ne $p} continue
                    foreach k {setup hold} {
                        append L "      timing () \{\n        related_pin : \"$rel\" ;\n        timing_type : ${k}_$edge ;\n"
                        foreach x {rise fall} {
                            set rows [dict get $cs ${k}_$x]
                            set tpl [expr {[llength $rows] == 1 && [llength [lindex $rows 0]] == 1 ? "scalar" : "ulx_cons"}]
                            append L [tbl "        " ${x}_constraint $tpl $rows]
                        }
                        append L "      \}\n"
                    }
                }
            }
            append L "    \}\n"
            append L "    pin ($pn) \{\n      direction : input ;\n      related_power_pin : VCC ;\n      related_ground_pin : VEE ;\n"
            append L "      capacitance : [pin_cap [dict get $caps $pn]] ;\n      max_transition : [lindex $slews end] ;\n    \}\n"
        }
        foreach pr [dict get $d outputs] {
            lassign $pr p pn
            set iv [expr {$kind eq "demux2" ? "I$p" : "IQ"}]
            set fns [list $iv ${iv}N]
            if {$kind eq "buf"} { set fns {D !D} }
            foreach {pin inv fn} [list $p 0 [lindex $fns 0] $pn 1 [lindex $fns 1]] {
                append L "    pin ($pin) \{\n      direction : output ;\n"
                if {!$inv} { append L "      complementary_pin : \"$pn\" ;\n" }
                append L "      function : \"$fn\" ;\n      related_power_pin : VCC ;\n      related_ground_pin : VEE ;\n"
                append L "      max_capacitance : [lindex $loads end] ;\n"
                foreach a [lsort [dict keys $arcs]] {
                    lassign $a from to type
                    if {$to ne $p} continue
                    set sense [expr {$inv ? "negative_unate" : "positive_unate"}]
                    append L [timing_group "      " $from $type [dict get $arcs $a] $inv $sense ulx_delay$sfx]
                }
                if {!$inv} {
                    foreach a [lsort [dict keys $arcs]] {
                        lassign $a from to type
                        if {$to ne $p} continue
                        set ad [dict get $arcs $a]
                        append L "      internal_power () \{\n        related_pin : \"$from\" ;\n"
                        append L [tbl "        " rise_power ulx_energy$sfx [dict get $ad rise_energy]]
                        append L [tbl "        " fall_power ulx_energy$sfx [dict get $ad fall_energy]]
                        append L "      \}\n"
                    }
                }
                append L "    \}\n"
            }
        }
        append L "  \}\n"
    }
    append L "\}\n"
    ulx::write_atomic $file $L
}

file mkdir $opt(-outdir)
foreach corner $opt(-corners) {
    foreach t $opt(-temps) {
        set f [file join $opt(-outdir) [libname $corner $t].lib]
        # a figure missing from a characterisation stops the library, naming what is missing
        if {[catch {write_lib $corner $t $f} err]} { die "[libname $corner $t]: $err" }
        puts "liberty: $f"
    }
}

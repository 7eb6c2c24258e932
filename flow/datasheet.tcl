# Datasheet of a cell: reports/<cell>.md with its pictures in reports/img/ (layout from the GDS by
# KLayout in batch, waveform of a post-layout ngspice run drawn by ImageMagick).
# Usage: tclsh flow/datasheet.tcl -cell <c> -build build/<c> -libdir lib -lefdir lef -cellsdir cells -out reports/<c>.md
# Reads: the cell's params.tcl, build/<c>/results.json (bench/run_cell.tcl: swing, rate, power,
# headroom), the Liberty files (delays, constraints, capacitances, static power), the LEF, and
# runs bench/model_check.tcl at hbt_typ 27 C for the waveform. The kit's nearest CMOS cells
# (sg13g2_dlhq_1 as a latch, sg13g2_dfrbp_1 as a flip-flop/divider) come from the kit's own Liberty.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow common.tcl]
source [file join $root flow libparse.tcl]
source [file join $root flow slice.tcl]
proc rd {p} { set f [open $p]; set t [read $f]; close $f; return $t }
proc wr {p t} { set f [open $p w]; puts -nonewline $f $t; close $f }
array set opt [list -cell "" -build "" -libdir [file join $root lib] -lefdir [file join $root lef] -cellsdir [file join $root cells] -out ""]
foreach {k v} $argv { if {![info exists opt($k)]} { ulx::die "datasheet: unknown option $k" }; set opt($k) $v }
set cell $opt(-cell)
if {$cell eq ""} { ulx::die "datasheet: no -cell" }
if {$opt(-build) eq ""} { set opt(-build) [file join $root build $cell] }
if {$opt(-out) eq ""} { set opt(-out) [file join $root reports $cell.md] }
set B $opt(-build)
set params [file join $opt(-cellsdir) $cell params.tcl]
if {![file exists $params]} { ulx::die "datasheet: unknown cell '$cell' (no $params)" }
namespace eval P {}
namespace eval P [list source $params]
set kind $P::bench_kind
set res [file join $B results.json]
if {![file exists $res]} { ulx::die "datasheet: no $res (make CELL=$cell sim)" }
set R [ulx::read_json $res]
set imgdir [file join [file dirname $opt(-out)] img]
file mkdir $imgdir
proc rel {p} { return "img/[file tail $p]" }

# ---- Liberty figures over corners and temperatures
set corners {hbt_typ hbt_wcs}; set temps {-40 27 125 150}
array set LF {}
foreach c $corners {
    foreach t $temps {
        set f [file join $opt(-libdir) ulvex_${c}_[string map {- m} $t]C.lib]
        if {![file exists $f]} { ulx::die "datasheet: no $f (make lib)" }
        set L [lib::read $f]
        set C [lib::cell $L $cell]
        set LF($c,$t,leak) [lib::attr $C cell_leakage_power]
        set outs {}; set caps {}
        foreach g [lib::sub $C pin] {
            set n [lindex [dict get $g args] 0]
            if {[lib::attr $g direction] eq "output" && [lib::attr $g complementary_pin] ne ""} { lappend outs $n }
            if {[lib::attr $g capacitance] ne ""} { dict set caps $n [lib::attr $g capacitance] }
        }
        set LF($c,$t,caps) $caps
        set o [lindex $outs 0]
        set LF($c,$t,out) $o
        # the clock arc; a cell without a clock (buffer, level shifter): its data arc
        set ck [lindex [lib::timings [lib::pin $C $o] CK *_edge] 0]
        if {$ck eq ""} { set ck [lindex [lib::timings [lib::pin $C $o] D combinational] 0] }
        set LF($c,$t,cktype) [lib::attr $ck timing_type]
        set LF($c,$t,ckq) [list [lindex [lib::table $ck cell_rise] 0 0] [lindex [lib::table $ck cell_fall] 0 0]]
        set LF($c,$t,tr) [list [lindex [lib::table $ck rise_transition] 0 0] [lindex [lib::table $ck fall_transition] 0 0]]
        set dq [lib::timings [lib::pin $C $o] D combinational]
        set LF($c,$t,dq) [expr {[llength $dq] ? [list [lindex [lib::table [lindex $dq 0] cell_rise] 0 0] [lindex [lib::table [lindex $dq 0] cell_fall] 0 0]] : ""}]
        # a buffer's D->Q arc is its only one, in the first delay column already
        if {$kind eq "buf"} { set LF($c,$t,dq) "" }
        set LF($c,$t,su) ""; set LF($c,$t,ho) ""
        if {![catch {lib::pin $C D} dp]} {
            foreach k {setup hold} {
                set tg [lib::timings $dp CK ${k}_*]
                if {[llength $tg]} {
                    set LF($c,$t,[dict get {setup su hold ho} $k]) [list [lindex [lib::table [lindex $tg 0] rise_constraint] 0 0] [lindex [lib::table [lindex $tg 0] fall_constraint] 0 0]]
                }
            }
        }
        if {$c eq "hbt_typ" && $t == 27} {
            set slews [lib::template_index $L ulx_delay index_1]; set loads [lib::template_index $L ulx_delay index_2]
        }
    }
}

# ---- pictures
set gds [file join $B $cell.gds]
set lay_png [file join $imgdir ${cell}_layout.png]
set lyp [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech sg13g2.lyp]
if {![file exists $lyp]} { set lyp [file join $env(PDK_ROOT) libs.tech klayout tech sg13g2.lyp] }
if {[catch {exec klayout -zz -rd gds=$gds -rd lyp=$lyp -rd png=$lay_png -rd width=700 -r [file join $root flow layout_png.py] 2>@1} m]} { ulx::die "datasheet: layout picture: $m" }
# post-layout waveform: the model check's run (hbt_typ 27 C) -- ngspice on the extraction
set wdir [file join $B datasheet_wave]
set vf [file join [file dirname $opt(-libdir)] verilog $cell.v]
if {![file exists $vf]} { set vf [file join $root verilog $cell.v] }
set mc [exec tclsh [file join $root bench model_check.tcl] -cell $cell -netlist [file join $B $cell.pex.spice] \
    -verilog $vf -params $params -corner hbt_typ -temp 27 -out $wdir -cycles 12]
set mcline [lindex [split [string trim $mc] \n] end]
set wave_png [file join $imgdir ${cell}_wave.png]
proc readdat {file} {
    set f [open $file]; set hdr [gets $f]; set data [read $f]; close $f
    set names [regexp -all -inline {\S+} $hdr]; set n [llength $names]
    for {set i 0} {$i < $n} {incr i} { set c($i) {} }
    set j 0
    foreach x [regexp -all -inline {\S+} $data] { lappend c([expr {$j % $n}]) $x; incr j }
    set cols [dict create]
    for {set i 0} {$i < $n} {incr i} { dict set cols [string tolower [lindex $names $i]] $c($i) }
    return $cols
}
set cols [readdat [file join $wdir spice tran.dat]]
set tl [dict get $cols time]
set traces {}
foreach pr {{CK CKN} {D DN} {Q QN} {Q0 Q0N} {Q1 Q1N}} {
    lassign $pr p n
    set a "v([string tolower $p])"; set b "v([string tolower $n])"
    if {[dict exists $cols $a]} { lappend traces [list "$p-$n" [lmap x [dict get $cols $a] y [dict get $cols $b] {expr {$x-$y}}]] }
}
set W 900; set ph 110; set top 30; set left 70; set right 20
set H [expr {$top + [llength $traces]*($ph+20) + 40}]
set t1 [lindex $tl end]
set draw [list -size ${W}x$H xc:white -font DejaVu-Sans -pointsize 13 -fill black]
lappend draw -draw "text $left,20 '$cell post-layout (Magic extraction), hbt_typ 27 C: differential signals, V'"
set k 0
foreach tr $traces {
    lassign $tr name ys
    set y0 [expr {$top + $k*($ph+20)}]; set ymid [expr {$y0 + $ph/2.0}]
    lappend draw -fill none -stroke "#bbbbbb" -draw "rectangle $left,$y0 [expr {$W-$right}],[expr {$y0+$ph}]"
    lappend draw -draw "line $left,$ymid [expr {$W-$right}],$ymid"
    set pts {}
    set step [expr {max(1, [llength $tl]/1500)}]
    for {set i 0} {$i < [llength $tl]} {incr i $step} {
        set x [expr {$left + ([lindex $tl $i]/$t1)*($W-$left-$right)}]
        set y [expr {$ymid - [lindex $ys $i]/0.8*($ph/2.0)}]
        lappend pts [format "%.1f,%.1f" $x $y]
    }
    lappend draw -stroke [lindex {"#1f4fbf" "#bf6f00" "#1f8f1f" "#8f1f8f"} [expr {$k % 4}]] -strokewidth 1.5 -draw "polyline [join $pts { }]"
    lappend draw -stroke none -fill black -strokewidth 1 -draw "text 8,[expr {int($ymid)+5}] '$name'"
    lappend draw -draw "text [expr {$left-36}],[expr {$y0+12}] '+0.8'" -draw "text [expr {$left-36}],[expr {$y0+$ph}] '-0.8'"
    incr k
}
set yl [expr {$H-12}]
foreach f {0 0.25 0.5 0.75 1.0} {
    set x [expr {$left + $f*($W-$left-$right)}]
    lappend draw -draw "text [expr {int($x)-12}],$yl '[format %.0f [expr {$f*$t1*1e12}]] ps'"
}
if {[catch {exec convert {*}$draw -define png:exclude-chunks=date,time +set date:create +set date:modify $wave_png 2>@1} m]} { ulx::die "datasheet: waveform picture: $m" }

# ---- kit CMOS neighbours (their own Liberty, typ 1.2 V 25 C and slow 1.08 V 125 C)
set kitlib [file join [file dirname $lyp] .. .. .. libs.ref sg13g2_stdcell lib]
set kitlib [file normalize $kitlib]
set cmos {}
foreach {kf tag} {sg13g2_stdcell_typ_1p20V_25C.lib "typ 1.20 V 25 C" sg13g2_stdcell_slow_1p08V_125C.lib "slow 1.08 V 125 C"} {
    set f [file join $kitlib $kf]
    # the comparison with the kit's own cells is part of every datasheet: a kit Liberty file or cell
    # that is not there is an error naming it, never a table that silently lacks its rows
    if {![file exists $f]} { ulx::die "datasheet: no kit Liberty $f (the comparison with the kit's cells)" }
    set K [lib::read $f]
    set tu [lib::attr $K time_unit]; set pu [lib::attr $K leakage_power_unit]
    # a clocked cell next to the kit's latch and flip-flop; a buffer or level shifter next to its buffers
    set kcells [expr {$kind eq "buf" ? {sg13g2_buf_1 sg13g2_buf_4} : {sg13g2_dlhq_1 sg13g2_dfrbp_1}}]
    foreach kc $kcells {
        if {[catch {lib::cell $K $kc} KC]} { ulx::die "datasheet: no cell $kc in the kit Liberty $f: $KC" }
        set q [lib::pin $KC [expr {$kind eq "buf" ? "X" : "Q"}]]
        set t [lindex [concat [lib::timings $q GATE *] [lib::timings $q CLK *] [lib::timings $q A *]] 0]
        set tpl [dict get [lindex [lib::sub $t cell_rise] 0] args]
        set i1 [lindex [lib::template_index $K $tpl index_1] 0]; set i2 [lindex [lib::template_index $K $tpl index_2] 0]
        set cr [lindex [lib::table $t cell_rise] 0 0]; set cf [lindex [lib::table $t cell_fall] 0 0]
        set sc [expr {$tu eq "1ns" ? 1000.0 : 1.0}]
        set cu [lib::attr $K capacitive_load_unit]
        set cs [expr {[lindex $cu 1] eq "pf" || [lindex $cu 1] eq "pF" ? 1000.0*[lindex $cu 0] : 1.0}]
        lappend cmos [list $kc $tag [lib::attr $KC area] [format %.1f [expr {$cr*$sc}]] [format %.1f [expr {$cf*$sc}]] \
            [format "%.0f %s" [lib::attr $KC cell_leakage_power] [string map {1pW pW 1nW nW 1uW uW 1mW mW} $pu]] \
            [format "%.1f ps, %.1f fF" [expr {$i1*$sc}] [expr {$i2*$cs}]]]
    }
}

# ---- text
proc fmt2 {l} { if {$l eq ""} { return "-" }; return [join [lmap x $l {format %.2f $x}] " / "] }
proc jget {d k} { if {[dict exists $d $k] && [dict get $d $k] ne "null"} { return [dict get $d $k] }; return "" }
set area [jget $R area_um2]
set fn [dict get {
    latch "Two-level series-gated current-mode D latch: transparent while CK-CKN > 0 (Q-QN follows D-DN), holds while CK-CKN < 0."
    div2  "Master-slave divide-by-2 of two current-mode latches: Q-QN toggles on every active clock edge (the edge in the Liberty ff group), so it runs at half the clock rate."
    demux2 "1:2 demultiplexer of five latches clocked on both clock edges: two branches (three and two latches) put two successive data bits out on Q0 and Q1, aligned on the same clock edge."
    buf   "Buffer / level shifter without state: Q-QN follows D-DN, at the output level and drive below; it lets one library cell drive another (`reports/levels.md`)."
} $kind]
set t "# $cell -- datasheet\n\n"
append t "Written by `flow/datasheet.tcl` (`make CELL=$cell views`) from the cell's measured build outputs: every figure is\n"
append t "post-layout (Magic extraction with parasitic R and C, ngspice 45, the kit's HBT models). The views it\n"
append t "describes: `lef/$cell.lef`, `lib/ulvex_<corner>_<T>C.lib`, `verilog/$cell.v`, and the hand CDL\n"
append t "`cells/$cell/$cell.cdl` (the schematic the kit's KLayout LVS reads; never derived from the layout).\n\n"
append t "## Function\n\n$fn\n\n"
append t "Every logic signal is a differential pair (P, N); the logic value is the sign of P-N, and the Liberty\n"
append t "and Verilog views model P as the logic pin with `complementary_pin` N. Delays are measured between\n"
append t "differential zero crossings.\n\n"
append t "## Pins\n\n| pin | direction | use | input capacitance (fF, hbt_typ 27 C) | what |\n|---|---|---|---|---|\n"
# input/output levels as the bench drives them (params data/clock/output_level_vbe; CML 0 / 1 / 0)
foreach {v d} {data_level_vbe 0 clock_level_vbe 1 output_level_vbe 0} { if {![info exists P::$v]} { set P::$v $d } }
proc lvtext {n} { return [lindex {"VCC level (0 / -swing)" "one Vbe below VCC (-Vbe / -Vbe - swing)" "two Vbe below VCC (-2 Vbe / -2 Vbe - swing)"} $n] }
set what [list VCC "0 V rail, metal2 at the top" VEE "$P::vee_v V rail, metal1 at the bottom" VBIAS "tail-mirror base, from an off-cell master ($P::tail_target_ma mA reference), metal3 track at y = 3.1 um" \
    D "data, [lvtext $P::data_level_vbe]" DN "data, N side" CK "clock, [lvtext $P::clock_level_vbe]" CKN "clock, N side" \
    Q "output, [lvtext $P::output_level_vbe]" QN "output, N side" Q0 "output 0, [lvtext $P::output_level_vbe]" Q0N "output 0, N side" Q1 "output 1, [lvtext $P::output_level_vbe]" Q1N "output 1, N side"]
set lef [rd [file join $opt(-lefdir) $cell.lef]]
set caps $LF(hbt_typ,27,caps)
foreach {- p body} [regexp -all -inline {\mPIN (\S+)\n(.*?)\n\s*END \1\n} $lef] {
    set dir ""; set use ""; regexp {DIRECTION (\S+)} $body -> dir; regexp {USE (\S+)} $body -> use
    set ly ""; regexp {LAYER (\S+)} $body -> ly
    append t "| $p | [string tolower $dir] | [string tolower $use] ($ly) | [expr {[dict exists $caps $p] ? [dict get $caps $p] : "-"}] | [expr {[dict exists $what $p] ? [dict get $what $p] : ""}] |\n"
}
# ---- the level plan (reports/levels.csv, bench/levels.tcl): measured windows and output levels
set lvf [file join $root reports levels.csv]
if {[file exists $lvf]} {
    source [file join $root flow levels_lib.tcl]
    set lrows [ulx::read_levels $lvf]
    append t "\n## Levels (measured, post-layout: reports/levels.md)\n\n"
    append t "An input works inside its window: the common mode (V, VCC = 0) between the edges and the single-ended\n"
    append t "swing at least the smallest, judged by the cell's Verilog model cycle by cycle with every output at\n"
    append t "the stated swing (\`bench/levels.tcl\`). \`make levels\` proves a netlist's connections against them.\n\n"
    append t "| pin | corner, T | stated CM (V) | CM window (V) | min swing (mV) | output high / low (V) |\n|---|---|---|---|---|---|\n"
    foreach ct {hbt_typ/-40 hbt_typ/27 hbt_typ/125 hbt_wcs/-40 hbt_wcs/27 hbt_wcs/125} {
        foreach pr [list {D DN} {CK CKN}] {
            lassign $pr p
            set w [ulx::window_of $lrows $cell $p $ct]
            if {$w eq ""} continue
            set nom ""
            foreach r $lrows { if {[dict get $r cell] eq $cell && [dict get $r pins] eq $p && "[dict get $r corner]/[dict get $r temp_c]" eq $ct} { set nom [dict get $r nominal_cm_v] } }
            lassign $w lo hi sm
            append t "| $p/${p}N | [string map {/ { }} $ct] C | [format %.3f $nom] | [format %.3f $lo] .. [format %.3f $hi] | [format %.0f $sm] | |\n"
        }
        foreach p {Q Q0 Q1} {
            set hl [ulx::outlevel_of $lrows $cell $p $ct]
            if {$hl ne ""} { append t "| $p | [string map {/ { }} $ct] C | | | | [format %.3f [lindex $hl 0]] / [format %.3f [lindex $hl 1]] |\n" }
        }
    }
}
append t "\n## Supply and headroom\n\n"
append t "VCC = 0 V, VEE = $P::vee_v V; tail current $P::tail_target_ma mA per latch (mirrored from VBIAS), "
append t "stated single-ended swing $P::stated_swing_mv mV, drive swing $P::drive_swing_mv mV.\n"
set worst {0 "" "" ""}
foreach r [dict get $R runs] { if {[jget $r checked] in {true 1} && [jget $r vce_max_v] ne "" && [jget $r vce_max_v] > [lindex $worst 0]} { set worst [list [jget $r vce_max_v] [jget $r vce_max_dev] [jget $r corner] [jget $r temp_c]] } }
append t [format "Worst npn13G2 Vce over the checked range: %.3f V (%s, %s, %s C) against BVCEO %s V; limits as `bench/limits.tcl`.\n" {*}$worst [dict get $R limits bvceo_v]]
append t "A current-mode cell draws its tail currents whatever its inputs do: the static draw |VEE| x I(VEE) is its\n"
append t "power, and the Liberty files carry it as `cell_leakage_power` (mW); the `internal_power` tables hold the\n"
append t "energy drawn above that static draw per output transition (fJ, near zero).\n\n"
append t "## Layout\n\n!\[layout of $cell\]([rel $lay_png])\n\n"
regexp {SIZE\s+(\S+)\s+BY\s+(\S+)} $lef -> lw lh
append t "$lw x $lh um ($area um^2), CLASS CORE on SITE `ulvex_slice` (0.2 x $slice::pitch um: the slice pitch), SYMMETRY X.\n\n"
append t "## Post-layout waveform\n\n!\[waveform of $cell\]([rel $wave_png])\n\n"
append t "hbt_typ, 27 C, [expr {$kind eq "buf" ? "data at 20 Gb/s (a random bit every 50 ps)" : "clock 10 GHz"}], input edges of [lindex $slews 0] ps (20-80 %), [lindex $loads 0] fF on every output; the same stimulus\n"
append t "run through the Verilog model (`bench/model_check.tcl`): $mcline\n\n"
append t "## Over corners and temperatures\n\n"
append t "Delays at input slew [lindex $slews 0] ps and load [lindex $loads 0] fF (the first point of the Liberty tables), rise / fall of the output pair.\n\n"
set rate_h [expr {$kind eq "div2" ? "max toggle FO1 / 2 fF (GHz)" : ($kind eq "demux2" ? "max data rate FO1 / 2 fF (Gb/s)" : ($kind eq "buf" ? "max clock passed FO1 / 2 fF (GHz)" : "rate"))}]
set ckq_h [expr {$kind eq "buf" ? "D->$LF(hbt_typ,27,out) at 2 fF / at FO1 (ps)" : "CK->$LF(hbt_typ,27,out) (ps)"}]
append t "| corner | T (C) | swing (mV) | $rate_h | $ckq_h | D->Q (ps) | setup / hold (ps) | transition (ps) | power (mW) | area (um^2) |\n"
append t "|---|---|---|---|---|---|---|---|---|---|\n"
foreach r [dict get $R runs] {
    set c [jget $r corner]; set tc [jget $r temp_c]
    if {![info exists LF($c,$tc,leak)]} continue
    # rates at their stated loads only: fan-out of one (headline) / 2 fF (bench/run_cell.tcl)
    set rate ""
    foreach {a b} {toggle_fo1_ghz toggle_2f_ghz data_rate_fo1_gbps data_rate_2f_gbps} {
        if {[jget $r $a] ne "" || [jget $r $b] ne ""} {
            set rate [join [lmap x [list [jget $r $a] [jget $r $b]] {expr {[string is double -strict $x] ? [format %.1f $x] : "-"}}] " / "]
        }
    }
    set su [expr {$LF($c,$tc,su) eq "" ? "-" : "[fmt2 $LF($c,$tc,su)] ; [fmt2 $LF($c,$tc,ho)]"}]
    set ckq [fmt2 $LF($c,$tc,ckq)]
    # a buffer's delay at its fan-out of one, from the bench's functional run
    if {$kind eq "buf"} { append ckq " ; [fmt2 [list [jget $r delay_rise_ps] [jget $r delay_fall_ps]]]" }
    append t "| $c | $tc[expr {$tc > 125 ? " (reported)" : ""}] | [jget $r swing_mv] | [expr {$rate eq "" ? "-" : $rate}] | $ckq | [fmt2 $LF($c,$tc,dq)] | $su | [fmt2 $LF($c,$tc,tr)] | $LF($c,$tc,leak) | $area |\n"
}
append t "\nSwing and rate: `bench/run_cell.tcl` (`build/$cell/results.json`); delays, constraints and power: the Liberty files.\n"
append t "Setup / hold are given for a rising ; falling data edge (rise / fall in each), against the closing clock edge.\n\n"
append t "## Next to the kit's CMOS cells\n\n"
set dname [expr {$kind eq "buf" ? "input to output" : "clock to Q"}]
append t "From the kit's own Liberty (`libs.ref/sg13g2_stdcell/lib`), $dname at the first point of its tables, against this cell at hbt_typ 27 C and hbt_wcs 125 C.\n\n"
append t "| cell | condition | area (um^2) | $dname rise / fall (ps) | static power | table point |\n|---|---|---|---|---|---|\n"
append t "| $cell | hbt_typ 27 C, VEE $P::vee_v V | $area | [fmt2 $LF(hbt_typ,27,ckq)] | $LF(hbt_typ,27,leak) mW | [lindex $slews 0] ps, [lindex $loads 0] fF |\n"
append t "| $cell | hbt_wcs 125 C, VEE $P::vee_v V | $area | [fmt2 $LF(hbt_wcs,125,ckq)] | $LF(hbt_wcs,125,leak) mW | [lindex $slews 0] ps, [lindex $loads 0] fF |\n"
foreach x $cmos {
    lassign $x kc tag ar cr cf lk pt
    append t "| $kc | $tag | $ar | $cr / $cf | $lk (leakage) | $pt |\n"
}
append t "\nThe CMOS cells draw almost nothing when idle and C V^2 f when switching; these cells draw their tail\n"
append t "current at every rate, which buys [expr {$kind eq "buf" ? "delays of a few ps at 300 mV swings" : "clock-to-Q delays of a few ps"}].\n\n"
append t "## Checks (make test, tests/suite/70_views.tcl)\n\n"
append t "- LEF pins on the .mag's port shapes (`flow/lef_check.tcl`); committed LEF and Liberty equal regenerated ones.\n"
append t "- One arc re-simulated on the extraction within 10 % of the Liberty table (`bench/arc_check.tcl`).\n"
append t "- ngspice on the extraction against the Verilog model, cycle by cycle, at hbt_typ and hbt_wcs (`bench/model_check.tcl`).\n"
append t "- OpenSTA reads every Liberty file and times a netlist of every cell (`flow/sta_check.tcl`).\n"
append t "- CDL, LEF, Liberty and Verilog name the same pins (`flow/pins_check.tcl`).\n"
# the bench's own table (bench/run_cell.tcl, flow/report_cell.tcl), unchanged
set tmpd [file join $B report_cell]
exec tclsh [file join $root flow report_cell.tcl] $cell $B $tmpd
set rc [rd [file join $tmpd $cell.md]]
set rc [join [lrange [split $rc \n] 2 end] \n]
append t "\n## Post-layout bench (bench/run_cell.tcl)\n\n$rc"
file mkdir [file dirname $opt(-out)]
wr $opt(-out) $t
puts "datasheet: $opt(-out) ([file tail $lay_png], [file tail $wave_png])"

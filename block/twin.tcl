# Negative twins of the block (each must fail its check, for its reason). Run after `make block`.
# Usage: tclsh block/twin.tcl <kind> ?-cells D? ?-build D?      -> <build>/block/twins/<kind>/
#   vbias_vee : the block CDL with one instance's VBIAS wired to its VEE rail; the routed layout
#               (VBIAS on its own track) must not match it              -> kit LVS mismatch
#   dropcell  : the routed GDS with the first placed cell left out       -> kit LVS mismatch
#   noarc     : the Liberty with every timing arc into the first cell's output Q removed
#                                                                         -> STA "no timing arc"
source [file join [file dirname [file dirname [file normalize [info script]]]] flow common.tcl]
set root $ulx::root
set kind [lindex $argv 0]
array set opt [list -cells [file join $root cells] -build [file join $root build]]
array set opt [lrange $argv 1 end]
set bdir [file join [file normalize $opt(-build)] block]
if {$kind ni {vbias_vee dropcell noarc}} { ulx::die "twin: unknown kind '$kind' (vbias_vee, dropcell, noarc)" }
foreach f {ulx_block.gds ulx_block.def ulx_block.cdl plan.tcl block.json} {
    if {![file exists $bdir/$f]} { ulx::die "twin: no $bdir/$f (run make block first)" }
}
set tdir $bdir/twins/$kind
file delete -force $tdir
file mkdir $tdir
source $bdir/plan.tcl
set first [lindex $plan_rows 0 2 0]
lassign $first inst cell
# the noarc twin damages a cell with a Q output (a latch or a divider)
set qcell ""
foreach r $plan_rows { foreach c [lindex $r 2] { if {$qcell eq "" && [regexp {_(latch|div2)$} [lindex $c 1]]} { set qcell [lindex $c 1] } } }

# the comparer's reasons, from the deck's database
proc why {tdir} {
    set db [lindex [glob -nocomplain [file join $tdir lvs_run_lvs *.lvsdb]] 0]
    if {$db ne ""} { catch {exec $::ulx::python [file join $::root block lvs_why.py] $db >@ stdout 2>@ stderr} }
}
switch $kind {
    vbias_vee {
        exec tclsh [file join $root block gen_netlist.tcl] -cells [file normalize $opt(-cells)] -out $tdir -twin vbias_vee
        set fh [open $tdir/ulx_block.cdl]; set t [read $fh]; close $fh
        if {![regexp -line {^\* NEGATIVE TWIN vbias_vee: (.*)$} $t -> what]} { ulx::die "twin: the CDL twin was not made" }
        puts "twin vbias_vee: $what"
        set rc [catch {exec tclsh [file join $root flow lvs.tcl] -gds $bdir/ulx_block.gds -top ulx_block -cdl $tdir/ulx_block.cdl -out $tdir/lvs.json >@ stdout 2>@ stderr}]
        why $tdir
        exit $rc
    }
    dropcell {
        set blk [ulx::read_json $bdir/block.json]
        set lefs {}
        foreach r $plan_rows {
            foreach c [lindex $r 2] {
                set cc [lindex $c 1]
                set src [dict get $blk lef_source $cc]
                lappend lefs [expr {[string match lef/* $src] ? [file join $root $src] : [file join $bdir lef $cc.lef]}]
                lappend gds [file join [file normalize $opt(-build)] $cc $cc.gds]
            }
        }
        exec $ulx::python [file join $root block merge.py] --def $bdir/ulx_block.def --lefs $lefs --gds $gds --out $tdir/ulx_block.gds --drop $inst
        puts "twin dropcell: $inst ($cell) left out of the routed GDS"
        set rc [catch {exec tclsh [file join $root flow lvs.tcl] -gds $tdir/ulx_block.gds -top ulx_block -cdl $bdir/ulx_block.cdl -out $tdir/lvs.json >@ stdout 2>@ stderr}]
        why $tdir
        exit $rc
    }
    noarc {
        set libs [lsort [glob -nocomplain [file join $root lib *.lib]]]
        if {$libs eq ""} { ulx::die "twin: no Liberty (lib/*.lib) to damage" }
        if {$qcell eq ""} { ulx::die "twin: no latch or divider in the block" }
        set cell $qcell
        set out {}
        set cut 0
        foreach l $libs {
            set fh [open $l]; set t [read $fh]; close $fh
            # inside the cell group, inside its pin (Q) group, drop every timing () group
            set cs [string first "cell ($cell)" $t]
            if {$cs >= 0} {
                set ps [string first "pin (Q)" $t $cs]
                set nextcell [string first "\n  cell (" $t [expr {$cs + 1}]]
                if {$ps >= 0 && ($nextcell < 0 || $ps < $nextcell)} {
                    # the pin group's extent
                    set i [string first "\{" $t $ps]; set depth 0; set pe $i
                    for {set k $i} {$k < [string length $t]} {incr k} {
                        set ch [string index $t $k]
                        if {$ch eq "\{"} { incr depth } elseif {$ch eq "\}"} { incr depth -1; if {!$depth} { set pe $k; break } }
                    }
                    set pin [string range $t $ps $pe]
                    while {[set ts [string first "timing ()" $pin]] >= 0} {
                        set i [string first "\{" $pin $ts]; set depth 0
                        for {set k $i} {$k < [string length $pin]} {incr k} {
                            set ch [string index $pin $k]
                            if {$ch eq "\{"} { incr depth } elseif {$ch eq "\}"} { incr depth -1; if {!$depth} break }
                        }
                        set pin [string replace $pin $ts $k ""]
                        incr cut
                    }
                    set t [string replace $t $ps $pe $pin]
                }
            }
            set f [file join $tdir [file tail $l]]
            set fh [open $f w]; puts -nonewline $fh $t; close $fh
            lappend out $f
        }
        if {!$cut} { ulx::die "twin: no timing group of $cell pin Q found in the Liberty" }
        puts "twin noarc: $cut timing groups of $cell pin Q removed"
        set rc [catch {exec env ULX_BLOCK_DIR=$bdir ULX_STA_OUT=$tdir ULX_LIBS=$out sta -no_init -no_splash -exit [file join $root block sta.tcl] >@ stdout 2>@ stderr}]
        exit $rc
    }
}

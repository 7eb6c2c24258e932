# Damaged copies ("twins") of the committed views, for the view tests that must see them fail.
# Usage: tclsh tests/make_view_twin.tcl <kind> <in> <out> ?cell?
#   lefmove  <cell.lef> <out.lef>        the first rectangle of the first output pin moved 1.0 um up,
#                                        off its metal (the .mag is unchanged)
#   libhalf  <lib> <out.lib>             every cell's cell_rise and cell_fall of the clock arc onto its
#                                        first output pin halved (a cell without a clock: its data arc)
#   libnoarc <lib> <out.lib> <cell>      every timing group of <cell> removed
#   consup   <lib> <out.lib> <cell>      <cell>'s first setup value (pin D, the first number of its
#                                        first setup table) 0.5 ps larger: one bisection step off
#   consdown <lib> <out.lib> <cell>      the same value 0.5 ps smaller
#   vlogedge <cell.v> <out.v>            the model's clock sense inverted (latch transparent on CK low,
#                                        divider toggling on the other edge); a model without a clock
#                                        (buffer, level shifter): its output sense inverted
#   vlogpin  <cell.v> <out.v>            the model's first output pin renamed (…_X)
#   levelswide <levels.csv> <out.csv> <cell>  every swing_mv row of <cell>'s first input pair claims
#                                        its first failing swing works (pass = fail, fail 10 mV less,
#                                        beyond kept): a window wider than measured (columns found by
#                                        the header's names)
#   levelwire <block.v> <out.v>          the ECL latch's clock pins wired to the ECL divider's outputs
#                                        (one Vbe below VCC into a clock input that wants two)
#   holdswap <params.tcl> <out.tcl>      a params file that reads the cell's own and then names each
#                                        latch's enable pin (hold_latches) the other clock pin: the
#                                        characterisation would clamp the transparent latches
lassign $argv kind in out cell
proc die {m} { puts stderr "error: $m"; exit 2 }
if {$kind ni {lefmove libhalf libnoarc consup consdown vlogedge vlogpin holdswap levelswide levelwire}} { die "unknown twin kind '$kind' (lefmove, libhalf, libnoarc, consup, consdown, vlogedge, vlogpin, holdswap, levelswide, levelwire)" }
if {![file exists $in]} { die "no input $in" }
set fh [open $in]; set text [read $fh]; close $fh
set lines [split $text \n]
set n 0
switch $kind {
    lefmove {
        set inpin 0; set isout 0; set done 0
        set res {}
        foreach l $lines {
            if {[regexp {^\s*PIN (\S+)} $l]} { set inpin 1; set isout 0 }
            if {$inpin && [regexp {DIRECTION OUTPUT} $l]} { set isout 1 }
            if {!$done && $isout && [regexp {^(\s*RECT\s+)(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(\s*;.*)$} $l -> pre x1 y1 x2 y2 post]} {
                set l [format "%s%.3f %.3f %.3f %.3f%s" $pre $x1 [expr {$y1+1.0}] $x2 [expr {$y2+1.0}] $post]
                set done 1; incr n
            }
            lappend res $l
        }
        set lines $res
    }
    libhalf {
        # state: in a cell, in its first output pin, in the CK edge timing group, in cell_rise/fall
        set res {}; set pin ""; set first ""; set tim 0; set rel ""; set tab 0; set depth 0
        set buf {}
        foreach l $lines {
            if {[regexp {^\s*cell \((\S+)\)} $l]} { set first ""; set hasck 0 }
            if {[regexp {^\s*pin \((\S+)\)} $l -> pin]} { set isout 0; if {$pin eq "CK"} { set hasck 1 } }
            if {[regexp {direction : output} $l] && $first eq ""} { set first $pin }
            if {[regexp {^\s*timing \(\)} $l]} { set tim 1; set rel "" }
            if {$tim && [regexp {related_pin : "(\S+)"} $l -> rel]} {}
            if {$tim && [regexp {^\s*(cell_rise|cell_fall) \(} $l]} { set tab [expr {$pin eq $first && ($rel eq "CK" || ($rel eq "D" && !$hasck))}] }
            if {$tim && [regexp {^\s*(rise|fall)_transition \(} $l]} { set tab 0 }
            if {$tab && [regexp {^(\s*)"([^"]*)"(.*)$} $l -> ind vals rest]} {
                set l "$ind\"[join [lmap v [split $vals ,] {format %.2f [expr {[string trim $v]/2.0}]}] {, }]\"$rest"
                incr n
            }
            lappend res $l
        }
        set lines $res
    }
    libnoarc {
        if {$cell eq ""} { die "libnoarc needs a cell" }
        set res {}; set incell 0; set skip 0; set lvl 0
        foreach l $lines {
            if {[regexp {^\s*cell \((\S+)\)} $l -> c]} { set incell [expr {$c eq $cell}] }
            if {$incell && !$skip && [regexp {^\s*timing \(\) \{} $l]} { set skip 1; set lvl 0; incr n }
            if {$skip} {
                incr lvl [expr {[regexp -all {\{} $l] - [regexp -all {\}} $l]}]
                if {$lvl <= 0} { set skip 0 }
                continue
            }
            lappend res $l
        }
        set lines $res
    }
    consup - consdown {
        if {$cell eq ""} { die "$kind needs a cell" }
        set dv [expr {$kind eq "consup" ? 0.5 : -0.5}]
        set res {}; set incell 0; set pin ""; set setup 0
        foreach l $lines {
            if {[regexp {^\s*cell \((\S+)\)} $l -> c]} { set incell [expr {$c eq $cell}] }
            if {[regexp {^\s*pin \((\S+)\)} $l -> pin]} { set setup 0 }
            if {[regexp {timing_type : (\S+) ;} $l -> tt]} { set setup [string match setup_* $tt] }
            if {$n == 0 && $incell && $pin eq "D" && $setup && [regexp {^(\s*)"([^",]*)(.*)$} $l -> ind v rest]} {
                set l "$ind\"[format %.2f [expr {[string trim $v]+$dv}]]$rest"
                incr n
            }
            lappend res $l
        }
        set lines $res
    }
    vlogedge {
        set map {"if (ck === 1'b1)" "if (ck === 1'b0)" "else if (ck !== 1'b0)" "else if (ck !== 1'b1)" "posedge ck) " "negedge ck) " "negedge ck) " "posedge ck) " "(ck_was === 1'b0)" "(ck_was === 1'b1)" "(ck_was === 1'b1)" "(ck_was === 1'b0)"}
        if {![regexp {\mck\M} $text]} {
            # no clock: the output sense (Q follows D -> Q follows not D)
            set map {"buf (" "not (" "not (" "buf ("}
        }
        set res {}
        foreach l $lines {
            if {![string match {*$setuphold*} $l]} {
                set m [string map $map $l]
                if {$m ne $l} { incr n }
                set l $m
            }
            lappend res $l
        }
        set lines $res
    }
    vlogpin {
        set res {}; set name ""
        foreach l $lines {
            if {$name eq "" && [regexp {^\s*output (\w+)} $l -> name]} {}
            lappend res $l
        }
        if {$name eq ""} { die "no output port in $in" }
        set lines [lmap l $res {regsub -all "\\m$name\\M" $l "${name}_X"}]
        incr n
    }
    levelswide {
        set hdr [split [lindex $lines 0] ,]
        foreach k {cell dir pins what pass fail} { set c($k) [lsearch -exact $hdr $k]; if {$c($k) < 0} { die "$in: no column '$k' in its header" } }
        set pin ""
        set lines [lmap l $lines {
            set f [split $l ,]
            if {[lindex $f $c(cell)] eq $cell && [lindex $f $c(dir)] eq "in" && ($pin eq "" || [lindex $f $c(pins)] eq $pin) && [lindex $f $c(what)] eq "swing_mv" && [lindex $f $c(fail)] ne ""} {
                set pin [lindex $f $c(pins)]
                lset f $c(pass) [lindex $f $c(fail)]; lset f $c(fail) [expr {[lindex $f $c(fail)] - 10}]
                incr n
                set l [join $f ,]
            }
            set l
        }]
    }
    levelwire {
        set q ""
        foreach l $lines { if {[regexp {^\s*ulx_ecl_div2\s.*\.Q\((\w+)\),\s*\.QN\((\w+)\)} $l -> q qn]} break }
        if {$q eq ""} { die "no ulx_ecl_div2 instance with Q/QN in $in" }
        set lines [lmap l $lines {
            if {[regexp {^\s*ulx_ecl_latch\s} $l]} { regsub {\.CK\(\w+\),\s*\.CKN\(\w+\)} $l ".CK($q), .CKN($qn)" l; incr n }
            set l
        }]
    }
    holdswap {
        if {![regexp -line {^\s*set\s+hold_latches\s} $text]} { die "$in sets no hold_latches" }
        set lines [list "source [list [file normalize $in]]" \
            {set hold_latches [lmap l $hold_latches {list [lindex $l 0] [expr {[lindex $l 1] eq "CK" ? "CKN" : "CK"}]}]} ""]
        incr n
    }
}
if {$n == 0} { die "$kind: nothing to change in $in" }
file mkdir [file dirname $out]
set fh [open $out w]; puts -nonewline $fh [join $lines \n]; close $fh
puts "twin $kind: $out ($n edits)"

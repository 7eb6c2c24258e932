# Reading the hand CDL of a tree: a .SUBCKT that places the slices' own hand CDLs (.INCLUDE, paths
# relative to the including file) with the substrate declared once for all (.GLOBAL sub!).
#   cdl::inline <file>               -> the text with every .INCLUDE replaced by the file's text and
#                                       continuation lines (+) joined; errors name a missing file
#   cdl::explicit_substrate <text> <top>
#                                    -> the same netlist with sub! passed as a pin instead of a global
#
# Why explicit_substrate (flow/lvs.tcl uses it for the kit's LVS): every slice's hand CDL names its
# substrate sub!, a net of its own when the slice stands alone. Under a tree the substrate is one net
# under every slice, so the tree's CDL declares .GLOBAL sub!. KLayout's SPICE reader makes a global
# net a pin of every circuit that uses it, the top one included; the layout's top circuit has the
# substrate as an inner net (the kit deck attaches no text to the substrate), and the comparer stops
# at "Port mismatch '$1' vs. 'SUB!'". Passing sub! down as a pin of each slice, and keeping it an
# inner net of the top, says the same circuit the way the layout's extraction says it (as
# flow/abut.tcl writes the abutment array's netlist).
namespace eval cdl {}
proc cdl::inline {file {depth 0}} {
    if {$depth > 8} { error "cdl: .INCLUDE nested deeper than 8 at $file" }
    if {![file readable $file]} { error "cdl: cannot read $file" }
    set fh [open $file]; set t [read $fh]; close $fh
    set out {}
    foreach l [split [cdl::join_lines $t] \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $l -> inc]} {
            set f [expr {[file pathtype $inc] eq "relative" ? [file join [file dirname $file] $inc] : $inc}]
            if {![file readable $f]} { error "cdl: $file includes $inc, which cannot be read ($f)" }
            lappend out "* ---- .INCLUDE $inc" [cdl::inline $f [expr {$depth+1}]] "* ---- end of $inc"
        } else {
            lappend out $l
        }
    }
    return [join $out \n]
}
# continuation lines (+ ...) joined to the line they continue
proc cdl::join_lines {t} {
    return [regsub -all {\n\+} $t " "]
}
proc cdl::explicit_substrate {t top} {
    set lines [split [cdl::join_lines $t] \n]
    set globals {}
    foreach l $lines {
        if {[regexp -nocase {^\s*\.global\s+(.*)$} $l -> g]} { lappend globals {*}[string tolower $g] }
    }
    foreach g $globals { if {$g ne "sub!"} { error "cdl: .GLOBAL $g: only the substrate sub! may be global" } }
    if {![llength $globals]} { return $t }
    # subckts: name -> uses sub! by name (in a device or instance line)
    set cur ""; array set uses {}; array set insts {}
    foreach l $lines {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)(.*)$} $l -> cur pins]} {
            set cur [string tolower $cur]; set uses($cur) 0; set insts($cur) {}
            set haspin($cur) [expr {"sub!" in [string tolower [regexp -all -inline {\S+} $pins]]}]
            continue
        }
        if {[regexp -nocase {^\s*\.ends} $l]} { set cur ""; continue }
        if {$cur eq "" || [regexp {^\s*[*]} $l]} continue
        set w [regexp -all -inline {\S+} $l]
        if {"sub!" in [string tolower $w]} { set uses($cur) 1 }
        if {[string match -nocase x* [lindex $w 0]]} { lappend insts($cur) [string tolower [lindex $w end]] }
    }
    # a subckt needs sub! as a pin when it uses it or places one that does (to a fixed point)
    set changed 1
    while {$changed} {
        set changed 0
        foreach c [array names uses] {
            if {$uses($c)} continue
            foreach i $insts($c) { if {[info exists uses($i)] && $uses($i)} { set uses($c) 1; set changed 1; break } }
        }
    }
    set top [string tolower $top]
    if {![info exists uses($top)]} { error "cdl: no .SUBCKT $top" }
    # the ones to change: not the top, not one that has sub! among its pins already
    foreach c [array names uses] { set needs($c) [expr {$uses($c) && !$haspin($c) && $c ne $top}] }
    set out {}
    foreach l $lines {
        if {[regexp -nocase {^\s*\.global\s} $l]} { lappend out "* (.GLOBAL sub! made a pin of each slice below, flow/cdl_tree.tcl)"; continue }
        if {[regexp -nocase {^(\s*\.subckt\s+(\S+)\s.*?)\s*$} $l -> head name] && $needs([string tolower $name])} {
            set l "$head sub!"
        } elseif {[regexp -nocase {^\s*x} $l]} {
            set w [regexp -all -inline {\S+} $l]
            set c [string tolower [lindex $w end]]
            if {[info exists needs($c)] && $needs($c)} { set l [join [concat [lrange $w 0 end-1] sub! [lindex $w end]]] }
        }
        lappend out $l
    }
    return [join $out \n]
}

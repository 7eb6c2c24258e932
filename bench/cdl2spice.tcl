# cdl2spice.tcl -- convert a CDL (or Magic-extracted SPICE) netlist into an ngspice netlist
# for the IHP SG13G2 kit models.
#   * npn13G2 / rppd are .subckt's in the kit (npn13G2: c b e bn; rppd: 1 2 bn), so element
#     letters Q/R become X instances.
#   * A 2-terminal rppd gets its body terminal tied to the net given by -rbody (default VEE).
#   * ptap1/ntap1 taps (any element letter) become X instances of the kit subckt (2 nodes);
#     their A=/P= parameters are dropped (the kit subckt takes R, w, l only).
#   * Global nets such as sub! stay local nodes of the cell subckt (tied to VEE by its ptap1).
#   * Lines already in X form pass unchanged, so the converter is idempotent and can be applied
#     to a Magic .pex.spice as well.
# Usage (CLI): tclsh cdl2spice.tcl in.cdl out.spice ?-rbody NET?
# Library:     source cdl2spice.tcl; cdl2spice::convert $text ?rbody? -> text

namespace eval cdl2spice {
    variable kit_subckts {npn13g2 npn13g2l npn13g2v rppd rsil rhigh}
    variable two_term_res {rppd rsil rhigh}
}

# join '+' continuation lines, strip CDL '$' annotations ($[model], $SUB=...)
proc cdl2spice::logical_lines {text} {
    set out {}
    foreach raw [split [string map {"\r" ""} $text] "\n"] {
        if {[regexp {^\s*\+(.*)$} $raw -> rest] && [llength $out]} {
            lset out end "[lindex $out end] $rest"
        } else {
            lappend out $raw
        }
    }
    return $out
}

proc cdl2spice::convert {text {rbody VEE}} {
    variable two_term_res
    set out {}
    foreach line [logical_lines $text] {
        set t [string trim $line]
        if {$t eq "" || [string index $t 0] eq "*" || [string index $t 0] eq "."} {
            lappend out $line; continue
        }
        # CDL: "$[rppd]" style model annotation -> plain model token
        regsub -all {\$\[([^\]]+)\]} $t {\1} t
        set toks [regexp -all -inline {\S+} $t]
        set name [lindex $toks 0]
        set letter [string tolower [string index $name 0]]
        # split into nodes / model / params: params contain '='
        set pos {}
        set params {}
        foreach tok [lrange $toks 1 end] {
            if {[string first = $tok] >= 0} { lappend params $tok } elseif {[string index $tok 0] eq "\$"} {
                # other CDL $ annotations (e.g. $SUB=) are dropped
            } else { lappend pos $tok }
        }
        set model [string tolower [lindex $pos end]]
        set nodes [lrange $pos 0 end-1]
        if {$model eq "ptap1" || $model eq "ntap1"} {
            # kit: .subckt ptap1 1 2 with params R w l only (A/P from the LVS netlist are not
            # accepted by it), default R = the kit's value
            if {[llength $nodes] != 2} { error "cdl2spice: $name ($model) needs 2 nodes: $t" }
            set keep [lsearch -all -inline -regexp $params {(?i)^(r|w|l)=}]
            lappend out "* cdl2spice: $t"
            lappend out "X$name [join $nodes] [lindex $pos end] [join $keep]"
            continue
        }
        switch -- $letter {
            q {
                if {[string match npn13g2* $model]} {
                    if {[llength $nodes] != 4} { error "cdl2spice: $name needs 4 nodes (C B E SUB): $t" }
                    lappend out "X$name [join $nodes] [lindex $pos end] [join $params]"
                    continue
                }
            }
            r {
                if {$model in $two_term_res} {
                    if {[llength $nodes] == 2} { lappend nodes $rbody }
                    if {[llength $nodes] != 3} { error "cdl2spice: $name bad node count: $t" }
                    lappend out "X$name [join $nodes] [lindex $pos end] [join $params]"
                    continue
                }
            }
        }
        lappend out $line
    }
    return [join $out "\n"]
}

# list of npn instances in the first .subckt: {inst c b e sub nx}
proc cdl2spice::npn_list {text} {
    set res {}
    foreach line [logical_lines $text] {
        set toks [regexp -all -inline {\S+} [string trim $line]]
        if {![llength $toks]} continue
        set l [string tolower [string index [lindex $toks 0] 0]]
        if {$l ne "x" && $l ne "q"} continue
        set pos {}; set nx 1
        foreach tok [lrange $toks 1 end] {
            if {[regexp -nocase {^nx=(.*)$} $tok -> v]} { set nx $v } elseif {[string first = $tok] < 0} { lappend pos $tok }
        }
        if {[string match -nocase npn13g2* [lindex $pos end]] && [llength $pos] >= 5} {
            set inst [lindex $toks 0]
            if {$l eq "q"} { set inst X$inst }
            lappend res [list $inst {*}[lrange $pos 0 3] $nx]
        }
    }
    return $res
}

# Hierarchical npn13G2 discovery for a converted netlist (X form), e.g. a Magic extraction where
# the devices sit inside device subckts. Returns {path cvec bvec evec nx} per device, where path is
# the ngspice instance path below the top instance (e.g. xdut.xqd1.xnpn13g2_base_0.x0) and the
# *vec are ngspice vector names ("" for ground). pinvec: dict top-pin(upper case) -> vector.
proc cdl2spice::npn_hier {text top topinst pinvec} {
    set subs [dict create]
    set cur ""
    foreach line [logical_lines $text] {
        set toks [regexp -all -inline {\S+} [string trim $line]]
        if {![llength $toks] || [string index [lindex $toks 0] 0] eq "*"} continue
        set k [string tolower [lindex $toks 0]]
        if {$k eq ".subckt"} {
            set cur [string tolower [lindex $toks 1]]
            dict set subs $cur pins [lmap p [lrange $toks 2 end] {expr {[string first = $p] < 0 ? $p : [continue]}}]
            dict set subs $cur insts {}
            continue
        }
        if {[string match .ends* $k]} { set cur ""; continue }
        if {$cur eq "" || [string index $k 0] ne "x"} continue
        set pos {}; set nx 1
        foreach tok [lrange $toks 1 end] {
            if {[regexp -nocase {^nx=(.*)$} $tok -> v]} { set nx $v } elseif {[string first = $tok] < 0} { lappend pos $tok }
        }
        dict with subs $cur { lappend insts [list [lindex $toks 0] [lrange $pos 0 end-1] [string tolower [lindex $pos end]] $nx] }
    }
    set top [string tolower $top]
    if {![dict exists $subs $top]} { error "no .subckt $top" }
    set map [dict create]
    foreach p [dict get $subs $top pins] { dict set map $p [dict get $pinvec [string toupper $p]] }
    set res {}
    npn_walk $subs $top $topinst $map res
    return $res
}
proc cdl2spice::npn_walk {subs sub path map resvar} {
    upvar $resvar res
    set node [list apply {{map path n} {
        if {[dict exists $map $n]} { return [dict get $map $n] }
        if {$n eq "0" || [string equal -nocase $n gnd]} { return "" }
        return "v([string tolower $path.$n])"
    }}]
    foreach i [dict get $subs $sub insts] {
        lassign $i name nodes model nx
        set ipath [string tolower $path.$name]
        if {$model in {npn13g2 npn13g2l npn13g2v} && [llength $nodes] >= 3} {
            lappend res [list $ipath {*}[lmap n [lrange $nodes 0 2] {{*}$node $map $path $n}] $nx]
        } elseif {[dict exists $subs $model]} {
            set pins [dict get $subs $model pins]
            if {[llength $pins] != [llength $nodes]} { error "instance $name of $model: [llength $nodes] nodes for [llength $pins] pins" }
            set m [dict create]
            foreach p $pins n $nodes { dict set m $p [{*}$node $map $path $n] }
            npn_walk $subs $model $ipath $m res
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} { puts stderr "usage: tclsh cdl2spice.tcl in.cdl out.spice ?-rbody NET?"; exit 2 }
    lassign $argv in outf
    set rbody VEE
    if {[lindex $argv 2] eq "-rbody"} { set rbody [lindex $argv 3] }
    if {![file readable $in]} { puts stderr "cdl2spice: cannot read $in"; exit 2 }
    set f [open $in]; set txt [read $f]; close $f
    set f [open $outf w]; puts $f [cdl2spice::convert $txt $rbody]; close $f
}

# A small Liberty reader (enough for the library's own files): lib::parse text -> group
# group = dict {type T args {..} attrs {name value ...} groups {group ...}}
#   simple attribute  "k : v ;"        -> attrs k v (quotes removed)
#   complex attribute "k (a, b, ...) ;" -> attrs k {a b ...}
namespace eval lib {}

proc lib::tokens {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    return [regexp -all -inline {"[^"]*"|[A-Za-z0-9_.!+\-\[\]]+|[(){}:;,]} $text]
}
proc lib::parse {text} {
    set toks [tokens $text]
    set i 0
    set g [stmt $toks i]
    return $g
}
proc lib::unq {t} { if {[string index $t 0] eq "\""} { return [string range $t 1 end-1] }; return $t }
# parse one statement at index i (by name); returns {attr k v} or a group
proc lib::stmt {toks iv} {
    upvar $iv i
    set name [lindex $toks $i]; incr i
    set t [lindex $toks $i]
    if {$t eq ":"} {
        incr i
        set v {}
        while {[lindex $toks $i] ne ";"} { lappend v [unq [lindex $toks $i]]; incr i; if {$i > [llength $toks]} { error "unterminated attribute $name" } }
        incr i
        return [list attr $name [join $v " "]]
    }
    if {$t ne "("} { error "liberty: expected ( or : after $name, got '$t'" }
    incr i
    set args {}
    while {[lindex $toks $i] ne ")"} {
        set a [lindex $toks $i]
        if {$a ne ","} { lappend args [unq $a] }
        incr i
        if {$i > [llength $toks]} { error "unterminated ( after $name" }
    }
    incr i
    if {[lindex $toks $i] eq ";"} { incr i; return [list attr $name $args] }
    if {[lindex $toks $i] ne "\{"} { return [list attr $name $args] }
    incr i
    set attrs {}; set groups {}
    while {[lindex $toks $i] ne "\}"} {
        if {$i >= [llength $toks]} { error "unterminated group $name" }
        set s [stmt $toks i]
        if {[lindex $s 0] eq "attr"} { lappend attrs [lindex $s 1] [lindex $s 2] } else { lappend groups $s }
    }
    incr i
    return [dict create type $name args $args attrs $attrs groups $groups]
}
proc lib::read {file} { set fh [open $file]; set t [::read $fh]; close $fh; return [parse $t] }
proc lib::attr {g k {def ""}} {
    set a [dict get $g attrs]
    set i [lsearch -exact [lmap {x y} $a {set x}] $k]
    if {$i < 0} { return $def }
    return [lindex $a [expr {2*$i+1}]]
}
proc lib::sub {g type {name *}} {
    set r {}
    foreach c [dict get $g groups] { if {[dict get $c type] eq $type && [string match $name [lindex [dict get $c args] 0]]} { lappend r $c } }
    return $r
}
proc lib::cell {L name} {
    set c [sub $L cell $name]
    if {![llength $c]} { error "no cell $name in library [lindex [dict get $L args] 0]" }
    return [lindex $c 0]
}
proc lib::pin {cell name} {
    set p [sub $cell pin $name]
    if {![llength $p]} { error "no pin $name" }
    return [lindex $p 0]
}
# timing groups of a pin matching related pin (and timing_type glob)
proc lib::timings {pin rel {type *}} {
    set r {}
    foreach t [sub $pin timing] {
        if {[attr $t related_pin] eq $rel && [string match $type [attr $t timing_type combinational]]} { lappend r $t }
    }
    return $r
}
# table of a timing group as a matrix (list of rows of numbers)
proc lib::table {t name} {
    set g [sub $t $name]
    if {![llength $g]} { error "no $name table" }
    set v [attr [lindex $g 0] values]
    return [lmap row $v {lmap x [split $row ,] {string trim $x}}]
}
proc lib::template_index {L tpl k} {
    foreach g [sub $L lu_table_template $tpl] { return [lmap x [split [lindex [attr $g $k] 0] ,] {string trim $x}] }
    error "no lu_table_template $tpl"
}

# A small Liberty reader (the library's own files and the kit's): lib::parse text -> group
# group = dict {type T args {..} attrs {name value ...} groups {group ...}}
#   simple attribute  "k : v ;"        -> attrs k v (quotes removed)
#   complex attribute "k (a, b, ...) ;" -> attrs k {a b ...}
# It reads the whole text or refuses it: a character that is no part of Liberty, a statement that
# is neither an attribute nor a group, a missing ";" or "}", or text after the library group is an
# error that names the line (lib::read adds the file). A reader that skipped what it cannot read
# would judge a cut or garbled file by the part it understood.
namespace eval lib {
    variable lines {}   ;# line number of each token of the text being parsed
}

# Tokens of a Liberty text, comments and line continuations removed; sets lib::lines (the line of
# each token). A character outside every token (what no Liberty statement holds) is an error.
# Tokens: a comment, a quoted string (it may run on over a backslash-newline), a line continuation,
# a bus range name (A[5:0]), a word, a punctuation mark; anything else is one character no
# Liberty statement holds.
proc lib::tokens {text} {
    variable lines
    set toks {}; set lines {}
    set re {/\*(?:[^*]|\*+[^*/])*\*+/|"(?:[^"\\\n]|\\.|\\\n)*"|\\[ \t\r]*\n|[A-Za-z0-9_.!+\-]*\[[0-9]+:[0-9]+\]|[A-Za-z0-9_.!+\-\[\]]+|[(){}:;,]|\S}
    # newline offsets, to give each token its line
    set nl [regexp -all -inline -indices {\n} $text]
    set k 0; set nnl [llength $nl]
    foreach ix [regexp -all -inline -indices $re $text] {
        lassign $ix a b
        while {$k < $nnl && [lindex $nl $k 0] < $a} { incr k }
        set n [expr {$k+1}]
        set t [string range $text $a $b]
        set c [string index $t 0]
        if {$c eq "/" && [string index $t 1] eq "*"} continue
        if {$c eq "\\" && [string length $t] > 1} continue
        if {[string length $t] == 1 && ![regexp {[A-Za-z0-9_.!+\-\[\](){}:;,]} $t]} {
            set from [expr {$k ? [lindex $nl [expr {$k-1}] 0]+1 : 0}]
            set to [expr {$k < $nnl ? [lindex $nl $k 0]-1 : "end"}]
            set what [expr {$t eq "/" && [string index $text [expr {$a+1}]] eq "*" ? "an unterminated /* comment" : "'$t', no part of a Liberty statement"}]
            error "line $n: cannot parse '[string trim [string range $text $from $to]]' ($what)"
        }
        lappend toks $t; lappend lines $n
    }
    return $toks
}
# line of token i (the last line for a position past the end)
proc lib::line {i} {
    variable lines
    if {$i >= [llength $lines]} { return "[lindex $lines end] (end of file)" }
    return [lindex $lines $i]
}
proc lib::parse {text} {
    set toks [tokens $text]
    if {![llength $toks]} { error "no Liberty statement (an empty file)" }
    set i 0
    set g [stmt $toks i]
    if {[lindex $g 0] eq "attr" || [dict get $g type] ne "library"} { error "line 1: the file does not start with a library group" }
    if {$i < [llength $toks]} { error "line [line $i]: text after the end of the library group ('[lindex $toks $i]')" }
    return $g
}
# a quoted string's text (a backslash-newline inside it continues the line)
proc lib::unq {t} {
    if {[string index $t 0] eq "\""} { return [regsub -all {\\\n} [string range $t 1 end-1] ""] }
    return $t
}
# a name, value or argument: a word or a quoted string, never punctuation
proc lib::word {t} { return [expr {$t ne "" && ![regexp {^[(){}:;,]$} $t]}] }
# the end of an attribute statement at index i: a ";" (consumed), or the end of the statement's line
# (the next statement starts on a later line, or the group or file ends); anything else on the same
# line is an error
proc lib::closed {toks iv what} {
    upvar $iv i
    set t [lindex $toks $i]
    if {$t eq ";"} { incr i; return }
    if {$i >= [llength $toks] || $t eq "\}" || [line $i] ne [line [expr {$i-1}]]} return
    error "line [line $i]: $what is followed by '$t' on its line, not by ';'"
}
# parse one statement at index i (by name); returns {attr k v} or a group
proc lib::stmt {toks iv} {
    upvar $iv i
    set n [llength $toks]
    set name [lindex $toks $i]
    if {![word $name]} { error "line [line $i]: expected an attribute or group name, got '$name'" }
    incr i
    set t [lindex $toks $i]
    if {$t eq ":"} {
        # simple attribute: one value, closed by ";" or by the end of its line (as OpenSTA reads
        # the kit's own libraries, some of which leave the ";" out)
        incr i
        set v [lindex $toks $i]
        if {![word $v]} { error "line [line $i]: attribute $name has no value" }
        incr i
        closed $toks i "attribute $name : $v"
        return [list attr $name [unq $v]]
    }
    if {$t ne "("} { error "line [line $i]: expected ( or : after $name, got '$t'" }
    incr i
    set args {}
    set comma 1
    while {[lindex $toks $i] ne ")"} {
        if {$i >= $n} { error "line [line $i]: unterminated ( after $name (cut short?)" }
        set a [lindex $toks $i]
        if {$a eq ","} {
            if {$comma} { error "line [line $i]: empty argument of $name" }
            set comma 1
        } elseif {[word $a] && $comma} {
            lappend args [unq $a]; set comma 0
        } else {
            error "line [line $i]: bad argument '$a' of $name"
        }
        incr i
    }
    incr i
    if {[lindex $toks $i] ne "\{"} { closed $toks i "$name ([join $args {, }])"; return [list attr $name $args] }
    incr i
    set attrs {}; set groups {}
    while {[lindex $toks $i] ne "\}"} {
        if {$i >= $n} { error "line [line $i]: the file ends inside the group $name ([join $args {, }]) (cut short?)" }
        set s [stmt $toks i]
        if {[lindex $s 0] eq "attr"} { lappend attrs [lindex $s 1] [lindex $s 2] } else { lappend groups $s }
    }
    incr i
    return [dict create type $name args $args attrs $attrs groups $groups]
}
# the library of a file; an error names the file and the line
proc lib::read {file} {
    if {![file isfile $file] || ![file readable $file]} { error "$file: no such Liberty file" }
    set fh [open $file]; set t [::read $fh]; close $fh
    if {[catch {parse $t} g]} { error "$file: $g" }
    return $g
}
proc lib::attr {g k {def ""}} {
    set a [dict get $g attrs]
    set i [lsearch -exact [lmap {x y} $a {set x}] $k]
    if {$i < 0} { return $def }
    return [lindex $a [expr {2*$i+1}]]
}
# an attribute that must be there
proc lib::need {g k} {
    set a [dict get $g attrs]
    set i [lsearch -exact [lmap {x y} $a {set x}] $k]
    if {$i < 0} { error "[dict get $g type] ([join [dict get $g args] {, }]) has no $k" }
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
    if {![llength $p]} { error "no pin $name in cell [lindex [dict get $cell args] 0]" }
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
# numbers of a comma-separated list ("1, 2.5, 3"); what: where it is, for the error
proc lib::numbers {s what} {
    set r [lmap x [split $s ,] {string trim $x}]
    if {![llength $r]} { error "$what is empty" }
    foreach x $r { if {![string is double -strict $x]} { error "$what holds '$x', not a number" } }
    return $r
}
# table of a timing group as a matrix (list of rows of numbers); a table without values, a value that
# is not a number or rows of unequal length are errors, never an empty or short table
proc lib::table {t name} {
    set g [sub $t $name]
    if {![llength $g]} { error "no $name table" }
    set v [attr [lindex $g 0] values]
    if {![llength $v]} { error "the $name table has no values" }
    set rows [lmap row $v {numbers $row "a row of the $name table"}]
    foreach row $rows { if {[llength $row] != [llength [lindex $rows 0]]} { error "the rows of the $name table differ in length" } }
    return $rows
}
proc lib::template_index {L tpl k} {
    foreach g [sub $L lu_table_template $tpl] {
        set v [attr $g $k]
        if {[llength $v] != 1} { error "lu_table_template $tpl has no $k" }
        return [numbers [lindex $v 0] "$k of lu_table_template $tpl"]
    }
    error "no lu_table_template $tpl"
}

#!/usr/bin/env tclsh
# flow/unmet.tcl -- the one list of unmet figures: every target of flow/targets.tcl measured
# against the post-layout results, each one not met written as a row of the list.
#   tclsh flow/unmet.tcl [-build build] [-cells cells] [-targets flow/targets.tcl] [-out reports/unmet.md]
# Prints the list; exit 0. A target whose cell has no results yet (not built, or not simulated in
# this build) is a row ("not measured"): a target is met only by a measured figure.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow common.tcl]
array set opt [list -build [file join $root build] -cells [file join $root cells] -targets [file join $root flow targets.tcl] -out ""]
foreach {k v} $argv {
    if {![info exists opt($k)]} { ulx::die "unmet: unknown option $k" }
    set opt($k) $v
}
if {![file readable $opt(-targets)]} { ulx::die "unmet: no targets file $opt(-targets)" }

# ---- the measured figures
# A results file that exists but cannot be read, or lacks its runs, is an error naming it: read as
# "not measured" it would hide a broken run behind an ordinary row.
proc read_results {f} {
    if {[catch {ulx::read_json $f} r] || [catch {dict get $r runs} runs]} {
        ulx::die "unmet: $f cannot be read as a results record: [lindex [split $r \n] 0]"
    }
    foreach run $runs {
        foreach k {corner temp_c} {
            if {[catch {dict exists $run $k} has] || !$has} { ulx::die "unmet: $f: a run without '$k'" }
        }
    }
    return $r
}
proc results {cell} {
    set f [file join $::opt(-build) $cell results.json]
    if {![file exists $f]} { return "" }
    return [read_results $f]
}
proc run_of {r corner temp} {
    foreach run [dict get $r runs] {
        if {[dict get $run corner] eq $corner && [dict get $run temp_c] == $temp} { return $run }
    }
    return ""
}
# {value unit} of a cell's rate at a load, "" when not measured
proc rate_of {cell corner temp load} {
    set r [results $cell]
    if {$r eq ""} { return "" }
    set run [run_of $r $corner $temp]
    if {$run eq ""} { return "" }
    foreach {k u} [list toggle_${load}_ghz GHz data_rate_${load}_gbps Gb/s] {
        if {[dict exists $run $k] && [dict get $run $k] ne "null"} { return [list [dict get $run $k] $u] }
    }
    return ""
}
set rows {}
proc row {figure target measured where why} { lappend ::rows [list $figure $target $measured $where $why] }
proc where {cell corner temp load} {
    return "build/$cell/results.json, $corner $temp C, load $load (bench/run_cell.tcl)"
}
proc loadname {l} { return [dict get {fo1 "fan-out of one" 2f "2 fF"} $l] }

proc rate {cell corner temp load min unit why} {
    set m [rate_of $cell $corner $temp $load]
    set fig "$cell rate, $corner $temp C, [loadname $load]"
    if {$m eq ""} {
        set what [expr {![file isdirectory [file join $::opt(-cells) $cell]] ? "not built" : [ulx::is_tree [file join $::opt(-cells) $cell]] ? "not simulated: no bench for a tree yet" : "not measured in this build"}]
        row $fig ">= $min $unit" $what [where $cell $corner $temp $load] $why
        return
    }
    lassign $m v u
    if {$v < $min} { row $fig ">= $min $unit" [format "%.1f %s" $v $u] [where $cell $corner $temp $load] $why }
}
proc ratio {a b corner temp load min why} {
    set ma [rate_of $a $corner $temp $load]; set mb [rate_of $b $corner $temp $load]
    set fig "$a / $b rate, $corner $temp C, [loadname $load]"
    if {$ma eq "" || $mb eq ""} { row $fig ">= $min x" "not measured in this build" "[where $a $corner $temp $load]; $b" $why; return }
    set v [expr {[lindex $ma 0] / [lindex $mb 0]}]
    if {$v < $min} { row $fig ">= $min x" [format "%.2f x (%.1f / %.1f %s)" $v [lindex $ma 0] [lindex $mb 0] [lindex $ma 1]] "[where $a $corner $temp $load]; $b" $why }
}
# the cell's npn13G2 names as the bench reports them (X<inst>.<k>), from its extraction
proc npn_names {cell} {
    set f [file join $::opt(-build) $cell $cell.pex.spice]
    if {![file readable $f]} { return "" }
    set fh [open $f]; set t [read $fh]; close $fh
    return [lmap {- n} [regexp -all -inline -line {^(X\S+)\s+\S+\s+\S+\s+\S+\s+\S+\s+npn13G2\M} $t] {string toupper $n}]
}
proc noexception {cell pattern what why} {
    set fig "$cell: $what"
    set pf [file join $::opt(-cells) $cell params.tcl]
    set names [npn_names $cell]
    if {![file readable $pf] || ![llength $names]} { row $fig "no device of $pattern under the BVCEO exception" "not measured in this build" "build/$cell/$cell.pex.spice" $why; return }
    namespace eval ::PX {}
    namespace eval ::PX [list source $pf]
    set re [expr {[info exists ::PX::bvceo_exception_re] ? $::PX::bvceo_exception_re : ""}]
    namespace delete ::PX
    set covered [lmap n $names {expr {[regexp -- $pattern $n] && $re ne "" && [regexp -- $re $n] ? $n : [continue]}}]
    if {![llength $covered]} return
    set vx ""
    set r [results $cell]
    if {$r ne ""} {
        foreach run [dict get $r runs] {
            if {![dict get $run checked] || ![dict exists $run exception_vce_dev]} continue
            if {[regexp -- $pattern [dict get $run exception_vce_dev]] && ($vx eq "" || [dict get $run exception_vce_max_v] > $vx)} { set vx [dict get $run exception_vce_max_v] }
        }
    }
    set m "[llength $covered] devices under the exception"
    if {$vx ne ""} { append m [format ", Vce up to %.3f V > BVCEO 1.4 V" $vx] }
    row $fig "no device of $pattern under the BVCEO exception" $m "cells/$cell/params.tcl, build/$cell/results.json" $why
}
# notbuilt <figure> <target> <where> <why>: a part of the request that is not built yet (always a row)
proc notbuilt {figure target where why} { row $figure $target "not built" $where $why }
# known <figure> <target> <measured> <where> <why>: a fault found and measured, not yet fixed (a row
# until the target line is taken out of flow/targets.tcl with the fix)
proc known {figure target measured where why} { row $figure $target $measured $where $why }
# citime <cores> <max_s> <why>: the latest `make test` measured on that many cores (a committed
# measurement, reports/ci_time.csv: date,commit,cores,make_test_s,passed,failed) within max_s
proc citime {cores max why} {
    set f [file join [file dirname $::opt(-targets)] .. reports ci_time.csv]
    if {[info exists ::env(ULX_CI_TIME)]} { set f $::env(ULX_CI_TIME) }
    set fig "make test on $cores cores"
    set last ""
    foreach row [read_ci_time $f] { if {[lindex $row 2] == $cores} { set last $row } }
    if {$last eq ""} { row $fig "<= [expr {$max/60}] min" "not measured" "reports/ci_time.csv" $why; return }
    lassign $last date commit - secs passed failed
    if {$secs > $max || $failed != 0} {
        row $fig "<= [expr {$max/60}] min" [format "%.1f min (%s passed, %s failed; %s, %s)" [expr {$secs/60.0}] $passed $failed $commit $date] "reports/ci_time.csv (taskset -c 0,1)" $why
    }
}
# The committed CI-time measurements, each row {date commit cores make_test_s passed failed}. The
# file is committed: a missing file, another header or a row that does not parse is an error naming
# the file and line, never "not measured" and never a row skipped.
proc read_ci_time {f} {
    set head date,commit,cores,make_test_s,passed,failed
    if {![file isfile $f]} { ulx::die "unmet: no CI-time record $f" }
    set fh [open $f]; set lines [split [string trimright [read $fh] \n] \n]; close $fh
    if {[lindex $lines 0] ne $head} { ulx::die "unmet: $f line 1: header '[lindex $lines 0]', expected '$head'" }
    set rows {}
    set n 1
    foreach l [lrange $lines 1 end] {
        incr n
        set r [split $l ,]
        lassign $r date commit cores secs passed failed
        if {[llength $r] != 6 || ![regexp {^\d{4}-\d\d-\d\d$} $date] || ![regexp {^[0-9a-f]{7,40}$} $commit]
            || ![string is entier -strict $cores] || ![string is double -strict $secs]
            || ![string is entier -strict $passed] || ![string is entier -strict $failed]} {
            ulx::die "unmet: $f line $n cannot be read (date,commit,cores,make_test_s,passed,failed): '$l'"
        }
        lappend rows $r
    }
    return $rows
}
# chain <corner> <temp_c> first|chain <min> <why>: the divider chain of library cells
# (bench/chain.tcl, build/chain/results.json): the input clock its first stage toggles to (first) or
# every stage divides at (chain), GHz
proc chain {corner temp fig min why} {
    set f [file join $::opt(-build) chain results.json]
    set what [dict get {first "first stage's toggle rate" chain "clock the chain divides"} $fig]
    set figure "divider chain: $what, $corner $temp C"
    set v ""
    if {[file exists $f]} {
        set r [read_results $f]
        foreach run [dict get $r runs] {
            if {[dict get $run corner] ne $corner || [dict get $run temp_c] != $temp} continue
            if {![dict exists $run ${fig}_ghz]} { ulx::die "unmet: $f: the $corner $temp C run has no '${fig}_ghz'" }
            if {[dict get $run ${fig}_ghz] ne "null"} { set v [dict get $run ${fig}_ghz] }
        }
    }
    if {$v eq ""} { row $figure ">= $min GHz" "not measured in this build" "build/chain/results.json (make chain)" $why; return }
    if {$v < $min} { row $figure ">= $min GHz" [format "%.1f GHz" $v] "build/chain/results.json, $corner $temp C (bench/chain.tcl)" $why }
}
source $opt(-targets)

# ---- the list
set md "# Unmet figures\n\nGenerated by \`flow/unmet.tcl\` from \`flow/targets.tcl\` and the post-layout results; \`make test\` prints it\nat its end and \`make release\` refuses while it holds a row.\n\n"
if {![llength $rows]} {
    append md "No row: every target is met.\n"
} else {
    append md "| figure | target | measured | where | what limits it |\n|---|---|---|---|---|\n"
    foreach r $rows { append md "| [join $r { | }] |\n" }
}
# the closing line: flow/release.tcl counts the rows against it, so a list cut short is no empty list,
# and the CRC-32 of every line above it, so a line garbled or dropped by hand is no list either
append md \n
append md "End of list: [llength $rows] row(s); crc32 [format %08x [zlib crc32 [encoding convertto utf-8 $md]]] of the lines above.\n"
if {$opt(-out) ne ""} {
    file mkdir [file dirname $opt(-out)]
    set fh [open $opt(-out).part w]; fconfigure $fh -encoding utf-8; puts -nonewline $fh $md; close $fh
    file rename -force $opt(-out).part $opt(-out)
}
puts -nonewline $md
puts "unmet: [llength $rows] row(s)"

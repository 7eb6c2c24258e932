# Shared helpers for the batch Tcl flow (tclsh side).
namespace eval ulx {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "/opt/eda/bin/python"}]
    if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
}

proc ulx::die {msg} { puts stderr "error: $msg"; exit 2 }
source [file join $ulx::root flow cell_kind.tcl]

# Stops with "nokit" when a kit deck or KLayout's Python is missing: a run without them must not
# end in a verdict-less "wrote no report".
proc ulx::require_deck {deck} {
    if {$::env(PDK_ROOT) eq ""} { ulx::die "nokit: PDK_ROOT is set but empty" }
    if {![file isfile $deck]} { ulx::die "nokit: no kit deck $deck (PDK_ROOT=$::env(PDK_ROOT))" }
    if {![file executable $ulx::python] || [file isdirectory $ulx::python]} {
        ulx::die "nokit: PYTHON_EXE $ulx::python (KLayout's Python, runs the kit decks) is not executable"
    }
}

proc ulx::cores {} {
    if {[catch {exec nproc} n]} { return 1 }
    return $n
}

# Runs the kit's KLayout DRC deck on one GDS (--no_density: density is a chip-level rule; nothing
# else is waived or disabled) with its reports in rundir; returns the wall time in seconds.
# The caller judges the report's items; this proc dies unless the run is whole (ulx::drc_run_whole):
# run_drc.py runs each rule table in a KLayout process of its own, logs a table that crashed as
# "generated an exception" and goes on to merge what the others wrote, so neither "a report exists"
# nor its exit status alone says that every table ran.
# mp: run_drc.py's --mp, its worker processes (default: the cores this process may use).
proc ulx::run_kit_drc {gds top rundir {mp ""}} {
    if {$mp eq ""} { set mp [ulx::cores] }
    file delete -force $rundir
    file mkdir $rundir
    set deck [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc run_drc.py]
    ulx::require_deck $deck
    set t0 [clock milliseconds]
    set rc [catch {exec $ulx::python $deck --path=[file normalize $gds] --topcell=$top \
        --run_dir=$rundir --no_density --mp=$mp >& [file join $rundir run.log]} err opts]
    set status [expr {$rc ? [ulx::exit_status $opts $err] : 0}]
    set secs [expr {([clock milliseconds]-$t0)/1000.0}]
    ulx::drc_run_whole $rundir $status
    return $secs
}

# The exit status of a failed exec: the child's code, or "killed by <signal>" / the error text.
proc ulx::exit_status {opts err} {
    set ec [dict get $opts -errorcode]
    switch -- [lindex $ec 0] {
        CHILDSTATUS { return [lindex $ec 2] }
        CHILDKILLED { return "killed by [lindex $ec 2]" }
        default     { return "not run: [lindex [split $err \n] 0]" }
    }
}

# Dies, naming the run folder and the reason, unless a run_drc.py run ended whole:
# - it reached its end ("Total DRC Run time") and no table "generated an exception";
# - its exit status agrees with its own verdict: 0 with "Check Passed", 1 with "Violations were
#   detected" (any other status, or 1 without that line, is a crash, not a verdict);
# - every rule table's KLayout log says that table "completed" (a table killed part way does not);
# - it left exactly one report database, and that one is whole XML (ends </report-database>).
proc ulx::drc_run_whole {rundir status} {
    set logf [file join $rundir run.log]
    set why ""
    set log ""
    if {[file readable $logf]} { set fh [open $logf]; set log [read $fh]; close $fh }
    set tables [lsearch -all -inline -not -regexp [glob -nocomplain -directory $rundir -tails *.log] {^(run|drc_run_.*)\.log$}]
    set dbs [glob -nocomplain -directory $rundir *.lyrdb]
    if {![string is entier -strict $status] || $status ni {0 1}} {
        set why "run_drc.py ended with status $status"
    } elseif {[regexp -line {^.*generated an exception.*$} $log line]} {
        set why "a rule table crashed: [string trim $line]"
    } elseif {![string match "*Total DRC Run time*" $log]} {
        set why "run_drc.py did not reach its end (no 'Total DRC Run time' in run.log)"
    } elseif {$status == 0 && ![string match "*DRC Check Passed*" $log]} {
        set why "run_drc.py ended with status 0 but logged no 'DRC Check Passed'"
    } elseif {$status == 1 && ![string match "*Violations were detected*" $log]} {
        set why "run_drc.py ended with status 1 and logged no violations: a failure, not a verdict"
    } elseif {![llength $tables]} {
        set why "no rule table's KLayout log in the run folder"
    } elseif {[llength $dbs] != 1} {
        set why "[llength $dbs] report databases (.lyrdb), expected the one merged report"
    } else {
        foreach t [lsort $tables] {
            set fh [open [file join $rundir $t]]; set tl [read $fh]; close $fh
            if {![regexp {KLayout DRC run for .* completed in} $tl]} { set why "rule table log $t does not say the table completed"; break }
        }
        if {$why eq ""} {
            set fh [open [lindex $dbs 0]]; set xml [string trimright [read $fh]]; close $fh
            if {![string match "*</report-database>" $xml]} { set why "report [file tail [lindex $dbs 0]] is cut short (no closing </report-database>)" }
        }
    }
    if {$why ne ""} {
        set tail [join [lrange [split [string trimright [regsub -all -line {^.*Memory Usage.*\n} $log {}]] \n] end-5 end] "\n  "]
        ulx::die "drc: the kit DRC run in $rundir is no verdict: $why\n  run.log ends:\n  $tail"
    }
}

# Each DRC item of KLayout report databases with where it lies in the top cell: a list of
# {category {box ...}}, a box {x1 y1 x2 y2} (um) per placement of the cell the item is reported in.
# (flow/lyrdb_markers.py reads the report with KLayout's own rdb reader: a deep-mode report gives
# items in cell-local coordinates, mapped up the cells' references.)
proc ulx::lyrdb_markers {files} {
    if {[catch {exec $ulx::python [file join $ulx::root flow lyrdb_markers.py] {*}$files} out]} {
        ulx::die "reading DRC marker positions: $out"
    }
    return [split [string trim $out] \n]
}

# Count DRC items per category in KLayout report databases.
proc ulx::lyrdb_counts {files} {
    set counts [dict create]
    foreach f $files {
        set fh [open $f]; set xml [read $fh]; close $fh
        # Items are <item> ... <category>'name'</category> ...; an item whose category is not
        # parsed still counts, as "unparsed"
        # a report without its items section, or cut short, is no count (never zero errors)
        set at [string first "<items>" $xml]
        if {$at < 0 || ![string match "*</report-database>" [string trimright $xml]]} {
            ulx::die "drc: report $f has no whole <items> section (cut short or no KLayout report database)"
        }
        set items [string range $xml $at end]
        set cats [regexp -all -inline {<category>'?([^<']*)'?</category>} $items]
        foreach {- cat} $cats { dict incr counts $cat }
        set missing [expr {[regexp -all {<item>} $xml] - [llength $cats]/2}]
        if {$missing > 0} { dict incr counts unparsed $missing }
    }
    return $counts
}

source [file join $ulx::root flow atomic.tcl]
package require json
package require json::write

# A dict of scalars (numbers stay numbers) -> JSON object text.
proc ulx::json_object {d} {
    set args {}
    dict for {k v} $d {
        if {[string is double -strict $v] || $v in {true false null}} {
            lappend args $k $v
        } elseif {[string index $v 0] in {\{ \[}} {
            lappend args $k $v
        } else {
            lappend args $k [json::write string $v]
        }
    }
    return [json::write object {*}$args]
}

# written whole or not at all (flow/atomic.tcl): a verdict is never half a file
proc ulx::write_json {file d} {
    ulx::write_atomic $file "[ulx::json_object $d]\n"
}

# Reads one whole JSON value, or raises an error naming the file. tcllib's json2dict alone skips
# characters it does not know and ignores whatever follows the first value, so a record with a
# garbage line read as whole; json::validate refuses the stray characters (but takes a value cut
# short), many-json2dict refuses a value cut short and counts the values (exactly one).
proc ulx::read_json {file} {
    set fh [open $file]; set t [read $fh]; close $fh
    if {[catch {json::validate $t} ok] || !$ok} { error "$file: not valid JSON" }
    if {[catch {json::many-json2dict $t} all]} { error "$file: not one whole JSON value: $all" }
    if {[llength $all] != 1} { error "$file: [llength $all] JSON values, not one" }
    return [lindex $all 0]
}

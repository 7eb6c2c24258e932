# Whether a cell of the library is a tree of slices: its params.tcl says `set cell_kind tree`
# (docs/conventions.md "Trees"). Read, not sourced: a slice's params.tcl may source another cell's,
# which a copy of the cell need not hold. Sourced by flow/common.tcl and by the scripts that do not
# source it (flow/check_slice.tcl, flow/sta_check.tcl, the test runners).
namespace eval ulx {}
proc ulx::is_tree {celldir} {
    set pf [file join $celldir params.tcl]
    if {![file readable $pf]} { return 0 }
    set fh [open $pf]; set t [read $fh]; close $fh
    return [regexp -line {^set cell_kind\s+tree\M} $t]
}

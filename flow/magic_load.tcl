# Reading cells of the library in Magic when one layout places others (a tree of slices, the
# abutment array). Sourced by flow/gds.tcl, flow/pex.tcl, flow/lef.tcl, block/lef_magic.tcl (in
# Magic) and flow/abut.tcl (in tclsh: ulx_stage only).
#
# Why a staging folder: every slice keeps its device cells (ulx_npn_nx1, npn13g2_base, ...) in its
# own folder, copies that differ in their timestamp line only. Magic looks for a subcell first in
# its parent's folder, so a tree reads npn13g2_base once from ulx_ecl_demux2/ and again from
# ulx_ecl_div2/, and renames the second ("Cell name conflict", which flow/magic_log.tcl fails):
# the GDS would hold two cells the sources do not. Copied into one folder, each name is one file.
#
# ulx_stage <cells_dir> <cells> <dir>: copies each cell's folder's .mag files into <dir>, and the
# cells each of them places (a "use" line naming a folder of <cells_dir>), recursively. Two files
# of one name must be the same but for their timestamp line; otherwise it stops with an error naming
# both (two different layouts under one name).
proc ulx_uses {mag} {
    set fh [open $mag]; set t [read $fh]; close $fh
    return [lsort -unique [lmap {- u} [regexp -all -line -inline {^use (\S+)\s} $t] {set u}]]
}
# the instance names of the cells of the library a .mag places (a tree's slices)
proc ulx_slice_instances {cdir mag} {
    set fh [open $mag]; set t [read $fh]; close $fh
    set r {}
    foreach {- c i} [regexp -all -line -inline {^use (\S+)\s+(\S+)} $t] {
        if {[file exists [file join $cdir $c $c.mag]]} { lappend r $i }
    }
    return $r
}
proc ulx_mag_body {f} {
    set fh [open $f]; set t [read $fh]; close $fh
    return [regsub -all -line {^timestamp .*$} $t ""]
}
proc ulx_stage {cdir cells dir} {
    file mkdir $dir
    set todo $cells; set done {}; array set from {}
    while {[llength $todo]} {
        set c [lindex $todo 0]; set todo [lrange $todo 1 end]
        if {$c in $done} continue
        lappend done $c
        set src [file join $cdir $c]
        if {![file exists [file join $src $c.mag]]} { error "no [file join $src $c.mag]" }
        foreach f [lsort [glob -directory $src *.mag]] {
            set n [file tail $f]
            if {[info exists from($n)]} {
                if {[ulx_mag_body $f] ne [ulx_mag_body $from($n)]} { error "$from($n) and $f are two different layouts named [file rootname $n]" }
                continue
            }
            set from($n) $f
            file copy -force $f [file join $dir $n]
        }
        foreach u [ulx_uses [file join $src $c.mag]] {
            if {[file exists [file join $cdir $u $u.mag]]} { lappend todo $u }
        }
    }
    return $done
}
# Magic: load <cell> from <cells_dir>: a slice from its own folder; a cell that places other cells
# of the library from a staging folder <stage> holding it and them (ulx_stage).
proc ulx_load {cdir cell {stage ""}} {
    set mag [file join $cdir $cell $cell.mag]
    if {![file exists $mag]} { error "no $mag" }
    set slices [lmap u [ulx_uses $mag] {expr {[file exists [file join $cdir $u $u.mag]] ? $u : [continue]}}]
    if {[llength $slices]} {
        if {$stage eq ""} { set stage [file join [pwd] mag_stage] }
        file delete -force $stage
        ulx_stage $cdir [list $cell] $stage
        addpath $stage
    } else {
        addpath [file join $cdir $cell]
    }
    # batch runs only read the sources, and several (cell views, the test run's background Liberty
    # rebuild) read one .mag at once: a lock taken by one would turn the others' load read-only
    locking disable
    load $cell -dereference
    if {[cellname list self] ne $cell} { error "could not load $cell" }
}

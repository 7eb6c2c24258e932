# DELIBERATE TEST DAMAGE: this script copies the block's outputs that one gate reads into a folder of
# its own and then breaks ONE of them (removes it, or damages it with tests/cases/damage.tcl), so that a
# test can prove the gate fails, naming that input, on an input it cannot judge. It never changes
# build/block (other checks read it) nor anything else the product uses.
# Usage: tclsh tests/cases/gates/block/damaged_copy.tcl <gate> <file> remove|cut|garble|empty <to> ?-from <folder>?
#   gate   route | drc | lvs | sta: which outputs are copied (below)
#   file   the one to break, relative to <to> (e.g. route_drc.rpt, drc_run/*.lyrdb, lib/*.lib: a glob,
#          the first file it matches; "lib/*.lib" remove removes every Liberty of the copy)
#   to     the folder to (re)make; -from the block's outputs (default build/block)
# Each copy keeps its original's modification time, and so does the damaged file: the copy differs
# from the block's outputs only in the one broken file's content.
set root [file dirname [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]]
proc die {m} { puts stderr "damaged_copy: $m"; exit 2 }
if {[llength $argv] ni {4 6}} { die "usage: damaged_copy.tcl <gate> <file> remove|cut|garble|empty <to> ?-from <folder>?" }
lassign $argv gate file how to
set from [file join $root build block]
if {[llength $argv] == 6} {
    if {[lindex $argv 4] ne "-from"} { die "unknown option [lindex $argv 4]" }
    set from [file normalize [lindex $argv 5]]
}
if {$how ni {remove cut garble empty}} { die "unknown damage '$how' (remove, cut, garble, empty)" }
set files [dict create \
    route {pnr.json route_drc.rpt ulx_block.def} \
    drc   {drc.json ulx_block.gds drc_run/*.lyrdb} \
    lvs   {lvs.json ulx_block.gds ulx_block.cdl lvs_run_lvs/*.lvsdb} \
    sta   {sta.json sta.log ulx_block.v ulx_block.sdc ulx_block.spef}]
if {![dict exists $files $gate]} { die "unknown gate '$gate' (route, drc, lvs, sta)" }
set to [file normalize $to]
file delete -force $to
file mkdir $to
# the block's outputs; the STA copy also takes the library's Liberty (lib/*.lib) into <to>/lib
set pairs {}
foreach pat [dict get $files $gate] {
    set got [glob -nocomplain -directory $from $pat]
    if {$got eq ""} { die "no $from/$pat to copy (run make block first)" }
    foreach f $got { lappend pairs $f [file join $to [file dirname $pat] [file tail $f]] }
}
if {$gate eq "sta"} {
    set libs [glob -nocomplain [file join $root lib *.lib]]
    if {$libs eq ""} { die "no Liberty $root/lib/*.lib to copy" }
    foreach f $libs { lappend pairs $f [file join $to lib [file tail $f]] }
}
foreach {src dst} $pairs {
    file mkdir [file dirname $dst]
    file copy -force $src $dst
    file mtime $dst [file mtime $src]
}
set victims [lsort [glob -nocomplain -directory $to $file]]
if {$victims eq ""} { die "no $file among the copied outputs of gate $gate" }
if {$how eq "remove"} {
    foreach v $victims { file delete $v }
    puts "damaged_copy: $to: $gate outputs with [join [lmap v $victims {file tail $v}] { }] removed"
    exit 0
}
set v [lindex $victims 0]
set t [file mtime $v]
file rename -force $v $v.orig
if {[catch {exec tclsh [file join $root tests cases damage.tcl] $how $v.orig $v} out]} { die $out }
file delete $v.orig
file mtime $v $t
puts "damaged_copy: $to: $gate outputs with $out"

# Builds the sizing-loop test case into a CELLS_DIR (device cells from the kit's generators, placed
# by Magic), and damaged copies of its declaration for the bad-input tests.
# Usage: tclsh tests/cases/size/make_case.tcl <outdir>
#   <outdir>/good/ulx_szt            the case as written
#   <outdir>/<twin>/ulx_szt          twins: range (min > max), offgrid (drawn 0.89 not on the grid),
#                                    inst (an instance not in the .mag), nospec (no sizing.tcl)
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]
set out [file normalize [lindex $argv 0]]
if {$out eq ""} { puts stderr "usage: make_case.tcl <outdir>"; exit 2 }
set kit [expr {[info exists env(ULX_KIT)] ? $env(ULX_KIT) : [file join $env(HOME) .cache ulvex sg13g2-magic]}]
set magic [list magic -dnull -noconsole -rcfile [file join $kit ihp-sg13g2.magicrc]]
file delete -force $out
set g [file join $out good ulx_szt]
file mkdir $g
foreach f [glob -directory [file join $here ulx_szt] *] { file copy $f $g }
set env(ULX_OUT) $g
set env(ULX_DEVICES) {{ulx_npn_nx1 sg13g2::npn13g2 {nx 1 l 0.9}}
    {ulx_rppd_w2_l0p89 sg13g2::rppd {w 2 l 0.89 m 1 nx 1 guard 0 vias 0 full_metal 1 bar 1 doports 1}}}
exec {*}$magic [file join $root flow gen_devices.tcl] > [file join $out gen.log] 2>@1
set env(ULX_DIR) $g; set env(ULX_CELL) ulx_szt
exec {*}$magic [file join $root tools draw normalize.tcl] > [file join $out normalize.log] 2>@1
proc twin {name from to} {
    global out g
    set d [file join $out $name ulx_szt]
    file mkdir [file dirname $d]
    file copy $g $d
    set f [file join $d sizing.tcl]
    if {$from eq ""} { file delete $f; return }
    set h [open $f]; set t [read $h]; close $h
    if {[string first $from $t] < 0} { puts stderr "make_case: '$from' not in sizing.tcl"; exit 2 }
    set h [open $f w]; puts -nonewline $h [string map [list $from $to] $t]; close $h
}
twin range   {-range {0.59 1.19 0.03}} {-range {1.19 0.59 0.03}}
twin offgrid {-range {0.59 1.19 0.03}} {-range {0.60 1.20 0.04}}
twin inst    {-inst {QA QB}} {-inst {QA QX}}
twin nospec  "" ""
puts "make_case: $out"

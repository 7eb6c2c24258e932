# The emitter count (Nx) of each npn13G2 a cell places: its .mag uses the kit generator's cells by
# name, ulx_npn_nx<N> (flow/gen_devices.tcl). Read by flow/pex_clean.tcl, which writes Nx into the
# extracted netlist, and by flow/pex_check.tcl, which checks it there.
#
# A tree (ulx_demux4) places no device itself: it places other cells of the library, each a folder
# beside its own (<cells_dir>/<c>/<c>.mag, the rule flow/magic_load.tcl stages them by). Their
# devices are followed down every "use" line, and named by the instance path joined with ".", the
# name Magic's flatten (flow/pex.tcl) gives them: S1.L1_QC1 is the device L1_QC1 of the slice S1.
namespace eval npn_nx {}
# dict instance path -> Nx, of the .mag and every library cell it places (recursively)
proc npn_nx::of_mag {mag {prefix ""} {path {}}} {
    set fh [open $mag]; set t [read $fh]; close $fh
    set cname [file rootname [file tail $mag]]
    # a cell placing itself (through others) would recurse for ever
    if {$cname in $path} { error "npn_nx: $mag places itself through [join $path " -> "]" }
    lappend path $cname
    set cdir [file dirname [file dirname [file normalize $mag]]]
    set r [dict create]
    foreach {- c inst} [regexp -all -inline -line {^use\s+(\S+)\s+(\S+)} $t] {
        if {[regexp {^ulx_npn_nx(\d+)$} $c -> n]} {
            dict set r $prefix$inst $n
        } elseif {[file exists [set sub [file join $cdir $c $c.mag]]]} {
            set r [dict merge $r [of_mag $sub $prefix$inst. $path]]
        }
    }
    return $r
}
# the layout instance of an extracted npn13G2, X<inst>.<k> (flow/pex_clean.tcl names them so)
proc npn_nx::inst {dev} { return [string range $dev 1 [string last . $dev]-1] }

# The emitter count (Nx) of each npn13G2 a cell places: its .mag uses the kit generator's cells by
# name, ulx_npn_nx<N> (flow/gen_devices.tcl). Read by flow/pex_clean.tcl, which writes Nx into the
# extracted netlist, and by flow/pex_check.tcl, which checks it there.
namespace eval npn_nx {}
# dict instance -> Nx
proc npn_nx::of_mag {mag} {
    set fh [open $mag]; set t [read $fh]; close $fh
    set r [dict create]
    foreach {- n inst} [regexp -all -inline -line {^use\s+ulx_npn_nx(\d+)\s+(\S+)} $t] { dict set r $inst $n }
    return $r
}
# the layout instance of an extracted npn13G2, X<inst>.<k> (flow/pex_clean.tcl names them so)
proc npn_nx::inst {dev} { return [string range $dev 1 [string last . $dev]-1] }

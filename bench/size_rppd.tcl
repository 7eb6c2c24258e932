# size_rppd.tcl -- rppd length for a target resistance (kit model, res_typ, 27 C), by simulation.
# Usage: tclsh bench/size_rppd.tcl -w 2 -r 150 ?-corner res_typ?   (w in um, r in ohm)
source [file join [file dirname [file normalize [info script]]] lib.tcl]
array set o {-w 2 -r 150 -corner res_typ}
array set o $argv
set dir [file join $::ulx::repo build size_rppd]
file mkdir $dir
# R(l) is affine in l: simulate two lengths, solve for l
set deck "* rppd sizing\n.lib [ulx::modelfile cornerRES.lib] $o(-corner)\n"
foreach {n l} {1 1 2 3} {
    append deck "V$n n$n 0 0.1\nXR$n n$n 0 0 rppd w=$o(-w)u l=${l}u\n"
}
append deck ".control\nop\nlet r1 = 0.1/(-i(v1))\nlet r2 = 0.1/(-i(v2))\necho RES r1 \$&r1\necho RES r2 \$&r2\n.endc\n.end\n"
set res [ulx::run_sync $dir rppd.sp $deck]
set r1 [dict get $res r1]; set r2 [dict get $res r2]
set slope [expr {($r2-$r1)/2.0}]
set l [expr {1 + ($o(-r)-$r1)/$slope}]
puts [format "rppd w=%gu: R(1u)=%.2f R(3u)=%.2f ohm -> %.2f ohm/um; l for %g ohm = %.3fu" $o(-w) $r1 $r2 $slope $o(-r) $l]

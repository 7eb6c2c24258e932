# tests/kit/gen_devices.tcl -- run inside Magic (batch) with the fixed kit:
#   magic -dnull -noconsole -rcfile $ULX_KIT/ihp-sg13g2.magicrc tests/kit/gen_devices.tcl
# env ULX_OUT: output folder.  Writes one GDS per test cell, and for the
# npn cells also Magic's own extraction (flat ext2spice, LVS and sim forms).
# Every cell is generated in a scratch cell and the generated cell is then
# renamed, so the GDS top cell carries the device ports (C/B/E, R1/R2).

set out $::env(ULX_OUT)
cd $out
file mkdir ext
random seed 12345

proc report_bbox {name} {
    load $name
    select top cell
    set b [box values]
    puts "ULX_BBOX $name [join $b { }]"
}

proc gen {inst gencell name args} {
    load scratch_$name -silent
    box values 0 0 0 0
    magic::gencell $gencell $inst {*}$args
    set g [instance list celldef $inst]
    cellname rename $g $name
    load $name
    report_bbox $name
    gds write $name.gds
    save $name
}

# npn13G2, le = 0.9um (the only legal length), Nx = 1, 2, 4
foreach nx {1 2 4} {
    gen Q1 sg13g2::npn13g2 npn_nx$nx nx $nx l 0.9
}

# rppd, w = 0.5um, two lengths; no guard ring, no vias (terminals on metal1)
gen R1 sg13g2::rppd rppd_w0p5_l2 w 0.5 l 2 guard 0 vias 0
gen R1 sg13g2::rppd rppd_w0p5_l5 w 0.5 l 5 guard 0 vias 0

# ptap1 ring: a p+ tap ring (ptap + ptapc + metal1) with a "sub!" text on
# the comment layer, which the KLayout deck turns into one ptap1 device
# between the ring net (TIE) and the substrate.
proc ring {x0 y0 x1 y1 w type} {
    box values $x0 $y0 $x1 [expr {$y0+$w}]; paint $type
    box values $x0 [expr {$y1-$w}] $x1 $y1; paint $type
    box values $x0 $y0 [expr {$x0+$w}] $y1; paint $type
    box values [expr {$x1-$w}] $y0 $x1 $y1; paint $type
}
load ptap1_ring -silent
units microns
set W 6.0; set H 5.0; set sw 0.36; set cw 0.16
ring 0 0 $W $H $sw ptap
set d [expr {($sw-$cw)/2.0}]
ring $d $d [expr {$W-$d}] [expr {$H-$d}] $cw ptapc
set m [expr {$d-0.05}]
ring $m $m [expr {$W-$m}] [expr {$H-$m}] [expr {$cw+0.1}] m1
box values $m $m [expr {$W-$m}] [expr {$m+$cw+0.1}]
label TIE c m1
port make
box values [expr {$W/2}] [expr {$sw/2}] [expr {$W/2}] [expr {$sw/2}]
label sub! c space
select area label
setlabel sticky 1
setlabel layer comment
select clear
report_bbox ptap1_ring
gds write ptap1_ring.gds
save ptap1_ring

# Magic's own extraction of the npn cells (hierarchical: the device sits
# in npn13g2_base, one instance per emitter).  Note: "ext2spice hierarchy
# off" is not used because Magic 8.3.629 then drops we/le on all but the
# first of the identical flattened devices.
foreach nx {1 2 4} {
    load npn_nx$nx
    select top cell
    extract path ext
    extract all
    ext2spice lvs
    ext2spice -p ext -o ext/npn_nx${nx}_lvs.spice
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice rthresh 0
    ext2spice -p ext -o ext/npn_nx${nx}_sim.spice
}
puts "ULX_GEN_DONE"
quit -noprompt

# Prints a cell's abutment area in um^2 (FIXED_BBOX of its .mag, 0.005 um units).
set mag [lindex $argv 0]
if {![file exists $mag]} { puts stderr "error: no $mag"; exit 2 }
set fh [open $mag]; set t [read $fh]; close $fh
if {![regexp {string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $t -> x1 y1 x2 y2]} { puts stderr "error: no FIXED_BBOX in $mag"; exit 2 }
puts [format %.2f [expr {($x2-$x1)*($y2-$y1)/40000.0}]]

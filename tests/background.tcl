# Checks started at the beginning of the run, niced, when the suite that judges them will run
# (sourced by tests/run.tcl with $suites set). The Liberty re-characterisation is the longest single
# check (about 1250 s on 2 cores) and needs only the .mag sources and the kit overlay; run early it
# uses the core that the single-threaded KLayout, Magic and OpenROAD suites leave idle.
# key -> {suite command}; the suite judges it with check_bg <name> <expect> <key> <pattern>.
set R [pwd]/build/regen
array set ::bg_cmds [list \
    lib_regen "rm -rf $R/lib $R/build/*/char.tcl && make --no-print-directory lib BUILD=$R/build LIB_DIR=$R/lib && diff -r lib $R/lib && echo LIB SAME" \
]
array set ::bg_suite {lib_regen 70_views.tcl}
foreach key [lsort [array names ::bg_cmds]] {
    if {$::bg_suite($key) in [lmap f $suites {file tail $f}]} { bg_start $key $::bg_cmds($key) }
}

# Checks started at the beginning of the run, niced, when the suite that judges them will run
# (sourced by tests/run.tcl with $suites set). The Liberty re-characterisation is the longest single
# check and needs only the .mag sources and the kit overlay; run early it uses the core that the
# single-threaded KLayout, Magic and OpenROAD suites leave idle. (On 2 cores beside the other suites
# it ran 2494 s with every constraint bisected in full; make lib now probes the committed setup/hold
# values first, CHAR_HINTS in the Makefile.)
# key -> {suite command}; the suite judges it with check_bg <name> <expect> <key> <pattern>.
set R [pwd]/build/regen
array set ::bg_checks [list \
    lib_regen [list 70_views.tcl "rm -rf $R/lib $R/build/*/char.tcl && make --no-print-directory lib BUILD=$R/build LIB_DIR=$R/lib && diff -r lib $R/lib && echo LIB SAME"] \
]
foreach key [lsort [array names ::bg_checks]] {
    lassign $::bg_checks($key) suite cmd
    if {$suite in [lmap f $suites {file tail $f}]} { bg_start $key $cmd }
}

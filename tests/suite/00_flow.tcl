# The flow refuses bad input clearly and loses nothing.
check "flow: unknown cell gets a clear error" fail {make CELL=nosuch drc} "unknown cell 'nosuch'"
check "flow: no cell given to a per-cell tool" fail {tclsh flow/check_cell.tcl ""} "no CELL given"
check "flow: DRC batch refuses a missing GDS" fail {tclsh flow/drc_batch.tcl -out build/tests/drc_batch_nogds -gds "build/nosuch/nosuch.gds"} "no GDS at build/nosuch/nosuch.gds"

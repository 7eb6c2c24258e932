# ulx_szt: sizing-loop test case parameters (the entries its sizing.tcl names).
set cell        ulx_szt
set bench_kind  div2
set rdegen_l_um 2.05
set rload_l_um  0.89
set nx {pair 1 tail 1}

* ulx_szt -- sizing-loop test case (not a library cell): two npn13G2 7.2 um apart and one rppd,
* unwired; only the loop's table, spec and fit-check logic read it.
.SUBCKT ulx_szt C B E R1 R2
QA C B E sub! npn13G2 Nx=1 le=0.9u we=0.07u
QB C B E sub! npn13G2 Nx=1 le=0.9u we=0.07u
RA R1 R2 sub! rppd w=2u l=0.89u
.ENDS ulx_szt

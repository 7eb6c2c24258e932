* NEGATIVE case: C and B swapped; LVS must FAIL.
.SUBCKT npn_nx2 C B E
Q1 B C E sub! npn13G2 Nx=2 le=0.9u we=0.07u
.ENDS

* ptap1 ring 6u x 5u, strip 0.36u: element letter R, 2 nets (TIE WELL),
* model ptap1, A = tap area, P = tap perimeter (outer + inner); both are
* compared.  WELL is the substrate.
.SUBCKT ptap1_ring TIE
R1 TIE sub! ptap1 A=7.4016p P=41.12u
.ENDS

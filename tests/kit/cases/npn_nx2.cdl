* npn13G2, Nx=2, le=0.9u. Element letter Q (not X): the deck's reader
* maps Q to the npn13G2 class with terminals C B E S.  The substrate is a
* local net (the cell has no substrate port).
.SUBCKT npn_nx2 C B E
Q1 C B E sub! npn13G2 Nx=2 le=0.9u we=0.07u
.ENDS

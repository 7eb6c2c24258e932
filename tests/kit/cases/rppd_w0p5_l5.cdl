* rppd w=0.5u l=5u. Element letter R, 3 nets (A B SUB) then the model;
* the deck rewrites it to "R A B SUB 0 MODEL=rppd w= l=".  w and l are
* compared.  SUB is a local net here (no substrate tap in the cell).
.SUBCKT rppd_w0p5_l5 R1 R2
R1 R1 R2 sub! rppd w=0.5u l=5u
.ENDS

magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797385663
<< checkpaint >>
rect -2200 -2291 2200 2291
<< poly >>
rect -200 277 200 291
rect -200 245 -186 277
rect 186 245 200 277
rect -200 205 200 245
rect -200 -245 200 -205
rect -200 -277 -186 -245
rect 186 -277 200 -245
rect -200 -291 200 -277
<< polycont >>
rect -186 245 186 277
rect -186 -277 186 -245
<< ppolyres >>
rect -200 -205 200 205
<< metal1 >>
rect -196 277 196 287
rect -196 245 -186 277
rect 186 245 196 277
rect -196 235 196 245
rect -196 -245 196 -235
rect -196 -277 -186 -245
rect 186 -277 196 -245
rect -196 -287 196 -277
<< labels >>
rlabel polycont 0 261 0 261 0 R1
port 1 nsew
rlabel polycont 0 -261 0 -261 0 R2
port 2 nsew
<< properties >>
string gencell rppd
string library sg13g2
string MASKHINTS_CONTBAR
string parameters w 2 l 2.05 m 1 nx 1 wmin 0.50 lmin 0.50 class resistor rho 260.0 val 266.5 dummy 0 dw 0.0 term 0.0 sterm 0.0 caplen 0 guard 0 glc 1 grc 1 gtc 1 gbc 1 snake 0 full_metal 1 vias 0 n_guard 0 hv_guard 0 bar 1 viagb 0 viagt 0 viagl 0 viagr 0 doports 1
<< end >>

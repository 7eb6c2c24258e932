magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797479946
<< checkpaint >>
rect -2400 -2291 2400 2291
<< poly >>
rect -400 277 400 291
rect -400 245 -386 277
rect 386 245 400 277
rect -400 205 400 245
rect -400 -245 400 -205
rect -400 -277 -386 -245
rect 386 -277 400 -245
rect -400 -291 400 -277
<< polycont >>
rect -386 245 386 277
rect -386 -277 386 -245
<< ppolyres >>
rect -400 -205 400 205
<< metal1 >>
rect -396 277 396 287
rect -396 245 -386 277
rect 386 245 396 277
rect -396 235 396 245
rect -396 -245 396 -235
rect -396 -277 -386 -245
rect 386 -277 396 -245
rect -396 -287 396 -277
<< labels >>
rlabel polycont 0 261 0 261 0 R1
port 1 nsew
rlabel polycont 0 -261 0 -261 0 R2
port 2 nsew
<< properties >>
string gencell rppd
string library sg13g2
string MASKHINTS_CONTBAR
string parameters w 4 l 2.05 m 1 nx 1 wmin 0.50 lmin 0.50 class resistor rho 260.0 val 133.25 dummy 0 dw 0.0 term 0.0 sterm 0.0 caplen 0 guard 0 glc 1 grc 1 gtc 1 gbc 1 snake 0 full_metal 1 vias 0 n_guard 0 hv_guard 0 bar 1 viagb 0 viagt 0 viagl 0 viagr 0 doports 1
<< end >>

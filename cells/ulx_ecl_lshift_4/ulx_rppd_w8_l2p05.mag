magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797501737
<< checkpaint >>
rect -2800 -2291 2800 2291
<< poly >>
rect -800 277 800 291
rect -800 245 -786 277
rect 786 245 800 277
rect -800 205 800 245
rect -800 -245 800 -205
rect -800 -277 -786 -245
rect 786 -277 800 -245
rect -800 -291 800 -277
<< polycont >>
rect -786 245 786 277
rect -786 -277 786 -245
<< ppolyres >>
rect -800 -205 800 205
<< metal1 >>
rect -796 277 796 287
rect -796 245 -786 277
rect 786 245 796 277
rect -796 235 796 245
rect -796 -245 796 -235
rect -796 -277 -786 -245
rect 786 -277 796 -245
rect -796 -287 796 -277
<< labels >>
rlabel polycont 0 261 0 261 0 R1
port 1 nsew
rlabel polycont 0 -261 0 -261 0 R2
port 2 nsew
<< properties >>
string gencell rppd
string library sg13g2
string MASKHINTS_CONTBAR
string parameters w 8 l 2.05 m 1 nx 1 wmin 0.50 lmin 0.50 class resistor rho 260.0 val 66.625 dummy 0 dw 0.0 term 0.0 sterm 0.0 caplen 0 guard 0 glc 1 grc 1 gtc 1 gbc 1 snake 0 full_metal 1 vias 0 n_guard 0 hv_guard 0 bar 1 viagb 0 viagt 0 viagl 0 viagr 0 doports 1
<< end >>

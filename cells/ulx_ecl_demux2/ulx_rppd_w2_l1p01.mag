magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797405340
<< checkpaint >>
rect -2200 -2187 2200 2187
<< poly >>
rect -200 173 200 187
rect -200 141 -186 173
rect 186 141 200 173
rect -200 101 200 141
rect -200 -141 200 -101
rect -200 -173 -186 -141
rect 186 -173 200 -141
rect -200 -187 200 -173
<< polycont >>
rect -186 141 186 173
rect -186 -173 186 -141
<< ppolyres >>
rect -200 -101 200 101
<< metal1 >>
rect -196 173 196 183
rect -196 141 -186 173
rect 186 141 196 173
rect -196 131 196 141
rect -196 -141 196 -131
rect -196 -173 -186 -141
rect 186 -173 196 -141
rect -196 -183 196 -173
<< labels >>
rlabel polycont 0 157 0 157 0 R1
port 1 nsew
rlabel polycont 0 -157 0 -157 0 R2
port 2 nsew
<< properties >>
string gencell rppd
string library sg13g2
string MASKHINTS_CONTBAR
string parameters w 2 l 1.01 m 1 nx 1 wmin 0.50 lmin 0.50 class resistor rho 260.0 val 131.3 dummy 0 dw 0.0 term 0.0 sterm 0.0 caplen 0 guard 0 glc 1 grc 1 gtc 1 gbc 1 snake 0 full_metal 1 vias 0 n_guard 0 hv_guard 0 bar 1 viagb 0 viagt 0 viagl 0 viagr 0 doports 1
<< end >>

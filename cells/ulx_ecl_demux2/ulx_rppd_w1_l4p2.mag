magic
tech ihp-sg13g2
timestamp 1797394104
<< checkpaint >>
rect -1050 -1253 1050 1253
<< poly >>
rect -50 246 50 253
rect -50 230 -43 246
rect 43 230 50 246
rect -50 210 50 230
rect -50 -230 50 -210
rect -50 -246 -43 -230
rect 43 -246 50 -230
rect -50 -253 50 -246
<< polycont >>
rect -43 230 43 246
rect -43 -246 43 -230
<< ppolyres >>
rect -50 -210 50 210
<< metal1 >>
rect -48 246 48 251
rect -48 230 -43 246
rect 43 230 48 246
rect -48 225 48 230
rect -48 -230 48 -225
rect -48 -246 -43 -230
rect 43 -246 48 -230
rect -48 -251 48 -246
<< labels >>
rlabel polycont 0 238 0 238 0 R1
port 1 nsew
rlabel polycont 0 -238 0 -238 0 R2
port 2 nsew
<< properties >>
string gencell rppd
string library sg13g2
string MASKHINTS_CONTBAR
string parameters w 1 l 4.2 m 1 nx 1 wmin 0.50 lmin 0.50 class resistor rho 260.0 val 1.092k dummy 0 dw 0.0 term 0.0 sterm 0.0 caplen 0 guard 0 glc 1 grc 1 gtc 1 gbc 1 snake 0 full_metal 1 vias 0 n_guard 0 hv_guard 0 bar 1 viagb 0 viagt 0 viagl 0 viagr 0 doports 1
<< end >>

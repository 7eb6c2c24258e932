magic
tech ihp-sg13g2
timestamp 1797395010
<< checkpaint >>
rect -1100 -1086 1100 1086
<< poly >>
rect -100 79 100 86
rect -100 63 -93 79
rect 93 63 100 79
rect -100 43 100 63
rect -100 -63 100 -43
rect -100 -79 -93 -63
rect 93 -79 100 -63
rect -100 -86 100 -79
<< polycont >>
rect -93 63 93 79
rect -93 -79 93 -63
<< ppolyres >>
rect -100 -43 100 43
<< metal1 >>
rect -98 79 98 84
rect -98 63 -93 79
rect 93 63 98 79
rect -98 58 98 63
rect -98 -63 98 -58
rect -98 -79 -93 -63
rect 93 -79 98 -63
rect -98 -84 98 -79
<< labels >>
rlabel polycont 0 71 0 71 0 R1
port 1 nsew
rlabel polycont 0 -71 0 -71 0 R2
port 2 nsew
<< properties >>
string gencell rppd
string library sg13g2
string MASKHINTS_CONTBAR
string parameters w 2 l 0.86 m 1 nx 1 wmin 0.50 lmin 0.50 class resistor rho 260.0 val 111.8 dummy 0 dw 0.0 term 0.0 sterm 0.0 caplen 0 guard 0 glc 1 grc 1 gtc 1 gbc 1 snake 0 full_metal 1 vias 0 n_guard 0 hv_guard 0 bar 1 viagb 0 viagt 0 viagl 0 viagr 0 doports 1
<< end >>

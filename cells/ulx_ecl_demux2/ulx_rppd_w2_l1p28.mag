magic
tech ihp-sg13g2
timestamp 1797394104
<< checkpaint >>
rect -1100 -1107 1100 1107
<< poly >>
rect -100 100 100 107
rect -100 84 -93 100
rect 93 84 100 100
rect -100 64 100 84
rect -100 -84 100 -64
rect -100 -100 -93 -84
rect 93 -100 100 -84
rect -100 -107 100 -100
<< polycont >>
rect -93 84 93 100
rect -93 -100 93 -84
<< ppolyres >>
rect -100 -64 100 64
<< metal1 >>
rect -98 100 98 105
rect -98 84 -93 100
rect 93 84 98 100
rect -98 79 98 84
rect -98 -84 98 -79
rect -98 -100 -93 -84
rect 93 -100 98 -84
rect -98 -105 98 -100
<< labels >>
rlabel polycont 0 92 0 92 0 R1
port 1 nsew
rlabel polycont 0 -92 0 -92 0 R2
port 2 nsew
<< properties >>
string gencell rppd
string library sg13g2
string MASKHINTS_CONTBAR
string parameters w 2 l 1.28 m 1 nx 1 wmin 0.50 lmin 0.50 class resistor rho 260.0 val 166.4 dummy 0 dw 0.0 term 0.0 sterm 0.0 caplen 0 guard 0 glc 1 grc 1 gtc 1 gbc 1 snake 0 full_metal 1 vias 0 n_guard 0 hv_guard 0 bar 1 viagb 0 viagt 0 viagl 0 viagr 0 doports 1
<< end >>

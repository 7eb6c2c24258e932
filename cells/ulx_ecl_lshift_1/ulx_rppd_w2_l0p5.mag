magic
tech ihp-sg13g2
timestamp 1797394104
<< checkpaint >>
rect -1100 -1068 1100 1068
<< poly >>
rect -100 61 100 68
rect -100 45 -93 61
rect 93 45 100 61
rect -100 25 100 45
rect -100 -45 100 -25
rect -100 -61 -93 -45
rect 93 -61 100 -45
rect -100 -68 100 -61
<< polycont >>
rect -93 45 93 61
rect -93 -61 93 -45
<< ppolyres >>
rect -100 -25 100 25
<< metal1 >>
rect -98 61 98 66
rect -98 45 -93 61
rect 93 45 98 61
rect -98 40 98 45
rect -98 -45 98 -40
rect -98 -61 -93 -45
rect 93 -61 98 -45
rect -98 -66 98 -61
<< labels >>
rlabel polycont 0 53 0 53 0 R1
port 1 nsew
rlabel polycont 0 -53 0 -53 0 R2
port 2 nsew
<< properties >>
string gencell rppd
string library sg13g2
string MASKHINTS_CONTBAR
string parameters w 2 l 0.5 m 1 nx 1 wmin 0.50 lmin 0.50 class resistor rho 260.0 val 65.0 dummy 0 dw 0.0 term 0.0 sterm 0.0 caplen 0 guard 0 glc 1 grc 1 gtc 1 gbc 1 snake 0 full_metal 1 vias 0 n_guard 0 hv_guard 0 bar 1 viagb 0 viagt 0 viagl 0 viagr 0 doports 1
<< end >>

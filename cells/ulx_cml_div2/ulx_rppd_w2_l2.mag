magic
tech ihp-sg13g2
timestamp 1797390312
<< checkpaint >>
rect -1100 -1143 1100 1143
<< poly >>
rect -100 136 100 143
rect -100 120 -93 136
rect 93 120 100 136
rect -100 100 100 120
rect -100 -120 100 -100
rect -100 -136 -93 -120
rect 93 -136 100 -120
rect -100 -143 100 -136
<< polycont >>
rect -93 120 93 136
rect -93 -136 93 -120
<< ppolyres >>
rect -100 -100 100 100
<< metal1 >>
rect -98 136 98 141
rect -98 120 -93 136
rect 93 120 98 136
rect -98 115 98 120
rect -98 -120 98 -115
rect -98 -136 -93 -120
rect 93 -136 98 -120
rect -98 -141 98 -136
<< labels >>
rlabel polycont 0 128 0 128 0 R1
port 1 nsew
rlabel polycont 0 -128 0 -128 0 R2
port 2 nsew
<< properties >>
string gencell rppd
string library sg13g2
string MASKHINTS_CONTBAR
string parameters w 2 l 2.0 m 1 nx 1 wmin 0.50 lmin 0.50 class resistor rho 260.0 val 260.0 dummy 0 dw 0.0 term 0.0 sterm 0.0 caplen 0 guard 0 glc 1 grc 1 gtc 1 gbc 1 snake 0 full_metal 1 vias 0 n_guard 0 hv_guard 0 bar 1 viagb 0 viagt 0 viagl 0 viagr 0 doports 1
<< end >>

magic
tech ihp-sg13g2
timestamp 1797395010
<< checkpaint >>
rect -1100 -1111 1100 1111
<< poly >>
rect -100 104 100 111
rect -100 88 -93 104
rect 93 88 100 104
rect -100 68 100 88
rect -100 -88 100 -68
rect -100 -104 -93 -88
rect 93 -104 100 -88
rect -100 -111 100 -104
<< polycont >>
rect -93 88 93 104
rect -93 -104 93 -88
<< ppolyres >>
rect -100 -68 100 68
<< metal1 >>
rect -98 104 98 109
rect -98 88 -93 104
rect 93 88 98 104
rect -98 83 98 88
rect -98 -88 98 -83
rect -98 -104 -93 -88
rect 93 -104 98 -88
rect -98 -109 98 -104
<< labels >>
rlabel polycont 0 96 0 96 0 R1
port 1 nsew
rlabel polycont 0 -96 0 -96 0 R2
port 2 nsew
<< properties >>
string gencell rppd
string library sg13g2
string MASKHINTS_CONTBAR
string parameters w 2 l 1.36 m 1 nx 1 wmin 0.50 lmin 0.50 class resistor rho 260.0 val 176.8 dummy 0 dw 0.0 term 0.0 sterm 0.0 caplen 0 guard 0 glc 1 grc 1 gtc 1 gbc 1 snake 0 full_metal 1 vias 0 n_guard 0 hv_guard 0 bar 1 viagb 0 viagt 0 viagl 0 viagr 0 doports 1
<< end >>

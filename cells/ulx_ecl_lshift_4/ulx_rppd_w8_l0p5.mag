magic
tech ihp-sg13g2
timestamp 1797501737
<< checkpaint >>
rect -1400 -1068 1400 1068
<< poly >>
rect -400 61 400 68
rect -400 45 -393 61
rect 393 45 400 61
rect -400 25 400 45
rect -400 -45 400 -25
rect -400 -61 -393 -45
rect 393 -61 400 -45
rect -400 -68 400 -61
<< polycont >>
rect -393 45 393 61
rect -393 -61 393 -45
<< ppolyres >>
rect -400 -25 400 25
<< metal1 >>
rect -398 61 398 66
rect -398 45 -393 61
rect 393 45 398 61
rect -398 40 398 45
rect -398 -45 398 -40
rect -398 -61 -393 -45
rect 393 -61 398 -45
rect -398 -66 398 -61
<< labels >>
rlabel polycont 0 53 0 53 0 R1
port 1 nsew
rlabel polycont 0 -53 0 -53 0 R2
port 2 nsew
<< properties >>
string gencell rppd
string library sg13g2
string MASKHINTS_CONTBAR
string parameters w 8 l 0.5 m 1 nx 1 wmin 0.50 lmin 0.50 class resistor rho 260.0 val 16.25 dummy 0 dw 0.0 term 0.0 sterm 0.0 caplen 0 guard 0 glc 1 grc 1 gtc 1 gbc 1 snake 0 full_metal 1 vias 0 n_guard 0 hv_guard 0 bar 1 viagb 0 viagt 0 viagl 0 viagr 0 doports 1
<< end >>

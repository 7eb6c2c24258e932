magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797389660
<< checkpaint >>
rect -2200 -2523 2200 2523
<< poly >>
rect -200 509 200 523
rect -200 477 -186 509
rect 186 477 200 509
rect -200 437 200 477
rect -200 -477 200 -437
rect -200 -509 -186 -477
rect 186 -509 200 -477
rect -200 -523 200 -509
<< polycont >>
rect -186 477 186 509
rect -186 -509 186 -477
<< ppolyres >>
rect -200 -437 200 437
<< metal1 >>
rect -196 509 196 519
rect -196 477 -186 509
rect 186 477 196 509
rect -196 467 196 477
rect -196 -477 196 -467
rect -196 -509 -186 -477
rect 186 -509 196 -477
rect -196 -519 196 -509
<< labels >>
rlabel polycont 0 493 0 493 0 R1
port 1 nsew
rlabel polycont 0 -493 0 -493 0 R2
port 2 nsew
<< properties >>
string gencell rppd
string library sg13g2
string MASKHINTS_CONTBAR
string parameters w 2 l 4.37 m 1 nx 1 wmin 0.50 lmin 0.50 class resistor rho 260.0 val 568.1 dummy 0 dw 0.0 term 0.0 sterm 0.0 caplen 0 guard 0 glc 1 grc 1 gtc 1 gbc 1 snake 0 full_metal 1 vias 0 n_guard 0 hv_guard 0 bar 1 viagb 0 viagt 0 viagl 0 viagr 0 doports 1
<< end >>

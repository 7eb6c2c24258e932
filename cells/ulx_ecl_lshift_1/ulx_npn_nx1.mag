magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797385663
<< checkpaint >>
rect -2650 -2736 2650 2646
<< pwell >>
rect -650 506 650 646
rect -650 -596 -510 506
rect 510 -596 650 506
rect -650 -736 650 -596
<< psubdiff >>
rect -630 592 630 626
rect -630 560 -518 592
rect 518 560 630 592
rect -630 526 630 560
rect -630 514 -530 526
rect -630 -604 -596 514
rect -564 -604 -530 514
rect -630 -616 -530 -604
rect 530 514 630 526
rect 530 -604 564 514
rect 596 -604 630 514
rect 530 -616 630 -604
rect -630 -650 630 -616
rect -630 -682 -518 -650
rect 518 -682 630 -650
rect -630 -716 630 -682
<< psubdiffcont >>
rect -518 560 518 592
rect -596 -604 -564 514
rect 564 -604 596 514
rect -518 -682 518 -650
<< metal1 >>
rect -596 560 -518 592
rect 518 560 596 592
rect -596 514 -564 560
rect 564 514 596 560
rect -184 203 184 251
rect -194 -251 194 -203
rect -596 -650 -564 -604
rect 564 -650 596 -604
rect -596 -682 -518 -650
rect 518 -682 596 -650
<< metal2 >>
rect -149 -155 149 155
use npn13g2_base  npn13g2_base_0
timestamp 0
transform 1 0 0 0 1 0
box -211 -460 211 494
<< labels >>
rlabel metal2 -149 -155 149 155 0 E
port 1 nsew
rlabel comment s 0 0 0 0 0 E
rlabel metal1 -184 203 184 251 0 B
port 2 nsew
rlabel metal1 -194 -251 194 -203 0 C
port 3 nsew
<< properties >>
string FIXED_BBOX -580 -666 580 576
string gencell npn13g2
string library sg13g2
string parameters w 0.07 l 0.9 area 0.063 peri 1.94 class bjt lmin 0.9 lmax 0.9 nx 1 nxmax 10 compatible {npn13g2 npn13g2l npn13g2v} elc 1 erc 1 etc 1 ebc 1 doports 1
<< end >>

magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797479946
<< checkpaint >>
rect -3205 -2736 3205 2646
<< pwell >>
rect -1205 506 1205 646
rect -1205 -596 -1065 506
rect 1065 -596 1205 506
rect -1205 -736 1205 -596
<< psubdiff >>
rect -1185 592 1185 626
rect -1185 560 -1073 592
rect 1073 560 1185 592
rect -1185 526 1185 560
rect -1185 514 -1085 526
rect -1185 -604 -1151 514
rect -1119 -604 -1085 514
rect -1185 -616 -1085 -604
rect 1085 514 1185 526
rect 1085 -604 1119 514
rect 1151 -604 1185 514
rect 1085 -616 1185 -604
rect -1185 -650 1185 -616
rect -1185 -682 -1073 -650
rect 1073 -682 1185 -650
rect -1185 -716 1185 -682
<< psubdiffcont >>
rect -1073 560 1073 592
rect -1151 -604 -1119 514
rect 1119 -604 1151 514
rect -1073 -682 1073 -650
<< metal1 >>
rect -1151 560 -1073 592
rect 1073 560 1151 592
rect -1151 514 -1119 560
rect 1119 514 1151 560
rect -739 203 739 251
rect -749 -251 749 -203
rect -1151 -650 -1119 -604
rect 1119 -650 1151 -604
rect -1151 -682 -1073 -650
rect 1073 -682 1151 -650
<< metal2 >>
rect -704 -155 704 155
use npn13g2_base  npn13g2_base_0
timestamp 1797479946
transform 1 0 -555 0 1 0
box -211 -460 211 494
use npn13g2_base  npn13g2_base_1
timestamp 1797479946
transform 1 0 -185 0 1 0
box -211 -460 211 494
use npn13g2_base  npn13g2_base_2
timestamp 1797479946
transform 1 0 185 0 1 0
box -211 -460 211 494
use npn13g2_base  npn13g2_base_3
timestamp 1797479946
transform 1 0 555 0 1 0
box -211 -460 211 494
<< labels >>
rlabel metal2 -704 -155 704 155 0 E
port 1 nsew
rlabel comment s 0 0 0 0 0 E
rlabel metal1 -739 203 739 251 0 B
port 2 nsew
rlabel metal1 -749 -251 749 -203 0 C
port 3 nsew
<< properties >>
string FIXED_BBOX -1135 -666 1135 576
string gencell npn13g2
string library sg13g2
string parameters w 0.07 l 0.9 area 0.063 peri 1.94 class bjt lmin 0.9 lmax 0.9 nx 4 nxmax 10 compatible {npn13g2 npn13g2l npn13g2v} elc 1 erc 1 etc 1 ebc 1 doports 1
<< end >>

magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797390312
<< checkpaint >>
rect -2835 -2736 2835 2646
<< pwell >>
rect -835 506 835 646
rect -835 -596 -695 506
rect 695 -596 835 506
rect -835 -736 835 -596
<< psubdiff >>
rect -815 592 815 626
rect -815 560 -703 592
rect 703 560 815 592
rect -815 526 815 560
rect -815 514 -715 526
rect -815 -604 -781 514
rect -749 -604 -715 514
rect -815 -616 -715 -604
rect 715 514 815 526
rect 715 -604 749 514
rect 781 -604 815 514
rect 715 -616 815 -604
rect -815 -650 815 -616
rect -815 -682 -703 -650
rect 703 -682 815 -650
rect -815 -716 815 -682
<< psubdiffcont >>
rect -703 560 703 592
rect -781 -604 -749 514
rect 749 -604 781 514
rect -703 -682 703 -650
<< metal1 >>
rect -781 560 -703 592
rect 703 560 781 592
rect -781 514 -749 560
rect 749 514 781 560
rect -369 203 369 251
rect -379 -251 379 -203
rect -781 -650 -749 -604
rect 749 -650 781 -604
rect -781 -682 -703 -650
rect 703 -682 781 -650
<< metal2 >>
rect -334 -155 334 155
use npn13g2_base  npn13g2_base_0
timestamp 1797385663
transform 1 0 -185 0 1 0
box -211 -460 211 494
use npn13g2_base  npn13g2_base_1
timestamp 1797385663
transform 1 0 185 0 1 0
box -211 -460 211 494
<< labels >>
rlabel metal2 -334 -155 334 155 0 E
port 1 nsew
rlabel comment s 0 0 0 0 0 E
rlabel metal1 -369 203 369 251 0 B
port 2 nsew
rlabel metal1 -379 -251 379 -203 0 C
port 3 nsew
<< properties >>
string FIXED_BBOX -765 -666 765 576
string gencell npn13g2
string library sg13g2
string parameters w 0.07 l 0.9 area 0.063 peri 1.94 class bjt lmin 0.9 lmax 0.9 nx 2 nxmax 10 compatible {npn13g2 npn13g2l npn13g2v} elc 1 erc 1 etc 1 ebc 1 doports 1
<< end >>

magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797501737
<< checkpaint >>
rect -3945 -2736 3945 2646
<< pwell >>
rect -1945 506 1945 646
rect -1945 -596 -1805 506
rect 1805 -596 1945 506
rect -1945 -736 1945 -596
<< psubdiff >>
rect -1925 592 1925 626
rect -1925 560 -1813 592
rect 1813 560 1925 592
rect -1925 526 1925 560
rect -1925 514 -1825 526
rect -1925 -604 -1891 514
rect -1859 -604 -1825 514
rect -1925 -616 -1825 -604
rect 1825 514 1925 526
rect 1825 -604 1859 514
rect 1891 -604 1925 514
rect 1825 -616 1925 -604
rect -1925 -650 1925 -616
rect -1925 -682 -1813 -650
rect 1813 -682 1925 -650
rect -1925 -716 1925 -682
<< psubdiffcont >>
rect -1813 560 1813 592
rect -1891 -604 -1859 514
rect 1859 -604 1891 514
rect -1813 -682 1813 -650
<< metal1 >>
rect -1891 560 -1813 592
rect 1813 560 1891 592
rect -1891 514 -1859 560
rect 1859 514 1891 560
rect -1479 203 1479 251
rect -1489 -251 1489 -203
rect -1891 -650 -1859 -604
rect 1859 -650 1891 -604
rect -1891 -682 -1813 -650
rect 1813 -682 1891 -650
<< metal2 >>
rect -1444 -155 1444 155
use npn13g2_base  npn13g2_base_0
timestamp 1797501737
transform 1 0 -1295 0 1 0
box -211 -460 211 494
use npn13g2_base  npn13g2_base_1
timestamp 1797501737
transform 1 0 -925 0 1 0
box -211 -460 211 494
use npn13g2_base  npn13g2_base_2
timestamp 1797501737
transform 1 0 -555 0 1 0
box -211 -460 211 494
use npn13g2_base  npn13g2_base_3
timestamp 1797501737
transform 1 0 -185 0 1 0
box -211 -460 211 494
use npn13g2_base  npn13g2_base_4
timestamp 1797501737
transform 1 0 185 0 1 0
box -211 -460 211 494
use npn13g2_base  npn13g2_base_5
timestamp 1797501737
transform 1 0 555 0 1 0
box -211 -460 211 494
use npn13g2_base  npn13g2_base_6
timestamp 1797501737
transform 1 0 925 0 1 0
box -211 -460 211 494
use npn13g2_base  npn13g2_base_7
timestamp 1797501737
transform 1 0 1295 0 1 0
box -211 -460 211 494
<< labels >>
rlabel metal2 -1444 -155 1444 155 0 E
port 1 nsew
rlabel comment s 0 0 0 0 0 E
rlabel metal1 -1479 203 1479 251 0 B
port 2 nsew
rlabel metal1 -1489 -251 1489 -203 0 C
port 3 nsew
<< properties >>
string FIXED_BBOX -1875 -666 1875 576
string gencell npn13g2
string library sg13g2
string parameters w 0.07 l 0.9 area 0.063 peri 1.94 class bjt lmin 0.9 lmax 0.9 nx 8 nxmax 10 compatible {npn13g2 npn13g2l npn13g2v} elc 1 erc 1 etc 1 ebc 1 doports 1
<< end >>

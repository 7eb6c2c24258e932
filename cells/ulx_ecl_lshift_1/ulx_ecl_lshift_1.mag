magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797480763
<< checkpaint >>
rect -855 6356 4815 7896
rect -1765 974 5715 6356
rect -1580 -1306 5530 974
rect -1130 -1736 5080 -1306
<< ptapdiff >>
rect 40 6180 1920 6200
rect 40 60 60 6180
rect 1900 6148 1920 6180
rect 92 6128 1920 6148
rect 2040 6180 3920 6200
rect 2040 6148 2060 6180
rect 2040 6128 3868 6148
rect 92 112 112 6128
rect 3848 112 3868 6128
rect 92 92 3868 112
rect 3900 60 3920 6180
rect 40 40 3920 60
<< ptapdiffcont >>
rect 60 6148 1900 6180
rect 60 92 92 6148
rect 2060 6148 3900 6180
rect 3868 92 3900 6148
rect 60 60 3900 92
<< metal1 >>
rect 50 6180 1910 6190
rect 50 280 60 6180
rect 1900 6148 1910 6180
rect 0 60 60 280
rect 92 6138 1910 6148
rect 2050 6180 3910 6190
rect 2050 6148 2060 6180
rect 2050 6138 3868 6148
rect 92 280 102 6138
rect 905 2801 1235 2811
rect 905 2761 915 2801
rect 955 2761 1005 2801
rect 1045 2761 1095 2801
rect 1135 2761 1185 2801
rect 1225 2761 1235 2801
rect 905 2751 1235 2761
rect 2715 2801 3045 2811
rect 2715 2761 2725 2801
rect 2765 2761 2815 2801
rect 2855 2761 2905 2801
rect 2945 2761 2995 2801
rect 3035 2761 3045 2801
rect 2715 2751 3045 2761
rect 905 2279 1235 2289
rect 905 2239 915 2279
rect 955 2239 1005 2279
rect 1045 2239 1095 2279
rect 1135 2239 1185 2279
rect 1225 2239 1235 2279
rect 905 2229 1235 2239
rect 2715 2279 3045 2289
rect 2715 2239 2725 2279
rect 2765 2239 2815 2279
rect 2855 2239 2905 2279
rect 2945 2239 2995 2279
rect 3035 2239 3045 2279
rect 2715 2229 3045 2239
rect 905 526 1235 536
rect 905 486 915 526
rect 955 486 1005 526
rect 1045 486 1095 526
rect 1135 486 1185 526
rect 1225 486 1235 526
rect 905 476 1235 486
rect 2715 526 3045 536
rect 2715 486 2725 526
rect 2765 486 2815 526
rect 2855 486 2905 526
rect 2945 486 2995 526
rect 3035 486 3045 526
rect 2715 476 3045 486
rect 874 280 1266 294
rect 2684 280 3076 294
rect 3858 280 3868 6138
rect 92 92 3868 280
rect 3900 280 3910 6180
rect 3900 60 3960 280
rect 0 40 3960 60
<< via1 >>
rect 1775 5367 1815 5407
rect 1960 5367 2000 5407
rect 2145 5367 2185 5407
rect 1631 4913 1671 4953
rect 2289 4913 2329 4953
rect 865 3827 905 3867
rect 1050 3827 1090 3867
rect 1235 3827 1275 3867
rect 2675 3827 2715 3867
rect 2860 3827 2900 3867
rect 3045 3827 3085 3867
rect 1150 3373 1190 3413
rect 2760 3373 2800 3413
rect 915 2761 955 2801
rect 1005 2761 1045 2801
rect 1095 2761 1135 2801
rect 1185 2761 1225 2801
rect 2725 2761 2765 2801
rect 2815 2761 2855 2801
rect 2905 2761 2945 2801
rect 2995 2761 3035 2801
rect 915 2239 955 2279
rect 1005 2239 1045 2279
rect 1095 2239 1135 2279
rect 1185 2239 1225 2279
rect 2725 2239 2765 2279
rect 2815 2239 2855 2279
rect 2905 2239 2945 2279
rect 2995 2239 3035 2279
rect 1050 1547 1090 1587
rect 2860 1547 2900 1587
rect 1150 1093 1190 1133
rect 2760 1093 2800 1133
rect 915 486 955 526
rect 1005 486 1045 526
rect 1095 486 1135 526
rect 1185 486 1225 526
rect 2725 486 2765 526
rect 2815 486 2855 526
rect 2905 486 2945 526
rect 2995 486 3035 526
<< metal2 >>
rect 0 5960 3960 6200
rect 1486 5407 2474 5960
rect 1486 5367 1775 5407
rect 1815 5367 1960 5407
rect 2000 5367 2145 5407
rect 2185 5367 2474 5407
rect 1486 5366 2474 5367
rect 1486 4954 1546 5366
rect 1486 4953 1681 4954
rect 1486 4913 1631 4953
rect 1671 4913 1681 4953
rect 1486 4893 1681 4913
rect 1880 4570 2080 5160
rect 2414 4954 2474 5366
rect 2279 4953 2474 4954
rect 2279 4913 2289 4953
rect 2329 4913 2474 4953
rect 2279 4893 2474 4913
rect 731 4450 3219 4570
rect 855 3867 915 4450
rect 855 3827 865 3867
rect 905 3827 915 3867
rect 855 3826 915 3827
rect 1040 3867 1100 4450
rect 1040 3827 1050 3867
rect 1090 3827 1100 3867
rect 1040 3826 1100 3827
rect 1225 3867 1285 4450
rect 1225 3827 1235 3867
rect 1275 3827 1285 3867
rect 1225 3826 1285 3827
rect 2665 3867 2725 4450
rect 2665 3827 2675 3867
rect 2715 3827 2725 3867
rect 2665 3826 2725 3827
rect 2850 3867 2910 4450
rect 2850 3827 2860 3867
rect 2900 3827 2910 3867
rect 2850 3826 2910 3827
rect 3035 3867 3095 4450
rect 3331 4040 3407 4058
rect 3331 4000 3349 4040
rect 3389 4000 3407 4040
rect 3331 3982 3407 4000
rect 3035 3827 3045 3867
rect 3085 3827 3095 3867
rect 3035 3826 3095 3827
rect 543 3700 619 3718
rect 543 3660 561 3700
rect 601 3660 619 3700
rect 543 3650 619 3660
rect 3339 3650 3399 3982
rect 543 3642 1070 3650
rect 551 3590 1070 3642
rect 2880 3590 3399 3650
rect 551 2811 611 3590
rect 1140 3413 1200 3414
rect 1140 3373 1150 3413
rect 1190 3373 1200 3413
rect 2750 3413 2810 3414
rect 2750 3378 2760 3413
rect 1140 3038 1200 3373
rect 2742 3373 2760 3378
rect 2800 3378 2810 3413
rect 2800 3373 2818 3378
rect 2742 3360 2818 3373
rect 2742 3320 2760 3360
rect 2800 3320 2818 3360
rect 2742 3302 2818 3320
rect 1132 3020 1208 3038
rect 1132 2980 1150 3020
rect 1190 2980 1208 3020
rect 1132 2962 1208 2980
rect 3339 2811 3399 3590
rect 551 2801 1235 2811
rect 551 2761 915 2801
rect 955 2761 1005 2801
rect 1045 2761 1095 2801
rect 1135 2761 1185 2801
rect 1225 2761 1235 2801
rect 551 2751 1235 2761
rect 2715 2801 3399 2811
rect 2715 2761 2725 2801
rect 2765 2761 2815 2801
rect 2855 2761 2905 2801
rect 2945 2761 2995 2801
rect 3035 2761 3399 2801
rect 2715 2751 3399 2761
rect 905 2279 1235 2289
rect 905 2239 915 2279
rect 955 2239 1005 2279
rect 1045 2239 1095 2279
rect 1135 2239 1185 2279
rect 1225 2239 1235 2279
rect 905 2229 1235 2239
rect 2715 2279 3045 2289
rect 2715 2239 2725 2279
rect 2765 2239 2815 2279
rect 2855 2239 2905 2279
rect 2945 2239 2995 2279
rect 3035 2239 3045 2279
rect 2715 2229 3045 2239
rect 1040 1587 1100 2229
rect 1040 1547 1050 1587
rect 1090 1547 1100 1587
rect 1040 1546 1100 1547
rect 2850 1587 2910 2229
rect 2850 1547 2860 1587
rect 2900 1547 2910 1587
rect 2850 1546 2910 1547
rect 736 1310 1070 1370
rect 2880 1310 3214 1370
rect 736 536 796 1310
rect 1140 1133 1200 1134
rect 1140 1093 1150 1133
rect 1190 1093 1200 1133
rect 1140 658 1200 1093
rect 2750 1133 2810 1134
rect 2750 1093 2760 1133
rect 2800 1093 2810 1133
rect 2750 658 2810 1093
rect 1132 640 1208 658
rect 1132 600 1150 640
rect 1190 600 1208 640
rect 1132 582 1208 600
rect 2742 640 2818 658
rect 2742 600 2760 640
rect 2800 600 2818 640
rect 2742 582 2818 600
rect 3154 536 3214 1310
rect 736 526 1235 536
rect 736 486 915 526
rect 955 486 1005 526
rect 1045 486 1095 526
rect 1135 486 1185 526
rect 1225 486 1235 526
rect 736 476 1235 486
rect 2715 526 3214 536
rect 2715 486 2725 526
rect 2765 486 2815 526
rect 2855 486 2905 526
rect 2945 486 2995 526
rect 3035 486 3214 526
rect 2715 476 3214 486
<< via2 >>
rect 3349 4000 3389 4040
rect 561 3660 601 3700
rect 2760 3320 2800 3360
rect 1150 2980 1190 3020
rect 1150 600 1190 640
rect 2760 600 2800 640
<< metal3 >>
rect 3331 4040 3407 4058
rect 3331 4000 3349 4040
rect 3389 4000 3980 4040
rect 3331 3982 3407 4000
rect 543 3700 619 3718
rect 543 3660 561 3700
rect 601 3660 619 3700
rect 543 3642 619 3660
rect 3802 3700 3878 3718
rect 3802 3660 3820 3700
rect 3860 3660 3980 3700
rect 3802 3642 3878 3660
rect 2742 3360 2818 3378
rect -20 3320 2760 3360
rect 2800 3320 2818 3360
rect 2742 3302 2818 3320
rect 82 3020 158 3038
rect -20 2980 100 3020
rect 140 2980 158 3020
rect 82 2962 158 2980
rect 1132 3020 1208 3038
rect 1132 2980 1150 3020
rect 1190 2980 1208 3020
rect 1132 2962 1208 2980
rect 1132 640 1208 658
rect 2742 640 2818 658
rect -20 600 1150 640
rect 1190 600 2760 640
rect 2800 600 3980 640
rect 1132 582 1208 600
rect 2742 582 2818 600
<< via3 >>
rect 561 3660 601 3700
rect 3820 3660 3860 3700
rect 100 2980 140 3020
rect 1150 2980 1190 3020
<< metal4 >>
rect 543 3700 619 3718
rect 3802 3700 3878 3718
rect 543 3660 561 3700
rect 601 3660 3820 3700
rect 3860 3660 3878 3700
rect 543 3642 619 3660
rect 3802 3642 3878 3660
rect 82 3020 158 3038
rect 1132 3020 1208 3038
rect 82 2980 100 3020
rect 140 2980 1150 3020
rect 1190 2980 1208 3020
rect 82 2962 158 2980
rect 1132 2962 1208 2980
use ulx_npn_nx2  QDI
timestamp 1797390312
transform 1 0 1980 0 -1 5160
box -835 -736 835 646
use ulx_npn_nx2  QF1
timestamp 1797390312
transform 1 0 2880 0 -1 3620
box -835 -736 835 646
use ulx_npn_nx2  QF2
timestamp 1797390312
transform 1 0 1070 0 -1 3620
box -835 -736 835 646
use ulx_npn_nx1  QS1
timestamp 1797385663
transform 1 0 2880 0 -1 1340
box -650 -736 650 646
use ulx_npn_nx1  QS2
timestamp 1797385663
transform 1 0 1070 0 -1 1340
box -650 -736 650 646
use ulx_rppd_w2_l2p05  RS1
timestamp 1797385663
transform 1 0 2880 0 1 2520
box -200 -291 200 291
use ulx_rppd_w2_l0p5  RS1E
timestamp 1797394104
transform 1 0 2880 0 1 400
box -200 -136 200 136
use ulx_rppd_w2_l2p05  RS2
timestamp 1797385663
transform 1 0 1070 0 1 2520
box -200 -291 200 291
use ulx_rppd_w2_l0p5  RS2E
timestamp 1797394104
transform 1 0 1070 0 1 400
box -200 -136 200 136
<< labels >>
rlabel comment s 1980 76 1980 76 0 sub!
flabel metal1 s 0 40 3960 280 0 FreeSans 80 0 0 0 VEE
port 1 nsew signal bidirectional
flabel metal2 s 0 5960 3960 6200 0 FreeSans 80 0 0 0 VCC
port 2 nsew signal bidirectional
flabel metal3 s 0 600 60 640 0 FreeSans 80 0 0 0 VBIAS
port 3 nsew signal bidirectional
flabel metal3 s 0 3320 60 3360 0 FreeSans 80 0 0 0 D
port 4 nsew signal bidirectional
flabel metal3 s 0 2980 60 3020 0 FreeSans 80 0 0 0 DN
port 5 nsew signal bidirectional
flabel metal3 s 3900 4000 3960 4040 0 FreeSans 80 0 0 0 Q
port 6 nsew signal bidirectional
flabel metal3 s 3900 3660 3960 3700 0 FreeSans 80 0 0 0 QN
port 7 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 3960 6240
<< end >>

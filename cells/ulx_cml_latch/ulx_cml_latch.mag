magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797387484
<< checkpaint >>
rect -1200 7156 4800 7735
rect -1650 1774 8450 7156
rect -850 94 7650 1774
rect 750 -1492 6800 94
rect 750 -1586 6050 -1492
<< ptapdiff >>
rect 40 6180 3300 6200
rect 40 60 60 6180
rect 3280 6148 3300 6180
rect 92 6128 3300 6148
rect 3420 6180 6680 6200
rect 3420 6148 3440 6180
rect 3420 6128 6628 6148
rect 92 112 112 6128
rect 6608 112 6628 6128
rect 92 92 6628 112
rect 6660 60 6680 6180
rect 40 40 6680 60
<< ptapdiffcont >>
rect 60 6148 3280 6180
rect 60 92 92 6148
rect 3440 6148 6660 6180
rect 6628 92 6660 6148
rect 60 60 6660 92
<< metal1 >>
rect 50 6180 3290 6190
rect 50 280 60 6180
rect 3280 6148 3290 6180
rect 0 60 60 280
rect 92 6138 3290 6148
rect 3430 6180 6670 6190
rect 3430 6148 3440 6180
rect 3430 6138 6628 6148
rect 92 280 102 6138
rect 970 5725 1030 5735
rect 970 5685 980 5725
rect 1020 5685 1030 5725
rect 970 5675 1030 5685
rect 2570 5725 2630 5735
rect 2570 5685 2580 5725
rect 2620 5685 2630 5725
rect 2570 5675 2630 5685
rect 970 5435 1030 5445
rect 970 5395 980 5435
rect 1020 5395 1030 5435
rect 970 5385 1030 5395
rect 2570 5435 2630 5445
rect 2570 5395 2580 5435
rect 2620 5395 2630 5435
rect 2570 5385 2630 5395
rect 4570 1080 4630 1090
rect 4570 1040 4580 1080
rect 4620 1040 4630 1080
rect 4570 1030 4630 1040
rect 4570 280 4630 568
rect 6618 280 6628 6138
rect 92 92 6628 280
rect 6660 280 6670 6180
rect 6660 60 6720 280
rect 0 40 6720 60
<< via1 >>
rect 980 5685 1020 5725
rect 2580 5685 2620 5725
rect 980 5395 1020 5435
rect 2580 5395 2620 5435
rect 980 4627 1020 4667
rect 2580 4627 2620 4667
rect 4180 4627 4220 4667
rect 5780 4627 5820 4667
rect 980 4173 1020 4213
rect 2580 4173 2620 4213
rect 4180 4173 4220 4213
rect 5780 4173 5820 4213
rect 1780 2947 1820 2987
rect 4980 2947 5020 2987
rect 1780 2493 1820 2533
rect 4980 2493 5020 2533
rect 3380 1267 3420 1307
rect 4580 1040 4620 1080
rect 3380 813 3420 853
<< metal2 >>
rect 0 5960 6720 6200
rect 970 5725 1030 5960
rect 970 5685 980 5725
rect 1020 5685 1030 5725
rect 970 5675 1030 5685
rect 2570 5725 2630 5960
rect 2570 5685 2580 5725
rect 2620 5685 2630 5725
rect 2570 5675 2630 5685
rect 970 5435 1030 5445
rect 970 5395 980 5435
rect 1020 5395 1030 5435
rect 970 5298 1030 5395
rect 2570 5435 2630 5445
rect 2570 5395 2580 5435
rect 2620 5395 2630 5435
rect 962 5280 1038 5298
rect 962 5240 980 5280
rect 1020 5240 1038 5280
rect 962 5222 1038 5240
rect 970 4667 1030 5222
rect 2570 4858 2630 5395
rect 3582 5280 3658 5298
rect 3582 5240 3600 5280
rect 3640 5240 3658 5280
rect 3582 5222 3658 5240
rect 4162 5280 4238 5298
rect 4162 5240 4180 5280
rect 4220 5240 4238 5280
rect 4162 5222 4238 5240
rect 2562 4840 2638 4858
rect 2562 4800 2580 4840
rect 2620 4800 2638 4840
rect 2562 4782 2638 4800
rect 3142 4840 3218 4858
rect 3142 4800 3160 4840
rect 3200 4800 3218 4840
rect 3142 4782 3218 4800
rect 970 4627 980 4667
rect 1020 4627 1030 4667
rect 970 4626 1030 4627
rect 2570 4667 2630 4782
rect 2570 4627 2580 4667
rect 2620 4627 2630 4667
rect 2570 4626 2630 4627
rect 1000 4360 2600 4480
rect 970 4213 1030 4214
rect 970 4173 980 4213
rect 1020 4173 1030 4213
rect 970 4058 1030 4173
rect 962 4040 1038 4058
rect 962 4000 980 4040
rect 1020 4000 1038 4040
rect 962 3982 1038 4000
rect 1770 2987 1830 4360
rect 2570 4213 2630 4214
rect 2570 4173 2580 4213
rect 2620 4173 2630 4213
rect 2570 3618 2630 4173
rect 3150 4058 3210 4782
rect 3142 4040 3218 4058
rect 3142 4000 3160 4040
rect 3200 4000 3218 4040
rect 3142 3982 3218 4000
rect 3590 3618 3650 5222
rect 4170 4667 4230 5222
rect 5762 4840 5838 4858
rect 5762 4800 5780 4840
rect 5820 4800 5838 4840
rect 5762 4782 5838 4800
rect 4170 4627 4180 4667
rect 4220 4627 4230 4667
rect 4170 4626 4230 4627
rect 5770 4667 5830 4782
rect 5770 4627 5780 4667
rect 5820 4627 5830 4667
rect 5770 4626 5830 4627
rect 4200 4360 5800 4480
rect 4170 4213 4230 4214
rect 4170 4173 4180 4213
rect 4220 4173 4230 4213
rect 4170 4058 4230 4173
rect 4162 4040 4238 4058
rect 4162 4000 4180 4040
rect 4220 4000 4238 4040
rect 4162 3982 4238 4000
rect 2562 3600 2638 3618
rect 2562 3560 2580 3600
rect 2620 3560 2638 3600
rect 2562 3542 2638 3560
rect 3582 3600 3658 3618
rect 3582 3560 3600 3600
rect 3640 3560 3658 3600
rect 3582 3542 3658 3560
rect 1770 2947 1780 2987
rect 1820 2947 1830 2987
rect 1770 2946 1830 2947
rect 4970 2987 5030 4360
rect 5770 4213 5830 4214
rect 5770 4173 5780 4213
rect 5820 4173 5830 4213
rect 5770 3618 5830 4173
rect 5762 3600 5838 3618
rect 5762 3560 5780 3600
rect 5820 3560 5838 3600
rect 5762 3542 5838 3560
rect 4970 2947 4980 2987
rect 5020 2947 5030 2987
rect 4970 2946 5030 2947
rect 1800 2680 5000 2800
rect 1770 2533 1830 2534
rect 1770 2493 1780 2533
rect 1820 2493 1830 2533
rect 1770 2338 1830 2493
rect 1762 2320 1838 2338
rect 1762 2280 1780 2320
rect 1820 2280 1838 2320
rect 1762 2262 1838 2280
rect 3370 1307 3430 2680
rect 4970 2533 5030 2534
rect 4970 2493 4980 2533
rect 5020 2493 5030 2533
rect 4970 2178 5030 2493
rect 4962 2160 5038 2178
rect 4962 2120 4980 2160
rect 5020 2120 5038 2160
rect 4962 2102 5038 2120
rect 3370 1267 3380 1307
rect 3420 1267 3430 1307
rect 3370 1266 3430 1267
rect 3400 1080 4640 1120
rect 3400 1040 4580 1080
rect 4620 1040 4640 1080
rect 3400 1000 4640 1040
rect 3370 853 3430 854
rect 3370 813 3380 853
rect 3420 813 3430 853
rect 3370 658 3430 813
rect 3362 640 3438 658
rect 3362 600 3380 640
rect 3420 600 3438 640
rect 3362 582 3438 600
<< via2 >>
rect 980 5240 1020 5280
rect 3600 5240 3640 5280
rect 4180 5240 4220 5280
rect 2580 4800 2620 4840
rect 3160 4800 3200 4840
rect 980 4000 1020 4040
rect 3160 4000 3200 4040
rect 5780 4800 5820 4840
rect 4180 4000 4220 4040
rect 2580 3560 2620 3600
rect 3600 3560 3640 3600
rect 5780 3560 5820 3600
rect 1780 2280 1820 2320
rect 4980 2120 5020 2160
rect 3380 600 3420 640
<< metal3 >>
rect 962 5280 1038 5298
rect 3582 5280 3658 5298
rect 4162 5280 4238 5298
rect 962 5240 980 5280
rect 1020 5240 3600 5280
rect 3640 5240 4180 5280
rect 4220 5240 6740 5280
rect 962 5222 1038 5240
rect 3582 5222 3658 5240
rect 4162 5222 4238 5240
rect 2562 4840 2638 4858
rect 3142 4840 3218 4858
rect 5762 4840 5838 4858
rect 2562 4800 2580 4840
rect 2620 4800 3160 4840
rect 3200 4800 5780 4840
rect 5820 4800 6740 4840
rect 2562 4782 2638 4800
rect 3142 4782 3218 4800
rect 5762 4782 5838 4800
rect 962 4040 1038 4058
rect -20 4000 980 4040
rect 1020 4000 1038 4040
rect 962 3982 1038 4000
rect 3142 4040 3218 4058
rect 4162 4040 4238 4058
rect 3142 4000 3160 4040
rect 3200 4000 4180 4040
rect 4220 4000 4238 4040
rect 3142 3982 3218 4000
rect 4162 3982 4238 4000
rect 2562 3600 2638 3618
rect -20 3560 2580 3600
rect 2620 3560 2638 3600
rect 2562 3542 2638 3560
rect 3582 3600 3658 3618
rect 5762 3600 5838 3618
rect 3582 3560 3600 3600
rect 3640 3560 5780 3600
rect 5820 3560 5838 3600
rect 3582 3542 3658 3560
rect 5762 3542 5838 3560
rect 1762 2320 1838 2338
rect -20 2280 1780 2320
rect 1820 2280 1838 2320
rect 1762 2262 1838 2280
rect 4962 2160 5038 2178
rect -20 2120 4980 2160
rect 5020 2120 5038 2160
rect 4962 2102 5038 2120
rect 3362 640 3438 658
rect -20 600 3380 640
rect 3420 600 6740 640
rect 3362 582 3438 600
use ulx_npn_nx1  QC1
timestamp 1797385663
transform 1 0 1800 0 -1 2740
box -650 -736 650 646
use ulx_npn_nx1  QC2
timestamp 1797385663
transform 1 0 5000 0 -1 2740
box -650 -736 650 646
use ulx_npn_nx1  QD1
timestamp 1797385663
transform 1 0 1000 0 -1 4420
box -650 -736 650 646
use ulx_npn_nx1  QD2
timestamp 1797385663
transform 1 0 2600 0 -1 4420
box -650 -736 650 646
use ulx_npn_nx1  QH1
timestamp 1797385663
transform 1 0 4200 0 -1 4420
box -650 -736 650 646
use ulx_npn_nx1  QH2
timestamp 1797385663
transform 1 0 5800 0 -1 4420
box -650 -736 650 646
use ulx_npn_nx1  QT
timestamp 1797385663
transform 1 0 3400 0 -1 1060
box -650 -736 650 646
use ulx_rppd_w2_l2p05  RE
timestamp 1797385663
transform 1 0 4600 0 1 799
box -200 -291 200 291
use ulx_rppd_w2_l0p89  RL1
timestamp 1797385663
transform 1 0 2600 0 1 5560
box -200 -175 200 175
use ulx_rppd_w2_l0p89  RL2
timestamp 1797385663
transform 1 0 1000 0 1 5560
box -200 -175 200 175
<< labels >>
rlabel comment s 3360 76 3360 76 0 sub!
flabel metal1 s 0 40 6720 280 0 FreeSans 80 0 0 0 VEE
port 1 nsew signal bidirectional
flabel metal2 s 0 5960 6720 6200 0 FreeSans 80 0 0 0 VCC
port 2 nsew signal bidirectional
flabel metal3 s 0 600 60 640 0 FreeSans 80 0 0 0 VBIAS
port 3 nsew signal bidirectional
flabel metal3 s 0 4000 60 4040 0 FreeSans 80 0 0 0 D
port 4 nsew signal bidirectional
flabel metal3 s 0 3560 60 3600 0 FreeSans 80 0 0 0 DN
port 5 nsew signal bidirectional
flabel metal3 s 0 2280 60 2320 0 FreeSans 80 0 0 0 CK
port 6 nsew signal bidirectional
flabel metal3 s 0 2120 60 2160 0 FreeSans 80 0 0 0 CKN
port 7 nsew signal bidirectional
flabel metal3 s 6660 4800 6720 4840 0 FreeSans 80 0 0 0 Q
port 8 nsew signal bidirectional
flabel metal3 s 6660 5240 6720 5280 0 FreeSans 80 0 0 0 QN
port 9 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 6720 6240
<< end >>

magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797387608
<< checkpaint >>
rect -1200 7156 4640 7735
rect -1650 1774 7970 7156
rect -930 94 7250 1774
rect 510 -1492 6560 94
rect 510 -1586 5810 -1492
<< ptapdiff >>
rect 40 6180 3040 6200
rect 40 60 60 6180
rect 3020 6148 3040 6180
rect 92 6128 3040 6148
rect 3160 6180 6160 6200
rect 3160 6148 3180 6180
rect 3160 6128 6108 6148
rect 92 112 112 6128
rect 6088 112 6108 6128
rect 92 92 6108 112
rect 6140 60 6160 6180
rect 40 40 6160 60
<< ptapdiffcont >>
rect 60 6148 3020 6180
rect 60 92 92 6148
rect 3180 6148 6140 6180
rect 6108 92 6140 6148
rect 60 60 6140 92
<< metal1 >>
rect 50 6180 3030 6190
rect 50 280 60 6180
rect 3020 6148 3030 6180
rect 0 60 60 280
rect 92 6138 3030 6148
rect 3170 6180 6150 6190
rect 3170 6148 3180 6180
rect 3170 6138 6108 6148
rect 92 280 102 6138
rect 970 5725 1030 5735
rect 970 5685 980 5725
rect 1020 5685 1030 5725
rect 970 5675 1030 5685
rect 2410 5725 2470 5735
rect 2410 5685 2420 5725
rect 2460 5685 2470 5725
rect 2410 5675 2470 5685
rect 970 5435 1030 5445
rect 970 5395 980 5435
rect 1020 5395 1030 5435
rect 970 5385 1030 5395
rect 2410 5435 2470 5445
rect 2410 5395 2420 5435
rect 2460 5395 2470 5435
rect 2410 5385 2470 5395
rect 4330 1080 4390 1090
rect 4330 1040 4340 1080
rect 4380 1040 4390 1080
rect 4330 1030 4390 1040
rect 4330 280 4390 568
rect 6098 280 6108 6138
rect 92 92 6108 280
rect 6140 280 6150 6180
rect 6140 60 6200 280
rect 0 40 6200 60
<< via1 >>
rect 980 5685 1020 5725
rect 2420 5685 2460 5725
rect 980 5395 1020 5435
rect 2420 5395 2460 5435
rect 980 4627 1020 4667
rect 2420 4627 2460 4667
rect 3860 4627 3900 4667
rect 5300 4627 5340 4667
rect 980 4173 1020 4213
rect 2420 4173 2460 4213
rect 3860 4173 3900 4213
rect 5300 4173 5340 4213
rect 1700 2947 1740 2987
rect 4580 2947 4620 2987
rect 1700 2493 1740 2533
rect 4580 2493 4620 2533
rect 3140 1267 3180 1307
rect 4340 1040 4380 1080
rect 3140 813 3180 853
<< metal2 >>
rect 0 5960 6200 6200
rect 970 5725 1030 5960
rect 970 5685 980 5725
rect 1020 5685 1030 5725
rect 970 5675 1030 5685
rect 2410 5725 2470 5960
rect 2410 5685 2420 5725
rect 2460 5685 2470 5725
rect 2410 5675 2470 5685
rect 970 5435 1030 5445
rect 970 5395 980 5435
rect 1020 5395 1030 5435
rect 970 5298 1030 5395
rect 2410 5435 2470 5445
rect 2410 5395 2420 5435
rect 2460 5395 2470 5435
rect 962 5280 1038 5298
rect 962 5240 980 5280
rect 1020 5240 1038 5280
rect 962 5222 1038 5240
rect 970 4667 1030 5222
rect 2410 4858 2470 5395
rect 3342 5280 3418 5298
rect 3342 5240 3360 5280
rect 3400 5240 3418 5280
rect 3342 5222 3418 5240
rect 3842 5280 3918 5298
rect 3842 5240 3860 5280
rect 3900 5240 3918 5280
rect 3842 5222 3918 5240
rect 2402 4840 2478 4858
rect 2402 4800 2420 4840
rect 2460 4800 2478 4840
rect 2402 4782 2478 4800
rect 2902 4840 2978 4858
rect 2902 4800 2920 4840
rect 2960 4800 2978 4840
rect 2902 4782 2978 4800
rect 970 4627 980 4667
rect 1020 4627 1030 4667
rect 970 4626 1030 4627
rect 2410 4667 2470 4782
rect 2410 4627 2420 4667
rect 2460 4627 2470 4667
rect 2410 4626 2470 4627
rect 1000 4360 2440 4480
rect 970 4213 1030 4214
rect 970 4173 980 4213
rect 1020 4173 1030 4213
rect 970 4058 1030 4173
rect 962 4040 1038 4058
rect 962 4000 980 4040
rect 1020 4000 1038 4040
rect 962 3982 1038 4000
rect 1690 2987 1750 4360
rect 2410 4213 2470 4214
rect 2410 4173 2420 4213
rect 2460 4173 2470 4213
rect 2410 3618 2470 4173
rect 2910 4058 2970 4782
rect 2902 4040 2978 4058
rect 2902 4000 2920 4040
rect 2960 4000 2978 4040
rect 2902 3982 2978 4000
rect 3350 3618 3410 5222
rect 3850 4667 3910 5222
rect 5282 4840 5358 4858
rect 5282 4800 5300 4840
rect 5340 4800 5358 4840
rect 5282 4782 5358 4800
rect 3850 4627 3860 4667
rect 3900 4627 3910 4667
rect 3850 4626 3910 4627
rect 5290 4667 5350 4782
rect 5290 4627 5300 4667
rect 5340 4627 5350 4667
rect 5290 4626 5350 4627
rect 3880 4360 5320 4480
rect 3850 4213 3910 4214
rect 3850 4173 3860 4213
rect 3900 4173 3910 4213
rect 3850 4058 3910 4173
rect 3842 4040 3918 4058
rect 3842 4000 3860 4040
rect 3900 4000 3918 4040
rect 3842 3982 3918 4000
rect 2402 3600 2478 3618
rect 2402 3560 2420 3600
rect 2460 3560 2478 3600
rect 2402 3542 2478 3560
rect 3342 3600 3418 3618
rect 3342 3560 3360 3600
rect 3400 3560 3418 3600
rect 3342 3542 3418 3560
rect 1690 2947 1700 2987
rect 1740 2947 1750 2987
rect 1690 2946 1750 2947
rect 4570 2987 4630 4360
rect 5290 4213 5350 4214
rect 5290 4173 5300 4213
rect 5340 4173 5350 4213
rect 5290 3618 5350 4173
rect 5282 3600 5358 3618
rect 5282 3560 5300 3600
rect 5340 3560 5358 3600
rect 5282 3542 5358 3560
rect 4570 2947 4580 2987
rect 4620 2947 4630 2987
rect 4570 2946 4630 2947
rect 1720 2680 4600 2800
rect 1690 2533 1750 2534
rect 1690 2493 1700 2533
rect 1740 2493 1750 2533
rect 1690 2338 1750 2493
rect 1682 2320 1758 2338
rect 1682 2280 1700 2320
rect 1740 2280 1758 2320
rect 1682 2262 1758 2280
rect 3130 1307 3190 2680
rect 4570 2533 4630 2534
rect 4570 2493 4580 2533
rect 4620 2493 4630 2533
rect 4570 2178 4630 2493
rect 4562 2160 4638 2178
rect 4562 2120 4580 2160
rect 4620 2120 4638 2160
rect 4562 2102 4638 2120
rect 3130 1267 3140 1307
rect 3180 1267 3190 1307
rect 3130 1266 3190 1267
rect 3160 1080 4400 1120
rect 3160 1040 4340 1080
rect 4380 1040 4400 1080
rect 3160 1000 4400 1040
rect 3130 853 3190 854
rect 3130 813 3140 853
rect 3180 813 3190 853
rect 3130 658 3190 813
rect 3122 640 3198 658
rect 3122 600 3140 640
rect 3180 600 3198 640
rect 3122 582 3198 600
<< via2 >>
rect 980 5240 1020 5280
rect 3360 5240 3400 5280
rect 3860 5240 3900 5280
rect 2420 4800 2460 4840
rect 2920 4800 2960 4840
rect 980 4000 1020 4040
rect 2920 4000 2960 4040
rect 5300 4800 5340 4840
rect 3860 4000 3900 4040
rect 2420 3560 2460 3600
rect 3360 3560 3400 3600
rect 5300 3560 5340 3600
rect 1700 2280 1740 2320
rect 4580 2120 4620 2160
rect 3140 600 3180 640
<< metal3 >>
rect 962 5280 1038 5298
rect 3342 5280 3418 5298
rect 3842 5280 3918 5298
rect 962 5240 980 5280
rect 1020 5240 3360 5280
rect 3400 5240 3860 5280
rect 3900 5240 6220 5280
rect 962 5222 1038 5240
rect 3342 5222 3418 5240
rect 3842 5222 3918 5240
rect 2402 4840 2478 4858
rect 2902 4840 2978 4858
rect 5282 4840 5358 4858
rect 2402 4800 2420 4840
rect 2460 4800 2920 4840
rect 2960 4800 5300 4840
rect 5340 4800 6220 4840
rect 2402 4782 2478 4800
rect 2902 4782 2978 4800
rect 5282 4782 5358 4800
rect 962 4040 1038 4058
rect -20 4000 980 4040
rect 1020 4000 1038 4040
rect 962 3982 1038 4000
rect 2902 4040 2978 4058
rect 3842 4040 3918 4058
rect 2902 4000 2920 4040
rect 2960 4000 3860 4040
rect 3900 4000 3918 4040
rect 2902 3982 2978 4000
rect 3842 3982 3918 4000
rect 2402 3600 2478 3618
rect -20 3560 2420 3600
rect 2460 3560 2478 3600
rect 2402 3542 2478 3560
rect 3342 3600 3418 3618
rect 5282 3600 5358 3618
rect 3342 3560 3360 3600
rect 3400 3560 5300 3600
rect 5340 3560 5358 3600
rect 3342 3542 3418 3560
rect 5282 3542 5358 3560
rect 1682 2320 1758 2338
rect -20 2280 1700 2320
rect 1740 2280 1758 2320
rect 1682 2262 1758 2280
rect 4562 2160 4638 2178
rect -20 2120 4580 2160
rect 4620 2120 4638 2160
rect 4562 2102 4638 2120
rect 3122 640 3198 658
rect -20 600 3140 640
rect 3180 600 6220 640
rect 3122 582 3198 600
use ulx_npn_nx1  QC1
timestamp 1797385663
transform 1 0 1720 0 -1 2740
box -650 -736 650 646
use ulx_npn_nx1  QC2
timestamp 1797385663
transform 1 0 4600 0 -1 2740
box -650 -736 650 646
use ulx_npn_nx1  QD1
timestamp 1797385663
transform 1 0 1000 0 -1 4420
box -650 -736 650 646
use ulx_npn_nx1  QD2
timestamp 1797385663
transform 1 0 2440 0 -1 4420
box -650 -736 650 646
use ulx_npn_nx1  QH1
timestamp 1797385663
transform 1 0 3880 0 -1 4420
box -650 -736 650 646
use ulx_npn_nx1  QH2
timestamp 1797385663
transform 1 0 5320 0 -1 4420
box -650 -736 650 646
use ulx_npn_nx1  QT
timestamp 1797385663
transform 1 0 3160 0 -1 1060
box -650 -736 650 646
use ulx_rppd_w2_l2p05  RE
timestamp 1797385663
transform 1 0 4360 0 1 799
box -200 -291 200 291
use ulx_rppd_w2_l0p89  RL1
timestamp 1797385663
transform 1 0 2440 0 1 5560
box -200 -175 200 175
use ulx_rppd_w2_l0p89  RL2
timestamp 1797385663
transform 1 0 1000 0 1 5560
box -200 -175 200 175
<< labels >>
rlabel comment s 3100 76 3100 76 0 sub!
flabel metal1 s 0 40 6200 280 0 FreeSans 80 0 0 0 VEE
port 1 nsew signal bidirectional
flabel metal2 s 0 5960 6200 6200 0 FreeSans 80 0 0 0 VCC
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
flabel metal3 s 6140 4800 6200 4840 0 FreeSans 80 0 0 0 Q
port 8 nsew signal bidirectional
flabel metal3 s 6140 5240 6200 5280 0 FreeSans 80 0 0 0 QN
port 9 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 6200 6240
<< end >>

magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797390590
<< checkpaint >>
rect 1680 7156 7520 7735
rect -1650 -1586 10850 7156
rect -200 -1696 4200 -1586
rect 5000 -1696 9400 -1586
<< ptapdiff >>
rect 40 6180 4480 6200
rect 40 60 60 6180
rect 4460 6148 4480 6180
rect 92 6128 4480 6148
rect 4600 6180 9040 6200
rect 4600 6148 4620 6180
rect 4600 6128 8988 6148
rect 92 112 112 6128
rect 8968 112 8988 6128
rect 92 92 8988 112
rect 9020 60 9040 6180
rect 40 40 9040 60
<< ptapdiffcont >>
rect 60 6148 4460 6180
rect 60 92 92 6148
rect 4620 6148 9020 6180
rect 8988 92 9020 6148
rect 60 60 9020 92
<< metal1 >>
rect 50 6180 4470 6190
rect 50 280 60 6180
rect 4460 6148 4470 6180
rect 0 60 60 280
rect 92 6138 4470 6148
rect 4610 6180 9030 6190
rect 4610 6148 4620 6180
rect 4610 6138 8988 6148
rect 92 280 102 6138
rect 3850 5725 3910 5735
rect 3850 5685 3860 5725
rect 3900 5685 3910 5725
rect 3850 5675 3910 5685
rect 5290 5725 5350 5735
rect 5290 5685 5300 5725
rect 5340 5685 5350 5725
rect 5290 5675 5350 5685
rect 3850 5435 3910 5445
rect 3850 5395 3860 5435
rect 3900 5395 3910 5435
rect 3850 5385 3910 5395
rect 5290 5435 5350 5445
rect 5290 5395 5300 5435
rect 5340 5395 5350 5435
rect 5290 5385 5350 5395
rect 970 3576 1030 3586
rect 970 3536 980 3576
rect 1020 3536 1030 3576
rect 970 3526 1030 3536
rect 8170 3576 8230 3586
rect 8170 3536 8180 3576
rect 8220 3536 8230 3576
rect 8170 3526 8230 3536
rect 970 2624 1030 2634
rect 970 2584 980 2624
rect 1020 2584 1030 2624
rect 970 2574 1030 2584
rect 8170 2624 8230 2634
rect 8170 2584 8180 2624
rect 8220 2584 8230 2624
rect 8170 2574 8230 2584
rect 1970 1340 2030 1350
rect 1970 1300 1980 1340
rect 2020 1300 2030 1340
rect 7170 1340 7230 1350
rect 1970 1290 2030 1300
rect 7170 1300 7180 1340
rect 7220 1300 7230 1340
rect 7170 1290 7230 1300
rect 5050 1080 5110 1090
rect 5050 1040 5060 1080
rect 5100 1040 5110 1080
rect 5050 1030 5110 1040
rect 1804 280 2196 334
rect 5050 280 5110 568
rect 7004 280 7396 334
rect 8978 280 8988 6138
rect 92 92 8988 280
rect 9020 280 9030 6180
rect 9020 60 9080 280
rect 0 40 9080 60
<< via1 >>
rect 3860 5685 3900 5725
rect 5300 5685 5340 5725
rect 3860 5395 3900 5435
rect 5300 5395 5340 5435
rect 980 4627 1020 4667
rect 2420 4627 2460 4667
rect 3860 4627 3900 4667
rect 5300 4627 5340 4667
rect 6740 4627 6780 4667
rect 8180 4627 8220 4667
rect 980 4173 1020 4213
rect 2420 4173 2460 4213
rect 3860 4173 3900 4213
rect 5300 4173 5340 4213
rect 6740 4173 6780 4213
rect 8180 4173 8220 4213
rect 980 3536 1020 3576
rect 8180 3536 8220 3576
rect 3140 2947 3180 2987
rect 4580 2947 4620 2987
rect 980 2584 1020 2624
rect 8180 2584 8220 2624
rect 3140 2493 3180 2533
rect 4580 2493 4620 2533
rect 980 1267 1020 1307
rect 1980 1300 2020 1340
rect 3860 1267 3900 1307
rect 7180 1300 7220 1340
rect 8180 1267 8220 1307
rect 5060 1040 5100 1080
rect 980 813 1020 853
rect 3860 813 3900 853
rect 8180 813 8220 853
<< metal2 >>
rect 0 5960 9080 6200
rect 682 4840 758 4858
rect 682 4800 700 4840
rect 740 4800 758 4840
rect 682 4782 758 4800
rect 690 4214 750 4782
rect 970 4667 1030 5960
rect 3850 5725 3910 5960
rect 3850 5685 3860 5725
rect 3900 5685 3910 5725
rect 3850 5675 3910 5685
rect 5290 5725 5350 5960
rect 5290 5685 5300 5725
rect 5340 5685 5350 5725
rect 5290 5675 5350 5685
rect 3850 5435 3910 5445
rect 3850 5395 3860 5435
rect 3900 5395 3910 5435
rect 3850 4858 3910 5395
rect 5290 5435 5350 5445
rect 5290 5395 5300 5435
rect 5340 5395 5350 5435
rect 5290 4858 5350 5395
rect 2402 4840 2478 4858
rect 2402 4800 2420 4840
rect 2460 4800 2478 4840
rect 2402 4782 2478 4800
rect 3842 4840 3918 4858
rect 3842 4800 3860 4840
rect 3900 4800 3918 4840
rect 3842 4782 3918 4800
rect 5282 4840 5358 4858
rect 5282 4800 5300 4840
rect 5340 4800 5358 4840
rect 5282 4782 5358 4800
rect 6722 4840 6798 4858
rect 6722 4800 6740 4840
rect 6780 4800 6798 4840
rect 6722 4782 6798 4800
rect 970 4627 980 4667
rect 1020 4627 1030 4667
rect 970 4626 1030 4627
rect 2410 4667 2470 4782
rect 2410 4627 2420 4667
rect 2460 4627 2470 4667
rect 2410 4626 2470 4627
rect 3850 4667 3910 4782
rect 3850 4627 3860 4667
rect 3900 4627 3910 4667
rect 3850 4626 3910 4627
rect 5290 4667 5350 4782
rect 5290 4627 5300 4667
rect 5340 4627 5350 4667
rect 5290 4626 5350 4627
rect 6730 4667 6790 4782
rect 6730 4627 6740 4667
rect 6780 4627 6790 4667
rect 6730 4626 6790 4627
rect 8170 4667 8230 5960
rect 8442 4840 8518 4858
rect 8442 4800 8460 4840
rect 8500 4800 8518 4840
rect 8442 4782 8518 4800
rect 8170 4627 8180 4667
rect 8220 4627 8230 4667
rect 8170 4626 8230 4627
rect 1000 4360 1750 4480
rect 2440 4458 3190 4480
rect 2440 4440 3198 4458
rect 2440 4400 3140 4440
rect 3180 4400 3198 4440
rect 2440 4382 3198 4400
rect 2440 4360 3190 4382
rect 3880 4360 5320 4480
rect 6722 4440 6798 4458
rect 6722 4400 6740 4440
rect 6780 4400 6798 4440
rect 6722 4382 6798 4400
rect 7450 4360 8200 4480
rect 690 4213 1030 4214
rect 690 4173 980 4213
rect 1020 4173 1030 4213
rect 690 4153 1030 4173
rect 1690 3718 1750 4360
rect 2410 4213 2470 4214
rect 2410 4173 2420 4213
rect 2460 4173 2470 4213
rect 2410 4058 2470 4173
rect 2402 4040 2478 4058
rect 2402 4000 2420 4040
rect 2460 4000 2478 4040
rect 2402 3982 2478 4000
rect 962 3700 1038 3718
rect 962 3660 980 3700
rect 1020 3660 1038 3700
rect 962 3642 1038 3660
rect 1682 3700 1758 3718
rect 1682 3660 1700 3700
rect 1740 3660 1758 3700
rect 1682 3642 1758 3660
rect 970 3576 1030 3642
rect 970 3536 980 3576
rect 1020 3536 1030 3576
rect 970 3526 1030 3536
rect 3130 2987 3190 4360
rect 3850 4213 3910 4214
rect 3850 4173 3860 4213
rect 3900 4173 3910 4213
rect 3850 3378 3910 4173
rect 3842 3360 3918 3378
rect 3842 3320 3860 3360
rect 3900 3320 3918 3360
rect 3842 3302 3918 3320
rect 3130 2947 3140 2987
rect 3180 2947 3190 2987
rect 3130 2946 3190 2947
rect 4570 2987 4630 4360
rect 5290 4213 5350 4214
rect 5290 4173 5300 4213
rect 5340 4173 5350 4213
rect 5290 3038 5350 4173
rect 6730 4213 6790 4214
rect 6730 4173 6740 4213
rect 6780 4173 6790 4213
rect 6730 3718 6790 4173
rect 7450 4058 7510 4360
rect 8450 4214 8510 4782
rect 8170 4213 8510 4214
rect 8170 4173 8180 4213
rect 8220 4173 8510 4213
rect 8170 4153 8510 4173
rect 7442 4040 7518 4058
rect 7442 4000 7460 4040
rect 7500 4000 7518 4040
rect 7442 3982 7518 4000
rect 8162 4040 8238 4058
rect 8162 4000 8180 4040
rect 8220 4000 8238 4040
rect 8162 3982 8238 4000
rect 6722 3700 6798 3718
rect 6722 3660 6740 3700
rect 6780 3660 6798 3700
rect 6722 3642 6798 3660
rect 8170 3576 8230 3982
rect 8170 3536 8180 3576
rect 8220 3536 8230 3576
rect 8170 3526 8230 3536
rect 4570 2947 4580 2987
rect 4620 2947 4630 2987
rect 5282 3020 5358 3038
rect 5282 2980 5300 3020
rect 5340 2980 5358 3020
rect 5282 2962 5358 2980
rect 4570 2946 4630 2947
rect 3160 2680 4600 2800
rect 970 2624 1030 2634
rect 970 2584 980 2624
rect 1020 2584 1030 2624
rect 970 1307 1030 2584
rect 3130 2533 3190 2534
rect 3130 2493 3140 2533
rect 3180 2493 3190 2533
rect 3130 2178 3190 2493
rect 3122 2160 3198 2178
rect 3122 2120 3140 2160
rect 3180 2120 3198 2160
rect 3122 2102 3198 2120
rect 970 1267 980 1307
rect 1020 1267 1030 1307
rect 970 1266 1030 1267
rect 1970 1340 2030 1350
rect 1970 1300 1980 1340
rect 2020 1300 2030 1340
rect 1970 1120 2030 1300
rect 3850 1307 3910 2680
rect 8170 2624 8230 2634
rect 8170 2584 8180 2624
rect 8220 2584 8230 2624
rect 4570 2533 4630 2534
rect 4570 2493 4580 2533
rect 4620 2493 4630 2533
rect 4570 2338 4630 2493
rect 4562 2320 4638 2338
rect 4562 2280 4580 2320
rect 4620 2280 4638 2320
rect 4562 2262 4638 2280
rect 3850 1267 3860 1307
rect 3900 1267 3910 1307
rect 3850 1266 3910 1267
rect 7170 1340 7230 1350
rect 7170 1300 7180 1340
rect 7220 1300 7230 1340
rect 7170 1120 7230 1300
rect 8170 1307 8230 2584
rect 8170 1267 8180 1307
rect 8220 1267 8230 1307
rect 8170 1266 8230 1267
rect 1000 1000 2030 1120
rect 3880 1080 5120 1120
rect 3880 1040 5060 1080
rect 5100 1040 5120 1080
rect 3880 1000 5120 1040
rect 7170 1000 8200 1120
rect 970 853 1030 854
rect 970 813 980 853
rect 1020 813 1030 853
rect 970 658 1030 813
rect 3850 853 3910 854
rect 3850 813 3860 853
rect 3900 813 3910 853
rect 3850 658 3910 813
rect 8170 853 8230 854
rect 8170 813 8180 853
rect 8220 813 8230 853
rect 8170 658 8230 813
rect 962 640 1038 658
rect 962 600 980 640
rect 1020 600 1038 640
rect 962 582 1038 600
rect 3842 640 3918 658
rect 3842 600 3860 640
rect 3900 600 3918 640
rect 3842 582 3918 600
rect 8162 640 8238 658
rect 8162 600 8180 640
rect 8220 600 8238 640
rect 8162 582 8238 600
<< via2 >>
rect 700 4800 740 4840
rect 2420 4800 2460 4840
rect 3860 4800 3900 4840
rect 5300 4800 5340 4840
rect 6740 4800 6780 4840
rect 8460 4800 8500 4840
rect 3140 4400 3180 4440
rect 6740 4400 6780 4440
rect 2420 4000 2460 4040
rect 980 3660 1020 3700
rect 1700 3660 1740 3700
rect 3860 3320 3900 3360
rect 7460 4000 7500 4040
rect 8180 4000 8220 4040
rect 6740 3660 6780 3700
rect 5300 2980 5340 3020
rect 3140 2120 3180 2160
rect 4580 2280 4620 2320
rect 980 600 1020 640
rect 3860 600 3900 640
rect 8180 600 8220 640
<< metal3 >>
rect 682 4840 758 4858
rect 2402 4840 2478 4858
rect 3842 4840 3918 4858
rect 682 4800 700 4840
rect 740 4800 2420 4840
rect 2460 4800 3860 4840
rect 3900 4800 3918 4840
rect 682 4782 758 4800
rect 2402 4782 2478 4800
rect 3842 4782 3918 4800
rect 5282 4840 5358 4858
rect 6722 4840 6798 4858
rect 8442 4840 8518 4858
rect 5282 4800 5300 4840
rect 5340 4800 6740 4840
rect 6780 4800 8460 4840
rect 8500 4800 8518 4840
rect 5282 4782 5358 4800
rect 6722 4782 6798 4800
rect 8442 4782 8518 4800
rect 3122 4440 3198 4458
rect 6722 4440 6798 4458
rect 3122 4400 3140 4440
rect 3180 4400 6740 4440
rect 6780 4400 6798 4440
rect 3122 4382 3198 4400
rect 6722 4382 6798 4400
rect 2402 4040 2478 4058
rect 7442 4040 7518 4058
rect 8162 4040 8238 4058
rect 2402 4000 2420 4040
rect 2460 4000 7460 4040
rect 7500 4000 8180 4040
rect 8220 4000 9100 4040
rect 2402 3982 2478 4000
rect 7442 3982 7518 4000
rect 8162 3982 8238 4000
rect 962 3700 1038 3718
rect 962 3660 980 3700
rect 1020 3660 1038 3700
rect 962 3642 1038 3660
rect 1682 3700 1758 3718
rect 1682 3660 1700 3700
rect 1740 3660 1758 3700
rect 1682 3642 1758 3660
rect 6722 3700 6798 3718
rect 6722 3660 6740 3700
rect 6780 3660 6798 3700
rect 6722 3642 6798 3660
rect 8922 3700 8998 3718
rect 8922 3660 8940 3700
rect 8980 3660 9100 3700
rect 8922 3642 8998 3660
rect 3842 3360 3918 3378
rect -20 3320 3860 3360
rect 3900 3320 3918 3360
rect 3842 3302 3918 3320
rect 82 3020 158 3038
rect -20 2980 100 3020
rect 140 2980 158 3020
rect 82 2962 158 2980
rect 5282 3020 5358 3038
rect 5282 2980 5300 3020
rect 5340 2980 5358 3020
rect 5282 2962 5358 2980
rect 4562 2320 4638 2338
rect -20 2280 4580 2320
rect 4620 2280 4638 2320
rect 4562 2262 4638 2280
rect 3122 2160 3198 2178
rect -20 2120 3140 2160
rect 3180 2120 3198 2160
rect 3122 2102 3198 2120
rect 962 640 1038 658
rect 3842 640 3918 658
rect 8162 640 8238 658
rect -20 600 980 640
rect 1020 600 3860 640
rect 3900 600 8180 640
rect 8220 600 9100 640
rect 962 582 1038 600
rect 3842 582 3918 600
rect 8162 582 8238 600
<< via3 >>
rect 980 3660 1020 3700
rect 1700 3660 1740 3700
rect 6740 3660 6780 3700
rect 8940 3660 8980 3700
rect 100 2980 140 3020
rect 5300 2980 5340 3020
<< metal4 >>
rect 962 3700 1038 3718
rect 1682 3700 1758 3718
rect 6722 3700 6798 3718
rect 8922 3700 8998 3718
rect 962 3660 980 3700
rect 1020 3660 1700 3700
rect 1740 3660 6740 3700
rect 6780 3660 8940 3700
rect 8980 3660 8998 3700
rect 962 3642 1038 3660
rect 1682 3642 1758 3660
rect 6722 3642 6798 3660
rect 8922 3642 8998 3660
rect 82 3020 158 3038
rect 5282 3020 5358 3038
rect 82 2980 100 3020
rect 140 2980 5300 3020
rect 5340 2980 5358 3020
rect 82 2962 158 2980
rect 5282 2962 5358 2980
use ulx_npn_nx1  QC1
timestamp 1797389660
transform 1 0 4600 0 -1 2740
box -650 -736 650 646
use ulx_npn_nx1  QC2
timestamp 1797389660
transform 1 0 3160 0 -1 2740
box -650 -736 650 646
use ulx_npn_nx1  QD1
timestamp 1797389660
transform 1 0 3880 0 -1 4420
box -650 -736 650 646
use ulx_npn_nx1  QD2
timestamp 1797389660
transform 1 0 5320 0 -1 4420
box -650 -736 650 646
use ulx_npn_nx1  QF1
timestamp 1797389660
transform 1 0 8200 0 -1 4420
box -650 -736 650 646
use ulx_npn_nx1  QF2
timestamp 1797389660
transform 1 0 1000 0 -1 4420
box -650 -736 650 646
use ulx_npn_nx1  QH1
timestamp 1797389660
transform 1 0 2440 0 -1 4420
box -650 -736 650 646
use ulx_npn_nx1  QH2
timestamp 1797389660
transform 1 0 6760 0 -1 4420
box -650 -736 650 646
use ulx_npn_nx1  QS1
timestamp 1797389660
transform 1 0 8200 0 -1 1060
box -650 -736 650 646
use ulx_npn_nx1  QS2
timestamp 1797389660
transform 1 0 1000 0 -1 1060
box -650 -736 650 646
use ulx_npn_nx1  QT
timestamp 1797389660
transform 1 0 3880 0 -1 1060
box -650 -736 650 646
use ulx_rppd_w2_l2p05  RE
timestamp 1797389660
transform 1 0 5080 0 1 799
box -200 -291 200 291
use ulx_rppd_w2_l0p89  RL1
timestamp 1797389660
transform 1 0 5320 0 1 5560
box -200 -175 200 175
use ulx_rppd_w2_l0p89  RL2
timestamp 1797389660
transform 1 0 3880 0 1 5560
box -200 -175 200 175
use ulx_rppd_w1_l4p2  RS1
timestamp 1797389660
transform 1 0 8200 0 1 3080
box -100 -506 100 506
use ulx_rppd_w2_l4p37  RS1E
timestamp 1797389660
transform 1 0 7200 0 1 827
box -200 -523 200 523
use ulx_rppd_w1_l4p2  RS2
timestamp 1797389660
transform 1 0 1000 0 1 3080
box -100 -506 100 506
use ulx_rppd_w2_l4p37  RS2E
timestamp 1797389660
transform 1 0 2000 0 1 827
box -200 -523 200 523
<< labels >>
rlabel comment s 4540 76 4540 76 0 sub!
flabel metal1 s 0 40 9080 280 0 FreeSans 80 0 0 0 VEE
port 1 nsew signal bidirectional
flabel metal2 s 0 5960 9080 6200 0 FreeSans 80 0 0 0 VCC
port 2 nsew signal bidirectional
flabel metal3 s 0 600 60 640 0 FreeSans 80 0 0 0 VBIAS
port 3 nsew signal bidirectional
flabel metal3 s 0 3320 60 3360 0 FreeSans 80 0 0 0 D
port 4 nsew signal bidirectional
flabel metal3 s 0 2980 60 3020 0 FreeSans 80 0 0 0 DN
port 5 nsew signal bidirectional
flabel metal3 s 0 2280 60 2320 0 FreeSans 80 0 0 0 CK
port 6 nsew signal bidirectional
flabel metal3 s 0 2120 60 2160 0 FreeSans 80 0 0 0 CKN
port 7 nsew signal bidirectional
flabel metal3 s 9020 4000 9080 4040 0 FreeSans 80 0 0 0 Q
port 8 nsew signal bidirectional
flabel metal3 s 9020 3660 9080 3700 0 FreeSans 80 0 0 0 QN
port 9 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 9080 6240
<< end >>

magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797390852
<< checkpaint >>
rect 1680 7156 7520 7735
rect -1650 1774 10850 7156
rect -210 -1586 10850 1774
rect 1240 -1696 9400 -1586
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
rect 2410 3576 2470 3586
rect 2410 3536 2420 3576
rect 2460 3536 2470 3576
rect 2410 3526 2470 3536
rect 8170 3576 8230 3586
rect 8170 3536 8180 3576
rect 8220 3536 8230 3576
rect 8170 3526 8230 3536
rect 2410 2624 2470 2634
rect 2410 2584 2420 2624
rect 2460 2584 2470 2624
rect 2410 2574 2470 2584
rect 8170 2624 8230 2634
rect 8170 2584 8180 2624
rect 8220 2584 8230 2624
rect 8170 2574 8230 2584
rect 3410 1340 3470 1350
rect 3410 1300 3420 1340
rect 3460 1300 3470 1340
rect 7170 1340 7230 1350
rect 3410 1290 3470 1300
rect 7170 1300 7180 1340
rect 7220 1300 7230 1340
rect 7170 1290 7230 1300
rect 6490 1080 6550 1090
rect 6490 1040 6500 1080
rect 6540 1040 6550 1080
rect 6490 1030 6550 1040
rect 3244 280 3636 334
rect 6490 280 6550 568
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
rect 2420 3536 2460 3576
rect 8180 3536 8220 3576
rect 4580 2947 4620 2987
rect 6020 2947 6060 2987
rect 2420 2584 2460 2624
rect 8180 2584 8220 2624
rect 4580 2493 4620 2533
rect 6020 2493 6060 2533
rect 2420 1267 2460 1307
rect 3420 1300 3460 1340
rect 5300 1267 5340 1307
rect 7180 1300 7220 1340
rect 8180 1267 8220 1307
rect 6500 1040 6540 1080
rect 2420 813 2460 853
rect 5300 813 5340 853
rect 8180 813 8220 853
<< metal2 >>
rect 0 5960 9080 6200
rect 962 4840 1038 4858
rect 962 4800 980 4840
rect 1020 4800 1038 4840
rect 962 4782 1038 4800
rect 970 4667 1030 4782
rect 970 4627 980 4667
rect 1020 4627 1030 4667
rect 970 4626 1030 4627
rect 2410 4667 2470 5960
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
rect 2682 4840 2758 4858
rect 2682 4800 2700 4840
rect 2740 4800 2758 4840
rect 2682 4782 2758 4800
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
rect 7882 4840 7958 4858
rect 7882 4800 7900 4840
rect 7940 4800 7958 4840
rect 7882 4782 7958 4800
rect 2410 4627 2420 4667
rect 2460 4627 2470 4667
rect 2410 4626 2470 4627
rect 962 4520 1038 4538
rect 962 4480 980 4520
rect 1020 4480 1038 4520
rect 962 4462 1038 4480
rect 1690 4390 2440 4450
rect 970 4213 1030 4214
rect 970 4173 980 4213
rect 1020 4173 1030 4213
rect 970 3378 1030 4173
rect 1690 3718 1750 4390
rect 2690 4214 2750 4782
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
rect 4562 4520 4638 4538
rect 4562 4480 4580 4520
rect 4620 4480 4638 4520
rect 4562 4462 4638 4480
rect 5282 4520 5358 4538
rect 5282 4480 5300 4520
rect 5340 4480 5358 4520
rect 5282 4462 5358 4480
rect 3842 4360 3918 4378
rect 3842 4320 3860 4360
rect 3900 4320 3918 4360
rect 3842 4302 3918 4320
rect 2410 4213 2750 4214
rect 2410 4173 2420 4213
rect 2460 4173 2750 4213
rect 2410 4153 2750 4173
rect 3850 4213 3910 4214
rect 3850 4173 3860 4213
rect 3900 4173 3910 4213
rect 3850 4058 3910 4173
rect 3842 4040 3918 4058
rect 3842 4000 3860 4040
rect 3900 4000 3918 4040
rect 3842 3982 3918 4000
rect 1682 3700 1758 3718
rect 1682 3660 1700 3700
rect 1740 3660 1758 3700
rect 1682 3642 1758 3660
rect 2402 3700 2478 3718
rect 2402 3660 2420 3700
rect 2460 3660 2478 3700
rect 2402 3642 2478 3660
rect 2410 3576 2470 3642
rect 2410 3536 2420 3576
rect 2460 3536 2470 3576
rect 2410 3526 2470 3536
rect 962 3360 1038 3378
rect 962 3320 980 3360
rect 1020 3320 1038 3360
rect 962 3302 1038 3320
rect 4570 2987 4630 4462
rect 6002 4360 6078 4378
rect 6002 4320 6020 4360
rect 6060 4320 6078 4360
rect 6002 4302 6078 4320
rect 6722 4360 6798 4378
rect 6722 4320 6740 4360
rect 6780 4320 6798 4360
rect 6722 4302 6798 4320
rect 5290 4213 5350 4214
rect 5290 4173 5300 4213
rect 5340 4173 5350 4213
rect 5290 3038 5350 4173
rect 4570 2947 4580 2987
rect 4620 2947 4630 2987
rect 5282 3020 5358 3038
rect 5282 2980 5300 3020
rect 5340 2980 5358 3020
rect 5282 2962 5358 2980
rect 6010 2987 6070 4302
rect 7890 4214 7950 4782
rect 8170 4667 8230 5960
rect 8170 4627 8180 4667
rect 8220 4627 8230 4667
rect 8170 4626 8230 4627
rect 8200 4390 8630 4450
rect 6730 4213 6790 4214
rect 6730 4173 6740 4213
rect 6780 4173 6790 4213
rect 6730 3718 6790 4173
rect 7890 4213 8230 4214
rect 7890 4173 8180 4213
rect 8220 4173 8230 4213
rect 7890 4153 8230 4173
rect 8570 4058 8630 4390
rect 8162 4040 8238 4058
rect 8162 4000 8180 4040
rect 8220 4000 8238 4040
rect 8162 3982 8238 4000
rect 8562 4040 8638 4058
rect 8562 4000 8580 4040
rect 8620 4000 8638 4040
rect 8562 3982 8638 4000
rect 6722 3700 6798 3718
rect 6722 3660 6740 3700
rect 6780 3660 6798 3700
rect 6722 3642 6798 3660
rect 8170 3576 8230 3982
rect 8170 3536 8180 3576
rect 8220 3536 8230 3576
rect 8170 3526 8230 3536
rect 4570 2946 4630 2947
rect 6010 2947 6020 2987
rect 6060 2947 6070 2987
rect 6010 2946 6070 2947
rect 4600 2680 6040 2800
rect 2410 2624 2470 2634
rect 2410 2584 2420 2624
rect 2460 2584 2470 2624
rect 2410 1307 2470 2584
rect 4570 2533 4630 2534
rect 4570 2493 4580 2533
rect 4620 2493 4630 2533
rect 4570 2338 4630 2493
rect 4562 2320 4638 2338
rect 4562 2280 4580 2320
rect 4620 2280 4638 2320
rect 4562 2262 4638 2280
rect 2410 1267 2420 1307
rect 2460 1267 2470 1307
rect 2410 1266 2470 1267
rect 3410 1340 3470 1350
rect 3410 1300 3420 1340
rect 3460 1300 3470 1340
rect 3410 1120 3470 1300
rect 5290 1307 5350 2680
rect 8170 2624 8230 2634
rect 8170 2584 8180 2624
rect 8220 2584 8230 2624
rect 6010 2533 6070 2534
rect 6010 2493 6020 2533
rect 6060 2493 6070 2533
rect 6010 2178 6070 2493
rect 6002 2160 6078 2178
rect 6002 2120 6020 2160
rect 6060 2120 6078 2160
rect 6002 2102 6078 2120
rect 5290 1267 5300 1307
rect 5340 1267 5350 1307
rect 5290 1266 5350 1267
rect 7170 1340 7230 1350
rect 7170 1300 7180 1340
rect 7220 1300 7230 1340
rect 7170 1120 7230 1300
rect 8170 1307 8230 2584
rect 8170 1267 8180 1307
rect 8220 1267 8230 1307
rect 8170 1266 8230 1267
rect 2440 1000 3470 1120
rect 5320 1080 6560 1120
rect 5320 1040 6500 1080
rect 6540 1040 6560 1080
rect 5320 1000 6560 1040
rect 7170 1000 8200 1120
rect 2410 853 2470 854
rect 2410 813 2420 853
rect 2460 813 2470 853
rect 2410 658 2470 813
rect 5290 853 5350 854
rect 5290 813 5300 853
rect 5340 813 5350 853
rect 5290 658 5350 813
rect 8170 853 8230 854
rect 8170 813 8180 853
rect 8220 813 8230 853
rect 8170 658 8230 813
rect 2402 640 2478 658
rect 2402 600 2420 640
rect 2460 600 2478 640
rect 2402 582 2478 600
rect 5282 640 5358 658
rect 5282 600 5300 640
rect 5340 600 5358 640
rect 5282 582 5358 600
rect 8162 640 8238 658
rect 8162 600 8180 640
rect 8220 600 8238 640
rect 8162 582 8238 600
<< via2 >>
rect 980 4800 1020 4840
rect 2700 4800 2740 4840
rect 3860 4800 3900 4840
rect 5300 4800 5340 4840
rect 6740 4800 6780 4840
rect 7900 4800 7940 4840
rect 980 4480 1020 4520
rect 4580 4480 4620 4520
rect 5300 4480 5340 4520
rect 3860 4320 3900 4360
rect 3860 4000 3900 4040
rect 1700 3660 1740 3700
rect 2420 3660 2460 3700
rect 980 3320 1020 3360
rect 6020 4320 6060 4360
rect 6740 4320 6780 4360
rect 5300 2980 5340 3020
rect 8180 4000 8220 4040
rect 8580 4000 8620 4040
rect 6740 3660 6780 3700
rect 4580 2280 4620 2320
rect 6020 2120 6060 2160
rect 2420 600 2460 640
rect 5300 600 5340 640
rect 8180 600 8220 640
<< metal3 >>
rect 962 4840 1038 4858
rect 2682 4840 2758 4858
rect 3842 4840 3918 4858
rect 962 4800 980 4840
rect 1020 4800 2700 4840
rect 2740 4800 3860 4840
rect 3900 4800 3918 4840
rect 962 4782 1038 4800
rect 2682 4782 2758 4800
rect 3842 4782 3918 4800
rect 5282 4840 5358 4858
rect 6722 4840 6798 4858
rect 7882 4840 7958 4858
rect 5282 4800 5300 4840
rect 5340 4800 6740 4840
rect 6780 4800 7900 4840
rect 7940 4800 8220 4840
rect 5282 4782 5358 4800
rect 6722 4782 6798 4800
rect 7882 4782 7958 4800
rect 962 4520 1038 4538
rect 962 4480 980 4520
rect 1020 4480 1038 4520
rect 962 4462 1038 4480
rect 4562 4520 4638 4538
rect 4562 4480 4580 4520
rect 4620 4480 4638 4520
rect 4562 4462 4638 4480
rect 5282 4520 5358 4538
rect 5282 4480 5300 4520
rect 5340 4480 5358 4520
rect 5282 4462 5358 4480
rect 3842 4360 3918 4378
rect 3842 4320 3860 4360
rect 3900 4320 3918 4360
rect 3842 4302 3918 4320
rect 6002 4360 6078 4378
rect 6002 4320 6020 4360
rect 6060 4320 6078 4360
rect 6002 4302 6078 4320
rect 6722 4360 6798 4378
rect 6722 4320 6740 4360
rect 6780 4320 6798 4360
rect 6722 4302 6798 4320
rect 3842 4040 3918 4058
rect 8162 4040 8238 4058
rect 8562 4040 8638 4058
rect 3842 4000 3860 4040
rect 3900 4000 8180 4040
rect 8220 4000 8580 4040
rect 8620 4000 9100 4040
rect 3842 3982 3918 4000
rect 8162 3982 8238 4000
rect 8562 3982 8638 4000
rect 1682 3700 1758 3718
rect 1682 3660 1700 3700
rect 1740 3660 1758 3700
rect 1682 3642 1758 3660
rect 2402 3700 2478 3718
rect 2402 3660 2420 3700
rect 2460 3660 2478 3700
rect 2402 3642 2478 3660
rect 6722 3700 6798 3718
rect 6722 3660 6740 3700
rect 6780 3660 6798 3700
rect 6722 3642 6798 3660
rect 8922 3700 8998 3718
rect 8922 3660 8940 3700
rect 8980 3660 9100 3700
rect 8922 3642 8998 3660
rect 962 3360 1038 3378
rect -20 3320 980 3360
rect 1020 3320 1038 3360
rect 962 3302 1038 3320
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
rect 6002 2160 6078 2178
rect -20 2120 6020 2160
rect 6060 2120 6078 2160
rect 6002 2102 6078 2120
rect 2402 640 2478 658
rect 5282 640 5358 658
rect 8162 640 8238 658
rect -20 600 2420 640
rect 2460 600 5300 640
rect 5340 600 8180 640
rect 8220 600 9100 640
rect 2402 582 2478 600
rect 5282 582 5358 600
rect 8162 582 8238 600
<< via3 >>
rect 980 4480 1020 4520
rect 4580 4480 4620 4520
rect 5300 4480 5340 4520
rect 3860 4320 3900 4360
rect 6020 4320 6060 4360
rect 6740 4320 6780 4360
rect 1700 3660 1740 3700
rect 2420 3660 2460 3700
rect 6740 3660 6780 3700
rect 8940 3660 8980 3700
rect 100 2980 140 3020
rect 5300 2980 5340 3020
<< metal4 >>
rect 962 4520 1038 4538
rect 4562 4520 4638 4538
rect 5282 4520 5358 4538
rect 962 4480 980 4520
rect 1020 4480 4580 4520
rect 4620 4480 5300 4520
rect 5340 4480 5358 4520
rect 962 4462 1038 4480
rect 4562 4462 4638 4480
rect 5282 4462 5358 4480
rect 3842 4360 3918 4378
rect 6002 4360 6078 4378
rect 6722 4360 6798 4378
rect 3842 4320 3860 4360
rect 3900 4320 6020 4360
rect 6060 4320 6740 4360
rect 6780 4320 6798 4360
rect 3842 4302 3918 4320
rect 6002 4302 6078 4320
rect 6722 4302 6798 4320
rect 1682 3700 1758 3718
rect 2402 3700 2478 3718
rect 6722 3700 6798 3718
rect 8922 3700 8998 3718
rect 1682 3660 1700 3700
rect 1740 3660 2420 3700
rect 2460 3660 6740 3700
rect 6780 3660 8940 3700
rect 8980 3660 8998 3700
rect 1682 3642 1758 3660
rect 2402 3642 2478 3660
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
transform 1 0 6040 0 -1 2740
box -650 -736 650 646
use ulx_npn_nx1  QD1
timestamp 1797389660
transform 1 0 1000 0 -1 4420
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
transform 1 0 2440 0 -1 4420
box -650 -736 650 646
use ulx_npn_nx1  QH1
timestamp 1797389660
transform 1 0 3880 0 -1 4420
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
transform 1 0 2440 0 -1 1060
box -650 -736 650 646
use ulx_npn_nx1  QT
timestamp 1797389660
transform 1 0 5320 0 -1 1060
box -650 -736 650 646
use ulx_rppd_w2_l2p05  RE
timestamp 1797389660
transform 1 0 6520 0 1 799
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
transform 1 0 2440 0 1 3080
box -100 -506 100 506
use ulx_rppd_w2_l4p37  RS2E
timestamp 1797389660
transform 1 0 3440 0 1 827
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

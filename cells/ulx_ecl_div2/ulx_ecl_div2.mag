magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797390590
<< checkpaint >>
rect 1680 7156 7520 7735
rect 10320 7156 16160 7735
rect -1650 -1586 19490 7156
rect -200 -1696 4200 -1586
rect 5000 -1696 12840 -1586
rect 13640 -1696 18040 -1586
<< ptapdiff >>
rect 40 6180 8800 6200
rect 40 60 60 6180
rect 8780 6148 8800 6180
rect 92 6128 8800 6148
rect 8920 6180 17680 6200
rect 8920 6148 8940 6180
rect 8920 6128 17628 6148
rect 92 112 112 6128
rect 17608 112 17628 6128
rect 92 92 17628 112
rect 17660 60 17680 6180
rect 40 40 17680 60
<< ptapdiffcont >>
rect 60 6148 8780 6180
rect 60 92 92 6148
rect 8940 6148 17660 6180
rect 17628 92 17660 6148
rect 60 60 17660 92
<< metal1 >>
rect 50 6180 8790 6190
rect 50 280 60 6180
rect 8780 6148 8790 6180
rect 0 60 60 280
rect 92 6138 8790 6148
rect 8930 6180 17670 6190
rect 8930 6148 8940 6180
rect 8930 6138 17628 6148
rect 92 280 102 6138
rect 3850 5725 3910 5735
rect 3850 5685 3860 5725
rect 3900 5685 3910 5725
rect 3850 5675 3910 5685
rect 5290 5725 5350 5735
rect 5290 5685 5300 5725
rect 5340 5685 5350 5725
rect 5290 5675 5350 5685
rect 12490 5725 12550 5735
rect 12490 5685 12500 5725
rect 12540 5685 12550 5725
rect 12490 5675 12550 5685
rect 13930 5725 13990 5735
rect 13930 5685 13940 5725
rect 13980 5685 13990 5725
rect 13930 5675 13990 5685
rect 3850 5435 3910 5445
rect 3850 5395 3860 5435
rect 3900 5395 3910 5435
rect 3850 5385 3910 5395
rect 5290 5435 5350 5445
rect 5290 5395 5300 5435
rect 5340 5395 5350 5435
rect 5290 5385 5350 5395
rect 12490 5435 12550 5445
rect 12490 5395 12500 5435
rect 12540 5395 12550 5435
rect 12490 5385 12550 5395
rect 13930 5435 13990 5445
rect 13930 5395 13940 5435
rect 13980 5395 13990 5435
rect 13930 5385 13990 5395
rect 970 3576 1030 3586
rect 970 3536 980 3576
rect 1020 3536 1030 3576
rect 970 3526 1030 3536
rect 8170 3576 8230 3586
rect 8170 3536 8180 3576
rect 8220 3536 8230 3576
rect 8170 3526 8230 3536
rect 9610 3576 9670 3586
rect 9610 3536 9620 3576
rect 9660 3536 9670 3576
rect 9610 3526 9670 3536
rect 16810 3576 16870 3586
rect 16810 3536 16820 3576
rect 16860 3536 16870 3576
rect 16810 3526 16870 3536
rect 970 2624 1030 2634
rect 970 2584 980 2624
rect 1020 2584 1030 2624
rect 970 2574 1030 2584
rect 8170 2624 8230 2634
rect 8170 2584 8180 2624
rect 8220 2584 8230 2624
rect 8170 2574 8230 2584
rect 9610 2624 9670 2634
rect 9610 2584 9620 2624
rect 9660 2584 9670 2624
rect 9610 2574 9670 2584
rect 16810 2624 16870 2634
rect 16810 2584 16820 2624
rect 16860 2584 16870 2624
rect 16810 2574 16870 2584
rect 1970 1340 2030 1350
rect 1970 1300 1980 1340
rect 2020 1300 2030 1340
rect 7170 1340 7230 1350
rect 1970 1290 2030 1300
rect 7170 1300 7180 1340
rect 7220 1300 7230 1340
rect 10610 1340 10670 1350
rect 7170 1290 7230 1300
rect 10610 1300 10620 1340
rect 10660 1300 10670 1340
rect 15810 1340 15870 1350
rect 10610 1290 10670 1300
rect 15810 1300 15820 1340
rect 15860 1300 15870 1340
rect 15810 1290 15870 1300
rect 4090 1080 4150 1090
rect 4090 1040 4100 1080
rect 4140 1040 4150 1080
rect 4090 1030 4150 1040
rect 13690 1080 13750 1090
rect 13690 1040 13700 1080
rect 13740 1040 13750 1080
rect 13690 1030 13750 1040
rect 1804 280 2196 334
rect 4090 280 4150 568
rect 7004 280 7396 334
rect 10444 280 10836 334
rect 13690 280 13750 568
rect 15644 280 16036 334
rect 17618 280 17628 6138
rect 92 92 17628 280
rect 17660 280 17670 6180
rect 17660 60 17720 280
rect 0 40 17720 60
<< via1 >>
rect 3860 5685 3900 5725
rect 5300 5685 5340 5725
rect 12500 5685 12540 5725
rect 13940 5685 13980 5725
rect 3860 5395 3900 5435
rect 5300 5395 5340 5435
rect 12500 5395 12540 5435
rect 13940 5395 13980 5435
rect 980 4627 1020 4667
rect 2420 4627 2460 4667
rect 3860 4627 3900 4667
rect 5300 4627 5340 4667
rect 6740 4627 6780 4667
rect 8180 4627 8220 4667
rect 9620 4627 9660 4667
rect 11060 4627 11100 4667
rect 12500 4627 12540 4667
rect 13940 4627 13980 4667
rect 15380 4627 15420 4667
rect 16820 4627 16860 4667
rect 980 4173 1020 4213
rect 2420 4173 2460 4213
rect 3860 4173 3900 4213
rect 5300 4173 5340 4213
rect 6740 4173 6780 4213
rect 8180 4173 8220 4213
rect 9620 4173 9660 4213
rect 11060 4173 11100 4213
rect 12500 4173 12540 4213
rect 13940 4173 13980 4213
rect 15380 4173 15420 4213
rect 16820 4173 16860 4213
rect 980 3536 1020 3576
rect 8180 3536 8220 3576
rect 9620 3536 9660 3576
rect 16820 3536 16860 3576
rect 4580 2947 4620 2987
rect 6020 2947 6060 2987
rect 11780 2947 11820 2987
rect 13220 2947 13260 2987
rect 980 2584 1020 2624
rect 8180 2584 8220 2624
rect 9620 2584 9660 2624
rect 16820 2584 16860 2624
rect 4580 2493 4620 2533
rect 6020 2493 6060 2533
rect 11780 2493 11820 2533
rect 13220 2493 13260 2533
rect 980 1267 1020 1307
rect 1980 1300 2020 1340
rect 5300 1267 5340 1307
rect 7180 1300 7220 1340
rect 8180 1267 8220 1307
rect 9620 1267 9660 1307
rect 10620 1300 10660 1340
rect 12500 1267 12540 1307
rect 15820 1300 15860 1340
rect 16820 1267 16860 1307
rect 4100 1040 4140 1080
rect 13700 1040 13740 1080
rect 980 813 1020 853
rect 5300 813 5340 853
rect 8180 813 8220 853
rect 9620 813 9660 853
rect 12500 813 12540 853
rect 16820 813 16860 853
<< metal2 >>
rect 0 5960 17720 6200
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
rect 9322 4840 9398 4858
rect 9322 4800 9340 4840
rect 9380 4800 9398 4840
rect 9322 4782 9398 4800
rect 8170 4627 8180 4667
rect 8220 4627 8230 4667
rect 8170 4626 8230 4627
rect 1000 4360 1750 4480
rect 2402 4440 2478 4458
rect 2402 4400 2420 4440
rect 2460 4400 2478 4440
rect 2402 4382 2478 4400
rect 3880 4360 5320 4480
rect 6010 4458 6760 4480
rect 6002 4440 6760 4458
rect 6002 4400 6020 4440
rect 6060 4400 6760 4440
rect 6002 4382 6760 4400
rect 6010 4360 6760 4382
rect 7450 4360 8200 4480
rect 690 4213 1030 4214
rect 690 4173 980 4213
rect 1020 4173 1030 4213
rect 690 4153 1030 4173
rect 970 3576 1030 3586
rect 970 3536 980 3576
rect 1020 3536 1030 3576
rect 970 3378 1030 3536
rect 1690 3378 1750 4360
rect 2410 4213 2470 4214
rect 2410 4173 2420 4213
rect 2460 4173 2470 4213
rect 962 3360 1038 3378
rect 962 3320 980 3360
rect 1020 3320 1038 3360
rect 962 3302 1038 3320
rect 1682 3360 1758 3378
rect 1682 3320 1700 3360
rect 1740 3320 1758 3360
rect 1682 3302 1758 3320
rect 2410 3038 2470 4173
rect 3850 4213 3910 4214
rect 3850 4173 3860 4213
rect 3900 4173 3910 4213
rect 3850 4058 3910 4173
rect 3842 4040 3918 4058
rect 3842 4000 3860 4040
rect 3900 4000 3918 4040
rect 3842 3982 3918 4000
rect 2402 3020 2478 3038
rect 2402 2980 2420 3020
rect 2460 2980 2478 3020
rect 2402 2962 2478 2980
rect 4570 2987 4630 4360
rect 5290 4213 5350 4214
rect 5290 4173 5300 4213
rect 5340 4173 5350 4213
rect 5290 3718 5350 4173
rect 5282 3700 5358 3718
rect 5282 3660 5300 3700
rect 5340 3660 5358 3700
rect 5282 3642 5358 3660
rect 4570 2947 4580 2987
rect 4620 2947 4630 2987
rect 4570 2946 4630 2947
rect 6010 2987 6070 4360
rect 6730 4213 6790 4214
rect 6730 4173 6740 4213
rect 6780 4173 6790 4213
rect 6730 3378 6790 4173
rect 6722 3360 6798 3378
rect 6722 3320 6740 3360
rect 6780 3320 6798 3360
rect 6722 3302 6798 3320
rect 7450 3038 7510 4360
rect 8450 4214 8510 4782
rect 8170 4213 8510 4214
rect 8170 4173 8180 4213
rect 8220 4173 8510 4213
rect 8170 4153 8510 4173
rect 9330 4214 9390 4782
rect 9610 4667 9670 5960
rect 12490 5725 12550 5960
rect 12490 5685 12500 5725
rect 12540 5685 12550 5725
rect 12490 5675 12550 5685
rect 13930 5725 13990 5960
rect 13930 5685 13940 5725
rect 13980 5685 13990 5725
rect 13930 5675 13990 5685
rect 12490 5435 12550 5445
rect 12490 5395 12500 5435
rect 12540 5395 12550 5435
rect 12490 4858 12550 5395
rect 13930 5435 13990 5445
rect 13930 5395 13940 5435
rect 13980 5395 13990 5435
rect 13930 4858 13990 5395
rect 11042 4840 11118 4858
rect 11042 4800 11060 4840
rect 11100 4800 11118 4840
rect 11042 4782 11118 4800
rect 12482 4840 12558 4858
rect 12482 4800 12500 4840
rect 12540 4800 12558 4840
rect 12482 4782 12558 4800
rect 13922 4840 13998 4858
rect 13922 4800 13940 4840
rect 13980 4800 13998 4840
rect 13922 4782 13998 4800
rect 15362 4840 15438 4858
rect 15362 4800 15380 4840
rect 15420 4800 15438 4840
rect 15362 4782 15438 4800
rect 9610 4627 9620 4667
rect 9660 4627 9670 4667
rect 9610 4626 9670 4627
rect 11050 4667 11110 4782
rect 11050 4627 11060 4667
rect 11100 4627 11110 4667
rect 11050 4626 11110 4627
rect 12490 4667 12550 4782
rect 12490 4627 12500 4667
rect 12540 4627 12550 4667
rect 12490 4626 12550 4627
rect 13930 4667 13990 4782
rect 13930 4627 13940 4667
rect 13980 4627 13990 4667
rect 13930 4626 13990 4627
rect 15370 4667 15430 4782
rect 15370 4627 15380 4667
rect 15420 4627 15430 4667
rect 15370 4626 15430 4627
rect 16810 4667 16870 5960
rect 17082 4840 17158 4858
rect 17082 4800 17100 4840
rect 17140 4800 17158 4840
rect 17082 4782 17158 4800
rect 16810 4627 16820 4667
rect 16860 4627 16870 4667
rect 16810 4626 16870 4627
rect 9640 4360 10390 4480
rect 11080 4458 11830 4480
rect 11080 4440 11838 4458
rect 11080 4400 11780 4440
rect 11820 4400 11838 4440
rect 11080 4382 11838 4400
rect 11080 4360 11830 4382
rect 12520 4360 13960 4480
rect 15362 4440 15438 4458
rect 15362 4400 15380 4440
rect 15420 4400 15438 4440
rect 15362 4382 15438 4400
rect 16090 4360 16840 4480
rect 9330 4213 9670 4214
rect 9330 4173 9620 4213
rect 9660 4173 9670 4213
rect 9330 4153 9670 4173
rect 10330 3718 10390 4360
rect 11050 4213 11110 4214
rect 11050 4173 11060 4213
rect 11100 4173 11110 4213
rect 11050 4058 11110 4173
rect 11042 4040 11118 4058
rect 11042 4000 11060 4040
rect 11100 4000 11118 4040
rect 11042 3982 11118 4000
rect 9602 3700 9678 3718
rect 9602 3660 9620 3700
rect 9660 3660 9678 3700
rect 9602 3642 9678 3660
rect 10322 3700 10398 3718
rect 10322 3660 10340 3700
rect 10380 3660 10398 3700
rect 10322 3642 10398 3660
rect 8170 3576 8230 3586
rect 8170 3536 8180 3576
rect 8220 3536 8230 3576
rect 8170 3038 8230 3536
rect 9610 3576 9670 3642
rect 9610 3536 9620 3576
rect 9660 3536 9670 3576
rect 9610 3526 9670 3536
rect 6010 2947 6020 2987
rect 6060 2947 6070 2987
rect 7442 3020 7518 3038
rect 7442 2980 7460 3020
rect 7500 2980 7518 3020
rect 7442 2962 7518 2980
rect 8162 3020 8238 3038
rect 8162 2980 8180 3020
rect 8220 2980 8238 3020
rect 8162 2962 8238 2980
rect 11770 2987 11830 4360
rect 12490 4213 12550 4214
rect 12490 4173 12500 4213
rect 12540 4173 12550 4213
rect 12490 3378 12550 4173
rect 12482 3360 12558 3378
rect 12482 3320 12500 3360
rect 12540 3320 12558 3360
rect 12482 3302 12558 3320
rect 6010 2946 6070 2947
rect 11770 2947 11780 2987
rect 11820 2947 11830 2987
rect 11770 2946 11830 2947
rect 13210 2987 13270 4360
rect 13930 4213 13990 4214
rect 13930 4173 13940 4213
rect 13980 4173 13990 4213
rect 13930 3038 13990 4173
rect 15370 4213 15430 4214
rect 15370 4173 15380 4213
rect 15420 4173 15430 4213
rect 15370 3718 15430 4173
rect 16090 4058 16150 4360
rect 17090 4214 17150 4782
rect 16810 4213 17150 4214
rect 16810 4173 16820 4213
rect 16860 4173 17150 4213
rect 16810 4153 17150 4173
rect 16082 4040 16158 4058
rect 16082 4000 16100 4040
rect 16140 4000 16158 4040
rect 16082 3982 16158 4000
rect 16802 4040 16878 4058
rect 16802 4000 16820 4040
rect 16860 4000 16878 4040
rect 16802 3982 16878 4000
rect 15362 3700 15438 3718
rect 15362 3660 15380 3700
rect 15420 3660 15438 3700
rect 15362 3642 15438 3660
rect 16810 3576 16870 3982
rect 16810 3536 16820 3576
rect 16860 3536 16870 3576
rect 16810 3526 16870 3536
rect 13210 2947 13220 2987
rect 13260 2947 13270 2987
rect 13922 3020 13998 3038
rect 13922 2980 13940 3020
rect 13980 2980 13998 3020
rect 13922 2962 13998 2980
rect 13210 2946 13270 2947
rect 4600 2680 6040 2800
rect 11800 2680 13240 2800
rect 970 2624 1030 2634
rect 970 2584 980 2624
rect 1020 2584 1030 2624
rect 970 1307 1030 2584
rect 4570 2533 4630 2534
rect 4570 2493 4580 2533
rect 4620 2493 4630 2533
rect 4570 2338 4630 2493
rect 4562 2320 4638 2338
rect 4562 2280 4580 2320
rect 4620 2280 4638 2320
rect 4562 2262 4638 2280
rect 970 1267 980 1307
rect 1020 1267 1030 1307
rect 970 1266 1030 1267
rect 1970 1340 2030 1350
rect 1970 1300 1980 1340
rect 2020 1300 2030 1340
rect 1970 1120 2030 1300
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
rect 9610 2624 9670 2634
rect 9610 2584 9620 2624
rect 9660 2584 9670 2624
rect 9610 1307 9670 2584
rect 11770 2533 11830 2534
rect 11770 2493 11780 2533
rect 11820 2493 11830 2533
rect 11770 2338 11830 2493
rect 11762 2320 11838 2338
rect 11762 2280 11780 2320
rect 11820 2280 11838 2320
rect 11762 2262 11838 2280
rect 9610 1267 9620 1307
rect 9660 1267 9670 1307
rect 9610 1266 9670 1267
rect 10610 1340 10670 1350
rect 10610 1300 10620 1340
rect 10660 1300 10670 1340
rect 10610 1120 10670 1300
rect 12490 1307 12550 2680
rect 16810 2624 16870 2634
rect 16810 2584 16820 2624
rect 16860 2584 16870 2624
rect 13210 2533 13270 2534
rect 13210 2493 13220 2533
rect 13260 2493 13270 2533
rect 13210 2178 13270 2493
rect 13202 2160 13278 2178
rect 13202 2120 13220 2160
rect 13260 2120 13278 2160
rect 13202 2102 13278 2120
rect 12490 1267 12500 1307
rect 12540 1267 12550 1307
rect 12490 1266 12550 1267
rect 15810 1340 15870 1350
rect 15810 1300 15820 1340
rect 15860 1300 15870 1340
rect 15810 1120 15870 1300
rect 16810 1307 16870 2584
rect 16810 1267 16820 1307
rect 16860 1267 16870 1307
rect 16810 1266 16870 1267
rect 1000 1000 2030 1120
rect 4080 1080 5320 1120
rect 4080 1040 4100 1080
rect 4140 1040 5320 1080
rect 4080 1000 5320 1040
rect 7170 1000 8200 1120
rect 9640 1000 10670 1120
rect 12520 1080 13760 1120
rect 12520 1040 13700 1080
rect 13740 1040 13760 1080
rect 12520 1000 13760 1040
rect 15810 1000 16840 1120
rect 970 853 1030 854
rect 970 813 980 853
rect 1020 813 1030 853
rect 970 658 1030 813
rect 5290 853 5350 854
rect 5290 813 5300 853
rect 5340 813 5350 853
rect 5290 658 5350 813
rect 8170 853 8230 854
rect 8170 813 8180 853
rect 8220 813 8230 853
rect 8170 658 8230 813
rect 9610 853 9670 854
rect 9610 813 9620 853
rect 9660 813 9670 853
rect 9610 658 9670 813
rect 12490 853 12550 854
rect 12490 813 12500 853
rect 12540 813 12550 853
rect 12490 658 12550 813
rect 16810 853 16870 854
rect 16810 813 16820 853
rect 16860 813 16870 853
rect 16810 658 16870 813
rect 962 640 1038 658
rect 962 600 980 640
rect 1020 600 1038 640
rect 962 582 1038 600
rect 5282 640 5358 658
rect 5282 600 5300 640
rect 5340 600 5358 640
rect 5282 582 5358 600
rect 8162 640 8238 658
rect 8162 600 8180 640
rect 8220 600 8238 640
rect 8162 582 8238 600
rect 9602 640 9678 658
rect 9602 600 9620 640
rect 9660 600 9678 640
rect 9602 582 9678 600
rect 12482 640 12558 658
rect 12482 600 12500 640
rect 12540 600 12558 640
rect 12482 582 12558 600
rect 16802 640 16878 658
rect 16802 600 16820 640
rect 16860 600 16878 640
rect 16802 582 16878 600
<< via2 >>
rect 700 4800 740 4840
rect 2420 4800 2460 4840
rect 3860 4800 3900 4840
rect 5300 4800 5340 4840
rect 6740 4800 6780 4840
rect 8460 4800 8500 4840
rect 9340 4800 9380 4840
rect 2420 4400 2460 4440
rect 6020 4400 6060 4440
rect 980 3320 1020 3360
rect 1700 3320 1740 3360
rect 3860 4000 3900 4040
rect 2420 2980 2460 3020
rect 5300 3660 5340 3700
rect 6740 3320 6780 3360
rect 11060 4800 11100 4840
rect 12500 4800 12540 4840
rect 13940 4800 13980 4840
rect 15380 4800 15420 4840
rect 17100 4800 17140 4840
rect 11780 4400 11820 4440
rect 15380 4400 15420 4440
rect 11060 4000 11100 4040
rect 9620 3660 9660 3700
rect 10340 3660 10380 3700
rect 7460 2980 7500 3020
rect 8180 2980 8220 3020
rect 12500 3320 12540 3360
rect 16100 4000 16140 4040
rect 16820 4000 16860 4040
rect 15380 3660 15420 3700
rect 13940 2980 13980 3020
rect 4580 2280 4620 2320
rect 6020 2120 6060 2160
rect 11780 2280 11820 2320
rect 13220 2120 13260 2160
rect 980 600 1020 640
rect 5300 600 5340 640
rect 8180 600 8220 640
rect 9620 600 9660 640
rect 12500 600 12540 640
rect 16820 600 16860 640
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
rect 9322 4840 9398 4858
rect 11042 4840 11118 4858
rect 12482 4840 12558 4858
rect 9322 4800 9340 4840
rect 9380 4800 11060 4840
rect 11100 4800 12500 4840
rect 12540 4800 12558 4840
rect 9322 4782 9398 4800
rect 11042 4782 11118 4800
rect 12482 4782 12558 4800
rect 13922 4840 13998 4858
rect 15362 4840 15438 4858
rect 17082 4840 17158 4858
rect 13922 4800 13940 4840
rect 13980 4800 15380 4840
rect 15420 4800 17100 4840
rect 17140 4800 17158 4840
rect 13922 4782 13998 4800
rect 15362 4782 15438 4800
rect 17082 4782 17158 4800
rect 2402 4440 2478 4458
rect 6002 4440 6078 4458
rect 2402 4400 2420 4440
rect 2460 4400 6020 4440
rect 6060 4400 6078 4440
rect 2402 4382 2478 4400
rect 6002 4382 6078 4400
rect 11762 4440 11838 4458
rect 15362 4440 15438 4458
rect 11762 4400 11780 4440
rect 11820 4400 15380 4440
rect 15420 4400 15438 4440
rect 11762 4382 11838 4400
rect 15362 4382 15438 4400
rect 3842 4040 3918 4058
rect 11042 4040 11118 4058
rect 16082 4040 16158 4058
rect 16802 4040 16878 4058
rect 3842 4000 3860 4040
rect 3900 4000 11060 4040
rect 11100 4000 16100 4040
rect 16140 4000 16820 4040
rect 16860 4000 17740 4040
rect 3842 3982 3918 4000
rect 11042 3982 11118 4000
rect 16082 3982 16158 4000
rect 16802 3982 16878 4000
rect 5282 3700 5358 3718
rect 5282 3660 5300 3700
rect 5340 3660 5358 3700
rect 5282 3642 5358 3660
rect 9602 3700 9678 3718
rect 9602 3660 9620 3700
rect 9660 3660 9678 3700
rect 9602 3642 9678 3660
rect 10322 3700 10398 3718
rect 10322 3660 10340 3700
rect 10380 3660 10398 3700
rect 10322 3642 10398 3660
rect 15362 3700 15438 3718
rect 15362 3660 15380 3700
rect 15420 3660 15438 3700
rect 15362 3642 15438 3660
rect 17562 3700 17638 3718
rect 17562 3660 17580 3700
rect 17620 3660 17740 3700
rect 17562 3642 17638 3660
rect 962 3360 1038 3378
rect 1682 3360 1758 3378
rect 6722 3360 6798 3378
rect 12482 3360 12558 3378
rect 962 3320 980 3360
rect 1020 3320 1700 3360
rect 1740 3320 6740 3360
rect 6780 3320 12500 3360
rect 12540 3320 12558 3360
rect 962 3302 1038 3320
rect 1682 3302 1758 3320
rect 6722 3302 6798 3320
rect 12482 3302 12558 3320
rect 2402 3020 2478 3038
rect 2402 2980 2420 3020
rect 2460 2980 2478 3020
rect 2402 2962 2478 2980
rect 7442 3020 7518 3038
rect 7442 2980 7460 3020
rect 7500 2980 7518 3020
rect 7442 2962 7518 2980
rect 8162 3020 8238 3038
rect 8162 2980 8180 3020
rect 8220 2980 8238 3020
rect 8162 2962 8238 2980
rect 13922 3020 13998 3038
rect 13922 2980 13940 3020
rect 13980 2980 13998 3020
rect 13922 2962 13998 2980
rect 4562 2320 4638 2338
rect 11762 2320 11838 2338
rect -20 2280 4580 2320
rect 4620 2280 11780 2320
rect 11820 2280 11838 2320
rect 4562 2262 4638 2280
rect 11762 2262 11838 2280
rect 6002 2160 6078 2178
rect 13202 2160 13278 2178
rect -20 2120 6020 2160
rect 6060 2120 13220 2160
rect 13260 2120 13278 2160
rect 6002 2102 6078 2120
rect 13202 2102 13278 2120
rect 962 640 1038 658
rect 5282 640 5358 658
rect 8162 640 8238 658
rect 9602 640 9678 658
rect 12482 640 12558 658
rect 16802 640 16878 658
rect -20 600 980 640
rect 1020 600 5300 640
rect 5340 600 8180 640
rect 8220 600 9620 640
rect 9660 600 12500 640
rect 12540 600 16820 640
rect 16860 600 17740 640
rect 962 582 1038 600
rect 5282 582 5358 600
rect 8162 582 8238 600
rect 9602 582 9678 600
rect 12482 582 12558 600
rect 16802 582 16878 600
<< via3 >>
rect 5300 3660 5340 3700
rect 9620 3660 9660 3700
rect 10340 3660 10380 3700
rect 15380 3660 15420 3700
rect 17580 3660 17620 3700
rect 2420 2980 2460 3020
rect 7460 2980 7500 3020
rect 8180 2980 8220 3020
rect 13940 2980 13980 3020
<< metal4 >>
rect 5282 3700 5358 3718
rect 9602 3700 9678 3718
rect 10322 3700 10398 3718
rect 15362 3700 15438 3718
rect 17562 3700 17638 3718
rect 5282 3660 5300 3700
rect 5340 3660 9620 3700
rect 9660 3660 10340 3700
rect 10380 3660 15380 3700
rect 15420 3660 17580 3700
rect 17620 3660 17638 3700
rect 5282 3642 5358 3660
rect 9602 3642 9678 3660
rect 10322 3642 10398 3660
rect 15362 3642 15438 3660
rect 17562 3642 17638 3660
rect 2402 3020 2478 3038
rect 7442 3020 7518 3038
rect 8162 3020 8238 3038
rect 13922 3020 13998 3038
rect 2402 2980 2420 3020
rect 2460 2980 7460 3020
rect 7500 2980 8180 3020
rect 8220 2980 13940 3020
rect 13980 2980 13998 3020
rect 2402 2962 2478 2980
rect 7442 2962 7518 2980
rect 8162 2962 8238 2980
rect 13922 2962 13998 2980
use ulx_npn_nx1  M_QC1
timestamp 1797389660
transform 1 0 4600 0 -1 2740
box -650 -736 650 646
use ulx_npn_nx1  M_QC2
timestamp 1797389660
transform 1 0 6040 0 -1 2740
box -650 -736 650 646
use ulx_npn_nx1  M_QD1
timestamp 1797389660
transform 1 0 5320 0 -1 4420
box -650 -736 650 646
use ulx_npn_nx1  M_QD2
timestamp 1797389660
transform 1 0 3880 0 -1 4420
box -650 -736 650 646
use ulx_npn_nx1  M_QF1
timestamp 1797389660
transform 1 0 1000 0 -1 4420
box -650 -736 650 646
use ulx_npn_nx1  M_QF2
timestamp 1797389660
transform 1 0 8200 0 -1 4420
box -650 -736 650 646
use ulx_npn_nx1  M_QH1
timestamp 1797389660
transform 1 0 6760 0 -1 4420
box -650 -736 650 646
use ulx_npn_nx1  M_QH2
timestamp 1797389660
transform 1 0 2440 0 -1 4420
box -650 -736 650 646
use ulx_npn_nx1  M_QS1
timestamp 1797389660
transform 1 0 1000 0 -1 1060
box -650 -736 650 646
use ulx_npn_nx1  M_QS2
timestamp 1797389660
transform 1 0 8200 0 -1 1060
box -650 -736 650 646
use ulx_npn_nx1  M_QT
timestamp 1797389660
transform 1 0 5320 0 -1 1060
box -650 -736 650 646
use ulx_rppd_w2_l2p05  M_RE
timestamp 1797389660
transform 1 0 4120 0 1 799
box -200 -291 200 291
use ulx_rppd_w2_l0p89  M_RL1
timestamp 1797389660
transform 1 0 3880 0 1 5560
box -200 -175 200 175
use ulx_rppd_w2_l0p89  M_RL2
timestamp 1797389660
transform 1 0 5320 0 1 5560
box -200 -175 200 175
use ulx_rppd_w1_l4p2  M_RS1
timestamp 1797389660
transform 1 0 1000 0 1 3080
box -100 -506 100 506
use ulx_rppd_w2_l4p37  M_RS1E
timestamp 1797389660
transform 1 0 2000 0 1 827
box -200 -523 200 523
use ulx_rppd_w1_l4p2  M_RS2
timestamp 1797389660
transform 1 0 8200 0 1 3080
box -100 -506 100 506
use ulx_rppd_w2_l4p37  M_RS2E
timestamp 1797389660
transform 1 0 7200 0 1 827
box -200 -523 200 523
use ulx_npn_nx1  S_QC1
timestamp 1797389660
transform 1 0 13240 0 -1 2740
box -650 -736 650 646
use ulx_npn_nx1  S_QC2
timestamp 1797389660
transform 1 0 11800 0 -1 2740
box -650 -736 650 646
use ulx_npn_nx1  S_QD1
timestamp 1797389660
transform 1 0 12520 0 -1 4420
box -650 -736 650 646
use ulx_npn_nx1  S_QD2
timestamp 1797389660
transform 1 0 13960 0 -1 4420
box -650 -736 650 646
use ulx_npn_nx1  S_QF1
timestamp 1797389660
transform 1 0 16840 0 -1 4420
box -650 -736 650 646
use ulx_npn_nx1  S_QF2
timestamp 1797389660
transform 1 0 9640 0 -1 4420
box -650 -736 650 646
use ulx_npn_nx1  S_QH1
timestamp 1797389660
transform 1 0 11080 0 -1 4420
box -650 -736 650 646
use ulx_npn_nx1  S_QH2
timestamp 1797389660
transform 1 0 15400 0 -1 4420
box -650 -736 650 646
use ulx_npn_nx1  S_QS1
timestamp 1797389660
transform 1 0 16840 0 -1 1060
box -650 -736 650 646
use ulx_npn_nx1  S_QS2
timestamp 1797389660
transform 1 0 9640 0 -1 1060
box -650 -736 650 646
use ulx_npn_nx1  S_QT
timestamp 1797389660
transform 1 0 12520 0 -1 1060
box -650 -736 650 646
use ulx_rppd_w2_l2p05  S_RE
timestamp 1797389660
transform 1 0 13720 0 1 799
box -200 -291 200 291
use ulx_rppd_w2_l0p89  S_RL1
timestamp 1797389660
transform 1 0 13960 0 1 5560
box -200 -175 200 175
use ulx_rppd_w2_l0p89  S_RL2
timestamp 1797389660
transform 1 0 12520 0 1 5560
box -200 -175 200 175
use ulx_rppd_w1_l4p2  S_RS1
timestamp 1797389660
transform 1 0 16840 0 1 3080
box -100 -506 100 506
use ulx_rppd_w2_l4p37  S_RS1E
timestamp 1797389660
transform 1 0 15840 0 1 827
box -200 -523 200 523
use ulx_rppd_w1_l4p2  S_RS2
timestamp 1797389660
transform 1 0 9640 0 1 3080
box -100 -506 100 506
use ulx_rppd_w2_l4p37  S_RS2E
timestamp 1797389660
transform 1 0 10640 0 1 827
box -200 -523 200 523
<< labels >>
rlabel comment s 8860 76 8860 76 0 sub!
flabel metal1 s 0 40 17720 280 0 FreeSans 80 0 0 0 VEE
port 1 nsew signal bidirectional
flabel metal2 s 0 5960 17720 6200 0 FreeSans 80 0 0 0 VCC
port 2 nsew signal bidirectional
flabel metal3 s 0 600 60 640 0 FreeSans 80 0 0 0 VBIAS
port 3 nsew signal bidirectional
flabel metal3 s 0 2280 60 2320 0 FreeSans 80 0 0 0 CK
port 4 nsew signal bidirectional
flabel metal3 s 0 2120 60 2160 0 FreeSans 80 0 0 0 CKN
port 5 nsew signal bidirectional
flabel metal3 s 17660 4000 17720 4040 0 FreeSans 80 0 0 0 Q
port 6 nsew signal bidirectional
flabel metal3 s 17660 3660 17720 3700 0 FreeSans 80 0 0 0 QN
port 7 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 17720 6240
<< end >>

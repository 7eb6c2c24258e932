magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797389042
<< checkpaint >>
rect -1200 7156 4640 7735
rect 5120 7156 10960 7735
rect 11440 7156 17280 7735
rect 17760 7156 23600 7735
rect 24080 7156 29920 7735
rect -1650 1774 33250 7156
rect -930 94 32530 1774
rect 510 -1492 6560 94
rect 6830 -1492 12880 94
rect 13150 -1492 19200 94
rect 19470 -1492 25520 94
rect 25790 -1492 31840 94
rect 510 -1586 5810 -1492
rect 6830 -1586 12130 -1492
rect 13150 -1586 18450 -1492
rect 19470 -1586 24770 -1492
rect 25790 -1586 31090 -1492
<< ptapdiff >>
rect 40 6180 15680 6200
rect 40 60 60 6180
rect 15660 6148 15680 6180
rect 92 6128 15680 6148
rect 15800 6180 31440 6200
rect 15800 6148 15820 6180
rect 15800 6128 31388 6148
rect 92 112 112 6128
rect 31368 112 31388 6128
rect 92 92 31388 112
rect 31420 60 31440 6180
rect 40 40 31440 60
<< ptapdiffcont >>
rect 60 6148 15660 6180
rect 60 92 92 6148
rect 15820 6148 31420 6180
rect 31388 92 31420 6148
rect 60 60 31420 92
<< metal1 >>
rect 50 6180 15670 6190
rect 50 280 60 6180
rect 15660 6148 15670 6180
rect 0 60 60 280
rect 92 6138 15670 6148
rect 15810 6180 31430 6190
rect 15810 6148 15820 6180
rect 15810 6138 31388 6148
rect 92 280 102 6138
rect 970 5725 1030 5735
rect 970 5685 980 5725
rect 1020 5685 1030 5725
rect 970 5675 1030 5685
rect 2410 5725 2470 5735
rect 2410 5685 2420 5725
rect 2460 5685 2470 5725
rect 2410 5675 2470 5685
rect 7290 5725 7350 5735
rect 7290 5685 7300 5725
rect 7340 5685 7350 5725
rect 7290 5675 7350 5685
rect 8730 5725 8790 5735
rect 8730 5685 8740 5725
rect 8780 5685 8790 5725
rect 8730 5675 8790 5685
rect 13610 5725 13670 5735
rect 13610 5685 13620 5725
rect 13660 5685 13670 5725
rect 13610 5675 13670 5685
rect 15050 5725 15110 5735
rect 15050 5685 15060 5725
rect 15100 5685 15110 5725
rect 15050 5675 15110 5685
rect 19930 5725 19990 5735
rect 19930 5685 19940 5725
rect 19980 5685 19990 5725
rect 19930 5675 19990 5685
rect 21370 5725 21430 5735
rect 21370 5685 21380 5725
rect 21420 5685 21430 5725
rect 21370 5675 21430 5685
rect 26250 5725 26310 5735
rect 26250 5685 26260 5725
rect 26300 5685 26310 5725
rect 26250 5675 26310 5685
rect 27690 5725 27750 5735
rect 27690 5685 27700 5725
rect 27740 5685 27750 5725
rect 27690 5675 27750 5685
rect 970 5435 1030 5445
rect 970 5395 980 5435
rect 1020 5395 1030 5435
rect 970 5385 1030 5395
rect 2410 5435 2470 5445
rect 2410 5395 2420 5435
rect 2460 5395 2470 5435
rect 2410 5385 2470 5395
rect 7290 5435 7350 5445
rect 7290 5395 7300 5435
rect 7340 5395 7350 5435
rect 7290 5385 7350 5395
rect 8730 5435 8790 5445
rect 8730 5395 8740 5435
rect 8780 5395 8790 5435
rect 8730 5385 8790 5395
rect 13610 5435 13670 5445
rect 13610 5395 13620 5435
rect 13660 5395 13670 5435
rect 13610 5385 13670 5395
rect 15050 5435 15110 5445
rect 15050 5395 15060 5435
rect 15100 5395 15110 5435
rect 15050 5385 15110 5395
rect 19930 5435 19990 5445
rect 19930 5395 19940 5435
rect 19980 5395 19990 5435
rect 19930 5385 19990 5395
rect 21370 5435 21430 5445
rect 21370 5395 21380 5435
rect 21420 5395 21430 5435
rect 21370 5385 21430 5395
rect 26250 5435 26310 5445
rect 26250 5395 26260 5435
rect 26300 5395 26310 5435
rect 26250 5385 26310 5395
rect 27690 5435 27750 5445
rect 27690 5395 27700 5435
rect 27740 5395 27750 5435
rect 27690 5385 27750 5395
rect 4330 1080 4390 1090
rect 4330 1040 4340 1080
rect 4380 1040 4390 1080
rect 4330 1030 4390 1040
rect 10650 1080 10710 1090
rect 10650 1040 10660 1080
rect 10700 1040 10710 1080
rect 10650 1030 10710 1040
rect 16970 1080 17030 1090
rect 16970 1040 16980 1080
rect 17020 1040 17030 1080
rect 16970 1030 17030 1040
rect 23290 1080 23350 1090
rect 23290 1040 23300 1080
rect 23340 1040 23350 1080
rect 23290 1030 23350 1040
rect 29610 1080 29670 1090
rect 29610 1040 29620 1080
rect 29660 1040 29670 1080
rect 29610 1030 29670 1040
rect 4330 280 4390 568
rect 10650 280 10710 568
rect 16970 280 17030 568
rect 23290 280 23350 568
rect 29610 280 29670 568
rect 31378 280 31388 6138
rect 92 92 31388 280
rect 31420 280 31430 6180
rect 31420 60 31480 280
rect 0 40 31480 60
<< via1 >>
rect 980 5685 1020 5725
rect 2420 5685 2460 5725
rect 7300 5685 7340 5725
rect 8740 5685 8780 5725
rect 13620 5685 13660 5725
rect 15060 5685 15100 5725
rect 19940 5685 19980 5725
rect 21380 5685 21420 5725
rect 26260 5685 26300 5725
rect 27700 5685 27740 5725
rect 980 5395 1020 5435
rect 2420 5395 2460 5435
rect 7300 5395 7340 5435
rect 8740 5395 8780 5435
rect 13620 5395 13660 5435
rect 15060 5395 15100 5435
rect 19940 5395 19980 5435
rect 21380 5395 21420 5435
rect 26260 5395 26300 5435
rect 27700 5395 27740 5435
rect 980 4627 1020 4667
rect 2420 4627 2460 4667
rect 3860 4627 3900 4667
rect 5300 4627 5340 4667
rect 7300 4627 7340 4667
rect 8740 4627 8780 4667
rect 10180 4627 10220 4667
rect 11620 4627 11660 4667
rect 13620 4627 13660 4667
rect 15060 4627 15100 4667
rect 16500 4627 16540 4667
rect 17940 4627 17980 4667
rect 19940 4627 19980 4667
rect 21380 4627 21420 4667
rect 22820 4627 22860 4667
rect 24260 4627 24300 4667
rect 26260 4627 26300 4667
rect 27700 4627 27740 4667
rect 29140 4627 29180 4667
rect 30580 4627 30620 4667
rect 980 4173 1020 4213
rect 2420 4173 2460 4213
rect 3860 4173 3900 4213
rect 5300 4173 5340 4213
rect 7300 4173 7340 4213
rect 8740 4173 8780 4213
rect 10180 4173 10220 4213
rect 11620 4173 11660 4213
rect 13620 4173 13660 4213
rect 15060 4173 15100 4213
rect 16500 4173 16540 4213
rect 17940 4173 17980 4213
rect 19940 4173 19980 4213
rect 21380 4173 21420 4213
rect 22820 4173 22860 4213
rect 24260 4173 24300 4213
rect 26260 4173 26300 4213
rect 27700 4173 27740 4213
rect 29140 4173 29180 4213
rect 30580 4173 30620 4213
rect 1700 2947 1740 2987
rect 4580 2947 4620 2987
rect 8020 2947 8060 2987
rect 10900 2947 10940 2987
rect 14340 2947 14380 2987
rect 17220 2947 17260 2987
rect 20660 2947 20700 2987
rect 23540 2947 23580 2987
rect 26980 2947 27020 2987
rect 29860 2947 29900 2987
rect 1700 2493 1740 2533
rect 4580 2493 4620 2533
rect 8020 2493 8060 2533
rect 10900 2493 10940 2533
rect 14340 2493 14380 2533
rect 17220 2493 17260 2533
rect 20660 2493 20700 2533
rect 23540 2493 23580 2533
rect 26980 2493 27020 2533
rect 29860 2493 29900 2533
rect 3140 1267 3180 1307
rect 9460 1267 9500 1307
rect 15780 1267 15820 1307
rect 22100 1267 22140 1307
rect 28420 1267 28460 1307
rect 4340 1040 4380 1080
rect 10660 1040 10700 1080
rect 16980 1040 17020 1080
rect 23300 1040 23340 1080
rect 29620 1040 29660 1080
rect 3140 813 3180 853
rect 9460 813 9500 853
rect 15780 813 15820 853
rect 22100 813 22140 853
rect 28420 813 28460 853
<< metal2 >>
rect 0 5960 31480 6200
rect 970 5725 1030 5960
rect 970 5685 980 5725
rect 1020 5685 1030 5725
rect 970 5675 1030 5685
rect 2410 5725 2470 5960
rect 2410 5685 2420 5725
rect 2460 5685 2470 5725
rect 2410 5675 2470 5685
rect 7290 5725 7350 5960
rect 7290 5685 7300 5725
rect 7340 5685 7350 5725
rect 7290 5675 7350 5685
rect 8730 5725 8790 5960
rect 8730 5685 8740 5725
rect 8780 5685 8790 5725
rect 8730 5675 8790 5685
rect 13610 5725 13670 5960
rect 13610 5685 13620 5725
rect 13660 5685 13670 5725
rect 13610 5675 13670 5685
rect 15050 5725 15110 5960
rect 15050 5685 15060 5725
rect 15100 5685 15110 5725
rect 15050 5675 15110 5685
rect 19930 5725 19990 5960
rect 19930 5685 19940 5725
rect 19980 5685 19990 5725
rect 19930 5675 19990 5685
rect 21370 5725 21430 5960
rect 21370 5685 21380 5725
rect 21420 5685 21430 5725
rect 21370 5675 21430 5685
rect 26250 5725 26310 5960
rect 26250 5685 26260 5725
rect 26300 5685 26310 5725
rect 26250 5675 26310 5685
rect 27690 5725 27750 5960
rect 27690 5685 27700 5725
rect 27740 5685 27750 5725
rect 27690 5675 27750 5685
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
rect 7290 5435 7350 5445
rect 7290 5395 7300 5435
rect 7340 5395 7350 5435
rect 7290 5298 7350 5395
rect 8730 5435 8790 5445
rect 8730 5395 8740 5435
rect 8780 5395 8790 5435
rect 3342 5280 3418 5298
rect 3342 5240 3360 5280
rect 3400 5240 3418 5280
rect 3342 5222 3418 5240
rect 3842 5280 3918 5298
rect 3842 5240 3860 5280
rect 3900 5240 3918 5280
rect 3842 5222 3918 5240
rect 6322 5280 6398 5298
rect 6322 5240 6340 5280
rect 6380 5240 6398 5280
rect 6322 5222 6398 5240
rect 7282 5280 7358 5298
rect 7282 5240 7300 5280
rect 7340 5240 7358 5280
rect 7282 5222 7358 5240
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
rect 6082 4840 6158 4858
rect 6082 4800 6100 4840
rect 6140 4800 6158 4840
rect 6082 4782 6158 4800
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
rect 6090 4058 6150 4782
rect 6082 4040 6158 4058
rect 6082 4000 6100 4040
rect 6140 4000 6158 4040
rect 6082 3982 6158 4000
rect 6330 3618 6390 5222
rect 7290 4667 7350 5222
rect 8730 4858 8790 5395
rect 13610 5435 13670 5445
rect 13610 5395 13620 5435
rect 13660 5395 13670 5435
rect 13610 5298 13670 5395
rect 15050 5435 15110 5445
rect 15050 5395 15060 5435
rect 15100 5395 15110 5435
rect 9662 5280 9738 5298
rect 9662 5240 9680 5280
rect 9720 5240 9738 5280
rect 9662 5222 9738 5240
rect 10162 5280 10238 5298
rect 10162 5240 10180 5280
rect 10220 5240 10238 5280
rect 10162 5222 10238 5240
rect 12642 5280 12718 5298
rect 12642 5240 12660 5280
rect 12700 5240 12718 5280
rect 12642 5222 12718 5240
rect 13602 5280 13678 5298
rect 13602 5240 13620 5280
rect 13660 5240 13678 5280
rect 13602 5222 13678 5240
rect 8722 4840 8798 4858
rect 8722 4800 8740 4840
rect 8780 4800 8798 4840
rect 8722 4782 8798 4800
rect 9222 4840 9298 4858
rect 9222 4800 9240 4840
rect 9280 4800 9298 4840
rect 9222 4782 9298 4800
rect 7290 4627 7300 4667
rect 7340 4627 7350 4667
rect 7290 4626 7350 4627
rect 8730 4667 8790 4782
rect 8730 4627 8740 4667
rect 8780 4627 8790 4667
rect 8730 4626 8790 4627
rect 7320 4360 8760 4480
rect 7290 4213 7350 4214
rect 7290 4173 7300 4213
rect 7340 4173 7350 4213
rect 7290 4058 7350 4173
rect 7282 4040 7358 4058
rect 7282 4000 7300 4040
rect 7340 4000 7358 4040
rect 7282 3982 7358 4000
rect 5282 3600 5358 3618
rect 5282 3560 5300 3600
rect 5340 3560 5358 3600
rect 5282 3542 5358 3560
rect 6322 3600 6398 3618
rect 6322 3560 6340 3600
rect 6380 3560 6398 3600
rect 6322 3542 6398 3560
rect 4570 2947 4580 2987
rect 4620 2947 4630 2987
rect 4570 2946 4630 2947
rect 8010 2987 8070 4360
rect 8730 4213 8790 4214
rect 8730 4173 8740 4213
rect 8780 4173 8790 4213
rect 8730 3618 8790 4173
rect 9230 4058 9290 4782
rect 9222 4040 9298 4058
rect 9222 4000 9240 4040
rect 9280 4000 9298 4040
rect 9222 3982 9298 4000
rect 9670 3618 9730 5222
rect 10170 4667 10230 5222
rect 11602 4840 11678 4858
rect 11602 4800 11620 4840
rect 11660 4800 11678 4840
rect 11602 4782 11678 4800
rect 12402 4840 12478 4858
rect 12402 4800 12420 4840
rect 12460 4800 12478 4840
rect 12402 4782 12478 4800
rect 10170 4627 10180 4667
rect 10220 4627 10230 4667
rect 10170 4626 10230 4627
rect 11610 4667 11670 4782
rect 11610 4627 11620 4667
rect 11660 4627 11670 4667
rect 11610 4626 11670 4627
rect 10200 4360 11640 4480
rect 10170 4213 10230 4214
rect 10170 4173 10180 4213
rect 10220 4173 10230 4213
rect 10170 4058 10230 4173
rect 10162 4040 10238 4058
rect 10162 4000 10180 4040
rect 10220 4000 10238 4040
rect 10162 3982 10238 4000
rect 8722 3600 8798 3618
rect 8722 3560 8740 3600
rect 8780 3560 8798 3600
rect 8722 3542 8798 3560
rect 9662 3600 9738 3618
rect 9662 3560 9680 3600
rect 9720 3560 9738 3600
rect 9662 3542 9738 3560
rect 8010 2947 8020 2987
rect 8060 2947 8070 2987
rect 8010 2946 8070 2947
rect 10890 2987 10950 4360
rect 11610 4213 11670 4214
rect 11610 4173 11620 4213
rect 11660 4173 11670 4213
rect 11610 3618 11670 4173
rect 12410 4058 12470 4782
rect 12402 4040 12478 4058
rect 12402 4000 12420 4040
rect 12460 4000 12478 4040
rect 12402 3982 12478 4000
rect 12650 3618 12710 5222
rect 13610 4667 13670 5222
rect 15050 4858 15110 5395
rect 19930 5435 19990 5445
rect 19930 5395 19940 5435
rect 19980 5395 19990 5435
rect 19930 5298 19990 5395
rect 21370 5435 21430 5445
rect 21370 5395 21380 5435
rect 21420 5395 21430 5435
rect 15982 5280 16058 5298
rect 15982 5240 16000 5280
rect 16040 5240 16058 5280
rect 15982 5222 16058 5240
rect 16482 5280 16558 5298
rect 16482 5240 16500 5280
rect 16540 5240 16558 5280
rect 16482 5222 16558 5240
rect 19922 5280 19998 5298
rect 19922 5240 19940 5280
rect 19980 5240 19998 5280
rect 19922 5222 19998 5240
rect 15042 4840 15118 4858
rect 15042 4800 15060 4840
rect 15100 4800 15118 4840
rect 15042 4782 15118 4800
rect 15542 4840 15618 4858
rect 15542 4800 15560 4840
rect 15600 4800 15618 4840
rect 15542 4782 15618 4800
rect 13610 4627 13620 4667
rect 13660 4627 13670 4667
rect 13610 4626 13670 4627
rect 15050 4667 15110 4782
rect 15050 4627 15060 4667
rect 15100 4627 15110 4667
rect 15050 4626 15110 4627
rect 13640 4360 15080 4480
rect 13610 4213 13670 4214
rect 13610 4173 13620 4213
rect 13660 4173 13670 4213
rect 13610 4058 13670 4173
rect 13602 4040 13678 4058
rect 13602 4000 13620 4040
rect 13660 4000 13678 4040
rect 13602 3982 13678 4000
rect 11602 3600 11678 3618
rect 11602 3560 11620 3600
rect 11660 3560 11678 3600
rect 11602 3542 11678 3560
rect 12642 3600 12718 3618
rect 12642 3560 12660 3600
rect 12700 3560 12718 3600
rect 12642 3542 12718 3560
rect 10890 2947 10900 2987
rect 10940 2947 10950 2987
rect 10890 2946 10950 2947
rect 14330 2987 14390 4360
rect 15050 4213 15110 4214
rect 15050 4173 15060 4213
rect 15100 4173 15110 4213
rect 15050 3618 15110 4173
rect 15550 4058 15610 4782
rect 15542 4040 15618 4058
rect 15542 4000 15560 4040
rect 15600 4000 15618 4040
rect 15542 3982 15618 4000
rect 15990 3618 16050 5222
rect 16490 4667 16550 5222
rect 17922 4840 17998 4858
rect 17922 4800 17940 4840
rect 17980 4800 17998 4840
rect 17922 4782 17998 4800
rect 16490 4627 16500 4667
rect 16540 4627 16550 4667
rect 16490 4626 16550 4627
rect 17930 4667 17990 4782
rect 17930 4627 17940 4667
rect 17980 4627 17990 4667
rect 17930 4626 17990 4627
rect 19930 4667 19990 5222
rect 21370 4858 21430 5395
rect 26250 5435 26310 5445
rect 26250 5395 26260 5435
rect 26300 5395 26310 5435
rect 26250 5298 26310 5395
rect 27690 5435 27750 5445
rect 27690 5395 27700 5435
rect 27740 5395 27750 5435
rect 22302 5280 22378 5298
rect 22302 5240 22320 5280
rect 22360 5240 22378 5280
rect 22302 5222 22378 5240
rect 22802 5280 22878 5298
rect 22802 5240 22820 5280
rect 22860 5240 22878 5280
rect 22802 5222 22878 5240
rect 25282 5280 25358 5298
rect 25282 5240 25300 5280
rect 25340 5240 25358 5280
rect 25282 5222 25358 5240
rect 26242 5280 26318 5298
rect 26242 5240 26260 5280
rect 26300 5240 26318 5280
rect 26242 5222 26318 5240
rect 21362 4840 21438 4858
rect 21362 4800 21380 4840
rect 21420 4800 21438 4840
rect 21362 4782 21438 4800
rect 21862 4840 21938 4858
rect 21862 4800 21880 4840
rect 21920 4800 21938 4840
rect 21862 4782 21938 4800
rect 19930 4627 19940 4667
rect 19980 4627 19990 4667
rect 19930 4626 19990 4627
rect 21370 4667 21430 4782
rect 21370 4627 21380 4667
rect 21420 4627 21430 4667
rect 21370 4626 21430 4627
rect 16520 4360 17960 4480
rect 19960 4360 21400 4480
rect 16490 4213 16550 4214
rect 16490 4173 16500 4213
rect 16540 4173 16550 4213
rect 16490 4058 16550 4173
rect 16482 4040 16558 4058
rect 16482 4000 16500 4040
rect 16540 4000 16558 4040
rect 16482 3982 16558 4000
rect 15042 3600 15118 3618
rect 15042 3560 15060 3600
rect 15100 3560 15118 3600
rect 15042 3542 15118 3560
rect 15982 3600 16058 3618
rect 15982 3560 16000 3600
rect 16040 3560 16058 3600
rect 15982 3542 16058 3560
rect 14330 2947 14340 2987
rect 14380 2947 14390 2987
rect 14330 2946 14390 2947
rect 17210 2987 17270 4360
rect 17930 4213 17990 4214
rect 17930 4173 17940 4213
rect 17980 4173 17990 4213
rect 17930 3618 17990 4173
rect 19930 4213 19990 4214
rect 19930 4173 19940 4213
rect 19980 4173 19990 4213
rect 19930 4058 19990 4173
rect 19922 4040 19998 4058
rect 19922 4000 19940 4040
rect 19980 4000 19998 4040
rect 19922 3982 19998 4000
rect 17922 3600 17998 3618
rect 17922 3560 17940 3600
rect 17980 3560 17998 3600
rect 17922 3542 17998 3560
rect 17210 2947 17220 2987
rect 17260 2947 17270 2987
rect 17210 2946 17270 2947
rect 20650 2987 20710 4360
rect 21370 4213 21430 4214
rect 21370 4173 21380 4213
rect 21420 4173 21430 4213
rect 21370 3618 21430 4173
rect 21870 4058 21930 4782
rect 21862 4040 21938 4058
rect 21862 4000 21880 4040
rect 21920 4000 21938 4040
rect 21862 3982 21938 4000
rect 22310 3618 22370 5222
rect 22810 4667 22870 5222
rect 24242 4840 24318 4858
rect 24242 4800 24260 4840
rect 24300 4800 24318 4840
rect 24242 4782 24318 4800
rect 25042 4840 25118 4858
rect 25042 4800 25060 4840
rect 25100 4800 25118 4840
rect 25042 4782 25118 4800
rect 22810 4627 22820 4667
rect 22860 4627 22870 4667
rect 22810 4626 22870 4627
rect 24250 4667 24310 4782
rect 24250 4627 24260 4667
rect 24300 4627 24310 4667
rect 24250 4626 24310 4627
rect 22840 4360 24280 4480
rect 22810 4213 22870 4214
rect 22810 4173 22820 4213
rect 22860 4173 22870 4213
rect 22810 4058 22870 4173
rect 22802 4040 22878 4058
rect 22802 4000 22820 4040
rect 22860 4000 22878 4040
rect 22802 3982 22878 4000
rect 21362 3600 21438 3618
rect 21362 3560 21380 3600
rect 21420 3560 21438 3600
rect 21362 3542 21438 3560
rect 22302 3600 22378 3618
rect 22302 3560 22320 3600
rect 22360 3560 22378 3600
rect 22302 3542 22378 3560
rect 20650 2947 20660 2987
rect 20700 2947 20710 2987
rect 20650 2946 20710 2947
rect 23530 2987 23590 4360
rect 24250 4213 24310 4214
rect 24250 4173 24260 4213
rect 24300 4173 24310 4213
rect 24250 3618 24310 4173
rect 25050 4058 25110 4782
rect 25042 4040 25118 4058
rect 25042 4000 25060 4040
rect 25100 4000 25118 4040
rect 25042 3982 25118 4000
rect 25290 3618 25350 5222
rect 26250 4667 26310 5222
rect 27690 4858 27750 5395
rect 28622 5280 28698 5298
rect 28622 5240 28640 5280
rect 28680 5240 28698 5280
rect 28622 5222 28698 5240
rect 29122 5280 29198 5298
rect 29122 5240 29140 5280
rect 29180 5240 29198 5280
rect 29122 5222 29198 5240
rect 27682 4840 27758 4858
rect 27682 4800 27700 4840
rect 27740 4800 27758 4840
rect 27682 4782 27758 4800
rect 28182 4840 28258 4858
rect 28182 4800 28200 4840
rect 28240 4800 28258 4840
rect 28182 4782 28258 4800
rect 26250 4627 26260 4667
rect 26300 4627 26310 4667
rect 26250 4626 26310 4627
rect 27690 4667 27750 4782
rect 27690 4627 27700 4667
rect 27740 4627 27750 4667
rect 27690 4626 27750 4627
rect 26280 4360 27720 4480
rect 26250 4213 26310 4214
rect 26250 4173 26260 4213
rect 26300 4173 26310 4213
rect 26250 4058 26310 4173
rect 26242 4040 26318 4058
rect 26242 4000 26260 4040
rect 26300 4000 26318 4040
rect 26242 3982 26318 4000
rect 24242 3600 24318 3618
rect 24242 3560 24260 3600
rect 24300 3560 24318 3600
rect 24242 3542 24318 3560
rect 25282 3600 25358 3618
rect 25282 3560 25300 3600
rect 25340 3560 25358 3600
rect 25282 3542 25358 3560
rect 23530 2947 23540 2987
rect 23580 2947 23590 2987
rect 23530 2946 23590 2947
rect 26970 2987 27030 4360
rect 27690 4213 27750 4214
rect 27690 4173 27700 4213
rect 27740 4173 27750 4213
rect 27690 3618 27750 4173
rect 28190 4058 28250 4782
rect 28182 4040 28258 4058
rect 28182 4000 28200 4040
rect 28240 4000 28258 4040
rect 28182 3982 28258 4000
rect 28630 3618 28690 5222
rect 29130 4667 29190 5222
rect 30562 4840 30638 4858
rect 30562 4800 30580 4840
rect 30620 4800 30638 4840
rect 30562 4782 30638 4800
rect 29130 4627 29140 4667
rect 29180 4627 29190 4667
rect 29130 4626 29190 4627
rect 30570 4667 30630 4782
rect 30570 4627 30580 4667
rect 30620 4627 30630 4667
rect 30570 4626 30630 4627
rect 29160 4360 30600 4480
rect 29130 4213 29190 4214
rect 29130 4173 29140 4213
rect 29180 4173 29190 4213
rect 29130 4058 29190 4173
rect 29122 4040 29198 4058
rect 29122 4000 29140 4040
rect 29180 4000 29198 4040
rect 29122 3982 29198 4000
rect 27682 3600 27758 3618
rect 27682 3560 27700 3600
rect 27740 3560 27758 3600
rect 27682 3542 27758 3560
rect 28622 3600 28698 3618
rect 28622 3560 28640 3600
rect 28680 3560 28698 3600
rect 28622 3542 28698 3560
rect 26970 2947 26980 2987
rect 27020 2947 27030 2987
rect 26970 2946 27030 2947
rect 29850 2987 29910 4360
rect 30570 4213 30630 4214
rect 30570 4173 30580 4213
rect 30620 4173 30630 4213
rect 30570 3618 30630 4173
rect 30562 3600 30638 3618
rect 30562 3560 30580 3600
rect 30620 3560 30638 3600
rect 30562 3542 30638 3560
rect 29850 2947 29860 2987
rect 29900 2947 29910 2987
rect 29850 2946 29910 2947
rect 1720 2680 4600 2800
rect 8040 2680 10920 2800
rect 14360 2680 17240 2800
rect 20680 2680 23560 2800
rect 27000 2680 29880 2800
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
rect 8010 2533 8070 2534
rect 8010 2493 8020 2533
rect 8060 2493 8070 2533
rect 8010 2178 8070 2493
rect 4562 2160 4638 2178
rect 4562 2120 4580 2160
rect 4620 2120 4638 2160
rect 4562 2102 4638 2120
rect 8002 2160 8078 2178
rect 8002 2120 8020 2160
rect 8060 2120 8078 2160
rect 8002 2102 8078 2120
rect 3130 1267 3140 1307
rect 3180 1267 3190 1307
rect 3130 1266 3190 1267
rect 9450 1307 9510 2680
rect 10890 2533 10950 2534
rect 10890 2493 10900 2533
rect 10940 2493 10950 2533
rect 10890 2338 10950 2493
rect 14330 2533 14390 2534
rect 14330 2493 14340 2533
rect 14380 2493 14390 2533
rect 14330 2338 14390 2493
rect 10882 2320 10958 2338
rect 10882 2280 10900 2320
rect 10940 2280 10958 2320
rect 10882 2262 10958 2280
rect 14322 2320 14398 2338
rect 14322 2280 14340 2320
rect 14380 2280 14398 2320
rect 14322 2262 14398 2280
rect 9450 1267 9460 1307
rect 9500 1267 9510 1307
rect 9450 1266 9510 1267
rect 15770 1307 15830 2680
rect 17210 2533 17270 2534
rect 17210 2493 17220 2533
rect 17260 2493 17270 2533
rect 17210 2178 17270 2493
rect 20650 2533 20710 2534
rect 20650 2493 20660 2533
rect 20700 2493 20710 2533
rect 20650 2178 20710 2493
rect 17202 2160 17278 2178
rect 17202 2120 17220 2160
rect 17260 2120 17278 2160
rect 17202 2102 17278 2120
rect 20642 2160 20718 2178
rect 20642 2120 20660 2160
rect 20700 2120 20718 2160
rect 20642 2102 20718 2120
rect 15770 1267 15780 1307
rect 15820 1267 15830 1307
rect 15770 1266 15830 1267
rect 22090 1307 22150 2680
rect 23530 2533 23590 2534
rect 23530 2493 23540 2533
rect 23580 2493 23590 2533
rect 23530 2338 23590 2493
rect 26970 2533 27030 2534
rect 26970 2493 26980 2533
rect 27020 2493 27030 2533
rect 26970 2338 27030 2493
rect 23522 2320 23598 2338
rect 23522 2280 23540 2320
rect 23580 2280 23598 2320
rect 23522 2262 23598 2280
rect 26962 2320 27038 2338
rect 26962 2280 26980 2320
rect 27020 2280 27038 2320
rect 26962 2262 27038 2280
rect 22090 1267 22100 1307
rect 22140 1267 22150 1307
rect 22090 1266 22150 1267
rect 28410 1307 28470 2680
rect 29850 2533 29910 2534
rect 29850 2493 29860 2533
rect 29900 2493 29910 2533
rect 29850 2178 29910 2493
rect 29842 2160 29918 2178
rect 29842 2120 29860 2160
rect 29900 2120 29918 2160
rect 29842 2102 29918 2120
rect 28410 1267 28420 1307
rect 28460 1267 28470 1307
rect 28410 1266 28470 1267
rect 3160 1080 4400 1120
rect 3160 1040 4340 1080
rect 4380 1040 4400 1080
rect 3160 1000 4400 1040
rect 9480 1080 10720 1120
rect 9480 1040 10660 1080
rect 10700 1040 10720 1080
rect 9480 1000 10720 1040
rect 15800 1080 17040 1120
rect 15800 1040 16980 1080
rect 17020 1040 17040 1080
rect 15800 1000 17040 1040
rect 22120 1080 23360 1120
rect 22120 1040 23300 1080
rect 23340 1040 23360 1080
rect 22120 1000 23360 1040
rect 28440 1080 29680 1120
rect 28440 1040 29620 1080
rect 29660 1040 29680 1080
rect 28440 1000 29680 1040
rect 3130 853 3190 854
rect 3130 813 3140 853
rect 3180 813 3190 853
rect 3130 658 3190 813
rect 9450 853 9510 854
rect 9450 813 9460 853
rect 9500 813 9510 853
rect 9450 658 9510 813
rect 15770 853 15830 854
rect 15770 813 15780 853
rect 15820 813 15830 853
rect 15770 658 15830 813
rect 22090 853 22150 854
rect 22090 813 22100 853
rect 22140 813 22150 853
rect 22090 658 22150 813
rect 28410 853 28470 854
rect 28410 813 28420 853
rect 28460 813 28470 853
rect 28410 658 28470 813
rect 3122 640 3198 658
rect 3122 600 3140 640
rect 3180 600 3198 640
rect 3122 582 3198 600
rect 9442 640 9518 658
rect 9442 600 9460 640
rect 9500 600 9518 640
rect 9442 582 9518 600
rect 15762 640 15838 658
rect 15762 600 15780 640
rect 15820 600 15838 640
rect 15762 582 15838 600
rect 22082 640 22158 658
rect 22082 600 22100 640
rect 22140 600 22158 640
rect 22082 582 22158 600
rect 28402 640 28478 658
rect 28402 600 28420 640
rect 28460 600 28478 640
rect 28402 582 28478 600
<< via2 >>
rect 980 5240 1020 5280
rect 3360 5240 3400 5280
rect 3860 5240 3900 5280
rect 6340 5240 6380 5280
rect 7300 5240 7340 5280
rect 2420 4800 2460 4840
rect 2920 4800 2960 4840
rect 980 4000 1020 4040
rect 2920 4000 2960 4040
rect 5300 4800 5340 4840
rect 6100 4800 6140 4840
rect 3860 4000 3900 4040
rect 2420 3560 2460 3600
rect 3360 3560 3400 3600
rect 6100 4000 6140 4040
rect 9680 5240 9720 5280
rect 10180 5240 10220 5280
rect 12660 5240 12700 5280
rect 13620 5240 13660 5280
rect 8740 4800 8780 4840
rect 9240 4800 9280 4840
rect 7300 4000 7340 4040
rect 5300 3560 5340 3600
rect 6340 3560 6380 3600
rect 9240 4000 9280 4040
rect 11620 4800 11660 4840
rect 12420 4800 12460 4840
rect 10180 4000 10220 4040
rect 8740 3560 8780 3600
rect 9680 3560 9720 3600
rect 12420 4000 12460 4040
rect 16000 5240 16040 5280
rect 16500 5240 16540 5280
rect 19940 5240 19980 5280
rect 15060 4800 15100 4840
rect 15560 4800 15600 4840
rect 13620 4000 13660 4040
rect 11620 3560 11660 3600
rect 12660 3560 12700 3600
rect 15560 4000 15600 4040
rect 17940 4800 17980 4840
rect 22320 5240 22360 5280
rect 22820 5240 22860 5280
rect 25300 5240 25340 5280
rect 26260 5240 26300 5280
rect 21380 4800 21420 4840
rect 21880 4800 21920 4840
rect 16500 4000 16540 4040
rect 15060 3560 15100 3600
rect 16000 3560 16040 3600
rect 19940 4000 19980 4040
rect 17940 3560 17980 3600
rect 21880 4000 21920 4040
rect 24260 4800 24300 4840
rect 25060 4800 25100 4840
rect 22820 4000 22860 4040
rect 21380 3560 21420 3600
rect 22320 3560 22360 3600
rect 25060 4000 25100 4040
rect 28640 5240 28680 5280
rect 29140 5240 29180 5280
rect 27700 4800 27740 4840
rect 28200 4800 28240 4840
rect 26260 4000 26300 4040
rect 24260 3560 24300 3600
rect 25300 3560 25340 3600
rect 28200 4000 28240 4040
rect 30580 4800 30620 4840
rect 29140 4000 29180 4040
rect 27700 3560 27740 3600
rect 28640 3560 28680 3600
rect 30580 3560 30620 3600
rect 1700 2280 1740 2320
rect 4580 2120 4620 2160
rect 8020 2120 8060 2160
rect 10900 2280 10940 2320
rect 14340 2280 14380 2320
rect 17220 2120 17260 2160
rect 20660 2120 20700 2160
rect 23540 2280 23580 2320
rect 26980 2280 27020 2320
rect 29860 2120 29900 2160
rect 3140 600 3180 640
rect 9460 600 9500 640
rect 15780 600 15820 640
rect 22100 600 22140 640
rect 28420 600 28460 640
<< metal3 >>
rect 962 5280 1038 5298
rect 3342 5280 3418 5298
rect 3842 5280 3918 5298
rect 6322 5280 6398 5298
rect 962 5240 980 5280
rect 1020 5240 3360 5280
rect 3400 5240 3860 5280
rect 3900 5240 6340 5280
rect 6380 5240 6398 5280
rect 962 5222 1038 5240
rect 3342 5222 3418 5240
rect 3842 5222 3918 5240
rect 6322 5222 6398 5240
rect 7282 5280 7358 5298
rect 9662 5280 9738 5298
rect 10162 5280 10238 5298
rect 12642 5280 12718 5298
rect 7282 5240 7300 5280
rect 7340 5240 9680 5280
rect 9720 5240 10180 5280
rect 10220 5240 12660 5280
rect 12700 5240 12718 5280
rect 7282 5222 7358 5240
rect 9662 5222 9738 5240
rect 10162 5222 10238 5240
rect 12642 5222 12718 5240
rect 13602 5280 13678 5298
rect 15982 5280 16058 5298
rect 16482 5280 16558 5298
rect 18842 5280 18918 5298
rect 13602 5240 13620 5280
rect 13660 5240 16000 5280
rect 16040 5240 16500 5280
rect 16540 5240 18860 5280
rect 18900 5240 18918 5280
rect 13602 5222 13678 5240
rect 15982 5222 16058 5240
rect 16482 5222 16558 5240
rect 18842 5222 18918 5240
rect 19922 5280 19998 5298
rect 22302 5280 22378 5298
rect 22802 5280 22878 5298
rect 25282 5280 25358 5298
rect 19922 5240 19940 5280
rect 19980 5240 22320 5280
rect 22360 5240 22820 5280
rect 22860 5240 25300 5280
rect 25340 5240 25358 5280
rect 19922 5222 19998 5240
rect 22302 5222 22378 5240
rect 22802 5222 22878 5240
rect 25282 5222 25358 5240
rect 26242 5280 26318 5298
rect 28622 5280 28698 5298
rect 29122 5280 29198 5298
rect 26242 5240 26260 5280
rect 26300 5240 28640 5280
rect 28680 5240 29140 5280
rect 29180 5240 31500 5280
rect 26242 5222 26318 5240
rect 28622 5222 28698 5240
rect 29122 5222 29198 5240
rect 2402 4840 2478 4858
rect 2902 4840 2978 4858
rect 5282 4840 5358 4858
rect 6082 4840 6158 4858
rect 2402 4800 2420 4840
rect 2460 4800 2920 4840
rect 2960 4800 5300 4840
rect 5340 4800 6100 4840
rect 6140 4800 6158 4840
rect 2402 4782 2478 4800
rect 2902 4782 2978 4800
rect 5282 4782 5358 4800
rect 6082 4782 6158 4800
rect 8722 4840 8798 4858
rect 9222 4840 9298 4858
rect 11602 4840 11678 4858
rect 12402 4840 12478 4858
rect 8722 4800 8740 4840
rect 8780 4800 9240 4840
rect 9280 4800 11620 4840
rect 11660 4800 12420 4840
rect 12460 4800 12478 4840
rect 8722 4782 8798 4800
rect 9222 4782 9298 4800
rect 11602 4782 11678 4800
rect 12402 4782 12478 4800
rect 15042 4840 15118 4858
rect 15542 4840 15618 4858
rect 17922 4840 17998 4858
rect 18642 4840 18718 4858
rect 15042 4800 15060 4840
rect 15100 4800 15560 4840
rect 15600 4800 17940 4840
rect 17980 4800 18660 4840
rect 18700 4800 18718 4840
rect 15042 4782 15118 4800
rect 15542 4782 15618 4800
rect 17922 4782 17998 4800
rect 18642 4782 18718 4800
rect 21362 4840 21438 4858
rect 21862 4840 21938 4858
rect 24242 4840 24318 4858
rect 25042 4840 25118 4858
rect 21362 4800 21380 4840
rect 21420 4800 21880 4840
rect 21920 4800 24260 4840
rect 24300 4800 25060 4840
rect 25100 4800 25118 4840
rect 21362 4782 21438 4800
rect 21862 4782 21938 4800
rect 24242 4782 24318 4800
rect 25042 4782 25118 4800
rect 27682 4840 27758 4858
rect 28182 4840 28258 4858
rect 30562 4840 30638 4858
rect 27682 4800 27700 4840
rect 27740 4800 28200 4840
rect 28240 4800 30580 4840
rect 30620 4800 31500 4840
rect 27682 4782 27758 4800
rect 28182 4782 28258 4800
rect 30562 4782 30638 4800
rect 31282 4580 31358 4598
rect 31282 4540 31300 4580
rect 31340 4540 31500 4580
rect 31282 4522 31358 4540
rect 31122 4300 31198 4318
rect 31122 4260 31140 4300
rect 31180 4260 31500 4300
rect 31122 4242 31198 4260
rect 122 4040 198 4058
rect 962 4040 1038 4058
rect -20 4000 140 4040
rect 180 4000 980 4040
rect 1020 4000 1038 4040
rect 122 3982 198 4000
rect 962 3982 1038 4000
rect 2902 4040 2978 4058
rect 3842 4040 3918 4058
rect 2902 4000 2920 4040
rect 2960 4000 3860 4040
rect 3900 4000 3918 4040
rect 2902 3982 2978 4000
rect 3842 3982 3918 4000
rect 6082 4040 6158 4058
rect 7282 4040 7358 4058
rect 6082 4000 6100 4040
rect 6140 4000 7300 4040
rect 7340 4000 7358 4040
rect 6082 3982 6158 4000
rect 7282 3982 7358 4000
rect 9222 4040 9298 4058
rect 10162 4040 10238 4058
rect 9222 4000 9240 4040
rect 9280 4000 10180 4040
rect 10220 4000 10238 4040
rect 9222 3982 9298 4000
rect 10162 3982 10238 4000
rect 12402 4040 12478 4058
rect 13602 4040 13678 4058
rect 12402 4000 12420 4040
rect 12460 4000 13620 4040
rect 13660 4000 13678 4040
rect 12402 3982 12478 4000
rect 13602 3982 13678 4000
rect 15542 4040 15618 4058
rect 16482 4040 16558 4058
rect 15542 4000 15560 4040
rect 15600 4000 16500 4040
rect 16540 4000 16558 4040
rect 15542 3982 15618 4000
rect 16482 3982 16558 4000
rect 19242 4040 19318 4058
rect 19922 4040 19998 4058
rect 19242 4000 19260 4040
rect 19300 4000 19940 4040
rect 19980 4000 19998 4040
rect 19242 3982 19318 4000
rect 19922 3982 19998 4000
rect 21862 4040 21938 4058
rect 22802 4040 22878 4058
rect 21862 4000 21880 4040
rect 21920 4000 22820 4040
rect 22860 4000 22878 4040
rect 21862 3982 21938 4000
rect 22802 3982 22878 4000
rect 25042 4040 25118 4058
rect 26242 4040 26318 4058
rect 25042 4000 25060 4040
rect 25100 4000 26260 4040
rect 26300 4000 26318 4040
rect 25042 3982 25118 4000
rect 26242 3982 26318 4000
rect 28182 4040 28258 4058
rect 29122 4040 29198 4058
rect 28182 4000 28200 4040
rect 28240 4000 29140 4040
rect 29180 4000 29198 4040
rect 28182 3982 28258 4000
rect 29122 3982 29198 4000
rect 282 3600 358 3618
rect 2402 3600 2478 3618
rect -20 3560 300 3600
rect 340 3560 2420 3600
rect 2460 3560 2478 3600
rect 282 3542 358 3560
rect 2402 3542 2478 3560
rect 3342 3600 3418 3618
rect 5282 3600 5358 3618
rect 3342 3560 3360 3600
rect 3400 3560 5300 3600
rect 5340 3560 5358 3600
rect 3342 3542 3418 3560
rect 5282 3542 5358 3560
rect 6322 3600 6398 3618
rect 8722 3600 8798 3618
rect 6322 3560 6340 3600
rect 6380 3560 8740 3600
rect 8780 3560 8798 3600
rect 6322 3542 6398 3560
rect 8722 3542 8798 3560
rect 9662 3600 9738 3618
rect 11602 3600 11678 3618
rect 9662 3560 9680 3600
rect 9720 3560 11620 3600
rect 11660 3560 11678 3600
rect 9662 3542 9738 3560
rect 11602 3542 11678 3560
rect 12642 3600 12718 3618
rect 15042 3600 15118 3618
rect 12642 3560 12660 3600
rect 12700 3560 15060 3600
rect 15100 3560 15118 3600
rect 12642 3542 12718 3560
rect 15042 3542 15118 3560
rect 15982 3600 16058 3618
rect 17922 3600 17998 3618
rect 15982 3560 16000 3600
rect 16040 3560 17940 3600
rect 17980 3560 17998 3600
rect 15982 3542 16058 3560
rect 17922 3542 17998 3560
rect 19042 3600 19118 3618
rect 21362 3600 21438 3618
rect 19042 3560 19060 3600
rect 19100 3560 21380 3600
rect 21420 3560 21438 3600
rect 19042 3542 19118 3560
rect 21362 3542 21438 3560
rect 22302 3600 22378 3618
rect 24242 3600 24318 3618
rect 22302 3560 22320 3600
rect 22360 3560 24260 3600
rect 24300 3560 24318 3600
rect 22302 3542 22378 3560
rect 24242 3542 24318 3560
rect 25282 3600 25358 3618
rect 27682 3600 27758 3618
rect 25282 3560 25300 3600
rect 25340 3560 27700 3600
rect 27740 3560 27758 3600
rect 25282 3542 25358 3560
rect 27682 3542 27758 3560
rect 28622 3600 28698 3618
rect 30562 3600 30638 3618
rect 28622 3560 28640 3600
rect 28680 3560 30580 3600
rect 30620 3560 30638 3600
rect 28622 3542 28698 3560
rect 30562 3542 30638 3560
rect 1682 2320 1758 2338
rect 10882 2320 10958 2338
rect 14322 2320 14398 2338
rect 23522 2320 23598 2338
rect 26962 2320 27038 2338
rect -20 2280 1700 2320
rect 1740 2280 10900 2320
rect 10940 2280 14340 2320
rect 14380 2280 23540 2320
rect 23580 2280 26980 2320
rect 27020 2280 31500 2320
rect 1682 2262 1758 2280
rect 10882 2262 10958 2280
rect 14322 2262 14398 2280
rect 23522 2262 23598 2280
rect 26962 2262 27038 2280
rect 4562 2160 4638 2178
rect 8002 2160 8078 2178
rect 17202 2160 17278 2178
rect 20642 2160 20718 2178
rect 29842 2160 29918 2178
rect -20 2120 4580 2160
rect 4620 2120 8020 2160
rect 8060 2120 17220 2160
rect 17260 2120 20660 2160
rect 20700 2120 29860 2160
rect 29900 2120 31500 2160
rect 4562 2102 4638 2120
rect 8002 2102 8078 2120
rect 17202 2102 17278 2120
rect 20642 2102 20718 2120
rect 29842 2102 29918 2120
rect 3122 640 3198 658
rect 9442 640 9518 658
rect 15762 640 15838 658
rect 22082 640 22158 658
rect 28402 640 28478 658
rect -20 600 3140 640
rect 3180 600 9460 640
rect 9500 600 15780 640
rect 15820 600 22100 640
rect 22140 600 28420 640
rect 28460 600 31500 640
rect 3122 582 3198 600
rect 9442 582 9518 600
rect 15762 582 15838 600
rect 22082 582 22158 600
rect 28402 582 28478 600
<< via3 >>
rect 18860 5240 18900 5280
rect 18660 4800 18700 4840
rect 31300 4540 31340 4580
rect 31140 4260 31180 4300
rect 140 4000 180 4040
rect 19260 4000 19300 4040
rect 300 3560 340 3600
rect 19060 3560 19100 3600
<< metal4 >>
rect 18842 5280 18918 5298
rect 18842 5240 18860 5280
rect 18900 5240 18918 5280
rect 18842 5222 18918 5240
rect 18642 4840 18718 4858
rect 18642 4800 18660 4840
rect 18700 4800 18718 4840
rect 18642 4782 18718 4800
rect 18660 4300 18700 4782
rect 18860 4580 18900 5222
rect 31282 4580 31358 4598
rect 18860 4540 31300 4580
rect 31340 4540 31358 4580
rect 31282 4522 31358 4540
rect 31122 4300 31198 4318
rect 18660 4260 31140 4300
rect 31180 4260 31198 4300
rect 31122 4242 31198 4260
rect 122 4040 198 4058
rect 122 4000 140 4040
rect 180 4000 198 4040
rect 122 3982 198 4000
rect 19242 4040 19318 4058
rect 19242 4000 19260 4040
rect 19300 4000 19318 4040
rect 19242 3982 19318 4000
rect 140 2820 180 3982
rect 282 3600 358 3618
rect 282 3560 300 3600
rect 340 3560 358 3600
rect 282 3542 358 3560
rect 19042 3600 19118 3618
rect 19042 3560 19060 3600
rect 19100 3560 19118 3600
rect 19042 3542 19118 3560
rect 300 3100 340 3542
rect 19060 3100 19100 3542
rect 300 3060 19100 3100
rect 19260 2820 19300 3982
rect 140 2780 19300 2820
use ulx_npn_nx1  L1_QC1
timestamp 1797385663
transform 1 0 1720 0 -1 2740
box -650 -736 650 646
use ulx_npn_nx1  L1_QC2
timestamp 1797385663
transform 1 0 4600 0 -1 2740
box -650 -736 650 646
use ulx_npn_nx1  L1_QD1
timestamp 1797385663
transform 1 0 1000 0 -1 4420
box -650 -736 650 646
use ulx_npn_nx1  L1_QD2
timestamp 1797385663
transform 1 0 2440 0 -1 4420
box -650 -736 650 646
use ulx_npn_nx1  L1_QH1
timestamp 1797385663
transform 1 0 3880 0 -1 4420
box -650 -736 650 646
use ulx_npn_nx1  L1_QH2
timestamp 1797385663
transform 1 0 5320 0 -1 4420
box -650 -736 650 646
use ulx_npn_nx1  L1_QT
timestamp 1797385663
transform 1 0 3160 0 -1 1060
box -650 -736 650 646
use ulx_rppd_w2_l2p05  L1_RE
timestamp 1797385663
transform 1 0 4360 0 1 799
box -200 -291 200 291
use ulx_rppd_w2_l0p89  L1_RL1
timestamp 1797385663
transform 1 0 2440 0 1 5560
box -200 -175 200 175
use ulx_rppd_w2_l0p89  L1_RL2
timestamp 1797385663
transform 1 0 1000 0 1 5560
box -200 -175 200 175
use ulx_npn_nx1  L2_QC1
timestamp 1797385663
transform 1 0 8040 0 -1 2740
box -650 -736 650 646
use ulx_npn_nx1  L2_QC2
timestamp 1797385663
transform 1 0 10920 0 -1 2740
box -650 -736 650 646
use ulx_npn_nx1  L2_QD1
timestamp 1797385663
transform 1 0 7320 0 -1 4420
box -650 -736 650 646
use ulx_npn_nx1  L2_QD2
timestamp 1797385663
transform 1 0 8760 0 -1 4420
box -650 -736 650 646
use ulx_npn_nx1  L2_QH1
timestamp 1797385663
transform 1 0 10200 0 -1 4420
box -650 -736 650 646
use ulx_npn_nx1  L2_QH2
timestamp 1797385663
transform 1 0 11640 0 -1 4420
box -650 -736 650 646
use ulx_npn_nx1  L2_QT
timestamp 1797385663
transform 1 0 9480 0 -1 1060
box -650 -736 650 646
use ulx_rppd_w2_l2p05  L2_RE
timestamp 1797385663
transform 1 0 10680 0 1 799
box -200 -291 200 291
use ulx_rppd_w2_l0p89  L2_RL1
timestamp 1797385663
transform 1 0 8760 0 1 5560
box -200 -175 200 175
use ulx_rppd_w2_l0p89  L2_RL2
timestamp 1797385663
transform 1 0 7320 0 1 5560
box -200 -175 200 175
use ulx_npn_nx1  L3_QC1
timestamp 1797385663
transform 1 0 14360 0 -1 2740
box -650 -736 650 646
use ulx_npn_nx1  L3_QC2
timestamp 1797385663
transform 1 0 17240 0 -1 2740
box -650 -736 650 646
use ulx_npn_nx1  L3_QD1
timestamp 1797385663
transform 1 0 13640 0 -1 4420
box -650 -736 650 646
use ulx_npn_nx1  L3_QD2
timestamp 1797385663
transform 1 0 15080 0 -1 4420
box -650 -736 650 646
use ulx_npn_nx1  L3_QH1
timestamp 1797385663
transform 1 0 16520 0 -1 4420
box -650 -736 650 646
use ulx_npn_nx1  L3_QH2
timestamp 1797385663
transform 1 0 17960 0 -1 4420
box -650 -736 650 646
use ulx_npn_nx1  L3_QT
timestamp 1797385663
transform 1 0 15800 0 -1 1060
box -650 -736 650 646
use ulx_rppd_w2_l2p05  L3_RE
timestamp 1797385663
transform 1 0 17000 0 1 799
box -200 -291 200 291
use ulx_rppd_w2_l0p89  L3_RL1
timestamp 1797385663
transform 1 0 15080 0 1 5560
box -200 -175 200 175
use ulx_rppd_w2_l0p89  L3_RL2
timestamp 1797385663
transform 1 0 13640 0 1 5560
box -200 -175 200 175
use ulx_npn_nx1  L4_QC1
timestamp 1797385663
transform 1 0 20680 0 -1 2740
box -650 -736 650 646
use ulx_npn_nx1  L4_QC2
timestamp 1797385663
transform 1 0 23560 0 -1 2740
box -650 -736 650 646
use ulx_npn_nx1  L4_QD1
timestamp 1797385663
transform 1 0 19960 0 -1 4420
box -650 -736 650 646
use ulx_npn_nx1  L4_QD2
timestamp 1797385663
transform 1 0 21400 0 -1 4420
box -650 -736 650 646
use ulx_npn_nx1  L4_QH1
timestamp 1797385663
transform 1 0 22840 0 -1 4420
box -650 -736 650 646
use ulx_npn_nx1  L4_QH2
timestamp 1797385663
transform 1 0 24280 0 -1 4420
box -650 -736 650 646
use ulx_npn_nx1  L4_QT
timestamp 1797385663
transform 1 0 22120 0 -1 1060
box -650 -736 650 646
use ulx_rppd_w2_l2p05  L4_RE
timestamp 1797385663
transform 1 0 23320 0 1 799
box -200 -291 200 291
use ulx_rppd_w2_l0p89  L4_RL1
timestamp 1797385663
transform 1 0 21400 0 1 5560
box -200 -175 200 175
use ulx_rppd_w2_l0p89  L4_RL2
timestamp 1797385663
transform 1 0 19960 0 1 5560
box -200 -175 200 175
use ulx_npn_nx1  L5_QC1
timestamp 1797385663
transform 1 0 27000 0 -1 2740
box -650 -736 650 646
use ulx_npn_nx1  L5_QC2
timestamp 1797385663
transform 1 0 29880 0 -1 2740
box -650 -736 650 646
use ulx_npn_nx1  L5_QD1
timestamp 1797385663
transform 1 0 26280 0 -1 4420
box -650 -736 650 646
use ulx_npn_nx1  L5_QD2
timestamp 1797385663
transform 1 0 27720 0 -1 4420
box -650 -736 650 646
use ulx_npn_nx1  L5_QH1
timestamp 1797385663
transform 1 0 29160 0 -1 4420
box -650 -736 650 646
use ulx_npn_nx1  L5_QH2
timestamp 1797385663
transform 1 0 30600 0 -1 4420
box -650 -736 650 646
use ulx_npn_nx1  L5_QT
timestamp 1797385663
transform 1 0 28440 0 -1 1060
box -650 -736 650 646
use ulx_rppd_w2_l2p05  L5_RE
timestamp 1797385663
transform 1 0 29640 0 1 799
box -200 -291 200 291
use ulx_rppd_w2_l0p89  L5_RL1
timestamp 1797385663
transform 1 0 27720 0 1 5560
box -200 -175 200 175
use ulx_rppd_w2_l0p89  L5_RL2
timestamp 1797385663
transform 1 0 26280 0 1 5560
box -200 -175 200 175
<< labels >>
rlabel comment s 15740 76 15740 76 0 sub!
flabel metal1 s 0 40 31480 280 0 FreeSans 80 0 0 0 VEE
port 1 nsew signal bidirectional
flabel metal2 s 0 5960 31480 6200 0 FreeSans 80 0 0 0 VCC
port 2 nsew signal bidirectional
flabel metal3 s 0 600 60 640 0 FreeSans 80 0 0 0 VBIAS
port 3 nsew signal bidirectional
flabel metal3 s 0 2280 60 2320 0 FreeSans 80 0 0 0 CK
port 4 nsew signal bidirectional
flabel metal3 s 0 2120 60 2160 0 FreeSans 80 0 0 0 CKN
port 5 nsew signal bidirectional
flabel metal3 s 0 4000 60 4040 0 FreeSans 80 0 0 0 D
port 6 nsew signal bidirectional
flabel metal3 s 0 3560 60 3600 0 FreeSans 80 0 0 0 DN
port 7 nsew signal bidirectional
flabel metal3 s 31420 4260 31480 4300 0 FreeSans 80 0 0 0 Q0
port 8 nsew signal bidirectional
flabel metal3 s 31420 4540 31480 4580 0 FreeSans 80 0 0 0 Q0N
port 9 nsew signal bidirectional
flabel metal3 s 31420 4800 31480 4840 0 FreeSans 80 0 0 0 Q1
port 10 nsew signal bidirectional
flabel metal3 s 31420 5240 31480 5280 0 FreeSans 80 0 0 0 Q1N
port 11 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 31480 6240
<< end >>

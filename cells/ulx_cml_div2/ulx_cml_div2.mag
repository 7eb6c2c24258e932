magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797387484
<< checkpaint >>
rect 2400 7156 11600 7735
rect -1250 1774 15250 7156
rect -450 94 14450 1774
rect 400 -1492 6450 94
rect 1150 -1586 6450 -1492
rect 7550 -1492 13600 94
rect 7550 -1586 12850 -1492
<< ptapdiff >>
rect 40 6180 6700 6200
rect 40 60 60 6180
rect 6680 6148 6700 6180
rect 92 6128 6700 6148
rect 6820 6180 13480 6200
rect 6820 6148 6840 6180
rect 6820 6128 13428 6148
rect 92 112 112 6128
rect 13408 112 13428 6128
rect 92 92 13428 112
rect 13460 60 13480 6180
rect 40 40 13480 60
<< ptapdiffcont >>
rect 60 6148 6680 6180
rect 60 92 92 6148
rect 6840 6148 13460 6180
rect 13428 92 13460 6148
rect 60 60 13460 92
<< metal1 >>
rect 50 6180 6690 6190
rect 50 280 60 6180
rect 6680 6148 6690 6180
rect 0 60 60 280
rect 92 6138 6690 6148
rect 6830 6180 13470 6190
rect 6830 6148 6840 6180
rect 6830 6138 13428 6148
rect 92 280 102 6138
rect 4570 5725 4630 5735
rect 4570 5685 4580 5725
rect 4620 5685 4630 5725
rect 4570 5675 4630 5685
rect 6170 5725 6230 5735
rect 6170 5685 6180 5725
rect 6220 5685 6230 5725
rect 6170 5675 6230 5685
rect 7770 5725 7830 5735
rect 7770 5685 7780 5725
rect 7820 5685 7830 5725
rect 7770 5675 7830 5685
rect 9370 5725 9430 5735
rect 9370 5685 9380 5725
rect 9420 5685 9430 5725
rect 9370 5675 9430 5685
rect 4570 5435 4630 5445
rect 4570 5395 4580 5435
rect 4620 5395 4630 5435
rect 4570 5385 4630 5395
rect 6170 5435 6230 5445
rect 6170 5395 6180 5435
rect 6220 5395 6230 5435
rect 6170 5385 6230 5395
rect 7770 5435 7830 5445
rect 7770 5395 7780 5435
rect 7820 5395 7830 5435
rect 7770 5385 7830 5395
rect 9370 5435 9430 5445
rect 9370 5395 9380 5435
rect 9420 5395 9430 5435
rect 9370 5385 9430 5395
rect 2570 1080 2630 1090
rect 2570 1040 2580 1080
rect 2620 1040 2630 1080
rect 2570 1030 2630 1040
rect 11370 1080 11430 1090
rect 11370 1040 11380 1080
rect 11420 1040 11430 1080
rect 11370 1030 11430 1040
rect 2570 280 2630 568
rect 11370 280 11430 568
rect 13418 280 13428 6138
rect 92 92 13428 280
rect 13460 280 13470 6180
rect 13460 60 13520 280
rect 0 40 13520 60
<< via1 >>
rect 4580 5685 4620 5725
rect 6180 5685 6220 5725
rect 7780 5685 7820 5725
rect 9380 5685 9420 5725
rect 4580 5395 4620 5435
rect 6180 5395 6220 5435
rect 7780 5395 7820 5435
rect 9380 5395 9420 5435
rect 1380 4627 1420 4667
rect 2980 4627 3020 4667
rect 4580 4627 4620 4667
rect 6180 4627 6220 4667
rect 7780 4627 7820 4667
rect 9380 4627 9420 4667
rect 10980 4627 11020 4667
rect 12580 4627 12620 4667
rect 1380 4173 1420 4213
rect 2980 4173 3020 4213
rect 4580 4173 4620 4213
rect 6180 4173 6220 4213
rect 7780 4173 7820 4213
rect 9380 4173 9420 4213
rect 10980 4173 11020 4213
rect 12580 4173 12620 4213
rect 2180 2947 2220 2987
rect 5380 2947 5420 2987
rect 8580 2947 8620 2987
rect 11780 2947 11820 2987
rect 2180 2493 2220 2533
rect 5380 2493 5420 2533
rect 8580 2493 8620 2533
rect 11780 2493 11820 2533
rect 3780 1267 3820 1307
rect 10180 1267 10220 1307
rect 2580 1040 2620 1080
rect 11380 1040 11420 1080
rect 3780 813 3820 853
rect 10180 813 10220 853
<< metal2 >>
rect 0 5960 13520 6200
rect 4570 5725 4630 5960
rect 4570 5685 4580 5725
rect 4620 5685 4630 5725
rect 4570 5675 4630 5685
rect 6170 5725 6230 5960
rect 6170 5685 6180 5725
rect 6220 5685 6230 5725
rect 6170 5675 6230 5685
rect 7770 5725 7830 5960
rect 7770 5685 7780 5725
rect 7820 5685 7830 5725
rect 7770 5675 7830 5685
rect 9370 5725 9430 5960
rect 9370 5685 9380 5725
rect 9420 5685 9430 5725
rect 9370 5675 9430 5685
rect 4570 5435 4630 5445
rect 4570 5395 4580 5435
rect 4620 5395 4630 5435
rect 2962 5280 3038 5298
rect 2962 5240 2980 5280
rect 3020 5240 3038 5280
rect 2962 5222 3038 5240
rect 3542 5280 3618 5298
rect 3542 5240 3560 5280
rect 3600 5240 3618 5280
rect 3542 5222 3618 5240
rect 1362 4840 1438 4858
rect 1362 4800 1380 4840
rect 1420 4800 1438 4840
rect 1362 4782 1438 4800
rect 1370 4667 1430 4782
rect 1370 4627 1380 4667
rect 1420 4627 1430 4667
rect 1370 4626 1430 4627
rect 2970 4667 3030 5222
rect 2970 4627 2980 4667
rect 3020 4627 3030 4667
rect 2970 4626 3030 4627
rect 1400 4360 3000 4480
rect 1370 4213 1430 4214
rect 1370 4173 1380 4213
rect 1420 4173 1430 4213
rect 1370 3618 1430 4173
rect 1362 3600 1438 3618
rect 1362 3560 1380 3600
rect 1420 3560 1438 3600
rect 1362 3542 1438 3560
rect 2170 2987 2230 4360
rect 2970 4213 3030 4214
rect 2970 4173 2980 4213
rect 3020 4173 3030 4213
rect 2970 4058 3030 4173
rect 2962 4040 3038 4058
rect 2962 4000 2980 4040
rect 3020 4000 3038 4040
rect 2962 3982 3038 4000
rect 3550 3618 3610 5222
rect 4570 4858 4630 5395
rect 6170 5435 6230 5445
rect 6170 5395 6180 5435
rect 6220 5395 6230 5435
rect 6170 5298 6230 5395
rect 7770 5435 7830 5445
rect 7770 5395 7780 5435
rect 7820 5395 7830 5435
rect 7770 5298 7830 5395
rect 9370 5435 9430 5445
rect 9370 5395 9380 5435
rect 9420 5395 9430 5435
rect 6162 5280 6238 5298
rect 6162 5240 6180 5280
rect 6220 5240 6238 5280
rect 6162 5222 6238 5240
rect 6822 5280 6898 5298
rect 6822 5240 6840 5280
rect 6880 5240 6898 5280
rect 6822 5222 6898 5240
rect 7762 5280 7838 5298
rect 7762 5240 7780 5280
rect 7820 5240 7838 5280
rect 7762 5222 7838 5240
rect 3982 4840 4058 4858
rect 3982 4800 4000 4840
rect 4040 4800 4058 4840
rect 3982 4782 4058 4800
rect 4562 4840 4638 4858
rect 4562 4800 4580 4840
rect 4620 4800 4638 4840
rect 4562 4782 4638 4800
rect 3990 4058 4050 4782
rect 4570 4667 4630 4782
rect 4570 4627 4580 4667
rect 4620 4627 4630 4667
rect 4570 4626 4630 4627
rect 6170 4667 6230 5222
rect 6170 4627 6180 4667
rect 6220 4627 6230 4667
rect 6170 4626 6230 4627
rect 4600 4360 6200 4480
rect 4570 4213 4630 4214
rect 4570 4173 4580 4213
rect 4620 4173 4630 4213
rect 3982 4040 4058 4058
rect 3982 4000 4000 4040
rect 4040 4000 4058 4040
rect 3982 3982 4058 4000
rect 4570 3618 4630 4173
rect 3542 3600 3618 3618
rect 3542 3560 3560 3600
rect 3600 3560 3618 3600
rect 3542 3542 3618 3560
rect 4562 3600 4638 3618
rect 4562 3560 4580 3600
rect 4620 3560 4638 3600
rect 4562 3542 4638 3560
rect 2170 2947 2180 2987
rect 2220 2947 2230 2987
rect 2170 2946 2230 2947
rect 5370 2987 5430 4360
rect 6170 4213 6230 4214
rect 6170 4173 6180 4213
rect 6220 4173 6230 4213
rect 6170 4058 6230 4173
rect 6830 4058 6890 5222
rect 7062 4840 7138 4858
rect 7062 4800 7080 4840
rect 7120 4800 7138 4840
rect 7062 4782 7138 4800
rect 7070 4058 7130 4782
rect 7770 4667 7830 5222
rect 9370 4858 9430 5395
rect 10382 5280 10458 5298
rect 10382 5240 10400 5280
rect 10440 5240 10458 5280
rect 10382 5222 10458 5240
rect 10962 5280 11038 5298
rect 10962 5240 10980 5280
rect 11020 5240 11038 5280
rect 10962 5222 11038 5240
rect 9362 4840 9438 4858
rect 9362 4800 9380 4840
rect 9420 4800 9438 4840
rect 9362 4782 9438 4800
rect 9942 4840 10018 4858
rect 9942 4800 9960 4840
rect 10000 4800 10018 4840
rect 9942 4782 10018 4800
rect 7770 4627 7780 4667
rect 7820 4627 7830 4667
rect 7770 4626 7830 4627
rect 9370 4667 9430 4782
rect 9370 4627 9380 4667
rect 9420 4627 9430 4667
rect 9370 4626 9430 4627
rect 7800 4360 9400 4480
rect 7770 4213 7830 4214
rect 7770 4173 7780 4213
rect 7820 4173 7830 4213
rect 7770 4058 7830 4173
rect 6162 4040 6238 4058
rect 6162 4000 6180 4040
rect 6220 4000 6238 4040
rect 6162 3982 6238 4000
rect 6822 4040 6898 4058
rect 6822 4000 6840 4040
rect 6880 4000 6898 4040
rect 6822 3982 6898 4000
rect 7062 4040 7138 4058
rect 7062 4000 7080 4040
rect 7120 4000 7138 4040
rect 7062 3982 7138 4000
rect 7762 4040 7838 4058
rect 7762 4000 7780 4040
rect 7820 4000 7838 4040
rect 7762 3982 7838 4000
rect 5370 2947 5380 2987
rect 5420 2947 5430 2987
rect 5370 2946 5430 2947
rect 8570 2987 8630 4360
rect 9370 4213 9430 4214
rect 9370 4173 9380 4213
rect 9420 4173 9430 4213
rect 9370 3618 9430 4173
rect 9950 4058 10010 4782
rect 9942 4040 10018 4058
rect 9942 4000 9960 4040
rect 10000 4000 10018 4040
rect 9942 3982 10018 4000
rect 10390 3618 10450 5222
rect 10970 4667 11030 5222
rect 12562 4840 12638 4858
rect 12562 4800 12580 4840
rect 12620 4800 12638 4840
rect 12562 4782 12638 4800
rect 10970 4627 10980 4667
rect 11020 4627 11030 4667
rect 10970 4626 11030 4627
rect 12570 4667 12630 4782
rect 12570 4627 12580 4667
rect 12620 4627 12630 4667
rect 12570 4626 12630 4627
rect 11000 4360 12600 4480
rect 10970 4213 11030 4214
rect 10970 4173 10980 4213
rect 11020 4173 11030 4213
rect 10970 4058 11030 4173
rect 10962 4040 11038 4058
rect 10962 4000 10980 4040
rect 11020 4000 11038 4040
rect 10962 3982 11038 4000
rect 9362 3600 9438 3618
rect 9362 3560 9380 3600
rect 9420 3560 9438 3600
rect 9362 3542 9438 3560
rect 10382 3600 10458 3618
rect 10382 3560 10400 3600
rect 10440 3560 10458 3600
rect 10382 3542 10458 3560
rect 8570 2947 8580 2987
rect 8620 2947 8630 2987
rect 8570 2946 8630 2947
rect 11770 2987 11830 4360
rect 12570 4213 12630 4214
rect 12570 4173 12580 4213
rect 12620 4173 12630 4213
rect 12570 3618 12630 4173
rect 12562 3600 12638 3618
rect 12562 3560 12580 3600
rect 12620 3560 12638 3600
rect 12562 3542 12638 3560
rect 11770 2947 11780 2987
rect 11820 2947 11830 2987
rect 11770 2946 11830 2947
rect 2200 2680 5400 2800
rect 8600 2680 11800 2800
rect 2170 2533 2230 2534
rect 2170 2493 2180 2533
rect 2220 2493 2230 2533
rect 2170 2178 2230 2493
rect 2162 2160 2238 2178
rect 2162 2120 2180 2160
rect 2220 2120 2238 2160
rect 2162 2102 2238 2120
rect 3770 1307 3830 2680
rect 5370 2533 5430 2534
rect 5370 2493 5380 2533
rect 5420 2493 5430 2533
rect 5370 2338 5430 2493
rect 8570 2533 8630 2534
rect 8570 2493 8580 2533
rect 8620 2493 8630 2533
rect 5362 2320 5438 2338
rect 5362 2280 5380 2320
rect 5420 2280 5438 2320
rect 5362 2262 5438 2280
rect 8570 2178 8630 2493
rect 8562 2160 8638 2178
rect 8562 2120 8580 2160
rect 8620 2120 8638 2160
rect 8562 2102 8638 2120
rect 3770 1267 3780 1307
rect 3820 1267 3830 1307
rect 3770 1266 3830 1267
rect 10170 1307 10230 2680
rect 11770 2533 11830 2534
rect 11770 2493 11780 2533
rect 11820 2493 11830 2533
rect 11770 2338 11830 2493
rect 11762 2320 11838 2338
rect 11762 2280 11780 2320
rect 11820 2280 11838 2320
rect 11762 2262 11838 2280
rect 10170 1267 10180 1307
rect 10220 1267 10230 1307
rect 10170 1266 10230 1267
rect 2560 1080 3800 1120
rect 2560 1040 2580 1080
rect 2620 1040 3800 1080
rect 2560 1000 3800 1040
rect 10200 1080 11440 1120
rect 10200 1040 11380 1080
rect 11420 1040 11440 1080
rect 10200 1000 11440 1040
rect 3770 853 3830 854
rect 3770 813 3780 853
rect 3820 813 3830 853
rect 3770 658 3830 813
rect 10170 853 10230 854
rect 10170 813 10180 853
rect 10220 813 10230 853
rect 10170 658 10230 813
rect 3762 640 3838 658
rect 3762 600 3780 640
rect 3820 600 3838 640
rect 3762 582 3838 600
rect 10162 640 10238 658
rect 10162 600 10180 640
rect 10220 600 10238 640
rect 10162 582 10238 600
<< via2 >>
rect 2980 5240 3020 5280
rect 3560 5240 3600 5280
rect 1380 4800 1420 4840
rect 1380 3560 1420 3600
rect 2980 4000 3020 4040
rect 6180 5240 6220 5280
rect 6840 5240 6880 5280
rect 7780 5240 7820 5280
rect 4000 4800 4040 4840
rect 4580 4800 4620 4840
rect 4000 4000 4040 4040
rect 3560 3560 3600 3600
rect 4580 3560 4620 3600
rect 7080 4800 7120 4840
rect 10400 5240 10440 5280
rect 10980 5240 11020 5280
rect 9380 4800 9420 4840
rect 9960 4800 10000 4840
rect 6180 4000 6220 4040
rect 6840 4000 6880 4040
rect 7080 4000 7120 4040
rect 7780 4000 7820 4040
rect 9960 4000 10000 4040
rect 12580 4800 12620 4840
rect 10980 4000 11020 4040
rect 9380 3560 9420 3600
rect 10400 3560 10440 3600
rect 12580 3560 12620 3600
rect 2180 2120 2220 2160
rect 5380 2280 5420 2320
rect 8580 2120 8620 2160
rect 11780 2280 11820 2320
rect 3780 600 3820 640
rect 10180 600 10220 640
<< metal3 >>
rect 2962 5280 3038 5298
rect 3542 5280 3618 5298
rect 5922 5280 5998 5298
rect 6162 5280 6238 5298
rect 2962 5240 2980 5280
rect 3020 5240 3560 5280
rect 3600 5240 5940 5280
rect 5980 5240 6180 5280
rect 6220 5240 6238 5280
rect 2962 5222 3038 5240
rect 3542 5222 3618 5240
rect 5922 5222 5998 5240
rect 6162 5222 6238 5240
rect 6822 5280 6898 5298
rect 7762 5280 7838 5298
rect 10382 5280 10458 5298
rect 10962 5280 11038 5298
rect 6822 5240 6840 5280
rect 6880 5240 7780 5280
rect 7820 5240 10400 5280
rect 10440 5240 10980 5280
rect 11020 5240 13540 5280
rect 6822 5222 6898 5240
rect 7762 5222 7838 5240
rect 10382 5222 10458 5240
rect 10962 5222 11038 5240
rect 1362 4840 1438 4858
rect 3982 4840 4058 4858
rect 4562 4840 4638 4858
rect 7062 4840 7138 4858
rect 1362 4800 1380 4840
rect 1420 4800 4000 4840
rect 4040 4800 4580 4840
rect 4620 4800 7080 4840
rect 7120 4800 7138 4840
rect 1362 4782 1438 4800
rect 3982 4782 4058 4800
rect 4562 4782 4638 4800
rect 7062 4782 7138 4800
rect 9362 4840 9438 4858
rect 9642 4840 9718 4858
rect 9942 4840 10018 4858
rect 12562 4840 12638 4858
rect 9362 4800 9380 4840
rect 9420 4800 9660 4840
rect 9700 4800 9960 4840
rect 10000 4800 12580 4840
rect 12620 4800 13540 4840
rect 9362 4782 9438 4800
rect 9642 4782 9718 4800
rect 9942 4782 10018 4800
rect 12562 4782 12638 4800
rect 2962 4040 3038 4058
rect 3982 4040 4058 4058
rect 2962 4000 2980 4040
rect 3020 4000 4000 4040
rect 4040 4000 4058 4040
rect 2962 3982 3038 4000
rect 3982 3982 4058 4000
rect 6162 4040 6238 4058
rect 6822 4040 6898 4058
rect 6162 4000 6180 4040
rect 6220 4000 6840 4040
rect 6880 4000 6898 4040
rect 6162 3982 6238 4000
rect 6822 3982 6898 4000
rect 7062 4040 7138 4058
rect 7762 4040 7838 4058
rect 7062 4000 7080 4040
rect 7120 4000 7780 4040
rect 7820 4000 7838 4040
rect 7062 3982 7138 4000
rect 7762 3982 7838 4000
rect 9942 4040 10018 4058
rect 10962 4040 11038 4058
rect 9942 4000 9960 4040
rect 10000 4000 10980 4040
rect 11020 4000 11038 4040
rect 9942 3982 10018 4000
rect 10962 3982 11038 4000
rect 1362 3600 1438 3618
rect 3542 3600 3618 3618
rect 1362 3560 1380 3600
rect 1420 3560 3560 3600
rect 3600 3560 3618 3600
rect 1362 3542 1438 3560
rect 3542 3542 3618 3560
rect 4562 3600 4638 3618
rect 5042 3600 5118 3618
rect 4562 3560 4580 3600
rect 4620 3560 5060 3600
rect 5100 3560 5118 3600
rect 4562 3542 4638 3560
rect 5042 3542 5118 3560
rect 8882 3600 8958 3618
rect 9362 3600 9438 3618
rect 8882 3560 8900 3600
rect 8940 3560 9380 3600
rect 9420 3560 9438 3600
rect 8882 3542 8958 3560
rect 9362 3542 9438 3560
rect 10382 3600 10458 3618
rect 12562 3600 12638 3618
rect 10382 3560 10400 3600
rect 10440 3560 12580 3600
rect 12620 3560 12638 3600
rect 10382 3542 10458 3560
rect 12562 3542 12638 3560
rect 5362 2320 5438 2338
rect 11762 2320 11838 2338
rect -20 2280 5380 2320
rect 5420 2280 11780 2320
rect 11820 2280 11838 2320
rect 5362 2262 5438 2280
rect 11762 2262 11838 2280
rect 2162 2160 2238 2178
rect 8562 2160 8638 2178
rect -20 2120 2180 2160
rect 2220 2120 8580 2160
rect 8620 2120 11820 2160
rect 2162 2102 2238 2120
rect 8562 2102 8638 2120
rect 3762 640 3838 658
rect 10162 640 10238 658
rect -20 600 3780 640
rect 3820 600 10180 640
rect 10220 600 13540 640
rect 3762 582 3838 600
rect 10162 582 10238 600
<< via3 >>
rect 5940 5240 5980 5280
rect 9660 4800 9700 4840
rect 5060 3560 5100 3600
rect 8900 3560 8940 3600
<< metal4 >>
rect 5922 5280 5998 5298
rect 5922 5240 5940 5280
rect 5980 5240 8940 5280
rect 5922 5222 5998 5240
rect 8900 3618 8940 5240
rect 9642 4840 9718 4858
rect 9642 4800 9660 4840
rect 9700 4800 9718 4840
rect 9642 4782 9718 4800
rect 5042 3600 5118 3618
rect 5042 3560 5060 3600
rect 5100 3560 5118 3600
rect 5042 3542 5118 3560
rect 8882 3600 8958 3618
rect 8882 3560 8900 3600
rect 8940 3560 8958 3600
rect 8882 3542 8958 3560
rect 5060 3400 5100 3542
rect 9660 3400 9700 4782
rect 5060 3360 9700 3400
use ulx_npn_nx1  M_QC1
timestamp 1797385663
transform 1 0 5400 0 -1 2740
box -650 -736 650 646
use ulx_npn_nx1  M_QC2
timestamp 1797385663
transform 1 0 2200 0 -1 2740
box -650 -736 650 646
use ulx_npn_nx1  M_QD1
timestamp 1797385663
transform 1 0 6200 0 -1 4420
box -650 -736 650 646
use ulx_npn_nx1  M_QD2
timestamp 1797385663
transform 1 0 4600 0 -1 4420
box -650 -736 650 646
use ulx_npn_nx1  M_QH1
timestamp 1797385663
transform 1 0 3000 0 -1 4420
box -650 -736 650 646
use ulx_npn_nx1  M_QH2
timestamp 1797385663
transform 1 0 1400 0 -1 4420
box -650 -736 650 646
use ulx_npn_nx1  M_QT
timestamp 1797385663
transform 1 0 3800 0 -1 1060
box -650 -736 650 646
use ulx_rppd_w2_l2p05  M_RE
timestamp 1797385663
transform 1 0 2600 0 1 799
box -200 -291 200 291
use ulx_rppd_w2_l0p89  M_RL1
timestamp 1797385663
transform 1 0 4600 0 1 5560
box -200 -175 200 175
use ulx_rppd_w2_l0p89  M_RL2
timestamp 1797385663
transform 1 0 6200 0 1 5560
box -200 -175 200 175
use ulx_npn_nx1  S_QC1
timestamp 1797385663
transform 1 0 8600 0 -1 2740
box -650 -736 650 646
use ulx_npn_nx1  S_QC2
timestamp 1797385663
transform 1 0 11800 0 -1 2740
box -650 -736 650 646
use ulx_npn_nx1  S_QD1
timestamp 1797385663
transform 1 0 7800 0 -1 4420
box -650 -736 650 646
use ulx_npn_nx1  S_QD2
timestamp 1797385663
transform 1 0 9400 0 -1 4420
box -650 -736 650 646
use ulx_npn_nx1  S_QH1
timestamp 1797385663
transform 1 0 11000 0 -1 4420
box -650 -736 650 646
use ulx_npn_nx1  S_QH2
timestamp 1797385663
transform 1 0 12600 0 -1 4420
box -650 -736 650 646
use ulx_npn_nx1  S_QT
timestamp 1797385663
transform 1 0 10200 0 -1 1060
box -650 -736 650 646
use ulx_rppd_w2_l2p05  S_RE
timestamp 1797385663
transform 1 0 11400 0 1 799
box -200 -291 200 291
use ulx_rppd_w2_l0p89  S_RL1
timestamp 1797385663
transform 1 0 9400 0 1 5560
box -200 -175 200 175
use ulx_rppd_w2_l0p89  S_RL2
timestamp 1797385663
transform 1 0 7800 0 1 5560
box -200 -175 200 175
<< labels >>
rlabel comment s 6760 76 6760 76 0 sub!
flabel metal1 s 0 40 13520 280 0 FreeSans 80 0 0 0 VEE
port 1 nsew signal bidirectional
flabel metal2 s 0 5960 13520 6200 0 FreeSans 80 0 0 0 VCC
port 2 nsew signal bidirectional
flabel metal3 s 0 600 60 640 0 FreeSans 80 0 0 0 VBIAS
port 3 nsew signal bidirectional
flabel metal3 s 0 2280 60 2320 0 FreeSans 80 0 0 0 CK
port 4 nsew signal bidirectional
flabel metal3 s 0 2120 60 2160 0 FreeSans 80 0 0 0 CKN
port 5 nsew signal bidirectional
flabel metal3 s 13460 4800 13520 4840 0 FreeSans 80 0 0 0 Q
port 6 nsew signal bidirectional
flabel metal3 s 13460 5240 13520 5280 0 FreeSans 80 0 0 0 QN
port 7 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 13520 6240
<< end >>

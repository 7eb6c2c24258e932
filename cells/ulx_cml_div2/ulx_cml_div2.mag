magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797386990
<< checkpaint >>
rect 2400 7156 11600 7735
rect -1250 1774 15250 7156
rect -450 94 14450 1774
rect 400 -1492 6450 94
rect 1150 -1586 6450 -1492
rect 7550 -1492 13600 94
rect 7550 -1586 12850 -1492
<< ptapdiff >>
rect 40 6180 6900 6200
rect 40 60 60 6180
rect 6880 6148 6900 6180
rect 92 6128 6900 6148
rect 7020 6180 13880 6200
rect 7020 6148 7040 6180
rect 7020 6128 13828 6148
rect 92 112 112 6128
rect 13808 112 13828 6128
rect 92 92 13828 112
rect 13860 60 13880 6180
rect 40 40 13880 60
<< ptapdiffcont >>
rect 60 6148 6880 6180
rect 60 92 92 6148
rect 7040 6148 13860 6180
rect 13828 92 13860 6148
rect 60 60 13860 92
<< metal1 >>
rect 50 6180 6890 6190
rect 50 280 60 6180
rect 6880 6148 6890 6180
rect 0 60 60 280
rect 92 6138 6890 6148
rect 7030 6180 13870 6190
rect 7030 6148 7040 6180
rect 7030 6138 13828 6148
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
rect 13818 280 13828 6138
rect 92 92 13828 280
rect 13860 280 13870 6180
rect 13860 60 13920 280
rect 0 40 13920 60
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
rect 0 5960 13920 6200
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
rect 322 5080 398 5098
rect 322 5040 340 5080
rect 380 5040 398 5080
rect 322 5022 398 5040
rect 2962 5080 3038 5098
rect 2962 5040 2980 5080
rect 3020 5040 3038 5080
rect 2962 5022 3038 5040
rect 330 3818 390 5022
rect 482 4920 558 4938
rect 482 4880 500 4920
rect 540 4880 558 4920
rect 482 4862 558 4880
rect 1362 4920 1438 4938
rect 1362 4880 1380 4920
rect 1420 4880 1438 4920
rect 1362 4862 1438 4880
rect 490 3978 550 4862
rect 1370 4667 1430 4862
rect 1370 4627 1380 4667
rect 1420 4627 1430 4667
rect 1370 4626 1430 4627
rect 2970 4667 3030 5022
rect 4570 4938 4630 5395
rect 6170 5435 6230 5445
rect 6170 5395 6180 5435
rect 6220 5395 6230 5435
rect 6170 5098 6230 5395
rect 7770 5435 7830 5445
rect 7770 5395 7780 5435
rect 7820 5395 7830 5435
rect 7770 5098 7830 5395
rect 9370 5435 9430 5445
rect 9370 5395 9380 5435
rect 9420 5395 9430 5435
rect 6162 5080 6238 5098
rect 6162 5040 6180 5080
rect 6220 5040 6238 5080
rect 6162 5022 6238 5040
rect 6822 5080 6898 5098
rect 6822 5040 6840 5080
rect 6880 5040 6898 5080
rect 6822 5022 6898 5040
rect 7762 5080 7838 5098
rect 7762 5040 7780 5080
rect 7820 5040 7838 5080
rect 7762 5022 7838 5040
rect 4562 4920 4638 4938
rect 4562 4880 4580 4920
rect 4620 4880 4638 4920
rect 4562 4862 4638 4880
rect 2970 4627 2980 4667
rect 3020 4627 3030 4667
rect 2970 4626 3030 4627
rect 4570 4667 4630 4862
rect 4570 4627 4580 4667
rect 4620 4627 4630 4667
rect 4570 4626 4630 4627
rect 6170 4667 6230 5022
rect 6170 4627 6180 4667
rect 6220 4627 6230 4667
rect 6170 4626 6230 4627
rect 1400 4360 3000 4480
rect 4600 4360 6200 4480
rect 1370 4213 1430 4214
rect 1370 4173 1380 4213
rect 1420 4173 1430 4213
rect 482 3960 558 3978
rect 482 3920 500 3960
rect 540 3920 558 3960
rect 482 3902 558 3920
rect 1370 3818 1430 4173
rect 322 3800 398 3818
rect 322 3760 340 3800
rect 380 3760 398 3800
rect 322 3742 398 3760
rect 1362 3800 1438 3818
rect 1362 3760 1380 3800
rect 1420 3760 1438 3800
rect 1362 3742 1438 3760
rect 2170 2987 2230 4360
rect 2970 4213 3030 4214
rect 2970 4173 2980 4213
rect 3020 4173 3030 4213
rect 2970 3978 3030 4173
rect 4570 4213 4630 4214
rect 4570 4173 4580 4213
rect 4620 4173 4630 4213
rect 2962 3960 3038 3978
rect 2962 3920 2980 3960
rect 3020 3920 3038 3960
rect 2962 3902 3038 3920
rect 4570 3818 4630 4173
rect 4562 3800 4638 3818
rect 4562 3760 4580 3800
rect 4620 3760 4638 3800
rect 4562 3742 4638 3760
rect 2170 2947 2180 2987
rect 2220 2947 2230 2987
rect 2170 2946 2230 2947
rect 5370 2987 5430 4360
rect 6170 4213 6230 4214
rect 6170 4173 6180 4213
rect 6220 4173 6230 4213
rect 6170 3978 6230 4173
rect 6830 3978 6890 5022
rect 7062 4920 7138 4938
rect 7062 4880 7080 4920
rect 7120 4880 7138 4920
rect 7062 4862 7138 4880
rect 7070 3978 7130 4862
rect 7770 4667 7830 5022
rect 9370 4938 9430 5395
rect 10962 5080 11038 5098
rect 10962 5040 10980 5080
rect 11020 5040 11038 5080
rect 10962 5022 11038 5040
rect 13602 5080 13678 5098
rect 13602 5040 13620 5080
rect 13660 5040 13678 5080
rect 13602 5022 13678 5040
rect 9362 4920 9438 4938
rect 9362 4880 9380 4920
rect 9420 4880 9438 4920
rect 9362 4862 9438 4880
rect 7770 4627 7780 4667
rect 7820 4627 7830 4667
rect 7770 4626 7830 4627
rect 9370 4667 9430 4862
rect 9370 4627 9380 4667
rect 9420 4627 9430 4667
rect 9370 4626 9430 4627
rect 10970 4667 11030 5022
rect 12562 4920 12638 4938
rect 12562 4880 12580 4920
rect 12620 4880 12638 4920
rect 12562 4862 12638 4880
rect 13442 4920 13518 4938
rect 13442 4880 13460 4920
rect 13500 4880 13518 4920
rect 13442 4862 13518 4880
rect 10970 4627 10980 4667
rect 11020 4627 11030 4667
rect 10970 4626 11030 4627
rect 12570 4667 12630 4862
rect 12570 4627 12580 4667
rect 12620 4627 12630 4667
rect 12570 4626 12630 4627
rect 7800 4360 9400 4480
rect 11000 4360 12600 4480
rect 7770 4213 7830 4214
rect 7770 4173 7780 4213
rect 7820 4173 7830 4213
rect 7770 3978 7830 4173
rect 6162 3960 6238 3978
rect 6162 3920 6180 3960
rect 6220 3920 6238 3960
rect 6162 3902 6238 3920
rect 6822 3960 6898 3978
rect 6822 3920 6840 3960
rect 6880 3920 6898 3960
rect 6822 3902 6898 3920
rect 7062 3960 7138 3978
rect 7062 3920 7080 3960
rect 7120 3920 7138 3960
rect 7062 3902 7138 3920
rect 7762 3960 7838 3978
rect 7762 3920 7780 3960
rect 7820 3920 7838 3960
rect 7762 3902 7838 3920
rect 5370 2947 5380 2987
rect 5420 2947 5430 2987
rect 5370 2946 5430 2947
rect 8570 2987 8630 4360
rect 9370 4213 9430 4214
rect 9370 4173 9380 4213
rect 9420 4173 9430 4213
rect 9370 3818 9430 4173
rect 10970 4213 11030 4214
rect 10970 4173 10980 4213
rect 11020 4173 11030 4213
rect 10970 3978 11030 4173
rect 10962 3960 11038 3978
rect 10962 3920 10980 3960
rect 11020 3920 11038 3960
rect 10962 3902 11038 3920
rect 9362 3800 9438 3818
rect 9362 3760 9380 3800
rect 9420 3760 9438 3800
rect 9362 3742 9438 3760
rect 8570 2947 8580 2987
rect 8620 2947 8630 2987
rect 8570 2946 8630 2947
rect 11770 2987 11830 4360
rect 12570 4213 12630 4214
rect 12570 4173 12580 4213
rect 12620 4173 12630 4213
rect 12570 3818 12630 4173
rect 13450 3978 13510 4862
rect 13442 3960 13518 3978
rect 13442 3920 13460 3960
rect 13500 3920 13518 3960
rect 13442 3902 13518 3920
rect 13610 3818 13670 5022
rect 12562 3800 12638 3818
rect 12562 3760 12580 3800
rect 12620 3760 12638 3800
rect 12562 3742 12638 3760
rect 13602 3800 13678 3818
rect 13602 3760 13620 3800
rect 13660 3760 13678 3800
rect 13602 3742 13678 3760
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
rect 340 5040 380 5080
rect 2980 5040 3020 5080
rect 500 4880 540 4920
rect 1380 4880 1420 4920
rect 6180 5040 6220 5080
rect 6840 5040 6880 5080
rect 7780 5040 7820 5080
rect 4580 4880 4620 4920
rect 500 3920 540 3960
rect 340 3760 380 3800
rect 1380 3760 1420 3800
rect 2980 3920 3020 3960
rect 4580 3760 4620 3800
rect 7080 4880 7120 4920
rect 10980 5040 11020 5080
rect 13620 5040 13660 5080
rect 9380 4880 9420 4920
rect 12580 4880 12620 4920
rect 13460 4880 13500 4920
rect 6180 3920 6220 3960
rect 6840 3920 6880 3960
rect 7080 3920 7120 3960
rect 7780 3920 7820 3960
rect 10980 3920 11020 3960
rect 9380 3760 9420 3800
rect 13460 3920 13500 3960
rect 12580 3760 12620 3800
rect 13620 3760 13660 3800
rect 2180 2120 2220 2160
rect 5380 2280 5420 2320
rect 8580 2120 8620 2160
rect 11780 2280 11820 2320
rect 3780 600 3820 640
rect 10180 600 10220 640
<< metal3 >>
rect 322 5090 398 5098
rect 2962 5090 3038 5098
rect 5922 5090 5998 5098
rect 6162 5090 6238 5098
rect 322 5080 6238 5090
rect 322 5040 340 5080
rect 380 5040 2980 5080
rect 3020 5040 5940 5080
rect 5980 5040 6180 5080
rect 6220 5040 6238 5080
rect 322 5030 6238 5040
rect 322 5022 398 5030
rect 2962 5022 3038 5030
rect 5922 5022 5998 5030
rect 6162 5022 6238 5030
rect 6822 5090 6898 5098
rect 7762 5090 7838 5098
rect 10962 5090 11038 5098
rect 13602 5090 13678 5098
rect 6822 5080 13950 5090
rect 6822 5040 6840 5080
rect 6880 5040 7780 5080
rect 7820 5040 10980 5080
rect 11020 5040 13620 5080
rect 13660 5040 13950 5080
rect 6822 5030 13950 5040
rect 6822 5022 6898 5030
rect 7762 5022 7838 5030
rect 10962 5022 11038 5030
rect 13602 5022 13678 5030
rect 482 4930 558 4938
rect 1362 4930 1438 4938
rect 4562 4930 4638 4938
rect 7062 4930 7138 4938
rect 482 4920 7138 4930
rect 482 4880 500 4920
rect 540 4880 1380 4920
rect 1420 4880 4580 4920
rect 4620 4880 7080 4920
rect 7120 4880 7138 4920
rect 482 4870 7138 4880
rect 482 4862 558 4870
rect 1362 4862 1438 4870
rect 4562 4862 4638 4870
rect 7062 4862 7138 4870
rect 9362 4930 9438 4938
rect 9842 4930 9918 4938
rect 12562 4930 12638 4938
rect 13442 4930 13518 4938
rect 9362 4920 13950 4930
rect 9362 4880 9380 4920
rect 9420 4880 9860 4920
rect 9900 4880 12580 4920
rect 12620 4880 13460 4920
rect 13500 4880 13950 4920
rect 9362 4870 13950 4880
rect 9362 4862 9438 4870
rect 9842 4862 9918 4870
rect 12562 4862 12638 4870
rect 13442 4862 13518 4870
rect 482 3970 558 3978
rect 2962 3970 3038 3978
rect 482 3960 3038 3970
rect 482 3920 500 3960
rect 540 3920 2980 3960
rect 3020 3920 3038 3960
rect 482 3910 3038 3920
rect 482 3902 558 3910
rect 2962 3902 3038 3910
rect 6162 3970 6238 3978
rect 6822 3970 6898 3978
rect 6162 3960 6898 3970
rect 6162 3920 6180 3960
rect 6220 3920 6840 3960
rect 6880 3920 6898 3960
rect 6162 3910 6898 3920
rect 6162 3902 6238 3910
rect 6822 3902 6898 3910
rect 7062 3970 7138 3978
rect 7762 3970 7838 3978
rect 7062 3960 7838 3970
rect 7062 3920 7080 3960
rect 7120 3920 7780 3960
rect 7820 3920 7838 3960
rect 7062 3910 7838 3920
rect 7062 3902 7138 3910
rect 7762 3902 7838 3910
rect 10962 3970 11038 3978
rect 13442 3970 13518 3978
rect 10962 3960 13518 3970
rect 10962 3920 10980 3960
rect 11020 3920 13460 3960
rect 13500 3920 13518 3960
rect 10962 3910 13518 3920
rect 10962 3902 11038 3910
rect 13442 3902 13518 3910
rect 322 3810 398 3818
rect 1362 3810 1438 3818
rect 322 3800 1438 3810
rect 322 3760 340 3800
rect 380 3760 1380 3800
rect 1420 3760 1438 3800
rect 322 3750 1438 3760
rect 322 3742 398 3750
rect 1362 3742 1438 3750
rect 4562 3810 4638 3818
rect 5042 3810 5118 3818
rect 4562 3800 5118 3810
rect 4562 3760 4580 3800
rect 4620 3760 5060 3800
rect 5100 3760 5118 3800
rect 4562 3750 5118 3760
rect 4562 3742 4638 3750
rect 5042 3742 5118 3750
rect 8882 3810 8958 3818
rect 9362 3810 9438 3818
rect 8882 3800 9438 3810
rect 8882 3760 8900 3800
rect 8940 3760 9380 3800
rect 9420 3760 9438 3800
rect 8882 3750 9438 3760
rect 8882 3742 8958 3750
rect 9362 3742 9438 3750
rect 12562 3810 12638 3818
rect 13602 3810 13678 3818
rect 12562 3800 13678 3810
rect 12562 3760 12580 3800
rect 12620 3760 13620 3800
rect 13660 3760 13678 3800
rect 12562 3750 13678 3760
rect 12562 3742 12638 3750
rect 13602 3742 13678 3750
rect 5362 2330 5438 2338
rect 11762 2330 11838 2338
rect -30 2320 11838 2330
rect -30 2280 5380 2320
rect 5420 2280 11780 2320
rect 11820 2280 11838 2320
rect -30 2270 11838 2280
rect 5362 2262 5438 2270
rect 11762 2262 11838 2270
rect 2162 2170 2238 2178
rect 8562 2170 8638 2178
rect -30 2160 11830 2170
rect -30 2120 2180 2160
rect 2220 2120 8580 2160
rect 8620 2120 11830 2160
rect -30 2110 11830 2120
rect 2162 2102 2238 2110
rect 8562 2102 8638 2110
rect 3762 650 3838 658
rect 10162 650 10238 658
rect -30 640 13950 650
rect -30 600 3780 640
rect 3820 600 10180 640
rect 10220 600 13950 640
rect -30 590 13950 600
rect 3762 582 3838 590
rect 10162 582 10238 590
<< via3 >>
rect 5940 5040 5980 5080
rect 9860 4880 9900 4920
rect 5060 3760 5100 3800
rect 8900 3760 8940 3800
<< metal4 >>
rect 5922 5090 5998 5098
rect 5922 5080 8950 5090
rect 5922 5040 5940 5080
rect 5980 5040 8950 5080
rect 5922 5030 8950 5040
rect 5922 5022 5998 5030
rect 8890 3818 8950 5030
rect 9842 4920 9918 4938
rect 9842 4880 9860 4920
rect 9900 4880 9918 4920
rect 9842 4862 9918 4880
rect 5042 3800 5118 3818
rect 5042 3760 5060 3800
rect 5100 3760 5118 3800
rect 5042 3742 5118 3760
rect 8882 3800 8958 3818
rect 8882 3760 8900 3800
rect 8940 3760 8958 3800
rect 8882 3742 8958 3760
rect 5050 3610 5110 3742
rect 9850 3610 9910 4862
rect 5050 3550 9910 3610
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
rlabel comment s 6960 76 6960 76 0 sub!
flabel metal1 s 0 40 13920 280 0 FreeSans 80 0 0 0 VEE
port 1 nsew signal bidirectional
flabel metal2 s 0 5960 13920 6200 0 FreeSans 80 0 0 0 VCC
port 2 nsew signal bidirectional
flabel metal3 s 0 590 60 650 0 FreeSans 80 0 0 0 VBIAS
port 3 nsew signal bidirectional
flabel metal3 s 0 2270 60 2330 0 FreeSans 80 0 0 0 CK
port 4 nsew signal bidirectional
flabel metal3 s 0 2110 60 2170 0 FreeSans 80 0 0 0 CKN
port 5 nsew signal bidirectional
flabel metal3 s 13860 4870 13920 4930 0 FreeSans 80 0 0 0 Q
port 6 nsew signal bidirectional
flabel metal3 s 13860 5030 13920 5090 0 FreeSans 80 0 0 0 QN
port 7 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 13920 6240
<< end >>

magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797385928
<< checkpaint >>
rect -1200 7156 4800 7735
rect 5600 7156 11600 7735
rect -1650 1774 15250 7156
rect -850 94 14450 1774
rect 750 -1492 6800 94
rect 7550 -1492 13600 94
rect 750 -1586 6050 -1492
rect 7550 -1586 12850 -1492
<< ptapdiff >>
rect 40 6180 6980 6200
rect 40 60 60 6180
rect 6960 6148 6980 6180
rect 92 6128 6980 6148
rect 7100 6180 14040 6200
rect 7100 6148 7120 6180
rect 7100 6128 13988 6148
rect 92 112 112 6128
rect 13968 112 13988 6128
rect 92 92 13988 112
rect 14020 60 14040 6180
rect 40 40 14040 60
<< ptapdiffcont >>
rect 60 6148 6960 6180
rect 60 92 92 6148
rect 7120 6148 14020 6180
rect 13988 92 14020 6148
rect 60 60 14020 92
<< metal1 >>
rect 50 6180 6970 6190
rect 50 280 60 6180
rect 6960 6148 6970 6180
rect 0 60 60 280
rect 92 6138 6970 6148
rect 7110 6180 14030 6190
rect 7110 6148 7120 6180
rect 7110 6138 13988 6148
rect 92 280 102 6138
rect 970 5725 1030 5735
rect 970 5685 980 5725
rect 1020 5685 1030 5725
rect 970 5675 1030 5685
rect 2570 5725 2630 5735
rect 2570 5685 2580 5725
rect 2620 5685 2630 5725
rect 2570 5675 2630 5685
rect 7770 5725 7830 5735
rect 7770 5685 7780 5725
rect 7820 5685 7830 5725
rect 7770 5675 7830 5685
rect 9370 5725 9430 5735
rect 9370 5685 9380 5725
rect 9420 5685 9430 5725
rect 9370 5675 9430 5685
rect 970 5435 1030 5445
rect 970 5395 980 5435
rect 1020 5395 1030 5435
rect 970 5385 1030 5395
rect 2570 5435 2630 5445
rect 2570 5395 2580 5435
rect 2620 5395 2630 5435
rect 2570 5385 2630 5395
rect 7770 5435 7830 5445
rect 7770 5395 7780 5435
rect 7820 5395 7830 5435
rect 7770 5385 7830 5395
rect 9370 5435 9430 5445
rect 9370 5395 9380 5435
rect 9420 5395 9430 5435
rect 9370 5385 9430 5395
rect 4570 1080 4630 1090
rect 4570 1040 4580 1080
rect 4620 1040 4630 1080
rect 4570 1030 4630 1040
rect 11370 1080 11430 1090
rect 11370 1040 11380 1080
rect 11420 1040 11430 1080
rect 11370 1030 11430 1040
rect 4570 280 4630 568
rect 11370 280 11430 568
rect 13978 280 13988 6138
rect 92 92 13988 280
rect 14020 280 14030 6180
rect 14020 60 14080 280
rect 0 40 14080 60
<< via1 >>
rect 980 5685 1020 5725
rect 2580 5685 2620 5725
rect 7780 5685 7820 5725
rect 9380 5685 9420 5725
rect 980 5395 1020 5435
rect 2580 5395 2620 5435
rect 7780 5395 7820 5435
rect 9380 5395 9420 5435
rect 980 4627 1020 4667
rect 2580 4627 2620 4667
rect 4180 4627 4220 4667
rect 5780 4627 5820 4667
rect 7780 4627 7820 4667
rect 9380 4627 9420 4667
rect 10980 4627 11020 4667
rect 12580 4627 12620 4667
rect 980 4173 1020 4213
rect 2580 4173 2620 4213
rect 4180 4173 4220 4213
rect 5780 4173 5820 4213
rect 7780 4173 7820 4213
rect 9380 4173 9420 4213
rect 10980 4173 11020 4213
rect 12580 4173 12620 4213
rect 1780 2947 1820 2987
rect 4980 2947 5020 2987
rect 8580 2947 8620 2987
rect 11780 2947 11820 2987
rect 1780 2493 1820 2533
rect 4980 2493 5020 2533
rect 8580 2493 8620 2533
rect 11780 2493 11820 2533
rect 3380 1267 3420 1307
rect 10180 1267 10220 1307
rect 4580 1040 4620 1080
rect 11380 1040 11420 1080
rect 3380 813 3420 853
rect 10180 813 10220 853
<< metal2 >>
rect 0 5960 14080 6200
rect 970 5725 1030 5960
rect 970 5685 980 5725
rect 1020 5685 1030 5725
rect 970 5675 1030 5685
rect 2570 5725 2630 5960
rect 2570 5685 2580 5725
rect 2620 5685 2630 5725
rect 2570 5675 2630 5685
rect 7770 5725 7830 5960
rect 7770 5685 7780 5725
rect 7820 5685 7830 5725
rect 7770 5675 7830 5685
rect 9370 5725 9430 5960
rect 9370 5685 9380 5725
rect 9420 5685 9430 5725
rect 9370 5675 9430 5685
rect 970 5435 1030 5445
rect 970 5395 980 5435
rect 1020 5395 1030 5435
rect 970 5098 1030 5395
rect 2570 5435 2630 5445
rect 2570 5395 2580 5435
rect 2620 5395 2630 5435
rect 962 5080 1038 5098
rect 962 5040 980 5080
rect 1020 5040 1038 5080
rect 962 5022 1038 5040
rect 970 4667 1030 5022
rect 2570 4938 2630 5395
rect 7770 5435 7830 5445
rect 7770 5395 7780 5435
rect 7820 5395 7830 5435
rect 7770 5098 7830 5395
rect 9370 5435 9430 5445
rect 9370 5395 9380 5435
rect 9420 5395 9430 5435
rect 4162 5080 4238 5098
rect 4162 5040 4180 5080
rect 4220 5040 4238 5080
rect 4162 5022 4238 5040
rect 6802 5080 6878 5098
rect 6802 5040 6820 5080
rect 6860 5040 6878 5080
rect 6802 5022 6878 5040
rect 7762 5080 7838 5098
rect 7762 5040 7780 5080
rect 7820 5040 7838 5080
rect 7762 5022 7838 5040
rect 2562 4920 2638 4938
rect 2562 4880 2580 4920
rect 2620 4880 2638 4920
rect 2562 4862 2638 4880
rect 970 4627 980 4667
rect 1020 4627 1030 4667
rect 970 4626 1030 4627
rect 2570 4667 2630 4862
rect 2570 4627 2580 4667
rect 2620 4627 2630 4667
rect 2570 4626 2630 4627
rect 4170 4667 4230 5022
rect 5762 4920 5838 4938
rect 5762 4880 5780 4920
rect 5820 4880 5838 4920
rect 5762 4862 5838 4880
rect 6642 4920 6718 4938
rect 6642 4880 6660 4920
rect 6700 4880 6718 4920
rect 6642 4862 6718 4880
rect 4170 4627 4180 4667
rect 4220 4627 4230 4667
rect 4170 4626 4230 4627
rect 5770 4667 5830 4862
rect 5770 4627 5780 4667
rect 5820 4627 5830 4667
rect 5770 4626 5830 4627
rect 1000 4360 2600 4480
rect 4200 4360 5800 4480
rect 970 4213 1030 4214
rect 970 4173 980 4213
rect 1020 4173 1030 4213
rect 970 3978 1030 4173
rect 962 3960 1038 3978
rect 962 3920 980 3960
rect 1020 3920 1038 3960
rect 962 3902 1038 3920
rect 1770 2987 1830 4360
rect 2570 4213 2630 4214
rect 2570 4173 2580 4213
rect 2620 4173 2630 4213
rect 2570 3818 2630 4173
rect 4170 4213 4230 4214
rect 4170 4173 4180 4213
rect 4220 4173 4230 4213
rect 4170 3978 4230 4173
rect 4162 3960 4238 3978
rect 4162 3920 4180 3960
rect 4220 3920 4238 3960
rect 4162 3902 4238 3920
rect 2562 3800 2638 3818
rect 2562 3760 2580 3800
rect 2620 3760 2638 3800
rect 2562 3742 2638 3760
rect 1770 2947 1780 2987
rect 1820 2947 1830 2987
rect 1770 2946 1830 2947
rect 4970 2987 5030 4360
rect 5770 4213 5830 4214
rect 5770 4173 5780 4213
rect 5820 4173 5830 4213
rect 5770 3818 5830 4173
rect 6650 3978 6710 4862
rect 6642 3960 6718 3978
rect 6642 3920 6660 3960
rect 6700 3920 6718 3960
rect 6642 3902 6718 3920
rect 6810 3818 6870 5022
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
rect 7762 3960 7838 3978
rect 7762 3920 7780 3960
rect 7820 3920 7838 3960
rect 7762 3902 7838 3920
rect 5762 3800 5838 3818
rect 5762 3760 5780 3800
rect 5820 3760 5838 3800
rect 5762 3742 5838 3760
rect 6802 3800 6878 3818
rect 6802 3760 6820 3800
rect 6860 3760 6878 3800
rect 6802 3742 6878 3760
rect 4970 2947 4980 2987
rect 5020 2947 5030 2987
rect 4970 2946 5030 2947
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
rect 1800 2680 5000 2800
rect 8600 2680 11800 2800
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
rect 8570 2533 8630 2534
rect 8570 2493 8580 2533
rect 8620 2493 8630 2533
rect 8570 2178 8630 2493
rect 4962 2160 5038 2178
rect 4962 2120 4980 2160
rect 5020 2120 5038 2160
rect 4962 2102 5038 2120
rect 8562 2160 8638 2178
rect 8562 2120 8580 2160
rect 8620 2120 8638 2160
rect 8562 2102 8638 2120
rect 3370 1267 3380 1307
rect 3420 1267 3430 1307
rect 3370 1266 3430 1267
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
rect 3400 1080 4640 1120
rect 3400 1040 4580 1080
rect 4620 1040 4640 1080
rect 3400 1000 4640 1040
rect 10200 1080 11440 1120
rect 10200 1040 11380 1080
rect 11420 1040 11440 1080
rect 10200 1000 11440 1040
rect 3370 853 3430 854
rect 3370 813 3380 853
rect 3420 813 3430 853
rect 3370 658 3430 813
rect 10170 853 10230 854
rect 10170 813 10180 853
rect 10220 813 10230 853
rect 10170 658 10230 813
rect 3362 640 3438 658
rect 3362 600 3380 640
rect 3420 600 3438 640
rect 3362 582 3438 600
rect 10162 640 10238 658
rect 10162 600 10180 640
rect 10220 600 10238 640
rect 10162 582 10238 600
<< via2 >>
rect 980 5040 1020 5080
rect 4180 5040 4220 5080
rect 6820 5040 6860 5080
rect 7780 5040 7820 5080
rect 2580 4880 2620 4920
rect 5780 4880 5820 4920
rect 6660 4880 6700 4920
rect 980 3920 1020 3960
rect 4180 3920 4220 3960
rect 2580 3760 2620 3800
rect 6660 3920 6700 3960
rect 10980 5040 11020 5080
rect 13620 5040 13660 5080
rect 9380 4880 9420 4920
rect 12580 4880 12620 4920
rect 13460 4880 13500 4920
rect 7780 3920 7820 3960
rect 5780 3760 5820 3800
rect 6820 3760 6860 3800
rect 10980 3920 11020 3960
rect 9380 3760 9420 3800
rect 13460 3920 13500 3960
rect 12580 3760 12620 3800
rect 13620 3760 13660 3800
rect 1780 2280 1820 2320
rect 4980 2120 5020 2160
rect 8580 2120 8620 2160
rect 11780 2280 11820 2320
rect 3380 600 3420 640
rect 10180 600 10220 640
<< metal3 >>
rect 962 5090 1038 5098
rect 4162 5090 4238 5098
rect 6802 5090 6878 5098
rect 962 5080 6878 5090
rect 962 5040 980 5080
rect 1020 5040 4180 5080
rect 4220 5040 6820 5080
rect 6860 5040 6878 5080
rect 962 5030 6878 5040
rect 962 5022 1038 5030
rect 4162 5022 4238 5030
rect 6802 5022 6878 5030
rect 7762 5090 7838 5098
rect 10962 5090 11038 5098
rect 13602 5090 13678 5098
rect 13842 5090 13918 5098
rect 7762 5080 14110 5090
rect 7762 5040 7780 5080
rect 7820 5040 10980 5080
rect 11020 5040 13620 5080
rect 13660 5040 13860 5080
rect 13900 5040 14110 5080
rect 7762 5030 14110 5040
rect 7762 5022 7838 5030
rect 10962 5022 11038 5030
rect 13602 5022 13678 5030
rect 13842 5022 13918 5030
rect 2562 4930 2638 4938
rect 5762 4930 5838 4938
rect 6642 4930 6718 4938
rect 2562 4920 6718 4930
rect 2562 4880 2580 4920
rect 2620 4880 5780 4920
rect 5820 4880 6660 4920
rect 6700 4880 6718 4920
rect 2562 4870 6718 4880
rect 2562 4862 2638 4870
rect 5762 4862 5838 4870
rect 6642 4862 6718 4870
rect 9362 4930 9438 4938
rect 12562 4930 12638 4938
rect 13442 4930 13518 4938
rect 13722 4930 13798 4938
rect 9362 4920 14110 4930
rect 9362 4880 9380 4920
rect 9420 4880 12580 4920
rect 12620 4880 13460 4920
rect 13500 4880 13740 4920
rect 13780 4880 14110 4920
rect 9362 4870 14110 4880
rect 9362 4862 9438 4870
rect 12562 4862 12638 4870
rect 13442 4862 13518 4870
rect 13722 4862 13798 4870
rect 362 3970 438 3978
rect 962 3970 1038 3978
rect 362 3960 1038 3970
rect 362 3920 380 3960
rect 420 3920 980 3960
rect 1020 3920 1038 3960
rect 362 3910 1038 3920
rect 362 3902 438 3910
rect 962 3902 1038 3910
rect 4162 3970 4238 3978
rect 6642 3970 6718 3978
rect 7762 3970 7838 3978
rect 4162 3960 7838 3970
rect 4162 3920 4180 3960
rect 4220 3920 6660 3960
rect 6700 3920 7780 3960
rect 7820 3920 7838 3960
rect 4162 3910 7838 3920
rect 4162 3902 4238 3910
rect 6642 3902 6718 3910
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
rect 482 3810 558 3818
rect 2562 3810 2638 3818
rect 482 3800 2638 3810
rect 482 3760 500 3800
rect 540 3760 2580 3800
rect 2620 3760 2638 3800
rect 482 3750 2638 3760
rect 482 3742 558 3750
rect 2562 3742 2638 3750
rect 5762 3810 5838 3818
rect 6802 3810 6878 3818
rect 9362 3810 9438 3818
rect 5762 3800 9438 3810
rect 5762 3760 5780 3800
rect 5820 3760 6820 3800
rect 6860 3760 9380 3800
rect 9420 3760 9438 3800
rect 5762 3750 9438 3760
rect 5762 3742 5838 3750
rect 6802 3742 6878 3750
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
rect 1762 2330 1838 2338
rect 11762 2330 11838 2338
rect -30 2320 11838 2330
rect -30 2280 1780 2320
rect 1820 2280 11780 2320
rect 11820 2280 11838 2320
rect -30 2270 11838 2280
rect 1762 2262 1838 2270
rect 11762 2262 11838 2270
rect 4962 2170 5038 2178
rect 8562 2170 8638 2178
rect -30 2160 11830 2170
rect -30 2120 4980 2160
rect 5020 2120 8580 2160
rect 8620 2120 11830 2160
rect -30 2110 11830 2120
rect 4962 2102 5038 2110
rect 8562 2102 8638 2110
rect 3362 650 3438 658
rect 10162 650 10238 658
rect -30 640 14110 650
rect -30 600 3380 640
rect 3420 600 10180 640
rect 10220 600 14110 640
rect -30 590 14110 600
rect 3362 582 3438 590
rect 10162 582 10238 590
<< via3 >>
rect 13860 5040 13900 5080
rect 13740 4880 13780 4920
rect 380 3920 420 3960
rect 500 3760 540 3800
<< metal4 >>
rect 370 5610 13910 5670
rect 370 3978 430 5610
rect 490 5450 13790 5510
rect 362 3960 438 3978
rect 362 3920 380 3960
rect 420 3920 438 3960
rect 362 3902 438 3920
rect 490 3818 550 5450
rect 13730 4938 13790 5450
rect 13850 5098 13910 5610
rect 13842 5080 13918 5098
rect 13842 5040 13860 5080
rect 13900 5040 13918 5080
rect 13842 5022 13918 5040
rect 13722 4920 13798 4938
rect 13722 4880 13740 4920
rect 13780 4880 13798 4920
rect 13722 4862 13798 4880
rect 482 3800 558 3818
rect 482 3760 500 3800
rect 540 3760 558 3800
rect 482 3742 558 3760
use ulx_npn_nx1  M_QC1
timestamp 1797385663
transform 1 0 1800 0 -1 2740
box -650 -736 650 646
use ulx_npn_nx1  M_QC2
timestamp 1797385663
transform 1 0 5000 0 -1 2740
box -650 -736 650 646
use ulx_npn_nx1  M_QD1
timestamp 1797385663
transform 1 0 1000 0 -1 4420
box -650 -736 650 646
use ulx_npn_nx1  M_QD2
timestamp 1797385663
transform 1 0 2600 0 -1 4420
box -650 -736 650 646
use ulx_npn_nx1  M_QH1
timestamp 1797385663
transform 1 0 4200 0 -1 4420
box -650 -736 650 646
use ulx_npn_nx1  M_QH2
timestamp 1797385663
transform 1 0 5800 0 -1 4420
box -650 -736 650 646
use ulx_npn_nx1  M_QT
timestamp 1797385663
transform 1 0 3400 0 -1 1060
box -650 -736 650 646
use ulx_rppd_w2_l2p05  M_RE
timestamp 1797385663
transform 1 0 4600 0 1 799
box -200 -291 200 291
use ulx_rppd_w2_l0p89  M_RL1
timestamp 1797385663
transform 1 0 2600 0 1 5560
box -200 -175 200 175
use ulx_rppd_w2_l0p89  M_RL2
timestamp 1797385663
transform 1 0 1000 0 1 5560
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
rlabel comment s 7040 76 7040 76 0 sub!
flabel metal1 s 0 40 14080 280 0 FreeSans 80 0 0 0 VEE
port 1 nsew signal bidirectional
flabel metal2 s 0 5960 14080 6200 0 FreeSans 80 0 0 0 VCC
port 2 nsew signal bidirectional
flabel metal3 s 0 590 60 650 0 FreeSans 80 0 0 0 VBIAS
port 3 nsew signal bidirectional
flabel metal3 s 0 2270 60 2330 0 FreeSans 80 0 0 0 CK
port 4 nsew signal bidirectional
flabel metal3 s 0 2110 60 2170 0 FreeSans 80 0 0 0 CKN
port 5 nsew signal bidirectional
flabel metal3 s 14020 4870 14080 4930 0 FreeSans 80 0 0 0 Q
port 6 nsew signal bidirectional
flabel metal3 s 14020 5030 14080 5090 0 FreeSans 80 0 0 0 QN
port 7 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 14080 6240
<< end >>

magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797386989
<< checkpaint >>
rect -1200 7156 4800 7735
rect -1650 1774 8450 7156
rect -850 94 7650 1774
rect 750 -1492 6800 94
rect 750 -1586 6050 -1492
<< ptapdiff >>
rect 40 6180 3540 6200
rect 40 60 60 6180
rect 3520 6148 3540 6180
rect 92 6128 3540 6148
rect 3660 6180 7160 6200
rect 3660 6148 3680 6180
rect 3660 6128 7108 6148
rect 92 112 112 6128
rect 7088 112 7108 6128
rect 92 92 7108 112
rect 7140 60 7160 6180
rect 40 40 7160 60
<< ptapdiffcont >>
rect 60 6148 3520 6180
rect 60 92 92 6148
rect 3680 6148 7140 6180
rect 7108 92 7140 6148
rect 60 60 7140 92
<< metal1 >>
rect 50 6180 3530 6190
rect 50 280 60 6180
rect 3520 6148 3530 6180
rect 0 60 60 280
rect 92 6138 3530 6148
rect 3670 6180 7150 6190
rect 3670 6148 3680 6180
rect 3670 6138 7108 6148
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
rect 7098 280 7108 6138
rect 92 92 7108 280
rect 7140 280 7150 6180
rect 7140 60 7200 280
rect 0 40 7200 60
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
rect 0 5960 7200 6200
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
rect 4162 5080 4238 5098
rect 4162 5040 4180 5080
rect 4220 5040 4238 5080
rect 4162 5022 4238 5040
rect 6802 5080 6878 5098
rect 6802 5040 6820 5080
rect 6860 5040 6878 5080
rect 6802 5022 6878 5040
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
rect 980 5040 1020 5080
rect 4180 5040 4220 5080
rect 6820 5040 6860 5080
rect 2580 4880 2620 4920
rect 5780 4880 5820 4920
rect 6660 4880 6700 4920
rect 980 3920 1020 3960
rect 4180 3920 4220 3960
rect 2580 3760 2620 3800
rect 6660 3920 6700 3960
rect 5780 3760 5820 3800
rect 6820 3760 6860 3800
rect 1780 2280 1820 2320
rect 4980 2120 5020 2160
rect 3380 600 3420 640
<< metal3 >>
rect 962 5090 1038 5098
rect 4162 5090 4238 5098
rect 6802 5090 6878 5098
rect 962 5080 7230 5090
rect 962 5040 980 5080
rect 1020 5040 4180 5080
rect 4220 5040 6820 5080
rect 6860 5040 7230 5080
rect 962 5030 7230 5040
rect 962 5022 1038 5030
rect 4162 5022 4238 5030
rect 6802 5022 6878 5030
rect 2562 4930 2638 4938
rect 5762 4930 5838 4938
rect 6642 4930 6718 4938
rect 2562 4920 7230 4930
rect 2562 4880 2580 4920
rect 2620 4880 5780 4920
rect 5820 4880 6660 4920
rect 6700 4880 7230 4920
rect 2562 4870 7230 4880
rect 2562 4862 2638 4870
rect 5762 4862 5838 4870
rect 6642 4862 6718 4870
rect 962 3970 1038 3978
rect -30 3960 1038 3970
rect -30 3920 980 3960
rect 1020 3920 1038 3960
rect -30 3910 1038 3920
rect 962 3902 1038 3910
rect 4162 3970 4238 3978
rect 6642 3970 6718 3978
rect 4162 3960 6718 3970
rect 4162 3920 4180 3960
rect 4220 3920 6660 3960
rect 6700 3920 6718 3960
rect 4162 3910 6718 3920
rect 4162 3902 4238 3910
rect 6642 3902 6718 3910
rect 2562 3810 2638 3818
rect -30 3800 2638 3810
rect -30 3760 2580 3800
rect 2620 3760 2638 3800
rect -30 3750 2638 3760
rect 2562 3742 2638 3750
rect 5762 3810 5838 3818
rect 6802 3810 6878 3818
rect 5762 3800 6878 3810
rect 5762 3760 5780 3800
rect 5820 3760 6820 3800
rect 6860 3760 6878 3800
rect 5762 3750 6878 3760
rect 5762 3742 5838 3750
rect 6802 3742 6878 3750
rect 1762 2330 1838 2338
rect -30 2320 1838 2330
rect -30 2280 1780 2320
rect 1820 2280 1838 2320
rect -30 2270 1838 2280
rect 1762 2262 1838 2270
rect 4962 2170 5038 2178
rect -30 2160 5038 2170
rect -30 2120 4980 2160
rect 5020 2120 5038 2160
rect -30 2110 5038 2120
rect 4962 2102 5038 2110
rect 3362 650 3438 658
rect -30 640 7230 650
rect -30 600 3380 640
rect 3420 600 7230 640
rect -30 590 7230 600
rect 3362 582 3438 590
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
rlabel comment s 3600 76 3600 76 0 sub!
flabel metal1 s 0 40 7200 280 0 FreeSans 80 0 0 0 VEE
port 1 nsew signal bidirectional
flabel metal2 s 0 5960 7200 6200 0 FreeSans 80 0 0 0 VCC
port 2 nsew signal bidirectional
flabel metal3 s 0 590 60 650 0 FreeSans 80 0 0 0 VBIAS
port 3 nsew signal bidirectional
flabel metal3 s 0 3910 60 3970 0 FreeSans 80 0 0 0 D
port 4 nsew signal bidirectional
flabel metal3 s 0 3750 60 3810 0 FreeSans 80 0 0 0 DN
port 5 nsew signal bidirectional
flabel metal3 s 0 2270 60 2330 0 FreeSans 80 0 0 0 CK
port 6 nsew signal bidirectional
flabel metal3 s 0 2110 60 2170 0 FreeSans 80 0 0 0 CKN
port 7 nsew signal bidirectional
flabel metal3 s 7140 4870 7200 4930 0 FreeSans 80 0 0 0 Q
port 8 nsew signal bidirectional
flabel metal3 s 7140 5030 7200 5090 0 FreeSans 80 0 0 0 QN
port 9 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 7200 6240
<< end >>

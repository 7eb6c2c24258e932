magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797480763
<< checkpaint >>
rect -485 6356 5925 7896
rect -1765 974 7195 6356
rect -1395 -1306 6825 974
rect -960 -1736 6390 -1306
<< ptapdiff >>
rect 40 6180 2660 6200
rect 40 60 60 6180
rect 2640 6148 2660 6180
rect 92 6128 2660 6148
rect 2780 6180 5400 6200
rect 2780 6148 2800 6180
rect 2780 6128 5348 6148
rect 92 112 112 6128
rect 5328 112 5348 6128
rect 92 92 5348 112
rect 5380 60 5400 6180
rect 40 40 5400 60
<< ptapdiffcont >>
rect 60 6148 2640 6180
rect 60 92 92 6148
rect 2800 6148 5380 6180
rect 5348 92 5380 6148
rect 60 60 5380 92
<< metal1 >>
rect 50 6180 2650 6190
rect 50 280 60 6180
rect 2640 6148 2650 6180
rect 0 60 60 280
rect 92 6138 2650 6148
rect 2790 6180 5390 6190
rect 2790 6148 2800 6180
rect 2790 6138 5348 6148
rect 92 280 102 6138
rect 1095 2801 1785 2811
rect 1095 2761 1105 2801
rect 1145 2761 1195 2801
rect 1235 2761 1285 2801
rect 1325 2761 1375 2801
rect 1415 2761 1465 2801
rect 1505 2761 1555 2801
rect 1595 2761 1645 2801
rect 1685 2761 1735 2801
rect 1775 2761 1785 2801
rect 1095 2751 1785 2761
rect 3645 2801 4335 2811
rect 3645 2761 3655 2801
rect 3695 2761 3745 2801
rect 3785 2761 3835 2801
rect 3875 2761 3925 2801
rect 3965 2761 4015 2801
rect 4055 2761 4105 2801
rect 4145 2761 4195 2801
rect 4235 2761 4285 2801
rect 4325 2761 4335 2801
rect 3645 2751 4335 2761
rect 1095 2279 1785 2289
rect 1095 2239 1105 2279
rect 1145 2239 1195 2279
rect 1235 2239 1285 2279
rect 1325 2239 1375 2279
rect 1415 2239 1465 2279
rect 1505 2239 1555 2279
rect 1595 2239 1645 2279
rect 1685 2239 1735 2279
rect 1775 2239 1785 2279
rect 1095 2229 1785 2239
rect 3645 2279 4335 2289
rect 3645 2239 3655 2279
rect 3695 2239 3745 2279
rect 3785 2239 3835 2279
rect 3875 2239 3925 2279
rect 3965 2239 4015 2279
rect 4055 2239 4105 2279
rect 4145 2239 4195 2279
rect 4235 2239 4285 2279
rect 4325 2239 4335 2279
rect 3645 2229 4335 2239
rect 1095 526 1785 536
rect 1095 486 1105 526
rect 1145 486 1195 526
rect 1235 486 1285 526
rect 1325 486 1375 526
rect 1415 486 1465 526
rect 1505 486 1555 526
rect 1595 486 1645 526
rect 1685 486 1735 526
rect 1775 486 1785 526
rect 1095 476 1785 486
rect 3645 526 4335 536
rect 3645 486 3655 526
rect 3695 486 3745 526
rect 3785 486 3835 526
rect 3875 486 3925 526
rect 3965 486 4015 526
rect 4055 486 4105 526
rect 4145 486 4195 526
rect 4235 486 4285 526
rect 4325 486 4335 526
rect 3645 476 4335 486
rect 1044 280 1836 294
rect 3594 280 4386 294
rect 5338 280 5348 6138
rect 92 92 5348 280
rect 5380 280 5390 6180
rect 5380 60 5440 280
rect 0 40 5440 60
<< via1 >>
rect 2145 5367 2185 5407
rect 2330 5367 2370 5407
rect 2515 5367 2555 5407
rect 2700 5367 2740 5407
rect 2885 5367 2925 5407
rect 3070 5367 3110 5407
rect 3255 5367 3295 5407
rect 2001 4913 2041 4953
rect 3399 4913 3439 4953
rect 865 3827 905 3867
rect 1050 3827 1090 3867
rect 1235 3827 1275 3867
rect 1420 3827 1460 3867
rect 1605 3827 1645 3867
rect 1790 3827 1830 3867
rect 1975 3827 2015 3867
rect 3415 3827 3455 3867
rect 3600 3827 3640 3867
rect 3785 3827 3825 3867
rect 3970 3827 4010 3867
rect 4155 3827 4195 3867
rect 4340 3827 4380 3867
rect 4525 3827 4565 3867
rect 1520 3373 1560 3413
rect 3870 3373 3910 3413
rect 1105 2761 1145 2801
rect 1195 2761 1235 2801
rect 1285 2761 1325 2801
rect 1375 2761 1415 2801
rect 1465 2761 1505 2801
rect 1555 2761 1595 2801
rect 1645 2761 1685 2801
rect 1735 2761 1775 2801
rect 3655 2761 3695 2801
rect 3745 2761 3785 2801
rect 3835 2761 3875 2801
rect 3925 2761 3965 2801
rect 4015 2761 4055 2801
rect 4105 2761 4145 2801
rect 4195 2761 4235 2801
rect 4285 2761 4325 2801
rect 1105 2239 1145 2279
rect 1195 2239 1235 2279
rect 1285 2239 1325 2279
rect 1375 2239 1415 2279
rect 1465 2239 1505 2279
rect 1555 2239 1595 2279
rect 1645 2239 1685 2279
rect 1735 2239 1775 2279
rect 3655 2239 3695 2279
rect 3745 2239 3785 2279
rect 3835 2239 3875 2279
rect 3925 2239 3965 2279
rect 4015 2239 4055 2279
rect 4105 2239 4145 2279
rect 4195 2239 4235 2279
rect 4285 2239 4325 2279
rect 1235 1547 1275 1587
rect 1420 1547 1460 1587
rect 1605 1547 1645 1587
rect 3785 1547 3825 1587
rect 3970 1547 4010 1587
rect 4155 1547 4195 1587
rect 1520 1093 1560 1133
rect 3870 1093 3910 1133
rect 1105 486 1145 526
rect 1195 486 1235 526
rect 1285 486 1325 526
rect 1375 486 1415 526
rect 1465 486 1505 526
rect 1555 486 1595 526
rect 1645 486 1685 526
rect 1735 486 1775 526
rect 3655 486 3695 526
rect 3745 486 3785 526
rect 3835 486 3875 526
rect 3925 486 3965 526
rect 4015 486 4055 526
rect 4105 486 4145 526
rect 4195 486 4235 526
rect 4285 486 4325 526
<< metal2 >>
rect 0 5960 5440 6200
rect 1856 5407 3584 5960
rect 1856 5367 2145 5407
rect 2185 5367 2330 5407
rect 2370 5367 2515 5407
rect 2555 5367 2700 5407
rect 2740 5367 2885 5407
rect 2925 5367 3070 5407
rect 3110 5367 3255 5407
rect 3295 5367 3584 5407
rect 1856 5366 3584 5367
rect 1856 4954 1916 5366
rect 1856 4953 2051 4954
rect 1856 4913 2001 4953
rect 2041 4913 2051 4953
rect 1856 4893 2051 4913
rect 2520 4610 2920 5160
rect 3524 4954 3584 5366
rect 3389 4953 3584 4954
rect 3389 4913 3399 4953
rect 3439 4913 3584 4953
rect 3389 4893 3584 4913
rect 731 4410 4699 4610
rect 855 3867 915 4410
rect 855 3827 865 3867
rect 905 3827 915 3867
rect 855 3826 915 3827
rect 1040 3867 1100 4410
rect 1040 3827 1050 3867
rect 1090 3827 1100 3867
rect 1040 3826 1100 3827
rect 1225 3867 1285 4410
rect 1225 3827 1235 3867
rect 1275 3827 1285 3867
rect 1225 3826 1285 3827
rect 1410 3867 1470 4410
rect 1410 3827 1420 3867
rect 1460 3827 1470 3867
rect 1410 3826 1470 3827
rect 1595 3867 1655 4410
rect 1595 3827 1605 3867
rect 1645 3827 1655 3867
rect 1595 3826 1655 3827
rect 1780 3867 1840 4410
rect 1780 3827 1790 3867
rect 1830 3827 1840 3867
rect 1780 3826 1840 3827
rect 1965 3867 2025 4410
rect 1965 3827 1975 3867
rect 2015 3827 2025 3867
rect 1965 3826 2025 3827
rect 3405 3867 3465 4410
rect 3405 3827 3415 3867
rect 3455 3827 3465 3867
rect 3405 3826 3465 3827
rect 3590 3867 3650 4410
rect 3590 3827 3600 3867
rect 3640 3827 3650 3867
rect 3590 3826 3650 3827
rect 3775 3867 3835 4410
rect 3775 3827 3785 3867
rect 3825 3827 3835 3867
rect 3775 3826 3835 3827
rect 3960 3867 4020 4410
rect 3960 3827 3970 3867
rect 4010 3827 4020 3867
rect 3960 3826 4020 3827
rect 4145 3867 4205 4410
rect 4145 3827 4155 3867
rect 4195 3827 4205 3867
rect 4145 3826 4205 3827
rect 4330 3867 4390 4410
rect 4330 3827 4340 3867
rect 4380 3827 4390 3867
rect 4330 3826 4390 3827
rect 4515 3867 4575 4410
rect 4811 4040 4887 4058
rect 4811 4000 4829 4040
rect 4869 4000 4887 4040
rect 4811 3982 4887 4000
rect 4515 3827 4525 3867
rect 4565 3827 4575 3867
rect 4515 3826 4575 3827
rect 543 3700 619 3718
rect 543 3660 561 3700
rect 601 3660 619 3700
rect 543 3650 619 3660
rect 4819 3650 4879 3982
rect 543 3642 1440 3650
rect 551 3590 1440 3642
rect 3990 3590 4879 3650
rect 551 2811 611 3590
rect 1510 3413 1570 3414
rect 1510 3373 1520 3413
rect 1560 3373 1570 3413
rect 3860 3413 3920 3414
rect 3860 3378 3870 3413
rect 1510 3038 1570 3373
rect 3852 3373 3870 3378
rect 3910 3378 3920 3413
rect 3910 3373 3928 3378
rect 3852 3360 3928 3373
rect 3852 3320 3870 3360
rect 3910 3320 3928 3360
rect 3852 3302 3928 3320
rect 1502 3020 1578 3038
rect 1502 2980 1520 3020
rect 1560 2980 1578 3020
rect 1502 2962 1578 2980
rect 4819 2811 4879 3590
rect 551 2801 1785 2811
rect 551 2761 1105 2801
rect 1145 2761 1195 2801
rect 1235 2761 1285 2801
rect 1325 2761 1375 2801
rect 1415 2761 1465 2801
rect 1505 2761 1555 2801
rect 1595 2761 1645 2801
rect 1685 2761 1735 2801
rect 1775 2761 1785 2801
rect 551 2751 1785 2761
rect 3645 2801 4879 2811
rect 3645 2761 3655 2801
rect 3695 2761 3745 2801
rect 3785 2761 3835 2801
rect 3875 2761 3925 2801
rect 3965 2761 4015 2801
rect 4055 2761 4105 2801
rect 4145 2761 4195 2801
rect 4235 2761 4285 2801
rect 4325 2761 4879 2801
rect 3645 2751 4879 2761
rect 1095 2279 1785 2289
rect 1095 2239 1105 2279
rect 1145 2239 1195 2279
rect 1235 2239 1285 2279
rect 1325 2239 1375 2279
rect 1415 2239 1465 2279
rect 1505 2239 1555 2279
rect 1595 2239 1645 2279
rect 1685 2239 1735 2279
rect 1775 2239 1785 2279
rect 1095 2229 1785 2239
rect 3645 2279 4335 2289
rect 3645 2239 3655 2279
rect 3695 2239 3745 2279
rect 3785 2239 3835 2279
rect 3875 2239 3925 2279
rect 3965 2239 4015 2279
rect 4055 2239 4105 2279
rect 4145 2239 4195 2279
rect 4235 2239 4285 2279
rect 4325 2239 4335 2279
rect 3645 2229 4335 2239
rect 1225 1587 1285 2229
rect 1225 1547 1235 1587
rect 1275 1547 1285 1587
rect 1225 1546 1285 1547
rect 1410 1587 1470 2229
rect 1410 1547 1420 1587
rect 1460 1547 1470 1587
rect 1410 1546 1470 1547
rect 1595 1587 1655 2229
rect 1595 1547 1605 1587
rect 1645 1547 1655 1587
rect 1595 1546 1655 1547
rect 3775 1587 3835 2229
rect 3775 1547 3785 1587
rect 3825 1547 3835 1587
rect 3775 1546 3835 1547
rect 3960 1587 4020 2229
rect 3960 1547 3970 1587
rect 4010 1547 4020 1587
rect 3960 1546 4020 1547
rect 4145 1587 4205 2229
rect 4145 1547 4155 1587
rect 4195 1547 4205 1587
rect 4145 1546 4205 1547
rect 921 1310 1440 1370
rect 3990 1310 4509 1370
rect 921 536 981 1310
rect 1510 1133 1570 1134
rect 1510 1093 1520 1133
rect 1560 1093 1570 1133
rect 1510 658 1570 1093
rect 3860 1133 3920 1134
rect 3860 1093 3870 1133
rect 3910 1093 3920 1133
rect 3860 658 3920 1093
rect 1502 640 1578 658
rect 1502 600 1520 640
rect 1560 600 1578 640
rect 1502 582 1578 600
rect 3852 640 3928 658
rect 3852 600 3870 640
rect 3910 600 3928 640
rect 3852 582 3928 600
rect 4449 536 4509 1310
rect 921 526 1785 536
rect 921 486 1105 526
rect 1145 486 1195 526
rect 1235 486 1285 526
rect 1325 486 1375 526
rect 1415 486 1465 526
rect 1505 486 1555 526
rect 1595 486 1645 526
rect 1685 486 1735 526
rect 1775 486 1785 526
rect 921 476 1785 486
rect 3645 526 4509 536
rect 3645 486 3655 526
rect 3695 486 3745 526
rect 3785 486 3835 526
rect 3875 486 3925 526
rect 3965 486 4015 526
rect 4055 486 4105 526
rect 4145 486 4195 526
rect 4235 486 4285 526
rect 4325 486 4509 526
rect 3645 476 4509 486
<< via2 >>
rect 4829 4000 4869 4040
rect 561 3660 601 3700
rect 3870 3320 3910 3360
rect 1520 2980 1560 3020
rect 1520 600 1560 640
rect 3870 600 3910 640
<< metal3 >>
rect 4811 4040 4887 4058
rect 4811 4000 4829 4040
rect 4869 4000 5460 4040
rect 4811 3982 4887 4000
rect 543 3700 619 3718
rect 543 3660 561 3700
rect 601 3660 619 3700
rect 543 3642 619 3660
rect 5282 3700 5358 3718
rect 5282 3660 5300 3700
rect 5340 3660 5460 3700
rect 5282 3642 5358 3660
rect 3852 3360 3928 3378
rect -20 3320 3870 3360
rect 3910 3320 3928 3360
rect 3852 3302 3928 3320
rect 82 3020 158 3038
rect -20 2980 100 3020
rect 140 2980 158 3020
rect 82 2962 158 2980
rect 1502 3020 1578 3038
rect 1502 2980 1520 3020
rect 1560 2980 1578 3020
rect 1502 2962 1578 2980
rect 1502 640 1578 658
rect 3852 640 3928 658
rect -20 600 1520 640
rect 1560 600 3870 640
rect 3910 600 5460 640
rect 1502 582 1578 600
rect 3852 582 3928 600
<< via3 >>
rect 561 3660 601 3700
rect 5300 3660 5340 3700
rect 100 2980 140 3020
rect 1520 2980 1560 3020
<< metal4 >>
rect 543 3700 619 3718
rect 5282 3700 5358 3718
rect 543 3660 561 3700
rect 601 3660 5300 3700
rect 5340 3660 5358 3700
rect 543 3642 619 3660
rect 5282 3642 5358 3660
rect 82 3020 158 3038
rect 1502 3020 1578 3038
rect 82 2980 100 3020
rect 140 2980 1520 3020
rect 1560 2980 1578 3020
rect 82 2962 158 2980
rect 1502 2962 1578 2980
use ulx_npn_nx4  QDI
timestamp 1797479946
transform 1 0 2720 0 -1 5160
box -1205 -736 1205 646
use ulx_npn_nx4  QF1
timestamp 1797479946
transform 1 0 3990 0 -1 3620
box -1205 -736 1205 646
use ulx_npn_nx4  QF2
timestamp 1797479946
transform 1 0 1440 0 -1 3620
box -1205 -736 1205 646
use ulx_npn_nx2  QS1
timestamp 1797390312
transform 1 0 3990 0 -1 1340
box -835 -736 835 646
use ulx_npn_nx2  QS2
timestamp 1797390312
transform 1 0 1440 0 -1 1340
box -835 -736 835 646
use ulx_rppd_w4_l2p05  RS1
timestamp 1797479946
transform 1 0 3990 0 1 2520
box -400 -291 400 291
use ulx_rppd_w4_l0p5  RS1E
timestamp 1797479946
transform 1 0 3990 0 1 400
box -400 -136 400 136
use ulx_rppd_w4_l2p05  RS2
timestamp 1797479946
transform 1 0 1440 0 1 2520
box -400 -291 400 291
use ulx_rppd_w4_l0p5  RS2E
timestamp 1797479946
transform 1 0 1440 0 1 400
box -400 -136 400 136
<< labels >>
rlabel comment s 2720 76 2720 76 0 sub!
flabel metal1 s 0 40 5440 280 0 FreeSans 80 0 0 0 VEE
port 1 nsew signal bidirectional
flabel metal2 s 0 5960 5440 6200 0 FreeSans 80 0 0 0 VCC
port 2 nsew signal bidirectional
flabel metal3 s 0 600 60 640 0 FreeSans 80 0 0 0 VBIAS
port 3 nsew signal bidirectional
flabel metal3 s 0 3320 60 3360 0 FreeSans 80 0 0 0 D
port 4 nsew signal bidirectional
flabel metal3 s 0 2980 60 3020 0 FreeSans 80 0 0 0 DN
port 5 nsew signal bidirectional
flabel metal3 s 5380 4000 5440 4040 0 FreeSans 80 0 0 0 Q
port 6 nsew signal bidirectional
flabel metal3 s 5380 3660 5440 3700 0 FreeSans 80 0 0 0 QN
port 7 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 5440 6240
<< end >>

magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797501738
<< checkpaint >>
rect 255 6356 8145 7896
rect -1765 974 10155 6356
rect -1025 -1306 9415 974
rect -620 -1736 9010 -1306
<< ptapdiff >>
rect 40 6180 4140 6200
rect 40 60 60 6180
rect 4120 6148 4140 6180
rect 92 6128 4140 6148
rect 4260 6180 8360 6200
rect 4260 6148 4280 6180
rect 4260 6128 8308 6148
rect 92 112 112 6128
rect 8288 112 8308 6128
rect 92 92 8308 112
rect 8340 60 8360 6180
rect 40 40 8360 60
<< ptapdiffcont >>
rect 60 6148 4120 6180
rect 60 92 92 6148
rect 4280 6148 8340 6180
rect 8308 92 8340 6148
rect 60 60 8340 92
<< metal1 >>
rect 50 6180 4130 6190
rect 50 280 60 6180
rect 4120 6148 4130 6180
rect 0 60 60 280
rect 92 6138 4130 6148
rect 4270 6180 8350 6190
rect 4270 6148 4280 6180
rect 4270 6138 8308 6148
rect 92 280 102 6138
rect 1430 2801 2930 2811
rect 1430 2761 1440 2801
rect 1480 2761 1530 2801
rect 1570 2761 1620 2801
rect 1660 2761 1710 2801
rect 1750 2761 1800 2801
rect 1840 2761 1890 2801
rect 1930 2761 1980 2801
rect 2020 2761 2070 2801
rect 2110 2761 2160 2801
rect 2200 2761 2250 2801
rect 2290 2761 2340 2801
rect 2380 2761 2430 2801
rect 2470 2761 2520 2801
rect 2560 2761 2610 2801
rect 2650 2761 2700 2801
rect 2740 2761 2790 2801
rect 2830 2761 2880 2801
rect 2920 2761 2930 2801
rect 1430 2751 2930 2761
rect 5460 2801 6960 2811
rect 5460 2761 5470 2801
rect 5510 2761 5560 2801
rect 5600 2761 5650 2801
rect 5690 2761 5740 2801
rect 5780 2761 5830 2801
rect 5870 2761 5920 2801
rect 5960 2761 6010 2801
rect 6050 2761 6100 2801
rect 6140 2761 6190 2801
rect 6230 2761 6280 2801
rect 6320 2761 6370 2801
rect 6410 2761 6460 2801
rect 6500 2761 6550 2801
rect 6590 2761 6640 2801
rect 6680 2761 6730 2801
rect 6770 2761 6820 2801
rect 6860 2761 6910 2801
rect 6950 2761 6960 2801
rect 5460 2751 6960 2761
rect 1430 2279 2930 2289
rect 1430 2239 1440 2279
rect 1480 2239 1530 2279
rect 1570 2239 1620 2279
rect 1660 2239 1710 2279
rect 1750 2239 1800 2279
rect 1840 2239 1890 2279
rect 1930 2239 1980 2279
rect 2020 2239 2070 2279
rect 2110 2239 2160 2279
rect 2200 2239 2250 2279
rect 2290 2239 2340 2279
rect 2380 2239 2430 2279
rect 2470 2239 2520 2279
rect 2560 2239 2610 2279
rect 2650 2239 2700 2279
rect 2740 2239 2790 2279
rect 2830 2239 2880 2279
rect 2920 2239 2930 2279
rect 1430 2229 2930 2239
rect 5460 2279 6960 2289
rect 5460 2239 5470 2279
rect 5510 2239 5560 2279
rect 5600 2239 5650 2279
rect 5690 2239 5740 2279
rect 5780 2239 5830 2279
rect 5870 2239 5920 2279
rect 5960 2239 6010 2279
rect 6050 2239 6100 2279
rect 6140 2239 6190 2279
rect 6230 2239 6280 2279
rect 6320 2239 6370 2279
rect 6410 2239 6460 2279
rect 6500 2239 6550 2279
rect 6590 2239 6640 2279
rect 6680 2239 6730 2279
rect 6770 2239 6820 2279
rect 6860 2239 6910 2279
rect 6950 2239 6960 2279
rect 5460 2229 6960 2239
rect 1430 526 2930 536
rect 1430 486 1440 526
rect 1480 486 1530 526
rect 1570 486 1620 526
rect 1660 486 1710 526
rect 1750 486 1800 526
rect 1840 486 1890 526
rect 1930 486 1980 526
rect 2020 486 2070 526
rect 2110 486 2160 526
rect 2200 486 2250 526
rect 2290 486 2340 526
rect 2380 486 2430 526
rect 2470 486 2520 526
rect 2560 486 2610 526
rect 2650 486 2700 526
rect 2740 486 2790 526
rect 2830 486 2880 526
rect 2920 486 2930 526
rect 1430 476 2930 486
rect 5460 526 6960 536
rect 5460 486 5470 526
rect 5510 486 5560 526
rect 5600 486 5650 526
rect 5690 486 5740 526
rect 5780 486 5830 526
rect 5870 486 5920 526
rect 5960 486 6010 526
rect 6050 486 6100 526
rect 6140 486 6190 526
rect 6230 486 6280 526
rect 6320 486 6370 526
rect 6410 486 6460 526
rect 6500 486 6550 526
rect 6590 486 6640 526
rect 6680 486 6730 526
rect 6770 486 6820 526
rect 6860 486 6910 526
rect 6950 486 6960 526
rect 5460 476 6960 486
rect 1384 280 2976 294
rect 5414 280 7006 294
rect 8298 280 8308 6138
rect 92 92 8308 280
rect 8340 280 8350 6180
rect 8340 60 8400 280
rect 0 40 8400 60
<< via1 >>
rect 2885 5367 2925 5407
rect 3070 5367 3110 5407
rect 3255 5367 3295 5407
rect 3440 5367 3480 5407
rect 3625 5367 3665 5407
rect 3810 5367 3850 5407
rect 3995 5367 4035 5407
rect 4180 5367 4220 5407
rect 4365 5367 4405 5407
rect 4550 5367 4590 5407
rect 4735 5367 4775 5407
rect 4920 5367 4960 5407
rect 5105 5367 5145 5407
rect 5290 5367 5330 5407
rect 5475 5367 5515 5407
rect 2741 4913 2781 4953
rect 5619 4913 5659 4953
rect 865 3827 905 3867
rect 1050 3827 1090 3867
rect 1235 3827 1275 3867
rect 1420 3827 1460 3867
rect 1605 3827 1645 3867
rect 1790 3827 1830 3867
rect 1975 3827 2015 3867
rect 2160 3827 2200 3867
rect 2345 3827 2385 3867
rect 2530 3827 2570 3867
rect 2715 3827 2755 3867
rect 2900 3827 2940 3867
rect 3085 3827 3125 3867
rect 3270 3827 3310 3867
rect 3455 3827 3495 3867
rect 4895 3827 4935 3867
rect 5080 3827 5120 3867
rect 5265 3827 5305 3867
rect 5450 3827 5490 3867
rect 5635 3827 5675 3867
rect 5820 3827 5860 3867
rect 6005 3827 6045 3867
rect 6190 3827 6230 3867
rect 6375 3827 6415 3867
rect 6560 3827 6600 3867
rect 6745 3827 6785 3867
rect 6930 3827 6970 3867
rect 7115 3827 7155 3867
rect 7300 3827 7340 3867
rect 7485 3827 7525 3867
rect 2260 3373 2300 3413
rect 6090 3373 6130 3413
rect 1440 2761 1480 2801
rect 1530 2761 1570 2801
rect 1620 2761 1660 2801
rect 1710 2761 1750 2801
rect 1800 2761 1840 2801
rect 1890 2761 1930 2801
rect 1980 2761 2020 2801
rect 2070 2761 2110 2801
rect 2160 2761 2200 2801
rect 2250 2761 2290 2801
rect 2340 2761 2380 2801
rect 2430 2761 2470 2801
rect 2520 2761 2560 2801
rect 2610 2761 2650 2801
rect 2700 2761 2740 2801
rect 2790 2761 2830 2801
rect 2880 2761 2920 2801
rect 5470 2761 5510 2801
rect 5560 2761 5600 2801
rect 5650 2761 5690 2801
rect 5740 2761 5780 2801
rect 5830 2761 5870 2801
rect 5920 2761 5960 2801
rect 6010 2761 6050 2801
rect 6100 2761 6140 2801
rect 6190 2761 6230 2801
rect 6280 2761 6320 2801
rect 6370 2761 6410 2801
rect 6460 2761 6500 2801
rect 6550 2761 6590 2801
rect 6640 2761 6680 2801
rect 6730 2761 6770 2801
rect 6820 2761 6860 2801
rect 6910 2761 6950 2801
rect 1440 2239 1480 2279
rect 1530 2239 1570 2279
rect 1620 2239 1660 2279
rect 1710 2239 1750 2279
rect 1800 2239 1840 2279
rect 1890 2239 1930 2279
rect 1980 2239 2020 2279
rect 2070 2239 2110 2279
rect 2160 2239 2200 2279
rect 2250 2239 2290 2279
rect 2340 2239 2380 2279
rect 2430 2239 2470 2279
rect 2520 2239 2560 2279
rect 2610 2239 2650 2279
rect 2700 2239 2740 2279
rect 2790 2239 2830 2279
rect 2880 2239 2920 2279
rect 5470 2239 5510 2279
rect 5560 2239 5600 2279
rect 5650 2239 5690 2279
rect 5740 2239 5780 2279
rect 5830 2239 5870 2279
rect 5920 2239 5960 2279
rect 6010 2239 6050 2279
rect 6100 2239 6140 2279
rect 6190 2239 6230 2279
rect 6280 2239 6320 2279
rect 6370 2239 6410 2279
rect 6460 2239 6500 2279
rect 6550 2239 6590 2279
rect 6640 2239 6680 2279
rect 6730 2239 6770 2279
rect 6820 2239 6860 2279
rect 6910 2239 6950 2279
rect 1605 1547 1645 1587
rect 1790 1547 1830 1587
rect 1975 1547 2015 1587
rect 2160 1547 2200 1587
rect 2345 1547 2385 1587
rect 2530 1547 2570 1587
rect 2715 1547 2755 1587
rect 5635 1547 5675 1587
rect 5820 1547 5860 1587
rect 6005 1547 6045 1587
rect 6190 1547 6230 1587
rect 6375 1547 6415 1587
rect 6560 1547 6600 1587
rect 6745 1547 6785 1587
rect 2260 1093 2300 1133
rect 6090 1093 6130 1133
rect 1440 486 1480 526
rect 1530 486 1570 526
rect 1620 486 1660 526
rect 1710 486 1750 526
rect 1800 486 1840 526
rect 1890 486 1930 526
rect 1980 486 2020 526
rect 2070 486 2110 526
rect 2160 486 2200 526
rect 2250 486 2290 526
rect 2340 486 2380 526
rect 2430 486 2470 526
rect 2520 486 2560 526
rect 2610 486 2650 526
rect 2700 486 2740 526
rect 2790 486 2830 526
rect 2880 486 2920 526
rect 5470 486 5510 526
rect 5560 486 5600 526
rect 5650 486 5690 526
rect 5740 486 5780 526
rect 5830 486 5870 526
rect 5920 486 5960 526
rect 6010 486 6050 526
rect 6100 486 6140 526
rect 6190 486 6230 526
rect 6280 486 6320 526
rect 6370 486 6410 526
rect 6460 486 6500 526
rect 6550 486 6590 526
rect 6640 486 6680 526
rect 6730 486 6770 526
rect 6820 486 6860 526
rect 6910 486 6950 526
<< metal2 >>
rect 0 5960 8400 6200
rect 2596 5407 5804 5960
rect 2596 5367 2885 5407
rect 2925 5367 3070 5407
rect 3110 5367 3255 5407
rect 3295 5367 3440 5407
rect 3480 5367 3625 5407
rect 3665 5367 3810 5407
rect 3850 5367 3995 5407
rect 4035 5367 4180 5407
rect 4220 5367 4365 5407
rect 4405 5367 4550 5407
rect 4590 5367 4735 5407
rect 4775 5367 4920 5407
rect 4960 5367 5105 5407
rect 5145 5367 5290 5407
rect 5330 5367 5475 5407
rect 5515 5367 5804 5407
rect 2596 5366 5804 5367
rect 2596 4954 2656 5366
rect 2596 4953 2791 4954
rect 2596 4913 2741 4953
rect 2781 4913 2791 4953
rect 2596 4893 2791 4913
rect 4000 4610 4400 5160
rect 5744 4954 5804 5366
rect 5609 4953 5804 4954
rect 5609 4913 5619 4953
rect 5659 4913 5804 4953
rect 5609 4893 5804 4913
rect 731 4410 7659 4610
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
rect 2150 3867 2210 4410
rect 2150 3827 2160 3867
rect 2200 3827 2210 3867
rect 2150 3826 2210 3827
rect 2335 3867 2395 4410
rect 2335 3827 2345 3867
rect 2385 3827 2395 3867
rect 2335 3826 2395 3827
rect 2520 3867 2580 4410
rect 2520 3827 2530 3867
rect 2570 3827 2580 3867
rect 2520 3826 2580 3827
rect 2705 3867 2765 4410
rect 2705 3827 2715 3867
rect 2755 3827 2765 3867
rect 2705 3826 2765 3827
rect 2890 3867 2950 4410
rect 2890 3827 2900 3867
rect 2940 3827 2950 3867
rect 2890 3826 2950 3827
rect 3075 3867 3135 4410
rect 3075 3827 3085 3867
rect 3125 3827 3135 3867
rect 3075 3826 3135 3827
rect 3260 3867 3320 4410
rect 3260 3827 3270 3867
rect 3310 3827 3320 3867
rect 3260 3826 3320 3827
rect 3445 3867 3505 4410
rect 3445 3827 3455 3867
rect 3495 3827 3505 3867
rect 3445 3826 3505 3827
rect 4885 3867 4945 4410
rect 4885 3827 4895 3867
rect 4935 3827 4945 3867
rect 4885 3826 4945 3827
rect 5070 3867 5130 4410
rect 5070 3827 5080 3867
rect 5120 3827 5130 3867
rect 5070 3826 5130 3827
rect 5255 3867 5315 4410
rect 5255 3827 5265 3867
rect 5305 3827 5315 3867
rect 5255 3826 5315 3827
rect 5440 3867 5500 4410
rect 5440 3827 5450 3867
rect 5490 3827 5500 3867
rect 5440 3826 5500 3827
rect 5625 3867 5685 4410
rect 5625 3827 5635 3867
rect 5675 3827 5685 3867
rect 5625 3826 5685 3827
rect 5810 3867 5870 4410
rect 5810 3827 5820 3867
rect 5860 3827 5870 3867
rect 5810 3826 5870 3827
rect 5995 3867 6055 4410
rect 5995 3827 6005 3867
rect 6045 3827 6055 3867
rect 5995 3826 6055 3827
rect 6180 3867 6240 4410
rect 6180 3827 6190 3867
rect 6230 3827 6240 3867
rect 6180 3826 6240 3827
rect 6365 3867 6425 4410
rect 6365 3827 6375 3867
rect 6415 3827 6425 3867
rect 6365 3826 6425 3827
rect 6550 3867 6610 4410
rect 6550 3827 6560 3867
rect 6600 3827 6610 3867
rect 6550 3826 6610 3827
rect 6735 3867 6795 4410
rect 6735 3827 6745 3867
rect 6785 3827 6795 3867
rect 6735 3826 6795 3827
rect 6920 3867 6980 4410
rect 6920 3827 6930 3867
rect 6970 3827 6980 3867
rect 6920 3826 6980 3827
rect 7105 3867 7165 4410
rect 7105 3827 7115 3867
rect 7155 3827 7165 3867
rect 7105 3826 7165 3827
rect 7290 3867 7350 4410
rect 7290 3827 7300 3867
rect 7340 3827 7350 3867
rect 7290 3826 7350 3827
rect 7475 3867 7535 4410
rect 7771 4040 7847 4058
rect 7771 4000 7789 4040
rect 7829 4000 7847 4040
rect 7771 3982 7847 4000
rect 7475 3827 7485 3867
rect 7525 3827 7535 3867
rect 7475 3826 7535 3827
rect 543 3700 619 3718
rect 543 3660 561 3700
rect 601 3660 619 3700
rect 543 3650 619 3660
rect 7779 3650 7839 3982
rect 543 3642 2180 3650
rect 551 3590 2180 3642
rect 6210 3590 7839 3650
rect 551 2811 611 3590
rect 2250 3413 2310 3414
rect 2250 3373 2260 3413
rect 2300 3373 2310 3413
rect 6080 3413 6140 3414
rect 6080 3378 6090 3413
rect 2250 3038 2310 3373
rect 6072 3373 6090 3378
rect 6130 3378 6140 3413
rect 6130 3373 6148 3378
rect 6072 3360 6148 3373
rect 6072 3320 6090 3360
rect 6130 3320 6148 3360
rect 6072 3302 6148 3320
rect 2242 3020 2318 3038
rect 2242 2980 2260 3020
rect 2300 2980 2318 3020
rect 2242 2962 2318 2980
rect 7779 2811 7839 3590
rect 551 2801 2930 2811
rect 551 2761 1440 2801
rect 1480 2761 1530 2801
rect 1570 2761 1620 2801
rect 1660 2761 1710 2801
rect 1750 2761 1800 2801
rect 1840 2761 1890 2801
rect 1930 2761 1980 2801
rect 2020 2761 2070 2801
rect 2110 2761 2160 2801
rect 2200 2761 2250 2801
rect 2290 2761 2340 2801
rect 2380 2761 2430 2801
rect 2470 2761 2520 2801
rect 2560 2761 2610 2801
rect 2650 2761 2700 2801
rect 2740 2761 2790 2801
rect 2830 2761 2880 2801
rect 2920 2761 2930 2801
rect 551 2751 2930 2761
rect 5460 2801 7839 2811
rect 5460 2761 5470 2801
rect 5510 2761 5560 2801
rect 5600 2761 5650 2801
rect 5690 2761 5740 2801
rect 5780 2761 5830 2801
rect 5870 2761 5920 2801
rect 5960 2761 6010 2801
rect 6050 2761 6100 2801
rect 6140 2761 6190 2801
rect 6230 2761 6280 2801
rect 6320 2761 6370 2801
rect 6410 2761 6460 2801
rect 6500 2761 6550 2801
rect 6590 2761 6640 2801
rect 6680 2761 6730 2801
rect 6770 2761 6820 2801
rect 6860 2761 6910 2801
rect 6950 2761 7839 2801
rect 5460 2751 7839 2761
rect 1430 2279 2930 2289
rect 1430 2239 1440 2279
rect 1480 2239 1530 2279
rect 1570 2239 1620 2279
rect 1660 2239 1710 2279
rect 1750 2239 1800 2279
rect 1840 2239 1890 2279
rect 1930 2239 1980 2279
rect 2020 2239 2070 2279
rect 2110 2239 2160 2279
rect 2200 2239 2250 2279
rect 2290 2239 2340 2279
rect 2380 2239 2430 2279
rect 2470 2239 2520 2279
rect 2560 2239 2610 2279
rect 2650 2239 2700 2279
rect 2740 2239 2790 2279
rect 2830 2239 2880 2279
rect 2920 2239 2930 2279
rect 1430 2229 2930 2239
rect 5460 2279 6960 2289
rect 5460 2239 5470 2279
rect 5510 2239 5560 2279
rect 5600 2239 5650 2279
rect 5690 2239 5740 2279
rect 5780 2239 5830 2279
rect 5870 2239 5920 2279
rect 5960 2239 6010 2279
rect 6050 2239 6100 2279
rect 6140 2239 6190 2279
rect 6230 2239 6280 2279
rect 6320 2239 6370 2279
rect 6410 2239 6460 2279
rect 6500 2239 6550 2279
rect 6590 2239 6640 2279
rect 6680 2239 6730 2279
rect 6770 2239 6820 2279
rect 6860 2239 6910 2279
rect 6950 2239 6960 2279
rect 5460 2229 6960 2239
rect 1595 1587 1655 2229
rect 1595 1547 1605 1587
rect 1645 1547 1655 1587
rect 1595 1546 1655 1547
rect 1780 1587 1840 2229
rect 1780 1547 1790 1587
rect 1830 1547 1840 1587
rect 1780 1546 1840 1547
rect 1965 1587 2025 2229
rect 1965 1547 1975 1587
rect 2015 1547 2025 1587
rect 1965 1546 2025 1547
rect 2150 1587 2210 2229
rect 2150 1547 2160 1587
rect 2200 1547 2210 1587
rect 2150 1546 2210 1547
rect 2335 1587 2395 2229
rect 2335 1547 2345 1587
rect 2385 1547 2395 1587
rect 2335 1546 2395 1547
rect 2520 1587 2580 2229
rect 2520 1547 2530 1587
rect 2570 1547 2580 1587
rect 2520 1546 2580 1547
rect 2705 1587 2765 2229
rect 2705 1547 2715 1587
rect 2755 1547 2765 1587
rect 2705 1546 2765 1547
rect 5625 1587 5685 2229
rect 5625 1547 5635 1587
rect 5675 1547 5685 1587
rect 5625 1546 5685 1547
rect 5810 1587 5870 2229
rect 5810 1547 5820 1587
rect 5860 1547 5870 1587
rect 5810 1546 5870 1547
rect 5995 1587 6055 2229
rect 5995 1547 6005 1587
rect 6045 1547 6055 1587
rect 5995 1546 6055 1547
rect 6180 1587 6240 2229
rect 6180 1547 6190 1587
rect 6230 1547 6240 1587
rect 6180 1546 6240 1547
rect 6365 1587 6425 2229
rect 6365 1547 6375 1587
rect 6415 1547 6425 1587
rect 6365 1546 6425 1547
rect 6550 1587 6610 2229
rect 6550 1547 6560 1587
rect 6600 1547 6610 1587
rect 6550 1546 6610 1547
rect 6735 1587 6795 2229
rect 6735 1547 6745 1587
rect 6785 1547 6795 1587
rect 6735 1546 6795 1547
rect 1291 1310 2180 1370
rect 6210 1310 7099 1370
rect 1291 536 1351 1310
rect 2250 1133 2310 1134
rect 2250 1093 2260 1133
rect 2300 1093 2310 1133
rect 2250 658 2310 1093
rect 6080 1133 6140 1134
rect 6080 1093 6090 1133
rect 6130 1093 6140 1133
rect 6080 658 6140 1093
rect 2242 640 2318 658
rect 2242 600 2260 640
rect 2300 600 2318 640
rect 2242 582 2318 600
rect 6072 640 6148 658
rect 6072 600 6090 640
rect 6130 600 6148 640
rect 6072 582 6148 600
rect 7039 536 7099 1310
rect 1291 526 2930 536
rect 1291 486 1440 526
rect 1480 486 1530 526
rect 1570 486 1620 526
rect 1660 486 1710 526
rect 1750 486 1800 526
rect 1840 486 1890 526
rect 1930 486 1980 526
rect 2020 486 2070 526
rect 2110 486 2160 526
rect 2200 486 2250 526
rect 2290 486 2340 526
rect 2380 486 2430 526
rect 2470 486 2520 526
rect 2560 486 2610 526
rect 2650 486 2700 526
rect 2740 486 2790 526
rect 2830 486 2880 526
rect 2920 486 2930 526
rect 1291 476 2930 486
rect 5460 526 7099 536
rect 5460 486 5470 526
rect 5510 486 5560 526
rect 5600 486 5650 526
rect 5690 486 5740 526
rect 5780 486 5830 526
rect 5870 486 5920 526
rect 5960 486 6010 526
rect 6050 486 6100 526
rect 6140 486 6190 526
rect 6230 486 6280 526
rect 6320 486 6370 526
rect 6410 486 6460 526
rect 6500 486 6550 526
rect 6590 486 6640 526
rect 6680 486 6730 526
rect 6770 486 6820 526
rect 6860 486 6910 526
rect 6950 486 7099 526
rect 5460 476 7099 486
<< via2 >>
rect 7789 4000 7829 4040
rect 561 3660 601 3700
rect 6090 3320 6130 3360
rect 2260 2980 2300 3020
rect 2260 600 2300 640
rect 6090 600 6130 640
<< metal3 >>
rect 7771 4040 7847 4058
rect 7771 4000 7789 4040
rect 7829 4000 8420 4040
rect 7771 3982 7847 4000
rect 543 3700 619 3718
rect 543 3660 561 3700
rect 601 3660 619 3700
rect 543 3642 619 3660
rect 8242 3700 8318 3718
rect 8242 3660 8260 3700
rect 8300 3660 8420 3700
rect 8242 3642 8318 3660
rect 6072 3360 6148 3378
rect -20 3320 6090 3360
rect 6130 3320 6148 3360
rect 6072 3302 6148 3320
rect 82 3020 158 3038
rect -20 2980 100 3020
rect 140 2980 158 3020
rect 82 2962 158 2980
rect 2242 3020 2318 3038
rect 2242 2980 2260 3020
rect 2300 2980 2318 3020
rect 2242 2962 2318 2980
rect 2242 640 2318 658
rect 6072 640 6148 658
rect -20 600 2260 640
rect 2300 600 6090 640
rect 6130 600 8420 640
rect 2242 582 2318 600
rect 6072 582 6148 600
<< via3 >>
rect 561 3660 601 3700
rect 8260 3660 8300 3700
rect 100 2980 140 3020
rect 2260 2980 2300 3020
<< metal4 >>
rect 543 3700 619 3718
rect 8242 3700 8318 3718
rect 543 3660 561 3700
rect 601 3660 8260 3700
rect 8300 3660 8318 3700
rect 543 3642 619 3660
rect 8242 3642 8318 3660
rect 82 3020 158 3038
rect 2242 3020 2318 3038
rect 82 2980 100 3020
rect 140 2980 2260 3020
rect 2300 2980 2318 3020
rect 82 2962 158 2980
rect 2242 2962 2318 2980
use ulx_npn_nx8  QDI
timestamp 1797501737
transform 1 0 4200 0 -1 5160
box -1945 -736 1945 646
use ulx_npn_nx8  QF1
timestamp 1797501737
transform 1 0 6210 0 -1 3620
box -1945 -736 1945 646
use ulx_npn_nx8  QF2
timestamp 1797501737
transform 1 0 2180 0 -1 3620
box -1945 -736 1945 646
use ulx_npn_nx4  QS1
timestamp 1797479946
transform 1 0 6210 0 -1 1340
box -1205 -736 1205 646
use ulx_npn_nx4  QS2
timestamp 1797479946
transform 1 0 2180 0 -1 1340
box -1205 -736 1205 646
use ulx_rppd_w8_l2p05  RS1
timestamp 1797501737
transform 1 0 6210 0 1 2520
box -800 -291 800 291
use ulx_rppd_w8_l0p5  RS1E
timestamp 1797501737
transform 1 0 6210 0 1 400
box -800 -136 800 136
use ulx_rppd_w8_l2p05  RS2
timestamp 1797501737
transform 1 0 2180 0 1 2520
box -800 -291 800 291
use ulx_rppd_w8_l0p5  RS2E
timestamp 1797501737
transform 1 0 2180 0 1 400
box -800 -136 800 136
<< labels >>
rlabel comment s 4200 76 4200 76 0 sub!
flabel metal1 s 0 40 8400 280 0 FreeSans 80 0 0 0 VEE
port 1 nsew signal bidirectional
flabel metal2 s 0 5960 8400 6200 0 FreeSans 80 0 0 0 VCC
port 2 nsew signal bidirectional
flabel metal3 s 0 600 60 640 0 FreeSans 80 0 0 0 VBIAS
port 3 nsew signal bidirectional
flabel metal3 s 0 3320 60 3360 0 FreeSans 80 0 0 0 D
port 4 nsew signal bidirectional
flabel metal3 s 0 2980 60 3020 0 FreeSans 80 0 0 0 DN
port 5 nsew signal bidirectional
flabel metal3 s 8340 4000 8400 4040 0 FreeSans 80 0 0 0 Q
port 6 nsew signal bidirectional
flabel metal3 s 8340 3660 8400 3700 0 FreeSans 80 0 0 0 QN
port 7 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 8400 6240
<< end >>

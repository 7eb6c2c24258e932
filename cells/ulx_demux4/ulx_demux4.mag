magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797480763
<< metal1 >>
rect 0 40 1200 280
rect 0 8680 1200 8920
rect 68640 40 89760 280
rect 0 40 200 8920
rect 89560 40 89760 8920
rect 0 40 1200 280
<< metal2 >>
rect 0 5960 1200 6200
rect 0 14600 1200 14840
rect 68640 5960 89760 6200
rect 0 5960 200 14840
rect 0 5960 1200 6200
<< metal3 >>
rect 45460 4000 46140 4040
rect 46082 3982 46158 4058
rect 46082 7002 46158 7078
rect 45460 3660 45980 3700
rect 45922 3642 45998 3718
rect 45922 7202 45998 7278
rect 45460 2640 45820 2680
rect 45762 2622 45838 2698
rect 45762 7602 45838 7678
rect 45460 2480 45660 2520
rect 45602 2462 45678 2538
rect 45602 7402 45678 7478
rect 980 11960 1220 12000
rect 962 11942 1038 12018
rect 962 7002 1038 7078
rect 820 11620 1220 11660
rect 802 11602 878 11678
rect 802 7202 878 7278
rect 660 10920 1220 10960
rect 642 10902 718 10978
rect 642 6402 718 6478
rect 500 10760 1220 10800
rect 482 10742 558 10818
rect 482 6602 558 6678
rect 47442 7602 47518 7678
rect 48242 7402 48318 7478
rect 63180 4000 63500 4040
rect 63442 3982 63518 4058
rect 63442 3302 63518 3378
rect 68620 4000 68820 4040
rect 68762 3982 68838 4058
rect 68762 6402 68838 6478
rect 68620 3660 68980 3700
rect 68922 3642 68998 3718
rect 68922 6602 68998 6678
rect 950 6990 46170 7090
rect 790 7190 46010 7290
rect 45750 7590 47530 7690
rect 45590 7390 48330 7490
rect 630 6390 68850 6490
rect 470 6590 69010 6690
rect 41162 7802 41238 7878
rect 41150 7790 89760 7890
rect 41962 8002 42038 8078
rect 41950 7990 89760 8090
rect 45460 11280 46300 11320
rect 46242 11262 46318 11338
rect 46242 8202 46318 8278
rect 46230 8190 89760 8290
rect 45460 11120 46460 11160
rect 46402 11102 46478 11178
rect 46402 8402 46478 8478
rect 46390 8390 89760 8490
rect 0 600 1200 640
rect 0 9240 1200 9280
rect 68640 600 89760 640
rect 282 582 358 658
rect 282 9222 358 9298
rect 0 600 60 640
rect -20 3320 1220 3360
rect 0 3320 60 3360
rect -20 2980 1220 3020
rect 0 2980 60 3020
rect -20 2280 1220 2320
rect 0 2280 60 2320
rect -20 2120 1220 2160
rect 0 2120 60 2160
rect 89700 7820 89760 7860
rect 89700 8020 89760 8060
rect 89700 12640 89760 12680
rect 89700 12300 89760 12340
rect 89700 8220 89760 8260
rect 89700 8420 89760 8460
rect 89700 11280 89760 11320
rect 89700 11120 89760 11160
rect 89700 10920 89760 10960
rect 89700 10760 89760 10800
<< metal4 >>
rect 46082 3982 46158 4058
rect 46080 3980 46160 7080
rect 46082 7002 46158 7078
rect 45922 3642 45998 3718
rect 45920 3640 46000 7280
rect 45922 7202 45998 7278
rect 45762 2622 45838 2698
rect 45760 2620 45840 7680
rect 45762 7602 45838 7678
rect 45602 2462 45678 2538
rect 45600 2460 45680 7480
rect 45602 7402 45678 7478
rect 962 11942 1038 12018
rect 960 7000 1040 12020
rect 962 7002 1038 7078
rect 802 11602 878 11678
rect 800 7200 880 11680
rect 802 7202 878 7278
rect 642 10902 718 10978
rect 640 6400 720 10980
rect 642 6402 718 6478
rect 482 10742 558 10818
rect 480 6600 560 10820
rect 482 6602 558 6678
rect 47442 7602 47518 7678
rect 47442 7602 47518 7678
rect 48242 7402 48318 7478
rect 48242 7402 48318 7478
rect 63442 3982 63518 4058
rect 63440 3300 63520 4060
rect 63442 3302 63518 3378
rect 63040 2960 63120 3720
rect 63042 2962 63358 3038
rect 68762 3982 68838 4058
rect 68760 3980 68840 6480
rect 68762 6402 68838 6478
rect 68922 3642 68998 3718
rect 68920 3640 69000 6680
rect 68922 6602 68998 6678
rect 41162 7802 41238 7878
rect 41162 7802 41238 7878
rect 41962 8002 42038 8078
rect 41962 8002 42038 8078
rect 46242 11262 46318 11338
rect 46240 8200 46320 11340
rect 46242 8202 46318 8278
rect 46402 11102 46478 11178
rect 46400 8400 46480 11180
rect 46402 8402 46478 8478
rect 282 582 358 658
rect 282 9222 358 9298
rect 280 580 360 9300
<< metal5 >>
rect 47442 7602 47518 7678
rect 48242 7402 48318 7478
rect 41162 7802 41238 7878
rect 41962 8002 42038 8078
<< metal6 >>
rect 47316 7476 47644 12144
rect 48116 7276 48444 11804
rect 41036 7676 41364 12824
rect 41836 7876 42164 12484
<< via3 >>
rect 46100 4000 46140 4040
rect 46100 7020 46140 7060
rect 45940 3660 45980 3700
rect 45940 7220 45980 7260
rect 45780 2640 45820 2680
rect 45780 7620 45820 7660
rect 45620 2480 45660 2520
rect 45620 7420 45660 7460
rect 980 11960 1020 12000
rect 980 7020 1020 7060
rect 820 11620 860 11660
rect 820 7220 860 7260
rect 660 10920 700 10960
rect 660 6420 700 6460
rect 500 10760 540 10800
rect 500 6620 540 6660
rect 47460 7620 47500 7660
rect 48260 7420 48300 7460
rect 63460 4000 63500 4040
rect 63460 3320 63500 3360
rect 68780 4000 68820 4040
rect 68780 6420 68820 6460
rect 68940 3660 68980 3700
rect 68940 6620 68980 6660
rect 41180 7820 41220 7860
rect 41980 8020 42020 8060
rect 46260 11280 46300 11320
rect 46260 8220 46300 8260
rect 46420 11120 46460 11160
rect 46420 8420 46460 8460
rect 300 600 340 640
rect 300 9240 340 9280
<< via4 >>
rect 47460 7620 47500 7660
rect 48260 7420 48300 7460
rect 41180 7820 41220 7860
rect 41980 8020 42020 8060
<< via5 >>
rect 47418 11918 47542 12042
rect 47418 7578 47542 7702
rect 48218 11578 48342 11702
rect 48218 7378 48342 7502
rect 41138 12598 41262 12722
rect 41138 7778 41262 7902
rect 41938 12258 42062 12382
rect 41938 7978 42062 8102
use ulx_ecl_demux2  S1
timestamp 1797405340
transform 1 0 1200 0 1 0
box -20 40 44300 6200
use ulx_ecl_div2  DIV
timestamp 1797394105
transform 1 0 45480 0 1 0
box -20 40 17740 6200
use ulx_ecl_lshift_2  LS
timestamp 1797480763
transform 1 0 63200 0 1 0
box -20 40 5460 6200
use ulx_ecl_demux2  S2A
timestamp 1797405340
transform 1 0 1200 0 1 8640
box -20 40 44300 6200
use ulx_ecl_demux2  S2B
timestamp 1797405340
transform 1 0 45480 0 1 8640
box -20 40 44300 6200
<< labels >>
flabel metal2 s 0 5960 1200 6200 0 FreeSans 80 0 0 0 VCC
port 1 nsew signal bidirectional
flabel metal1 s 0 40 1200 280 0 FreeSans 80 0 0 0 VEE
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
flabel metal3 s 89700 7820 89760 7860 0 FreeSans 80 0 0 0 Q0
port 8 nsew signal bidirectional
flabel metal3 s 89700 8020 89760 8060 0 FreeSans 80 0 0 0 Q0N
port 9 nsew signal bidirectional
flabel metal3 s 89700 12640 89760 12680 0 FreeSans 80 0 0 0 Q1
port 10 nsew signal bidirectional
flabel metal3 s 89700 12300 89760 12340 0 FreeSans 80 0 0 0 Q1N
port 11 nsew signal bidirectional
flabel metal3 s 89700 8220 89760 8260 0 FreeSans 80 0 0 0 Q2
port 12 nsew signal bidirectional
flabel metal3 s 89700 8420 89760 8460 0 FreeSans 80 0 0 0 Q2N
port 13 nsew signal bidirectional
flabel metal3 s 89700 11280 89760 11320 0 FreeSans 80 0 0 0 Q3
port 14 nsew signal bidirectional
flabel metal3 s 89700 11120 89760 11160 0 FreeSans 80 0 0 0 Q3N
port 15 nsew signal bidirectional
flabel metal3 s 89700 10920 89760 10960 0 FreeSans 80 0 0 0 CKO
port 16 nsew signal bidirectional
flabel metal3 s 89700 10760 89760 10800 0 FreeSans 80 0 0 0 CKON
port 17 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 89760 14880
<< end >>

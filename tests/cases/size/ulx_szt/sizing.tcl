# ulx_szt: sizing-loop test case. The two npn13G2 are 7.2 um apart: Nx=2 does not fit.
target hbt_typ 27 100
target hbt_wcs 125 70
group pair -kind npn  -inst {QA QB} -cdl {QA QB} -pvar {nx pair} -values {1 2}
group rl   -kind rppd -inst {RA}    -cdl {RA}    -pvar rload_l_um -range {0.59 1.19 0.03}

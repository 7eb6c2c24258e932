magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
use ulx_npn_nx1  QA
timestamp 0
transform 1 0 0 0 1 0
box 0 0 0 0
use ulx_npn_nx1  QB
timestamp 0
transform 1 0 1440 0 1 0
box 0 0 0 0
use ulx_rppd_w2_l0p89  RA
timestamp 0
transform 1 0 3000 0 1 0
box 0 0 0 0
<< properties >>
string FIXED_BBOX -800 -800 3400 800
<< end >>

# Safe-operating limits checked by bench/run_cell.tcl (npn13G2, IHP SG13G2).
# Values per project spec (IHP SG13G2 process spec figures for npn13G2):
#   BVCEO (open base, min)  1.4 V
#   BVCBO (open emitter)    3.8 V
#   ICMAX per 0.07 x 0.9 um emitter  3.5 mA
# (The kit VBIC model card itself flags vce_max=1.6 V, vbc_max=5.1 V and is valid for ic < 3 mA*Nx.)
set limit(bvceo_v)      1.4
set limit(bvcbo_v)      3.8
set limit(icmax_ma_per_emitter) 3.5

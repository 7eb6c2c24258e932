# Safe-operating limits checked by bench/run_cell.tcl (npn13G2, IHP SG13G2).
# Values per project spec (IHP SG13G2 process spec figures for npn13G2):
#   BVCEO (open base, min)  1.4 V
#   BVCBO (open emitter)    3.8 V
#   ICMAX per 0.07 x 0.9 um emitter  3.5 mA
# (The kit VBIC model card itself flags vce_max=1.6 V, vbc_max=5.1 V and is valid for ic < 3 mA*Nx.)
set limit(bvceo_v)      1.4
set limit(bvcbo_v)      3.8
set limit(icmax_ma_per_emitter) 3.5
# Devices a cell states as BVCEO exceptions (params.tcl bvceo_exception_re) must instead keep the
# model's avalanche current Igc = Ic*(M-1)(Vcb,T) below this at every instant (bench/avalanche.tcl).
# Why an exception is sound there: BVCEO is the open-base limit, where Igc reaches the base current
# and the base has nowhere to send it. The excepted ECL data and hold pairs have their bases driven
# by emitter followers that sink 1 mA each; 5 uA of reversed base current is 0.5 % of that and
# moves the base by well under 1 mV. (Measured: beta of npn13G2 ~ 660 at 1 mA, 27 C, so Ib ~ 3 uA
# at 2 mA; the limit lets Igc exceed Ib, which only a low-impedance base drive tolerates.)
set limit(aval_max_ua) 5.0

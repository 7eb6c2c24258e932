# ulx_ecl_lshift_4: what the sizing loop (loop/size.tcl) may change, and the figures it sizes for.
# Same format as cells/ulx_cml_div2/sizing.tcl. The objective is the clock the level shifter passes
# into its tree load (params.tcl fo1_load) with the stated swing (bench/buf.tcl, toggle_fo1_ghz).
# Targets: the clock of a 1:8 tree's third stage (issue 18): the data rate over eight, 12.5 GHz at
# hbt_typ 27 C (100 Gb/s) and 10 GHz at hbt_wcs 125 C (80 Gb/s), into four demux2 clock pairs.
target hbt_typ 27  12.5
target hbt_wcs 125 10

# followers: their emitter count (1 mA per emitter drawn; more emitters, less charge current per emitter)
group fol  -kind npn  -inst {QF1 QF2} -cdl {QF1 QF2} -pvar {nx follower} -values {8 9 10}
# current sinks (the tail mirror of this cell) and their degeneration
group sink -kind npn  -inst {QS1 QS2} -cdl {QS1 QS2} -pvar {nx sink} -values {4 5}
group rse  -kind rppd -inst {RS1E RS2E} -cdl {RS1E RS2E} -pvar rsinke_l_um -range {0.5 0.7 0.05}
# the series resistors that hold the sinks inside BVCEO (their window: I x RS 0.5..0.75 V)
group rs   -kind rppd -inst {RS1 RS2} -cdl {RS1 RS2} -pvar rsink_l_um -range {1.75 2.35 0.1}

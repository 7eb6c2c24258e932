# ulx_demux4 -- the 1:4 tree: two ECL stages of ulx_ecl_demux2 and the divider chain that clocks
# the second, built from the library's slices by abutment (tools/draw/tree.tcl draws it from these
# values; flow/check_slice.tcl checks it by docs/conventions.md "Trees").
set cell              ulx_demux4
set cell_kind         tree
# Rows bottom up, each {instance cell ...} left to right, abutted from x = tree_margin. Row A is the
# first stage with the divider chain that clocks the next row: S1's clock runs through it
# (abut_through CK CKN) into DIV; LS shifts DIV's R/4 down one Vbe to the ECL clock level. Row B is
# the second stage: S2A's clock runs through it into S2B and out at the tree's right edge (CKO/CKON).
set tree_rows {
    {S1 ulx_ecl_demux2 DIV ulx_ecl_div2 LS ulx_ecl_lshift_2}
    {S2A ulx_ecl_demux2 S2B ulx_ecl_demux2}
}
set tree_margin       6.0      ;# um left of the rows: row B's input columns, the VBIAS and rail straps
set tree_channel      12.0     ;# um between rows: the metal3 tracks that carry signals row to row
# The clock input is half-rate (R/2 for data at R). ulx_ecl_demux2 samples on both clock edges, so
# its first stage needs R/2 either way; a full-rate clock (the paper's choice) would need one more
# ulx_ecl_div2 toggling at R, above what the divider does at the rate the demux2 reaches
# (reports/rates.csv at cf369e9, fan-out of one: ulx_ecl_demux2 54.4 Gb/s, ulx_ecl_div2 toggles at
# 50.1 GHz, hbt_typ 27 C; 40.6 Gb/s against 39.7 GHz at hbt_wcs 125 C). Here DIV sees R/2.
set tree_clock        half
# Abutment: trees beside trees (a receiver's channels side by side): rails, VBIAS and no other pin
# join (flow/abut.tcl); a tree's rows never share a row with a slice.
set abut_row          tree
# Damaged copies (tests/make_twin.tcl): the via3 that joins the track from S1's Q0 to S2A's D column
# in the left margin, the only contact between them (contact); that track itself, S1.Q0 -> S2A.D cut
# in two (innercut: {layer y1 y2 min_width}, the first such rect of the tree's own paint)
set twin_contact      {via3 5.0 35.2}
set twin_innercut     {metal3 34.95 35.45 100.0}

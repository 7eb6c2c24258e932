# The slice template every cell of the library keeps (docs/conventions.md). One place for the numbers.
namespace eval slice {
    variable pitch     31.2   ;# cell height, um: every slice abuts left/right at this height
    variable grid      0.2    ;# cell widths are multiples of this, um
    variable vee_band  {0.2 1.4}            ;# VEE rail, metal1, y range from the bottom edge
    variable vcc_band  {29.8 31.0}          ;# VCC rail, metal2, y range
    variable vbias_y   3.1    ;# VBIAS track centre, metal3, edge to edge
    variable ring_in   0.2    ;# ptap1 ring inset from the cell edge
    variable ring_w    0.36   ;# ptap1 ring width
    variable ring_gap  0.6    ;# the one gap in the ring, centred on its top side
    variable left_pins  {D DN CK CKN}
    variable right_pins {Q QN Q0 Q0N Q1 Q1N}
}

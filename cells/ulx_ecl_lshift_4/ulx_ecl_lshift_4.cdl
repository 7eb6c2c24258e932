* ulx_ecl_lshift_4 -- ECL emitter-follower level shifter, drive 4 (HAND-WRITTEN schematic)
* Pins: VCC (0 V)  VEE (-3.6 V, shared with the CML cells)  VBIAS (the ECL family's sink mirror base)
*       D DN (input pair, ECL output level: one Vbe below VCC, e.g. an ulx_ecl_div2's Q/QN)
*       Q QN (output pair, two Vbe below VCC: the level of an ECL clock input CK/CKN)
* Q follows D (no inversion): the same differential signal, one Vbe lower. Four times ulx_ecl_lshift_1:
* every device at four times the emitter count or width, so every current density is the same. It
* clocks the four ulx_ecl_demux2 cells of a 1:8 tree's third stage.
* Device roles (sizes must match cells/ulx_ecl_lshift_4/params.tcl):
*   QF1 QF2 : emitter followers D->Q, DN->QN (Nx 8, 8 mA each: 1 mA per emitter, so the current that
*             charges a fan-out at the edges stays under ICMAX 3.5 mA per emitter)
*   QDI     : diode (collector = base = VCC) carrying both followers' current (Nx 8: 2 mA per
*             emitter, the sinks' current density). It holds the follower collectors (VCF) one Vbe
*             below VCC, so a follower's Vce stays about one Vbe (< BVCEO 1.4 V) although its emitter
*             sits two Vbe below VCC.
*   QS1 QS2 : follower current sinks (Nx 4), mirrors of the off-cell ECL VBIAS master (Nx 1, 100 ohm,
*             2 mA) with a quarter of its degeneration, RS1E RS2E (rppd w 8 l 0.5, ~25 ohm): 8 mA each
*   RS1 RS2 : rppd (w 8 l 2.05, ~71 ohm, ~0.6 V at 8 mA) in series with each sink collector: the
*             sink's Vce below BVCEO at 125 C, its base-collector junction ~0.3 V forward at -40 C
*             (as in drive 1, cells/ulx_ecl_lshift_1/ulx_ecl_lshift_1.cdl).
* Internal nets: VCF (follower collectors, diode emitter), F1 F2 (sink collectors), E1 E2 (sink emitters)
.SUBCKT ulx_ecl_lshift_4 VCC VEE VBIAS D DN Q QN
QDI  VCC VCC VCF sub! npn13G2 Nx=8 le=0.9u we=0.07u
QF1  VCF D  Q  sub! npn13G2 Nx=8 le=0.9u we=0.07u
QF2  VCF DN QN sub! npn13G2 Nx=8 le=0.9u we=0.07u
RS1  Q  F1 sub! rppd w=8u l=2.05u
RS2  QN F2 sub! rppd w=8u l=2.05u
QS1  F1 VBIAS E1 sub! npn13G2 Nx=4 le=0.9u we=0.07u
QS2  F2 VBIAS E2 sub! npn13G2 Nx=4 le=0.9u we=0.07u
RS1E E1 VEE sub! rppd w=8u l=0.5u
RS2E E2 VEE sub! rppd w=8u l=0.5u
RPTAP VEE sub! ptap1 A=51.3936p P=286.24u
.ENDS ulx_ecl_lshift_4

* ulx_ecl_lshift_2 -- ECL emitter-follower level shifter, drive 2 (HAND-WRITTEN schematic)
* Pins: VCC (0 V)  VEE (-3.6 V, shared with the CML cells)  VBIAS (the ECL family's sink mirror base)
*       D DN (input pair, ECL output level: one Vbe below VCC, e.g. an ulx_ecl_div2's Q/QN)
*       Q QN (output pair, two Vbe below VCC: the level of an ECL clock input CK/CKN)
* Q follows D (no inversion): the same differential signal, one Vbe lower. Twice ulx_ecl_lshift_1:
* every device at twice the emitter count or width, so every current density is the same.
* Device roles (sizes must match cells/ulx_ecl_lshift_2/params.tcl):
*   QF1 QF2 : emitter followers D->Q, DN->QN (Nx 4, 4 mA each: 1 mA per emitter, so the current that
*             charges a fan-out at the edges stays under ICMAX 3.5 mA per emitter; at Nx 2 it peaked at
*             4.4 mA per emitter into an ulx_ecl_demux2 clock pair)
*   QDI     : diode (collector = base = VCC) carrying both followers' current (Nx 4: 2 mA per
*             emitter, the sinks' current density). It holds the follower collectors (VCF) one Vbe below VCC, so a
*             follower's Vce stays about one Vbe (< BVCEO 1.4 V) although its emitter sits two Vbe
*             below VCC (with the collector on VCC it would see 2 Vbe + 150 mV).
*   QS1 QS2 : follower current sinks (Nx 2), mirrors of the off-cell ECL VBIAS master (Nx 1, 100 ohm,
*             2 mA) with half its degeneration, RS1E RS2E (rppd w 4 l 0.5, ~50 ohm): 4 mA each
*   RS1 RS2 : rppd (w 4 l 2.05, ~142 ohm, ~0.6 V at 4 mA) in series with each sink collector. It holds
*             the sink's Vce below BVCEO (an output high sits ~1.85 V above the sink emitter at 125 C:
*             Vce ~1.25 V) and is small enough that at -40 C, output low, the sink's base-collector
*             junction stays ~0.3 V forward (the sink base is only ~0.3 V under the output low).
*             Window on the extraction: I*RS >= ~0.5 V (Vce <= 1.35 V), <= ~0.75 V (Vbc <= 0.5 V).
* Internal nets: VCF (follower collectors, diode emitter), F1 F2 (sink collectors), E1 E2 (sink emitters)
.SUBCKT ulx_ecl_lshift_2 VCC VEE VBIAS D DN Q QN
QDI  VCC VCC VCF sub! npn13G2 Nx=4 le=0.9u we=0.07u
QF1  VCF D  Q  sub! npn13G2 Nx=4 le=0.9u we=0.07u
QF2  VCF DN QN sub! npn13G2 Nx=4 le=0.9u we=0.07u
RS1  Q  F1 sub! rppd w=4u l=2.05u
RS2  QN F2 sub! rppd w=4u l=2.05u
QS1  F1 VBIAS E1 sub! npn13G2 Nx=2 le=0.9u we=0.07u
QS2  F2 VBIAS E2 sub! npn13G2 Nx=2 le=0.9u we=0.07u
RS1E E1 VEE sub! rppd w=4u l=0.5u
RS2E E2 VEE sub! rppd w=4u l=0.5u
RPTAP VEE sub! ptap1 A=40.7376p P=227.04u
.ENDS ulx_ecl_lshift_2

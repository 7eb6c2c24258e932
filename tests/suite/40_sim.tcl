# Post-layout proof on the Magic-extracted netlists (parasitic R and C), hbt_typ and hbt_wcs,
# -40/27/125 C checked, 150 C reported; and the twins that must fail.
# The rates are the committed ones (reports/rates.csv, from make's full search), re-proved: each
# works at its bracket's lower end and fails at its upper end, 2 GHz or less above (-verify).
set bench "tclsh bench/run_cell.tcl -jobs [exec nproc]"
foreach c $::cells {
    check "$c: post-layout function, stated swing, headroom at hbt_typ/hbt_wcs, -40..125 C, the committed rates at fan-out of one and 2 fF" pass \
        "make --no-print-directory CELL=$c RATES=reports/rates.csv sim" "run_cell: PASS $c"
    set p build/$c/$c.pex.spice
    set pi [interp create]; $pi eval [list source cells/$c/params.tcl]; set kind [$pi eval {set bench_kind}]; interp delete $pi
    if {$kind eq "buf"} {
        # a follower's swing is its input's: half the sink current shows as a slower falling edge,
        # so the twin no longer passes the committed fan-out-of-one clock rate at 125 C
        set ld [exec tclsh flow/fo1_load.tcl cells/$c/params.tcl]
        check "$c twin: current sinks halved no longer pass the committed fan-out-of-one rate at 125 C" fail \
            "tclsh tests/make_twin.tcl tailhalf $c $p build/twins/$c.tailhalf.spice && $bench -cell $c -netlist build/twins/$c.tailhalf.spice -loadnet build/$ld/$ld.pex.spice -params cells/$c/params.tcl -temps 125 -loads fo1 -verify reports/rates.csv -out build/twins/$c.tailhalf.json" \
            "no longer holds"
        continue
    }
    check "$c twin: tail mirror current halved fails the stated swing at 125 C" fail \
        "tclsh tests/make_twin.tcl tailhalf $c $p build/twins/$c.tailhalf.spice && $bench -cell $c -netlist build/twins/$c.tailhalf.spice -params cells/$c/params.tcl -temps 125 -loads fo1 -search 0 -out build/twins/$c.tailhalf.json" \
        "mV < stated"
}
# a committed rate one bracket above the measured one (made from reports/rates.csv) is caught
check "ulx_cml_div2 twin: a committed rate raised by one bracket no longer holds" fail \
    "mkdir -p build/twins && tclsh tests/make_twin.tcl rateup ulx_cml_div2 reports/rates.csv build/twins/rates_up.csv && $bench -cell ulx_cml_div2 -netlist build/ulx_cml_div2/ulx_cml_div2.pex.spice -corners hbt_typ -temps 27 -verify build/twins/rates_up.csv -out build/twins/rates_up.json" \
    "no longer holds"

set d [pwd]/build/twins/dckswap
check "ulx_cml_latch twin: D/DN and CK/CKN swapped fails function post-layout" fail \
    "tclsh tests/make_twin.tcl dckswap ulx_cml_latch $d && make --no-print-directory CELL=ulx_cml_latch CELLS_DIR=$d BUILD=$d/build pex && $bench -cell ulx_cml_latch -netlist $d/build/ulx_cml_latch/ulx_cml_latch.pex.spice -params cells/ulx_cml_latch/params.tcl -temps 27 -out $d/r.json" \
    "func fail"
# headroom twin: the same extracted latch on VEE = -4.0 V puts the tail npn13G2 above BVCEO
check "ulx_cml_latch twin: VEE -4.0 V exceeds BVCEO and is caught by the headroom check" fail \
    "mkdir -p build/twins && printf 'source [pwd]/cells/ulx_cml_latch/params.tcl\\nset vee_v -4.0\\n' > build/twins/vee4.tcl && $bench -cell ulx_cml_latch -netlist build/ulx_cml_latch/ulx_cml_latch.pex.spice -params build/twins/vee4.tcl -temps 27 -out build/twins/vee4.json" \
    "> BVCEO 1.4"

# The divider chain of library cells (bench/chain.tcl): ÷2 -> level shift -> ÷2 -> level shift -> ÷2,
# every cell its extraction; the committed brackets (reports/chain.csv, from make chain) re-proved.
check "chain: ulx_ecl_div2 -> ulx_ecl_lshift_1 -> ulx_ecl_div2 -> ulx_ecl_lshift_1 -> ulx_ecl_div2 toggles and divides at the committed rates (hbt_typ 27 C, hbt_wcs 125 C)" pass \
    "make --no-print-directory chain CHAIN_RATES=reports/chain.csv" "chain: PASS"
check "chain twin: a committed chain rate raised by its bracket no longer holds" fail \
    "mkdir -p build/twins && tclsh tests/make_twin.tcl chainup chain reports/chain.csv build/twins/chain_up.csv && tclsh bench/chain.tcl -points hbt_typ/27 -verify build/twins/chain_up.csv -out build/twins/chain_up.json" \
    "no longer holds"
check "chain twin: two dividers joined without their level shifter are refused" fail \
    "tclsh bench/chain.tcl -stages 'ulx_ecl_div2 ulx_ecl_div2' -load ulx_ecl_div2 -out build/twins/chain_nols.json" \
    "an interface cell is missing"

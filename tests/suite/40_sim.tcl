# Post-layout proof on the Magic-extracted netlists (parasitic R and C), hbt_typ and hbt_wcs,
# -40/27/125 C checked, 150 C reported; and the twins that must fail.
# The rates are the committed ones (reports/rates.csv, from make's full search), re-proved: each
# works at its bracket's lower end and fails at its upper end, 2 GHz or less above (-verify).
set bench "tclsh bench/run_cell.tcl -jobs [exec nproc]"
# A tree has no bench yet (the 1:4 tree's part 2): its rows stand in the list of unmet figures, which
# flow/unmet.tcl writes from flow/targets.tcl; checked here so the missing proof is said, not skipped
foreach t $::trees {
    check "$t: not simulated yet; the list of unmet figures says so (flow/unmet.tcl)" pass \
        "tclsh flow/unmet.tcl -out build/tests/unmet_trees.md | grep -F '| $t: ngspice on the whole extraction' | grep -F '| not built |'" "not built"
}
foreach c $::slices {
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

# ---- A gate that cannot judge its input fails (issue 25): each gate of the bench once with its input
# removed and once with it damaged (tests/cases/damage.tcl, tests/cases/gates/bench/), on copies in
# build/tests/gates/bench, one corner and temperature and the smallest cell that has the gate.
set gb build/tests/gates/bench
set gc tests/cases/gates/bench
file mkdir $gb
set g1 "-corners hbt_typ -temps 27"
# swing (and function): run_cell's input is the extracted netlist
check "damaged input: swing (run_cell), the extracted netlist removed" fail \
    "$bench -cell ulx_cml_latch -netlist $gb/removed/ulx_cml_latch.pex.spice $g1 -out $gb/swing_removed.json" \
    "netlist not found/readable: $gb/removed/ulx_cml_latch.pex.spice"
check "damaged input: swing (run_cell), the extracted netlist cut short" fail \
    "tclsh tests/cases/damage.tcl cut build/ulx_cml_latch/ulx_cml_latch.pex.spice $gb/latch_cut.pex.spice && $bench -cell ulx_cml_latch -netlist $gb/latch_cut.pex.spice $g1 -out $gb/swing_cut.json" \
    "netlist: $gb/latch_cut.pex.spice: .subckt ulx_cml_latch (line*) has no .ends: the file is cut short"
# rate brackets: run_cell -verify's input is the committed reports/rates.csv
check "damaged input: rate brackets (run_cell -verify), the committed rates file removed" fail \
    "$bench -cell ulx_cml_div2 -netlist build/ulx_cml_div2/ulx_cml_div2.pex.spice $g1 -verify $gb/removed/rates.csv -out $gb/rates_removed.json" \
    "no rates file '$gb/removed/rates.csv' to verify"
check "damaged input: rate brackets (run_cell -verify), a line of the rates file it cannot parse" fail \
    "tclsh tests/cases/damage.tcl garble reports/rates.csv $gb/rates_garble.csv && $bench -cell ulx_cml_div2 -netlist build/ulx_cml_div2/ulx_cml_div2.pex.spice $g1 -verify $gb/rates_garble.csv -out $gb/rates_garble.json" \
    "$gb/rates_garble.csv: bad line '@@ ulvex damaged input"
# headroom: its input is the npn13G2 devices of the netlist and their measures in ngspice's results
check "damaged input: headroom (run_cell), the netlist's npn13G2 devices removed: no device to measure" fail \
    "tclsh $gc/drop_npn.tcl build/ulx_cml_latch/ulx_cml_latch.pex.spice $gb/latch_nonpn.pex.spice && $bench -cell ulx_cml_latch -netlist $gb/latch_nonpn.pex.spice $g1 -out $gb/headroom_removed.json" \
    "no npn13G2 devices found in ulx_cml_latch ($gb/latch_nonpn.pex.spice): the headroom check would measure nothing"
check "damaged input: headroom (run_cell), ngspice's operating-point results cut to their header (no device measured there)" fail \
    "mkdir -p $gb/fakebin && ln -sf [pwd]/$gc/ngspice_op_empty.sh $gb/fakebin/ngspice && PATH=[pwd]/$gb/fakebin:\$PATH $bench -cell ulx_cml_latch -netlist build/ulx_cml_latch/ulx_cml_latch.pex.spice $g1 -out $gb/headroom_op_empty.json" \
    "headroom not measured: no npn13G2 sample of ulx_cml_latch was read at hbt_typ 27C"
# a rate search that finds no working probe has no rate: FAIL, never PASS
check "rates: a search that fails at its lowest frequency (-fmin 150 GHz) has no rate and fails" fail \
    "$bench -cell ulx_cml_div2 -netlist build/ulx_cml_div2/ulx_cml_div2.pex.spice $g1 -loads 2f -fmin 150 -fmax 200 -out $gb/rates_fmin.json" \
    "rate at load 2f: no probe worked (fails at fmin 150 GHz): the search found no rate"
# chain: chain.tcl -verify's input is the committed reports/chain.csv
check "damaged input: chain (chain.tcl -verify), the committed chain brackets removed" fail \
    "tclsh bench/chain.tcl -verify $gb/removed/chain.csv -out $gb/chain_removed/results.json" \
    "no committed chain rates '$gb/removed/chain.csv'"
check "damaged input: chain (chain.tcl -verify), the committed chain brackets cut short" fail \
    "tclsh tests/cases/damage.tcl cut reports/chain.csv $gb/chain_cut.csv && tclsh bench/chain.tcl -verify $gb/chain_cut.csv -out $gb/chain_cut/results.json" \
    "no committed chain rate of ulx_ecl_div2 -> * at hbt_typ 27C in $gb/chain_cut.csv (cut short"
check "chain: a search that fails at its lowest frequency (-fmin 150 GHz) has no rate and fails, not PASS" fail \
    "tclsh bench/chain.tcl -points hbt_typ/27 -fmin 150 -fmax 160 -out $gb/chain_fmin/results.json" \
    "first rate: no probe worked (1 run, the lowest at 150 GHz): the search found no rate"
# the Makefile takes a buffer's fan-out load from flow/fo1_load.tcl: an error there stops make sim
# with its message (it was hidden, and the bench ran without building its load's extraction)
check "damaged input: make sim of a buffer whose params.tcl holds a line Tcl cannot parse stops with fo1_load's message" fail \
    "rm -rf $gb/cells && mkdir -p $gb/cells && cp -r cells/ulx_ecl_lshift_1 cells/ulx_ecl_div2 cells/ulx_ecl_latch $gb/cells/ && tclsh tests/cases/damage.tcl garble cells/ulx_ecl_lshift_1/params.tcl $gb/cells/ulx_ecl_lshift_1/params.tcl && make -n --no-print-directory CELL=ulx_ecl_lshift_1 CELLS_DIR=[pwd]/$gb/cells BUILD=[pwd]/$gb/build ULX_LOCK_HELD=1 sim" \
    "fo1_load: [pwd]/$gb/cells/ulx_ecl_lshift_1/params.tcl: invalid command name \"@@\""

# The bench itself, on the hand schematics with ideal wires: nominal cells pass, the half-tail twins
# fail swing at 125 C, the D/CK-swapped latch fails function, bad input is refused.
check "bench: hand-schematic (ideal wire) reference runs and its twins" pass \
    "tclsh tests/bench/run_tests.tcl -jobs [exec nproc]" "all bench tests passed"

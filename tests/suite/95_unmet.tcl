# The one list of unmet figures (flow/targets.tcl -> flow/unmet.tcl -> reports/unmet.md) and the
# release that refuses while it holds a row. tests/run.tcl prints the list at the end of the run.
set uc tests/cases/unmet
check "unmet: targets below the measured figures give no row" pass \
    "tclsh flow/unmet.tcl -build $uc/results -cells $uc/cells -targets $uc/targets_met.tcl" "unmet: 0 row(s)"
set D [pwd]/build/tests/gates/unmet
file delete -force $D
file mkdir $D
set dmg "tclsh tests/cases/damage.tcl"
# a list with rows is judged by what refuses on it, the release (a crash of either names no row)
check "unmet twin: a target 0.5 GHz above the measured figure and a cell not built are rows, and the release refuses them" fail \
    "tclsh flow/unmet.tcl -build $uc/results -cells $uc/cells -targets $uc/targets_unmet.tcl -out $D/rows.md >/dev/null && tclsh flow/release.tcl -unmet $D/rows.md -version v9.9 -dryrun 1" \
    "release: refused*2 unmet figure(s)*ulx_fake_div2 rate, hbt_typ 27 C, fan-out of one | >= 50.5 GHz | 50.0 GHz*ulx_nosuch rate"
check "unmet: the row names the figure, target, measured value and that an unbuilt cell is 'not built'" pass \
    "tclsh flow/unmet.tcl -build $uc/results -cells $uc/cells -targets $uc/targets_unmet.tcl" \
    "ulx_fake_div2 rate, hbt_typ 27 C, fan-out of one | >= 50.5 GHz | 50.0 GHz*ulx_nosuch*not built*unmet: 2 row(s)"
# the committed list is the one this run's results give (so it cannot lie); a run of this suite
# without the cells' results (SUITE=95*) fails here, as it should: the list is not measured
check "unmet: reports/unmet.md equals the list regenerated from this run's results" pass \
    "tclsh flow/unmet.tcl -out build/unmet.md >/dev/null && diff reports/unmet.md build/unmet.md && echo UNMET SAME" "UNMET SAME"
check "unmet twin: a committed list with a row dropped differs from the regenerated one" fail \
    "mkdir -p build/twins && awk '!/^\\| ulx_demux8 rate, hbt_typ/' reports/unmet.md > build/twins/unmet_dropped.md && tclsh flow/unmet.tcl -out build/unmet.md >/dev/null && diff build/twins/unmet_dropped.md build/unmet.md" "ulx_demux8 rate"

check "release: refused while reports/unmet.md holds a row, naming the rows" fail \
    "make --no-print-directory release VERSION=v9.9 RELEASE_DRYRUN=1" "release: refused"
check "release twin: a list with one row is refused" fail \
    "make --no-print-directory release UNMET=[pwd]/tests/cases/release/unmet_one_row.md VERSION=v9.9 RELEASE_DRYRUN=1" "ulx_case rate"
check "release: an empty list would tag (dry run)" pass \
    "make --no-print-directory release UNMET=[pwd]/tests/cases/release/unmet_empty.md VERSION=v9.9 RELEASE_DRYRUN=1" "would tag v9.9"
# the CI time on 2 cores: the latest 2-core measurement is judged, an 8-core one is not
check "unmet: a 2-core make test within 60 min gives no row" pass \
    "ULX_CI_TIME=$uc/ci_time_met.csv tclsh flow/unmet.tcl -build $uc/build -cells $uc/cells -targets $uc/targets_citime.tcl" "unmet: 0 row(s)"
check "unmet twin: the latest 2-core make test over 60 min is a row, and the release refuses it" fail \
    "ULX_CI_TIME=$uc/ci_time_over.csv tclsh flow/unmet.tcl -build $uc/build -cells $uc/cells -targets $uc/targets_citime.tcl -out $D/citime.md >/dev/null && tclsh flow/release.tcl -unmet $D/citime.md -version v9.9 -dryrun 1" \
    "release: refused*1 unmet figure(s)*make test on 2 cores | <= 60 min | 66.7 min"
check "unmet: the CI-time row names the measured time and commit" pass \
    "ULX_CI_TIME=$uc/ci_time_over.csv tclsh flow/unmet.tcl -build $uc/build -cells $uc/cells -targets $uc/targets_citime.tcl" "make test on 2 cores | <= 60 min | 66.7 min (200 passed, 0 failed; def5678"

# ---- damaged inputs (tests/cases/damage.tcl on copies): each gate fails naming its input and why
# the unmet list: a cell's results removed is a row "not measured", which refuses a release; a
# results record garbled or cut short, or the targets file removed, is an error naming the file
file mkdir $D/results/ulx_fake_div2
check "damaged input: unmet list, the cell's results.json removed: its target is a row 'not measured', the release refuses" fail \
    "rm -f $D/results/ulx_fake_div2/results.json && tclsh flow/unmet.tcl -build $D/results -cells $uc/cells -targets $uc/targets_met.tcl -out $D/nores.md >/dev/null && tclsh flow/release.tcl -unmet $D/nores.md -version v9.9 -dryrun 1" \
    "release: refused*ulx_fake_div2 rate, hbt_typ 27 C, fan-out of one | >= 45 GHz | not measured in this build"
foreach how {cut garble} {
    check "damaged input: unmet list, the cell's results.json $how" fail \
        "$dmg $how $uc/results/ulx_fake_div2/results.json $D/$how/ulx_fake_div2/results.json && tclsh flow/unmet.tcl -build $D/$how -cells $uc/cells -targets $uc/targets_met.tcl" \
        "unmet: $D/$how/ulx_fake_div2/results.json cannot be read as a results record"
}
check "damaged input: unmet list, the targets file removed" fail \
    "tclsh flow/unmet.tcl -build $uc/results -cells $uc/cells -targets $D/none.tcl" "unmet: no targets file $D/none.tcl"
# the release: its list removed, emptied, cut short or garbled is refused, never read as "no row"
set ue tests/cases/release/unmet_empty.md
check "damaged input: release, the list removed" fail \
    "make --no-print-directory release UNMET=$D/none.md VERSION=v9.9 RELEASE_DRYRUN=1" "release: no list of unmet figures at '$D/none.md'"
check "damaged input: release, the list an empty file" fail \
    "$dmg empty $ue $D/empty.md && make --no-print-directory release UNMET=$D/empty.md VERSION=v9.9 RELEASE_DRYRUN=1" "is no whole list of unmet figures: it is empty"
check "damaged input: release, the committed list cut short (its rows' second half gone)" fail \
    "$dmg cut reports/unmet.md $D/cut.md && make --no-print-directory release UNMET=$D/cut.md VERSION=v9.9 RELEASE_DRYRUN=1" "is no whole list of unmet figures: its last line is not 'End of list"
check "damaged input: release, a garbage line in the empty list" fail \
    "$dmg garble $ue $D/garble.md && make --no-print-directory release UNMET=$D/garble.md VERSION=v9.9 RELEASE_DRYRUN=1" "is no whole list of unmet figures: the CRC-32 of its lines is not the one its last line states"
check "damaged input: release, a row dropped from the committed list by hand" fail \
    "awk '!/^\\| ulx_demux8 rate, hbt_typ/' reports/unmet.md > $D/dropped.md && make --no-print-directory release UNMET=$D/dropped.md VERSION=v9.9 RELEASE_DRYRUN=1" "the CRC-32 of its lines is not the one its last line states"
# the CI-time figure: its record removed or unreadable is an error naming the file and line
set ct "tclsh flow/unmet.tcl -build $uc/build -cells $uc/cells -targets $uc/targets_citime.tcl"
check "damaged input: CI-time figure, reports/ci_time.csv removed" fail "ULX_CI_TIME=$D/none.csv $ct" "unmet: no CI-time record $D/none.csv"
check "damaged input: CI-time figure, a garbage line in the record" fail \
    "$dmg garble $uc/ci_time_met.csv $D/ci_garble.csv && ULX_CI_TIME=$D/ci_garble.csv $ct" "unmet: $D/ci_garble.csv line 2 cannot be read"
check "damaged input: CI-time figure, the committed record cut inside a row" fail \
    "head -c -9 reports/ci_time.csv > $D/ci_cut.csv && ULX_CI_TIME=$D/ci_cut.csv $ct" "cannot be read (date,commit,cores,make_test_s,passed,failed)"

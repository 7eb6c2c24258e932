# views_lib.tcl -- shared ngspice deck, job and waveform helpers for the view benches
# (bench/char_cell.tcl characterisation, bench/arc_check.tcl, bench/model_check.tcl).
#
# The deck is the one of bench/run_cell.tcl, from the same code (bench/lib.tcl ulx::bench_supply,
# ulx::bias_master, ulx::level_ref): VEE from params vee_v, the tail mirror master (Iref into a
# diode-connected npn13G2 with the degeneration; bias_nx / bias_rdegen_l_um when the cell sets
# them) on VBIAS, the level references lv1/lv2 (one and two Vbe below VCC); data driven at
# data_level_vbe and clock at clock_level_vbe (CML 0 / 1, ECL 1 / 2) and those minus the swing.
# Inputs are driven through two control nodes: dr (data, 0..1) and cr
# (clock, 0..1), so an input edge is a linear ramp of both sides of the pair at once and the
# differential zero crossing is the middle of the ramp.
set _vx_here [file dirname [file normalize [info script]]]
source [file join $_vx_here lib.tcl]
source [file join $_vx_here cdl2spice.tcl]

namespace eval vx {
    variable cell ""
    variable kind ""
    variable pins {}
    variable inputs {}      ;# logic input pairs {D DN} {CK CKN}
    variable outputs {}     ;# output pairs {Q QN} ...
    variable netfile ""
    variable sw 0.3
    variable vee -3.3
    variable retries 0
    variable pending 0
    # numerical option ladder of run_cell.tcl (the kit VBIC can abort at an edge; retried with the
    # next, equally or more accurate, set)
    variable ladder {{method=gear reltol=1e-4} {method=trap reltol=1e-4} {method=gear reltol=1e-5 maxord=2}}
}

proc bgerror {msg} { puts stderr "error: $msg\n$::errorInfo"; exit 3 }
proc vx::die {msg} { puts stderr "error: $msg"; exit 2 }

# Load params, convert the netlist into rundir, find the cell's pins. Returns nothing; dies on bad input.
proc vx::init {cell netlist params rundir} {
    variable pins; variable inputs; variable outputs; variable netfile; variable sw; variable vee
    set vx::cell $cell
    if {[catch {ulx::kit} err]} { die $err }
    if {![file readable $params]} { die "unknown cell '$cell': no params file $params" }
    namespace eval ::P {}
    if {[catch {namespace eval ::P [list source $params]} err]} { die "$params: $err" }
    foreach v {bench_kind vee_v stated_swing_mv tail_target_ma drive_swing_mv rdegen_w_um rdegen_l_um nx} {
        if {![info exists ::P::$v]} { die "$params does not set $v" }
    }
    set vx::kind $::P::bench_kind
    set err [ulx::bench_levels]
    if {$err ne ""} { die "$params: $err" }
    if {$vx::kind ni {latch div2 demux2 buf}} { die "unknown bench_kind '$vx::kind' in $params (latch, div2, demux2, buf)" }
    if {![file readable $netlist]} { die "netlist not found: $netlist (run make CELL=$cell pex)" }
    file mkdir $rundir
    if {[catch {set stext [cdl2spice::convert [ulx::readfile $netlist] VEE]} err]} { die $err }
    set netfile [file join $rundir $cell.spice]
    ulx::writefile $netfile $stext\n
    set pins {}; set in 0
    foreach line [cdl2spice::logical_lines $stext] {
        set toks [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $toks 0] .subckt] && [string equal -nocase [lindex $toks 1] $cell]} {
            foreach p [lrange $toks 2 end] { if {[string first = $p] < 0} { lappend pins [string toupper $p] } }
            set in 1; break
        }
    }
    if {!$in} { die "no .subckt $cell in $netlist" }
    set need(latch)  {VCC VEE VBIAS D DN CK CKN Q QN}
    set need(div2)   {VCC VEE VBIAS CK CKN Q QN}
    set need(demux2) {VCC VEE VBIAS D DN CK CKN Q0 Q0N Q1 Q1N}
    set need(buf)    {VCC VEE VBIAS D DN Q QN}
    foreach p $need($vx::kind) { if {$p ni $pins} { die "subckt $cell lacks pin $p (pins: $pins)" } }
    foreach p $pins { if {$p ni $need($vx::kind)} { die "subckt $cell has unexpected pin $p for a $vx::kind" } }
    set inputs {}
    foreach pr {{D DN} {CK CKN}} { if {[lindex $pr 0] in $pins} { lappend inputs $pr } }
    set outputs {}
    foreach pr {{Q QN} {Q0 Q0N} {Q1 Q1N}} { if {[lindex $pr 0] in $pins} { lappend outputs $pr } }
    set sw [expr {$::P::drive_swing_mv/1000.0}]
    set vee [expr {double($::P::vee_v)}]
}

# A latch that holds in a static input state stores whatever the operating point's gmin stepping
# settles on, and that follows the host's arithmetic: a clean CI run rebuilt ulx_ecl_div2 with one
# clock state in the other stored state (30.9869 against 30.9856 mW, CK 22.85 against 22.91 fF), and
# a .nodeset does not survive the gmin stepping every operating point here needs. So the static
# figures are measured in stated states: params.tcl hold_latches lists the cell's latches as
# {prefix enable_pin}, whose extracted drive points <prefix>QH1.B / <prefix>QH2.B are the hold pair's
# bases and whose enable pin drives <prefix>QC1 (the data pair's clock transistor). The netlist
# written here has one clamp per latch, set by the instance parameters h<i>: +1 keeps QH1.B at least
# a third of the swing above QH2.B, -1 below, 0 leaves the latch alone; hg its gain (S). At a
# solution in which the latch holds that state the clamp's current and conductance are exactly zero
# (max(0, x) at x < 0). A weak clamp can leave the operating point on the saddle between the latch's
# regeneration and itself (ulx_cml_demux2 at 1 mS: 21 mV, not a stored state), and one gmin step of
# ulx_ecl_demux2 at 150 C met an infinite node voltage at 1 mS and not at 3 mS and above: so each run
# takes the first gain of vx::hold_gains whose solution the bench accepts (vx::hold_check: every
# clamp off). Any accepted solution is the same one, the natural state that stores the stated value.
proc vx::hold_netfile {} {
    variable netfile; variable sw
    set hf "[file rootname $netfile].hold.spice"
    if {[file exists $hf]} { return $hf }
    set text [ulx::readfile $netfile]
    set out {}; set in 0
    foreach line [split $text \n] {
        set toks [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $toks 0] .subckt] && [string equal -nocase [lindex $toks 1] $vx::cell]} {
            set hp [lmap i [hold_index] {string cat h$i=0}]
            lappend out "$line params: hg=0.01 [join $hp]"
            set in 1; continue
        }
        if {$in && [string equal -nocase [lindex $toks 0] .ends]} {
            foreach i [hold_index] pfx [hold_prefixes] {
                set a ${pfx}QH1.B; set b ${pfx}QH2.B
                foreach n [list $a $b ${pfx}QC1.B ${pfx}QC2.B] {
                    if {![regexp "(^|\\s)[string map {. \\.} $n](\\s|$)" $text]} { die "hold_latches: the extraction of $vx::cell has no node $n (latch '$pfx')" }
                }
                set d [format %.4f [expr {$sw/3.0}]]
                lappend out "BHOLD$i $b $a I={h$i}*{hg}*max(0, $d-{h$i}*(v($a)-v($b)))"
            }
            set in 0
        }
        lappend out $line
    }
    ulx::writefile $hf [join $out \n]
    return $hf
}
# a cell without latches (a buffer) sets no hold_latches
proc vx::hold_latches {} { return [expr {[info exists ::P::hold_latches] ? $::P::hold_latches : {}}] }
proc vx::hold_prefixes {} { return [lmap l [hold_latches] {lindex $l 0}] }
proc vx::hold_index {} { set i 0; return [lmap l [hold_latches] {incr i}] }
# the latches that hold at clock state cr (1: CK high): those whose enable pin is low
proc vx::holding {cr} {
    return [lmap l [hold_latches] {expr {([lindex $l 1] eq "CK") != $cr}}]
}
# control lines printing, per latch i, en<i> = v(QC1.B)-v(QC2.B) (data pair enabled when > 0) and
# st<i> = v(QH1.B)-v(QH2.B) (the stored state)
proc vx::hold_probe {} {
    set c ""
    foreach i [hold_index] pfx [hold_prefixes] {
        set x xdut.[string tolower $pfx]
        append c "let en$i = v(${x}qc1.b)-v(${x}qc2.b)\necho RES en$i \$&en$i\n"
        append c "let st$i = v(${x}qh1.b)-v(${x}qh2.b)\necho RES st$i \$&st$i\n"
    }
    return $c
}
# An operating point in which a latch named holding has its data pair on, or a clamped latch sits
# within a third of the swing of the other side (its clamp carries current), is not the stated state.
# Returns "" or why the solution is not the stated state; a latch whose enable pin is not the one
# params.tcl names is an error of the cell's params (no gain fixes it): the run stops.
set vx::hold_gains {0.01 0.1 1}
proc vx::hold_check {res cr hs where} {
    set d [expr {$vx::sw/3.0}]
    foreach i [hold_index] pfx [hold_prefixes] hold [holding $cr] h $hs {
        set en [dict get $res en$i]; set st [dict get $res st$i]
        if {$hold != ($en < 0)} {
            die "$where: latch '$pfx' [expr {$hold ? "should hold but its data pair is on" : "should be transparent but its data pair is off"}] (v(QC1.B)-v(QC2.B) = $en V): check hold_latches in params.tcl"
        }
        if {$h != 0 && $h*$st <= $d} {
            return "latch '$pfx' does not hold its stated state $h on its own (v(QH1.B)-v(QH2.B) = $st V, its clamp at [format %.3f $d] V carries current)"
        }
    }
    return ""
}

proc vx::net {p} { return [expr {$p eq "VCC" ? "0" : [string tolower $p]}] }

# PWL of a 0..1 control node: init value, list of {t_mid value} changes, full ramp time edge (s).
proc vx::pwl {name init events edge} {
    set s "0 $init"
    set prev $init
    foreach ev $events {
        lassign $ev t v
        if {$v == $prev} continue
        append s " [format %.6e [expr {$t-$edge/2}]] $prev [format %.6e [expr {$t+$edge/2}]] $v"
        set prev $v
    }
    return "V[string toupper $name] $name 0 PWL($s)\n"
}

# Deck text. stim: lines driving dr/cr (or replacing the input sources: opts -nodrive {D CK});
# opts: -load fF (on every output pin), -ic {node value ...}, -control text (after the circuit),
#       -inputs-ac pin (put an AC source in series with that input pin)
proc vx::deck {corner temp title stim args} {
    variable cell; variable pins; variable netfile; variable sw; variable vee
    array set o {-load 0 -ic {} -control "" -ac "" -nodeset {} -hold {} -holdg 0.01 -drive {}}
    array set o $args
    set d "* Ulvex view bench $cell $title corner=$corner T=$temp\n"
    append d ".lib [ulx::modelfile cornerHBT.lib] $corner\n"
    append d ".lib [ulx::modelfile cornerRES.lib] res_typ\n"
    # -hold {h1 h2 ...}: the netlist with the latch clamps (vx::hold_netfile), set so
    append d ".include [expr {[llength $o(-hold)] ? [hold_netfile] : $netfile}]\n.temp $temp\n"
    append d [ulx::bench_supply]
    append d $stim
    # drivers (run_cell.tcl levels); a pin named in -ac gets an AC source in series
    set dl [ulx::level_ref $::P::data_level_vbe]; set ckl [ulx::level_ref $::P::clock_level_vbe]
    set drv {D {$dl-$sw*(1-v(dr))} DN {$dl-$sw*v(dr)} CK {$ckl-$sw*(1-v(cr))} CKN {$ckl-$sw*v(cr)}}
    # -drive {D|CK {dv_mv swing_mv} ...}: that pair's common mode moved by dv from the stated one
    # (level - swing/2) and its single-ended swing set (the input window search, bench/levels.tcl)
    set mv {D {$dl+($off)-$s*(1-v(dr))} DN {$dl+($off)-$s*v(dr)} CK {$ckl+($off)-$s*(1-v(cr))} CKN {$ckl+($off)-$s*v(cr)}}
    foreach {p expr} $drv {
        if {$p ni $pins} continue
        set n [net $p]
        set e [subst -nocommands $expr]
        set pp [string trimright $p N]
        if {[dict exists $o(-drive) $pp]} {
            lassign [dict get $o(-drive) $pp] dvmv smv
            set s [format %.4f [expr {$smv/1000.0}]]
            set off [format %.4f [expr {$dvmv/1000.0 - $sw/2.0 + $s/2.0}]]
            set e [subst -nocommands [dict get $mv $p]]
        }
        if {$p eq $o(-ac)} {
            append d "B$p ${n}_x 0 V=$e\nVAC$p $n ${n}_x DC 0 AC 1\n"
        } else {
            append d "B$p $n 0 V=$e\n"
        }
    }
    set inst "XDUT"
    foreach p $pins { append inst " [net $p]" }
    set hp [lmap i [hold_index] h $o(-hold) {if {$h eq ""} continue; string cat " h$i=$h"}]
    if {[llength $hp]} { set hp [linsert $hp 0 " hg=$o(-holdg)"] }
    append d "$inst $cell[join $hp {}]\n"
    if {$o(-load) > 0} {
        foreach pr $vx::outputs { foreach p $pr { append d "CL$p [net $p] 0 $o(-load)f\n" } }
    }
    # -ic / -nodeset values of output nodes are given at the CML output level (0 / -swing); an ECL
    # cell's outputs sit output_level_vbe lower: they are shifted by the level reference's operating
    # point at this corner and temperature (vx::outlevel)
    if {[llength $o(-ic)]} { append d ".ic [join [lmap {n v} [outshift $corner $temp $o(-ic)] {string cat "v($n)=$v"}]]\n" }
    if {[llength $o(-nodeset)]} { append d ".nodeset [join [lmap {n v} [outshift $corner $temp $o(-nodeset)] {string cat "v($n)=$v"}]]\n" }
    append d ".control\nset wr_singlescale\nset wr_vecnames\noption noinit\n@OPTS@\n"
    append d $o(-control)
    append d "echo RES done 1\n.endc\n.end\n"
    return $d
}

# the DC voltage of level n (Vbe steps below VCC) at a corner and temperature: an operating point of
# the bench's level references alone (no cell), cached
proc vx::outlevel {corner temp n} {
    variable lvcache
    if {$n == 0} { return 0.0 }
    if {![info exists lvcache($corner,$temp)]} {
        set lv [ulx::level_op [file join [file dirname $vx::netfile] levels_${corner}_T$temp] $corner $temp]
        if {$lv eq ""} { die "level references: no operating point at $corner $temp" }
        set lvcache($corner,$temp) $lv
    }
    return [lindex $lvcache($corner,$temp) $n]
}
proc vx::outshift {corner temp nvs} {
    set outn [lmap p [concat {*}$vx::outputs] {net $p}]
    set sh [outlevel $corner $temp $::P::output_level_vbe]
    return [concat {*}[lmap {n v} $nvs {list $n [expr {$n in $outn && $sh != 0 ? [format %.4f [expr {$v+$sh}]] : $v}]}]]
}

# vectors every transient writes
proc vx::vecs {} {
    set v {i(vee)}
    foreach pr [concat $vx::inputs $vx::outputs] { foreach p $pr { lappend v "v([net $p])" } }
    return $v
}
proc vx::tran_control {tstop tmax {file tran.dat}} {
    return "save [join [vecs]]\ntran [expr {$tmax/4}] $tstop 0 $tmax\nwrdata $file [join [vecs]]\n"
}

# Run a deck asynchronously (ulx job pool), retrying down the option ladder; cb gets {res log}.
# onfail (optional): called with {dir log} instead of stopping when ngspice fails on every rung
proc vx::sim {dir deck cb {lvl 0} {onfail ""}} {
    variable ladder
    # no rshunt: every node of an extraction has a DC path (flow/pex_check.tcl)
    set o [lindex $ladder $lvl]
    set full [string map [list @OPTS@ "option $o"] $deck]
    set i [string first "\n.control\n" $full]
    file mkdir $dir
    ulx::writefile [file join $dir ckt.sp] "[string range $full 0 $i].end\n"
    set ctl [string range $full [expr {$i+10}] [string first "\n.endc" $full]]
    set wrap "* control wrapper for ckt.sp\n.control\nset num_threads=1\nsource ckt.sp\n$ctl.endc\n.end\n"
    incr vx::pending
    ulx::submit $dir bench.sp $wrap [list apply {{dir deck cb lvl onfail res log rc} {
        incr vx::pending -1
        if {[regexp -nocase {timestep too small|simulation\(s\) aborted} $log] && $lvl+1 < [llength $vx::ladder]} {
            incr vx::retries
            vx::sim $dir $deck $cb [expr {$lvl+1}] $onfail
            return
        }
        if {[ulx::ngspice_fault $res $log] ne ""} {
            if {$onfail ne ""} {
                {*}$onfail $dir $log
            } else {
                puts stderr "ngspice failed in $dir:\n[join [lrange [split [string trim $log] \n] end-8 end] \n]"
                exit 3
            }
        } else {
            {*}$cb $dir $res
        }
        if {$vx::pending == 0} { set ::vx::alldone 1 }
    }} $dir $deck $cb $lvl $onfail]
}
proc vx::wait {} { if {$vx::pending > 0} { vwait ::vx::alldone } }

# ---- waveforms
# The columns of an ngspice wrdata file (a header of vector names, then rows of numbers), as a dict
# name -> values. A file that is missing, has no header or no rows, holds a word that is not a number
# (nan, inf or garbage) or ends in the middle of a row (cut short) is an error naming it (a caller
# that cannot go on without the waveform stops with it: vx::die, or bgerror in a callback): a
# waveform read in part would be judged by what was read. tstop (s, optional): the run's stop time,
# which the last row must reach (a file cut at a row boundary ends early).
proc vx::readdat {file {tstop ""}} {
    if {![file isfile $file]} { error "no waveform file $file (ngspice wrote none)" }
    set f [open $file]; set hdr [gets $f]; set data [read $f]; close $f
    set names [regexp -all -inline {\S+} $hdr]
    set n [llength $names]
    if {!$n} { error "$file: no header line of vector names" }
    set vals [regexp -all -inline {\S+} $data]
    if {![llength $vals]} { error "$file: no rows" }
    if {[llength $vals] % $n} { error "$file: [llength $vals] values are not whole rows of $n columns (cut short?)" }
    if {[regexp -line {^.*[^-+0-9.eE \t\r].*$} $data bad]} { error "$file: a row that is not all numbers: '[string trim $bad]'" }
    for {set i 0} {$i < $n} {incr i} { set c($i) {} }
    set j 0
    foreach x $vals { lappend c([expr {$j % $n}]) $x; incr j }
    set cols [dict create]
    for {set i 0} {$i < $n} {incr i} { dict set cols [string tolower [lindex $names $i]] $c($i) }
    if {$tstop ne "" && [dict exists $cols time] && [lindex [dict get $cols time] end] < $tstop*(1-1e-6)} {
        error "$file: the waveform ends at [lindex [dict get $cols time] end] s, before the run's stop time $tstop s (cut short?)"
    }
    return $cols
}
proc vx::col {cols name} {
    set name [string tolower $name]
    if {![dict exists $cols $name]} { error "waveform vector $name missing (written: [dict keys $cols])" }
    return [dict get $cols $name]
}
# differential vector of a pair {P PN}
proc vx::diff {cols pr} {
    return [lmap a [col $cols "v([net [lindex $pr 0]])"] b [col $cols "v([net [lindex $pr 1]])"] {expr {$a-$b}}]
}
proc vx::interp {tl yl t} {
    set lo 0; set hi [expr {[llength $tl]-1}]
    while {$hi-$lo > 1} { set m [expr {($lo+$hi)/2}]; if {[lindex $tl $m] <= $t} { set lo $m } else { set hi $m } }
    set t0 [lindex $tl $lo]; set t1 [lindex $tl $hi]
    if {$t1 == $t0} { return [lindex $yl $lo] }
    return [expr {[lindex $yl $lo] + ([lindex $yl $hi]-[lindex $yl $lo])*($t-$t0)/($t1-$t0)}]
}
# first time in [a,b] where y crosses level in direction dir (1 rising, -1 falling, 0 any); "" if none
proc vx::cross {tl yl level dir a b} {
    set pt ""; set py ""
    foreach t $tl y $yl {
        if {$t < $a} { set pt $t; set py $y; continue }
        if {$pt ne "" && $pt >= $a - 1e-15} {
            set up [expr {$py < $level && $y >= $level}]
            set dn [expr {$py > $level && $y <= $level}]
            if {($dir >= 0 && $up) || ($dir <= 0 && $dn)} {
                return [expr {$pt + ($level-$py)*($t-$pt)/($y-$py)}]
            }
        }
        if {$t > $b} break
        set pt $t; set py $y
    }
    return ""
}
# all crossings (hysteresis h) of y around 0: list of {t dir}
proc vx::crossings {tl yl h} {
    set state 0; set res {}; set last [lindex $tl 0]
    foreach t $tl y $yl {
        if {$y > $h && $state != 1} { if {$state != 0} { lappend res [list [cross $tl $yl 0 1 $last $t] 1] }; set state 1 }
        if {$y < -$h && $state != -1} { if {$state != 0} { lappend res [list [cross $tl $yl 0 -1 $last $t] -1] }; set state -1 }
        if {abs($y) >= $h} { set last $t }
    }
    return $res
}
# integral of y over [a,b] (trapezoid)
proc vx::integ {tl yl a b} {
    set s 0.0; set pt ""; set py ""
    foreach t $tl y $yl {
        if {$pt ne "" && $t > $a && $pt < $b} {
            set x0 [expr {max($pt,$a)}]; set x1 [expr {min($t,$b)}]
            set y0 [expr {$py + ($y-$py)*($x0-$pt)/($t-$pt)}]; set y1 [expr {$py + ($y-$py)*($x1-$pt)/($t-$pt)}]
            set s [expr {$s + 0.5*($y0+$y1)*($x1-$x0)}]
        }
        if {$t >= $b} break
        set pt $t; set py $y
    }
    return $s
}
# 20-80 % transition time of an edge of y (differential) that crosses 0 at tc, between the settled
# levels v0 (before) and v1 (after); searched in [a,b]
proc vx::trans {tl yl tc v0 v1 a b} {
    set dir [expr {$v1 > $v0 ? 1 : -1}]
    set l20 [expr {$v0 + 0.2*($v1-$v0)}]; set l80 [expr {$v0 + 0.8*($v1-$v0)}]
    # the last crossing of 20 % before tc and the first of 80 % after
    set t20 ""; set pt ""; set py ""
    foreach t $tl y $yl {
        if {$t > $tc} break
        if {$pt ne "" && $t >= $a && (($dir > 0 && $py < $l20 && $y >= $l20) || ($dir < 0 && $py > $l20 && $y <= $l20))} {
            set t20 [expr {$pt + ($l20-$py)*($t-$pt)/($y-$py)}]
        }
        set pt $t; set py $y
    }
    set t80 [cross $tl $yl $l80 $dir $tc $b]
    if {$t20 eq "" || $t80 eq ""} { error "no 20/80 % points around t=$tc" }
    return [expr {$t80-$t20}]
}

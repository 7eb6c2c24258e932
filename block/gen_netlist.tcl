# Writes the block's structural netlist from whatever cells the library has (cells/ulx_*):
#   <out>/ulx_block.v    Verilog (OpenSTA, OpenROAD)
#   <out>/ulx_block.cdl  CDL for the kit LVS: the block subcircuit + every used cell's hand CDL
#   <out>/ulx_block.sdc  constraints (clock on CKIN, generated clocks at the dividers)
#   <out>/plan.tcl       floorplan plan for block/pnr.tcl: rows (one per rail family), cell order
# Usage: tclsh block/gen_netlist.tcl -cells <cells dir> -out <dir> ?-twin vbias_vee?
#
# The block: a 1:2 receiver front end, as a designer would draw it from the library.
#   Families are placed in rows of their own: ECL cells (ulx_ecl_*) take VBIAS_ECL (their own bias master), CML
#   cells (ulx_cml_*) VBIAS; VCC (0 V) and VEE (-3.6 V, one substrate) are shared. The first family (ECL if present, it is
#   the full-rate front end) takes the block inputs CKIN/CKINN (clock) and DIN/DINN (data):
#     latch  : retimes the data with the clock              D=data   CK=clock -> R
#     demux2 : 1:2 demultiplexes the retimed data            D=R      CK=clock -> Q0 Q1 (block outputs)
#     div2   : halves the clock                              CK=clock         -> the next family's clock
#     buf    : each buffer / level shifter of the family     D=the divided clock (the clock without a
#              divider) -> a block output: the divided clock at the buffer's level and drive, for a
#              next stage of the same family (an ECL clock input sits two Vbe below VCC)
#   A later family (CML, half rate) is clocked by the divided clock of the family before (an ECL
#   follower output sits one Vbe below VCC, the CML clock level). Its data is its own divider's output
#   (CML level), retimed by its latch and split by its demux2 -- the quarter-rate clock phases of the
#   receiver's clock tree. A family without a divider takes the previous family's data output.
#   Every output nobody consumes is a block output. Every cell with a layout is used exactly once.
source [file join [file dirname [file dirname [file normalize [info script]]]] flow common.tcl]
source [file join $ulx::root flow rates.tcl]

array set opt {-cells "" -out "" -twin ""}
array set opt $argv
foreach k {-cells -out} { if {$opt($k) eq ""} { ulx::die "gen_netlist: missing $k" } }
if {![file isdirectory $opt(-cells)]} { ulx::die "gen_netlist: no cells directory $opt(-cells)" }
if {$opt(-twin) ni {"" vbias_vee}} { ulx::die "gen_netlist: unknown twin '$opt(-twin)' (vbias_vee)" }

# family -> rails. VCC is shared.
set rails {cml {VEE VEE VBIAS VBIAS} ecl {VEE VEE VBIAS VBIAS_ECL}}
set family_order {ecl cml}
set kinds {latch demux2 div2 buf}

# --- read the cells ----------------------------------------------------------------------------
set cells {}
set skipped {}
foreach d [lsort [glob -nocomplain -type d [file join $opt(-cells) ulx_*]]] {
    set c [file tail $d]
    # a tree of slices (params.tcl cell_kind tree) has no LEF or Liberty yet: the block does not place
    # it (a row of reports/unmet.md), and says so
    if {[ulx::is_tree $d]} { lappend skipped "$c (a tree: no views yet, reports/unmet.md)"; continue }
    if {![regexp {^ulx_([a-z]+)_} $c -> fam] || ![dict exists $rails $fam]} {
        ulx::die "gen_netlist: cell $c: family not known from its name (ulx_cml_* or ulx_ecl_*)"
    }
    if {![file exists $d/$c.mag]} { lappend skipped "$c (no layout $c.mag yet)"; continue }
    foreach need [list $c.cdl params.tcl] {
        if {![file exists $d/$need]} { ulx::die "gen_netlist: cell $c has no $need" }
    }
    set i [interp create]
    if {[catch {$i eval [list source $d/params.tcl]} err]} { ulx::die "gen_netlist: $c/params.tcl: $err" }
    if {![$i eval {info exists bench_kind}]} { ulx::die "gen_netlist: $c/params.tcl sets no bench_kind" }
    set kind [$i eval {set bench_kind}]
    interp delete $i
    if {$kind ni $kinds} { ulx::die "gen_netlist: cell $c: bench_kind '$kind' has no place in the block ($kinds)" }
    # pins in the order of the hand CDL's .SUBCKT line (the LVS order)
    set fh [open $d/$c.cdl]; set cdl [read $fh]; close $fh
    if {![regexp -line -nocase "^\\.SUBCKT\\s+$c\\s+(.*)$" $cdl -> pins]} { ulx::die "gen_netlist: $c.cdl has no .SUBCKT $c" }
    set pins [string trim $pins]
    foreach p {VCC VEE VBIAS} { if {$p ni $pins} { ulx::die "gen_netlist: $c has no $p pin" } }
    # one cell of each clocked kind per family; every buffer of the family (key buf:<cell>)
    set key [expr {$kind eq "buf" ? "buf:$c" : $kind}]
    if {[dict exists $cells $fam $key]} {
        ulx::die "gen_netlist: two $fam cells of kind $kind ([dict get $cells $fam $key cell], $c): the block uses one of each kind"
    }
    dict set cells $fam $key [dict create cell $c pins $pins cdl $cdl]
}
if {![dict size $cells]} { ulx::die "gen_netlist: no cell with a layout in $opt(-cells)" }

# --- connect -----------------------------------------------------------------------------------
# A differential signal is a base name: nets <n> and <n>N.
set insts {}        ;# list of dicts: name cell fam conn(pin->net)
set outputs {}      ;# signal base names driven and not consumed
set consumed {}
set clk CKIN; set data DIN
set first 1
set gen_clocks {}   ;# {inst clocknet srcnet}
foreach fam $family_order {
    if {![dict exists $cells $fam]} continue
    lassign [dict get $rails $fam] - vee - vbias
    set fc [dict get $cells $fam]
    set have [dict keys $fc]
    set divout ""
    if {"div2" in $have} {
        set divout [string toupper $fam]_CKDIV2
        lappend insts [dict create name u_${fam}_div2 fam $fam kind div2 cell [dict get $fc div2 cell] sig [list CK $clk Q $divout]]
        lappend gen_clocks [list u_${fam}_div2 $divout $clk]
        lappend consumed $clk
    }
    if {!$first && $divout ne ""} { set data $divout }
    set d $data
    if {"latch" in $have} {
        set r [string toupper $fam]_RETIMED
        lappend insts [dict create name u_${fam}_latch fam $fam kind latch cell [dict get $fc latch cell] sig [list D $d CK $clk Q $r]]
        lappend consumed $d $clk
        set d $r
    }
    if {"demux2" in $have} {
        set o [string toupper $fam]_DOUT
        lappend insts [dict create name u_${fam}_demux2 fam $fam kind demux2 cell [dict get $fc demux2 cell] sig [list D $d CK $clk Q0 ${o}0 Q1 ${o}1]]
        lappend consumed $d $clk
        set d ${o}0
    }
    set data $d
    foreach key [lsort [lsearch -all -inline $have buf:*]] {
        set c [dict get $fc $key cell]
        set sfx [regsub {^ulx_[a-z]+_} $c ""]
        set src [expr {$divout ne "" ? $divout : $clk}]
        lappend insts [dict create name u_${fam}_$sfx fam $fam kind buf cell $c sig [list D $src Q [string toupper ${fam}_$sfx]]]
        lappend consumed $src
    }
    if {$divout ne ""} { set clk $divout }
    set first 0
}
# driven signals nobody consumes are block outputs
foreach in $insts {
    dict for {p n} [dict get $in sig] {
        if {$p in {Q Q0 Q1} && $n ni $consumed} { lappend outputs $n }
    }
}
set inputs {}
foreach n {CKIN DIN} { if {$n in $consumed} { lappend inputs $n } }

# pin -> net for every instance, rails by family
set power VCC
foreach fam $family_order {
    if {[dict exists $cells $fam]} { lassign [dict get $rails $fam] - vee - vbias; lappend power $vee $vbias }
}
set power [lsort -unique $power]
proc pinmap {in} {
    global rails cells opt
    set fam [dict get $in fam]
    lassign [dict get $rails $fam] - vee - vbias
    set cellpins {}
    dict for {k v} [dict get $cells $fam] { if {[dict get $v cell] eq [dict get $in cell]} { set cellpins [dict get $v pins] } }
    set sig [dict get $in sig]
    set conn {}
    foreach p $cellpins {
        if {$p eq "VCC"} { set n VCC
        } elseif {$p eq "VEE"} { set n $vee
        } elseif {$p eq "VBIAS"} { set n $vbias
        } elseif {[dict exists $sig $p]} { set n [dict get $sig $p]
        } elseif {[string index $p end] eq "N" && [dict exists $sig [string range $p 0 end-1]]} {
            set n [dict get $sig [string range $p 0 end-1]]N
        } else {
            ulx::die "gen_netlist: [dict get $in cell] pin $p has no connection in the block"
        }
        lappend conn $p $n
    }
    foreach p [dict keys $sig] { if {$p ni $cellpins} { ulx::die "gen_netlist: [dict get $in cell] has no pin $p" } }
    return $conn
}
set conns {}
foreach in $insts { lappend conns [dict get $in name] [pinmap $in] }

# The negative twin: the last instance's VBIAS pin wired to its VEE rail (in the CDL only).
# The layout (built from the true netlist) keeps VBIAS on its own track, so LVS must see the mismatch.
set cdl_conns $conns
if {$opt(-twin) eq "vbias_vee"} {
    set nm [dict get [lindex $insts end] name]
    set c [dict get $cdl_conns $nm]
    dict set c VBIAS [dict get $c VEE]
    dict set cdl_conns $nm $c
}

# --- write -------------------------------------------------------------------------------------
file mkdir $opt(-out)
set ports {}
foreach n $power { lappend ports $n }
foreach n $inputs { lappend ports $n ${n}N }
foreach n $outputs { lappend ports $n ${n}N }

set v "// ulx_block -- generated by block/gen_netlist.tcl from [join [lmap i $insts {dict get $i cell}] {, }]\n"
append v "// Rails and bias: [join $power {, }] (inout). Differential signals are pairs <n>/<n>N.\n"
append v "module ulx_block ([join $ports {, }]);\n"
foreach n $power { append v "  inout $n;\n" }
foreach n $inputs { append v "  input $n, ${n}N;\n" }
foreach n $outputs { append v "  output $n, ${n}N;\n" }
set wires {}
foreach {nm c} $conns { dict for {p n} $c { if {$n ni $ports && $n ni $wires} { lappend wires $n } } }
foreach n [lsort $wires] { append v "  wire $n;\n" }
foreach in $insts {
    set nm [dict get $in name]
    append v "  [dict get $in cell] $nm ([join [lmap {p n} [dict get $conns $nm] {string cat . $p ( $n )}] {, }]);\n"
}
append v "endmodule\n"
set fh [open $opt(-out)/ulx_block.v w]; puts -nonewline $fh $v; close $fh

set k "* ulx_block -- generated by block/gen_netlist.tcl: the block's Verilog with the cells' hand CDLs\n"
if {$opt(-twin) ne ""} { append k "* NEGATIVE TWIN $opt(-twin): [dict get [lindex $insts end] name] VBIAS wired to its VEE rail\n" }
set used {}
foreach in $insts { if {[dict get $in cell] ni $used} { lappend used [dict get $in cell] } }
foreach c $used {
    dict for {fam fc} $cells { dict for {kind v} $fc { if {[dict get $v cell] eq $c} {
        # The substrate: inside a cell's hand CDL sub! is a local net (the cell LVS sees one cell on its
        # own substrate). In the block every cell sits in the one p-substrate, so the block's copy of
        # the cell's .SUBCKT line gets sub! as its last pin and the block ties all of them to its sub!.
        set body [regsub -line -nocase "^(\\.SUBCKT\\s+$c\\s+.*)$" [dict get $v cdl] {\1 sub!}]
        append k "\n* ---- cells/$c/$c.cdl (with sub! as a pin, see above)\n$body\n"
    } } }
}
append k "\n.SUBCKT ulx_block [join $ports { }]\n"
foreach in $insts {
    set nm [dict get $in name]
    append k "X$nm [join [dict values [dict get $cdl_conns $nm]] { }] sub! [dict get $in cell]\n"
}
append k ".ENDS ulx_block\n"
set fh [open $opt(-out)/ulx_block.cdl w]; puts -nonewline $fh $k; close $fh

# Constraints: the block clock on CKIN, a divide-by-2 generated clock at each divider output.
# The CKIN period is the fastest clock every cell on CKIN is measured to take at the checked worst
# case (hbt_wcs, 125 C) driving its fan-out of one: the "works" end of its rate bracket in
# reports/rates.csv (a divider's toggle, a demux2's clock). The block is timed at the rate its
# cells are rated for (the env's ULX_CK_PERIOD overrides it, for experiments).
proc ckin_period {insts} {
    set f [expr {[info exists ::env(ULX_RATES)] ? $::env(ULX_RATES) : [file join $ulx::root reports rates.csv]}]
    if {![file readable $f]} { ulx::die "gen_netlist: no rates file $f (make writes it) for the CKIN period" }
    if {[catch {ulx::read_rates $f} rows]} { ulx::die "gen_netlist: $rows" }
    set fmax ""; set why ""
    foreach in $insts {
        if {![dict exists [dict get $in sig] CK] || [dict get [dict get $in sig] CK] ne "CKIN"} continue
        foreach r $rows {
            dict with r {}
            if {$cell eq [dict get $in cell] && $corner eq "hbt_wcs" && $temp_c == 125 && $load eq "fo1" && $works_ghz ne "" && ($fmax eq "" || $works_ghz < $fmax)} {
                set fmax $works_ghz; set why "$cell at hbt_wcs 125 C, fan-out of one"
            }
        }
    }
    if {$fmax eq ""} { ulx::die "gen_netlist: no rate in $f for a cell on CKIN" }
    return [list [format %.1f [expr {ceil(10000.0/$fmax)/10.0}]] $fmax $why]
}
lassign [ckin_period $insts] period fmax why
set s "# ulx_block constraints -- generated by block/gen_netlist.tcl\n"
append s "# CKIN: $fmax GHz, the fastest clock of $why (reports/rates.csv)\n"
append s "set ulx_ck_period \[expr {\[info exists ::env(ULX_CK_PERIOD)\] ? \$::env(ULX_CK_PERIOD) : $period}\]\n"
append s "create_clock -name CKIN -period \$ulx_ck_period \[get_ports CKIN\]\n"
foreach g $gen_clocks {
    lassign $g inst net src
    set srcpin [expr {$src eq "CKIN" ? "\[get_ports CKIN\]" : "\[get_pins [lindex [lsearch -inline -index 1 $gen_clocks $src] 0]/Q\]"}]
    set master [expr {$src eq "CKIN" ? "CKIN" : $src}]
    append s "create_generated_clock -name $net -divide_by 2 -master_clock $master -source $srcpin \[get_pins $inst/Q\]\n"
}
if {"DIN" in $inputs} { append s "set_input_delay 0 -clock CKIN \[get_ports {DIN DINN}\]\n" }
append s "# each block output drives one ULX data input: the largest D input capacitance in the Liberty\n"
append s "set ulx_load 0.0\n"
append s "foreach p \[get_lib_pins -quiet */*/D\] { set c \[get_property \$p capacitance\]; if {\$c > \$ulx_load} { set ulx_load \$c } }\n"
append s "set_load \$ulx_load \[all_outputs\]\n"
append s "set_output_delay 0 -clock CKIN \[get_ports {[join [lmap o $outputs {string cat $o " " ${o}N}] { }]}\]\n"
set fh [open $opt(-out)/ulx_block.sdc w]; puts -nonewline $fh $s; close $fh

# Plan: one row per family, in signal order; ECL rows first.
set p "# generated by block/gen_netlist.tcl: rows (bottom up) of {instance cell}, and the rails\n"
set rows {}
foreach fam {cml ecl} {
    if {![dict exists $cells $fam]} continue
    set r {}
    foreach in $insts { if {[dict get $in fam] eq $fam} { lappend r [list [dict get $in name] [dict get $in cell]] } }
    # signal order: latch, demux2, div2, the buffers
    set ord {}
    foreach kind $kinds { foreach in $insts { if {[dict get $in fam] eq $fam && [dict get $in kind] eq $kind} { lappend ord [list [dict get $in name] [dict get $in cell]] } } }
    lappend rows [list $fam [dict get $rails $fam] $ord]
}
append p "set plan_rows [list $rows]\n"
append p "set plan_power [list $power]\n"
append p "set plan_inputs [list $inputs]\n"
append p "set plan_outputs [list $outputs]\n"
append p "set plan_skipped [list $skipped]\n"
set fh [open $opt(-out)/plan.tcl w]; puts -nonewline $fh $p; close $fh

foreach s $skipped { puts "gen_netlist: skipped $s" }
puts "gen_netlist: [llength $insts] instances ([join [lmap i $insts {dict get $i cell}] {, }]), ports [join $ports { }] -> $opt(-out)"

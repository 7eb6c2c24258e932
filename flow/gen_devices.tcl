# Magic batch: (re)generate the kit-generator device cells a cell places, into its cell folder.
# env ULX_OUT: folder; env ULX_DEVICES: Tcl list of {name gencell {param value ...}}.
# The sizing loop calls this with new parameters; placement in the parent .mag is untouched.
random seed 12345
cd $env(ULX_OUT)
foreach spec $env(ULX_DEVICES) {
    lassign $spec name gencell params
    load scratch_$name -silent
    box values 0 0 0 0
    magic::gencell $gencell I1 {*}$params
    set g [instance list celldef I1]
    cellname rename $g $name
    load $name
    select top cell
    puts "ULX_DEVICE $name [box values]"
    save $name
    if {[cellname list exists npn13g2_base] ne "0"} { load npn13g2_base; save npn13g2_base }
}
quit -noprompt

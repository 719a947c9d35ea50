# draws lift_geomean, lift_output and lift_biquad, then writes the .mag files and the GDS
# run from build/layout under the kit's magicrc

random seed 7
set here [file dirname [file normalize [info script]]]
source $here/wiring.tcl
source $here/lift_geomean.tcl
source $here/lift_output.tcl
source $here/lift_biquad_top.tcl

foreach cellname {lift_geomean lift_output lift_biquad} {
    load $cellname
    select top cell
    gds write $cellname.gds
}
quit -noprompt

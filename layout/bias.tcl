# etfuse bias block: mirror array, cascodes and the small devices, drawn from the kit's device generators

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out
cd $out
drc off
snap internal

source [file join $root layout lib.tcl]

set top bias
load $top

# ---------------------------------------------------------------------------------------------
# Rows from the top: the mirror array, channel A (drain nodes and outputs), the cascode row with
# the small PMOS, channel B (gates), the NMOS row and channel C (NMOS sources and drains). Every
# channel track is a horizontal Metal3 line at its own height; terminals reach it on Metal2 and
# nets that span channels go down Metal4 risers.

set y_array 0.0
set y_vdd_array 1.5
set y_units -5.5
array set y_a {ncom -6.1 nref -6.7 vss -7.3 pbias -7.9 vdd -8.5 nbias -9.1 vtail -9.7}
set y_cascode -15.0
array set y_b {vss -21.7 imode0 -22.3 imode0b -22.9 imode1b -23.5 pdb -24.7 pd -25.3
               pbias -25.9 vtail -26.5 nbias -27.1}
set y_nmos -31.0
array set y_c {pbias -34.0 swmid -34.6 ibias -35.2 nbias -35.8 nbsrc -36.4 ntsrc -37.0 vtail -37.6
               vss -38.2}

# risers, supply spines and the cell's left and right edges
array set riser_x {pbias -2.0 nbias -3.0 vtail 11.5}
set x_vdd -46.0
set x_vss -49.0
set x_left -52.0
set x_right 47.0
set to_vdd [expr {$x_vdd - 0.6}]
set to_vss [expr {$x_vss - 0.6}]

proc pins_add {net pin} { lappend ::pins($net) $pin }

# ---------------------------------------------------------------------------------------------
# Mirror array: one 16-finger PMOS, 4u/4u a finger, in the order
#   dummy f2 f2 r0 r0 f0 f0 d d f1 f1 r1 r1 f3 f3 dummy
# so that r0+r1, f0+f1, f2+f3 and the diode share the array's centre. Each unit's two fingers
# share its drain strip and neighbouring units share their vdd strips; the gates are contacted
# on top only, which leaves the bottom free for the drains to leave downwards.

set unit_strips {f2 2 r0 4 f0 6 d 8 f1 10 r1 12 f3 14}
mos XMA pmos 0 $y_array 4 4 16 topc 1 botc 0
tie_dummy XMA 0 0
tie_dummy XMA 15 16
foreach j {0 1 3 5 7 9 11 13 15 16} { lappend vdd_array [strip XMA $j] }
foreach {unit j} $unit_strips {
    set unit_x($unit) [lindex [strip XMA $j] 0]
    set unit_pin($unit) [strip XMA $j]
}
set gates {}
for {set i 1} {$i <= 14} {incr i} {
    lassign [gate XMA $i] xg yg
    via2 $xg $yg
    lappend gates $xg
}
set y_gate $yg
track $y_gate [concat $gates $riser_x(pbias) $x_left]
label_on pbias metal3 $x_left $y_gate $x_left $y_gate
net $y_vdd_array $vdd_array $to_vdd

# ---------------------------------------------------------------------------------------------
# Cascode row: each unit's cascode has its source strip right under the unit's drain strip, and
# a steered unit's second cascode (to the dump) sits 2 um to its right. Gates leave downwards.

# unit, output cascode and its drain net and gate, dump cascode and its gate
set cascodes {
    d  XMdc  pbias vss     {}    {}
    r0 XMr0c nref  vss     {}    {}
    r1 XMr1c nref  vss     {}    {}
    f0 XMf0c ncom  vss     {}    {}
    f1 XMf1c ncom  imode0  XMf1d imode0b
    f2 XMf2c ncom  imode1b {}    {}
    f3 XMf3c ncom  imode1b {}    {}
}
foreach {unit out drain gate dump dump_gate} $cascodes {
    set x $unit_x($unit)
    mos $out pmos [expr {$x - 0.44}] $y_cascode 8 0.5 1 topc 0 botc 1 viagate 0
    pins_add $drain [strip $out 0]
    set unit_net($unit) [list $unit_pin($unit) [strip $out 1]]
    pins_add gate_$gate [gate_pin $out -1]
    if {$dump ne ""} {
        mos $dump pmos [expr {$x + 2.44}] $y_cascode 8 0.5 1 topc 0 botc 1 viagate 0
        lappend unit_net($unit) [strip $dump 0]
        pins_add vss [strip $dump 1]
        pins_add gate_$dump_gate [gate_pin $dump -1]
    }
}

# small PMOS in the gaps of the cascode row and beyond its ends: name x w l, strip nets, gate net
set small_pmos {
    XMb   -33.0  2 4    {vdd nbias}  pbias
    XMtd   32.0  5 2    {vdd vtail}  vtail
    XMpu1 -13.14 1 0.13 {vdd pbias}  pdb
    XMpu2  13.14 1 0.13 {vdd vtail}  pdb
}
foreach {name x w l nets gate} $small_pmos {
    mos $name pmos $x $y_cascode $w $l 1 topc 0 botc 1 viagate 0
    foreach j {0 1} n $nets { pins_add $n [sd_pin $name $j 1] }
    pins_add gate_$gate [gate_pin $name -1]
}

# n-well ring round the array and the cascode row, tapped where the vdd tracks cross it
set ring_left -42.0
set ring_right 42.0
ring n $ring_left -20.5 $ring_right 6.0

# channel A
# an unsteered unit's drain runs straight down on Metal2 into its cascode's source
foreach {unit j} $unit_strips {
    if {[llength $unit_net($unit)] == 2} {
        lassign $unit_net($unit) upper lower
        rect metal2 [expr {[lindex $upper 0] - 0.1}] [lindex $upper 1] [expr {[lindex $upper 0] + 0.1}] [lindex $lower 1]
    } else {
        net $y_units $unit_net($unit)
    }
}
net $y_a(ncom) $pins(ncom) $x_right
net $y_a(nref) $pins(nref) $x_right
net $y_a(vss) $pins(vss) $to_vss
net $y_a(pbias) $pins(pbias) $riser_x(pbias)
net $y_a(vdd) $pins(vdd) $to_vdd
net $y_a(nbias) $pins(nbias) $riser_x(nbias)
net $y_a(vtail) $pins(vtail) $riser_x(vtail)
foreach y [list $y_vdd_array $y_a(vdd)] { ring_tap $ring_left $y }
label_on ncom metal3 $x_right $y_a(ncom) $x_right $y_a(ncom)
label_on nref metal3 $x_right $y_a(nref) $x_right $y_a(nref)

# ---------------------------------------------------------------------------------------------
# NMOS row: gates up into channel B, sources and drains down into channel C

set nmos_row {
    XMsw2 -16.0 4 0.13 {swmid ibias}  pdb
    XMsw  -14.0 4 0.13 {pbias swmid}  pdb
    XMnbs -11.0 1 0.13 {nbsrc vss}    pdb
    XMnb   -6.0 4 4    {nbsrc nbias}  nbias
    XMpn   -2.0 1 0.13 {nbias vss}    pd
    XMnt    3.0 4 4    {vtail ntsrc}  nbias
    XMnts   7.0 1 0.13 {ntsrc vss}    pdb
}
foreach {name x w l nets gate} $nmos_row {
    mos $name nmos $x $y_nmos $w $l 1 topc 1 botc 0 viagate 0
    foreach j {0 1} n $nets { lappend nmos_pins($n) [sd_pin $name $j -1] }
    pins_add gate_$gate [gate_pin $name 1]
}
set pring_left -19.5
set pring_right 10.5
ring p $pring_left $y_c(vss) $pring_right -27.7

# channel B
net $y_b(vss) $pins(gate_vss) $to_vss
foreach name {imode0 imode0b imode1b pdb pd} {
    net $y_b($name) $pins(gate_$name) $x_left
    label_on $name metal3 $x_left $y_b($name) $x_left $y_b($name)
}
net $y_b(pbias) $pins(gate_pbias) $riser_x(pbias)
net $y_b(vtail) $pins(gate_vtail) [list $riser_x(vtail) $x_left]
label_on vtail metal3 $x_left $y_b(vtail) $x_left $y_b(vtail)
net $y_b(nbias) $pins(gate_nbias) $riser_x(nbias)

# channel C
net $y_c(pbias) $nmos_pins(pbias) $riser_x(pbias)
net $y_c(swmid) $nmos_pins(swmid)
net $y_c(ibias) $nmos_pins(ibias) $x_left
label_on ibias metal3 $x_left $y_c(ibias) $x_left $y_c(ibias)
net $y_c(nbias) $nmos_pins(nbias) $riser_x(nbias)
net $y_c(nbsrc) $nmos_pins(nbsrc)
net $y_c(ntsrc) $nmos_pins(ntsrc)
net $y_c(vtail) $nmos_pins(vtail) $riser_x(vtail)
net $y_c(vss) $nmos_pins(vss) [list $pring_left $pring_right $to_vss]
foreach x [list $pring_left $pring_right] { ring_tap $x $y_c(vss) }

# ---------------------------------------------------------------------------------------------
# risers and supply spines, which run the full height so that the supplies reach both edges

riser $riser_x(pbias) [list $y_gate $y_a(pbias) $y_b(pbias) $y_c(pbias)]
riser $riser_x(nbias) [list $y_a(nbias) $y_b(nbias) $y_c(nbias)]
riser $riser_x(vtail) [list $y_a(vtail) $y_b(vtail) $y_c(vtail)]

set y_top 7.0
set y_bottom -39.0
foreach {name x ys} [list vdd $x_vdd [list $y_vdd_array $y_a(vdd)] \
                          vss $x_vss [list $y_a(vss) $y_b(vss) $y_c(vss)]] {
    foreach y $ys { foreach dx {-0.6 0 0.6} { via3 [expr {$x + $dx}] $y } }
    rect metal4 [expr {$x - 1.0}] $y_bottom [expr {$x + 1.0}] $y_top
    label_on $name metal4 $x [expr {($y_top + $y_bottom) / 2.0}] $x [expr {($y_top + $y_bottom) / 2.0}]
}

gds write bias
lef write bias
puts "bias: wrote [file join [pwd] bias.gds] and bias.lef"
quit -noprompt

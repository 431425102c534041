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
# Rows from the top: the mirror array under its vdd plate, the precharge delay device, channel A
# (drain nodes and outputs), the cascode row with the small PMOS, channel B (gates), the NMOS
# row with the precharge devices at its right and channel C (NMOS sources and drains). Every
# channel track is a horizontal Metal3 line at its own height; terminals reach it on Metal2 and
# nets that span channels go down Metal4 risers. The precharge nets reuse the heights of tracks
# that end further left.

set y_array 0.0
set y_delay -3.6
set y_delay_ends -4.6
set y_units -5.5
array set y_a {ncom -6.1 nref -6.7 vss -7.3 pbias -7.9 vdd -8.5 nbias -9.1 vtail -9.7}
set y_cascode -15.0
array set y_b {vss -21.7 imode0 -22.3 imode0b -22.9 imode1b -23.5 pdb -24.7 pd -25.3
               pbias -25.9 delayed -25.9 vtail -26.5 nbias -27.1 precharge -27.1}
set y_nmos -31.0
array set y_c {pbias -34.0 swmid -34.6 replica -34.6 ibias -35.2 pd -35.2 nbias -35.8
               precharge -35.8 nbsrc -36.4 ntsrc -37.0 vdd -37.0 vtail -37.6 vss -38.2}

# risers, supply spines, the cell's left and right edges and the pins' vias just inside them
array set riser_x {pbias -2.0 nbias -3.0 vtail 11.5 pd 12.3 pdb 14.8 delayed 24.38
                   precharge 31.4 vdd 33.8}
set x_vdd -46.0
set x_vss -49.0
set x_left -52.0
set x_right 47.0
set x_pin_left [expr {$x_left + 0.6}]
set x_pin_right [expr {$x_right - 0.6}]
set to_vdd [expr {$x_vdd - 0.6}]
set to_vss [expr {$x_vss - 0.6}]
set y_top 7.0
set y_bottom -39.0

proc pins_add {net pin} { lappend ::pins($net) $pin }

# Pin on a short Metal2 stub at the left (side -1) or right (side 1) edge, on a via to the end of
# its Metal3 track, so that the LEF pin is the stub alone and never the track.
proc edge_pin {name y side class use} {
    if {$side < 0} {
        set xv $::x_pin_left
        set xe [expr {$::x_left - 0.15}]
    } else {
        set xv $::x_pin_right
        set xe [expr {$::x_right + 0.15}]
    }
    via2 $xv $y
    rect metal2 $xe [expr {$y - 0.145}] [expr {$xv - $side * 0.1}] [expr {$y + 0.145}]
    set xl [expr {$xe - $side * 0.3}]
    box values [grid [expr {min($xe, $xl)}]] [grid [expr {$y - 0.145}]] \
        [grid [expr {max($xe, $xl)}]] [grid [expr {$y + 0.145}]]
    label $name c metal2
    port make
    port class $class
    port use $use
}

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
foreach j {0 1 3 5 7 9 11 13 15 16} { lappend vdd_strips [strip XMA $j] }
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
track $y_gate [concat $gates $riser_x(pbias) $x_pin_left]
edge_pin pbias $y_gate -1 output analog

# The units' sources take vdd from one Metal3 plate over the array, five vias on each vdd strip,
# fed at the array's centre by a Metal4 strap, so that the wiring is the same either side of the
# centre and the wire drop between branches stays far below the matching.
set plate_left [expr {[lindex [strip XMA 0] 0] - 0.15}]
set plate_right [expr {[lindex [strip XMA 16] 0] + 0.15}]
rect metal3 $plate_left -1.75 $plate_right 1.45
foreach strip $vdd_strips {
    foreach y {-1.5 -0.85 -0.2 0.45 1.1} { via2 [lindex $strip 0] $y }
}
set y_bar0 4.6
set y_bar1 6.2
rect metal4 -0.75 -1.65 0.75 $y_bar1
foreach x {-0.4 0.4} { foreach y {-1.3 -0.6 0.1 0.8} { via3 $x $y } }
rect metal4 [expr {$x_vdd - 1.0}] $y_bar0 0.75 $y_bar1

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

# Precharge delay resistor: a 10 um PMOS between the array and channel A, clear of the drain
# lines. Its gate goes to the vss track and each end to a riser: pdb at the left, delayed at the
# right. The gate contact covers the middle half of the gate only, which keeps it clear of the
# end contacts.
mos XMqd pmos 19.5 $y_delay 0.15 10 1 topc 0 botc 1 viagate 0 polycov 50
lassign [gate XMqd 0] xg yg
via1 $xg $yg
pins_add vss [list $xg $yg]
foreach j {0 1} net {pdb delayed} {
    lassign [sd_pin XMqd $j 1] xs ys
    rect metal2 [expr {$xs - 0.1}] [expr {$y_delay_ends - 0.145}] [expr {$xs + 0.1}] $ys
    via2 $xs $y_delay_ends
    track $y_delay_ends [list $xs $riser_x($net)]
}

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
net $y_a(ncom) $pins(ncom) $x_pin_right
net $y_a(nref) $pins(nref) $x_pin_right
net $y_a(vss) $pins(vss) $to_vss
net $y_a(pbias) $pins(pbias) $riser_x(pbias)
net $y_a(vdd) $pins(vdd) [list $to_vdd $riser_x(vdd) $ring_right]
net $y_a(nbias) $pins(nbias) $riser_x(nbias)
net $y_a(vtail) $pins(vtail) $riser_x(vtail)
foreach x [list $ring_left $ring_right] { ring_tap $x $y_a(vdd) }
edge_pin ncom $y_a(ncom) 1 output analog
edge_pin nref $y_a(nref) 1 output analog

# ---------------------------------------------------------------------------------------------
# NMOS row: gates up into channel B, sources and drains down into channel C. The precharge
# inverter, switch, sink and delay capacitor sit right of the bias devices in a ring of their own.

set nmos_row {
    XMsw2 -16.0 2 0.13 {swmid ibias}  pdb
    XMsw  -14.0 2 0.13 {pbias swmid}  pdb
    XMnbs -11.0 1 0.13 {nbsrc vss}    pdb
    XMnb   -6.0 4 4    {nbsrc nbias}  nbias
    XMpn   -2.0 1 0.13 {nbias vss}    pd
    XMnt    3.0 4 4    {vtail ntsrc}  nbias
    XMnts   7.0 1 0.13 {ntsrc vss}    pdb
    XMqn   15.0 1 0.13 {precharge pd} delayed
    XMqs   17.0 4 0.13 {pbias replica} precharge
    XMqk   21.5 2.2 4  {replica pd}   precharge
    XMqc   27.3 3 4    {pd pd}        delayed
}
foreach {name x w l nets gate} $nmos_row {
    mos $name nmos $x $y_nmos $w $l 1 topc 1 botc 0 viagate 0
    foreach j {0 1} n $nets { lappend nmos_pins($n) [sd_pin $name $j -1] }
    pins_add gate_$gate [gate_pin $name 1]
}
set pring_left -19.5
set pring_right 10.5
ring p $pring_left $y_c(vss) $pring_right -27.7
set qring_left 13.0
set qring_right 30.5
ring p $qring_left $y_c(vss) $qring_right -27.7

# Precharge replica and the inverter's PMOS, in an n-well ring of their own at the right. The
# replica's four gates are joined over it and to a drain strip, so that it is a diode.
set y_island -31.5
set island_left 32.8
set island_right 45.6
ring n $island_left -37.6 $island_right -28.2
mos XMqr pmos 38.0 $y_island 2.5 1 4 topc 1 botc 0 viagate 0
foreach j {0 2 4} { lappend nmos_pins(vdd) [sd_pin XMqr $j -1] }
foreach j {1 3} { lappend nmos_pins(replica) [sd_pin XMqr $j -1] }
set y_join [expr {$y_island + 1.5}]
for {set i 0} {$i < 4} {incr i} {
    set xg [lindex [gate XMqr $i] 0]
    via1 $xg $y_join
    lappend replica_gates $xg
}
rect metal2 [expr {[lindex $replica_gates 0] - 0.1}] [expr {$y_join - 0.15}] \
    [expr {[lindex $replica_gates end] + 0.1}] [expr {$y_join + 0.15}]
set xd [lindex [strip XMqr 1] 0]
rect metal2 [expr {$xd - 0.1}] [expr {$y_island + 1.125}] [expr {$xd + 0.1}] $y_join
mos XMqp pmos 43.5 $y_island 0.3 0.13 1 topc 1 botc 0 viagate 0
lappend nmos_pins(vdd) [sd_pin XMqp 0 -1]
lappend nmos_pins(precharge) [sd_pin XMqp 1 -1]
pins_add gate_delayed [gate_pin XMqp 1]

# channel B
net $y_b(vss) $pins(gate_vss) $to_vss
foreach name {imode0 imode0b imode1b} {
    net $y_b($name) $pins(gate_$name) $x_pin_left
    edge_pin $name $y_b($name) -1 input signal
}
net $y_b(pdb) $pins(gate_pdb) [list $x_pin_left $riser_x(pdb)]
edge_pin pdb $y_b(pdb) -1 input signal
net $y_b(pd) $pins(gate_pd) [list $x_pin_left $riser_x(pd)]
edge_pin pd $y_b(pd) -1 input signal
net $y_b(pbias) $pins(gate_pbias) $riser_x(pbias)
net $y_b(vtail) $pins(gate_vtail) [list $riser_x(vtail) $x_pin_left]
edge_pin vtail $y_b(vtail) -1 output analog
net $y_b(nbias) $pins(gate_nbias) $riser_x(nbias)
net $y_b(delayed) $pins(gate_delayed) $riser_x(delayed)
net $y_b(precharge) $pins(gate_precharge) $riser_x(precharge)

# channel C
net $y_c(pbias) $nmos_pins(pbias) $riser_x(pbias)
net $y_c(swmid) $nmos_pins(swmid)
net $y_c(ibias) $nmos_pins(ibias) $x_pin_left
edge_pin ibias $y_c(ibias) -1 input analog
net $y_c(nbias) $nmos_pins(nbias) $riser_x(nbias)
net $y_c(nbsrc) $nmos_pins(nbsrc)
net $y_c(ntsrc) $nmos_pins(ntsrc)
net $y_c(vtail) $nmos_pins(vtail) $riser_x(vtail)
net $y_c(vss) $nmos_pins(vss) [list $pring_left $pring_right $qring_left $qring_right $to_vss]
foreach x [list $pring_left $pring_right $qring_left $qring_right] { ring_tap $x $y_c(vss) }
net $y_c(replica) $nmos_pins(replica)
net $y_c(pd) $nmos_pins(pd) $riser_x(pd)
net $y_c(precharge) $nmos_pins(precharge) $riser_x(precharge)
net $y_c(vdd) $nmos_pins(vdd) [list $island_left $island_right $riser_x(vdd)]
foreach x [list $island_left $island_right] { ring_tap $x $y_c(vdd) }

# ---------------------------------------------------------------------------------------------
# risers and supply spines

riser $riser_x(pbias) [list $y_gate $y_a(pbias) $y_b(pbias) $y_c(pbias)]
riser $riser_x(nbias) [list $y_a(nbias) $y_b(nbias) $y_c(nbias)]
riser $riser_x(vtail) [list $y_a(vtail) $y_b(vtail) $y_c(vtail)]
riser $riser_x(pd) [list $y_b(pd) $y_c(pd)]
riser $riser_x(pdb) [list $y_delay_ends $y_b(pdb)]
riser $riser_x(delayed) [list $y_delay_ends $y_b(delayed)]
riser $riser_x(precharge) [list $y_b(precharge) $y_c(precharge)]
riser $riser_x(vdd) [list $y_a(vdd) $y_c(vdd)]

# vdd from the top left down the spine to channel A and along the bar to the array's strap;
# vss up from the bottom left to the three channels
foreach {x ys y0 y1} [list $x_vdd [list $y_a(vdd)] [expr {$y_a(vdd) - 0.45}] $y_top \
                           $x_vss [list $y_a(vss) $y_b(vss) $y_c(vss)] $y_bottom [expr {$y_a(vss) + 0.3}]] {
    foreach y $ys { foreach dx {-0.6 0 0.6} { via3 [expr {$x + $dx}] $y } }
    rect metal4 [expr {$x - 1.0}] $y0 [expr {$x + 1.0}] $y1
}

# Supply pins: Metal4 stubs from the left edge into the spines' ends. A stub's Magic tile ends at
# the spine's far side, so the pin stays short.
foreach {name x y0 y1 use} [list vdd $x_vdd 6.5 $y_top power vss $x_vss $y_bottom -38.5 ground] {
    rect metal4 [expr {$x_left - 0.15}] $y0 [expr {$x + 1.0}] $y1
    box values [grid [expr {$x_left - 0.15}]] [grid $y0] [grid [expr {$x_left + 0.35}]] [grid $y1]
    label $name c metal4
    port make
    port class inout
    port use $use
}

gds write bias

# Obstructions over the whole block on Metal1 to Metal5: squares of each obstruction layer at the
# left edge and the right corners, where no metal is drawn, stretch every layer's obstruction to
# the cell's edges. They are painted after the GDS is written, which they never reach.
tech unlock *
foreach {x0 y0} [list [expr {$x_left - 0.15}] -14.2 [expr {$x_right - 0.15}] [expr {$y_top - 0.3}] \
                      [expr {$x_right - 0.15}] $y_bottom] {
    foreach layer {obsm1 obsm2 obsm3 obsm4 obsm5} {
        rect $layer $x0 $y0 [expr {$x0 + 0.3}] [expr {$y0 + 0.3}]
    }
}
lef write bias -hide
puts "bias: wrote [file join [pwd] bias.gds] and bias.lef"
quit -noprompt

# etfuse front end: Rref, Rcal and the fuse mux, drawn from the kit's device generators

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out
cd $out
drc off
snap internal

source [file join $root layout lib.tcl]

# ---------------------------------------------------------------------------------------------
# Mux row: nine slots, one an input. Each slot holds a first half on ncom, its copy on nref
# beside it, the shunt and the second half, so ncom and nref run side by side past the same
# devices and tap one device in every slot. Slot 8 is the calibration input, with the dummy
# T-switch of the reference branch in the copy's place. Sources and drains go down to a
# channel of Metal3 tracks, gates up to the gate channel and on up to the top edge.

set slot_pitch 16.5

# tracks under the row, top down
set y_row 0.0
set t_dmid -3.5
set t_mid -4.0
set t_fuse -4.5
set t_rtop -5.0
set t_ncom -6.5
set t_nref -8.0
set t_vss -9.5

# gate channel
set g_sel 3.5
set g_vss 4.0
set g_vdd 4.5

# first half, copy, shunt and second half within a slot (device centres from the slot's left)
set at_first 0.66
set at_copy 2.98
set at_shunt 5.045
set at_second 10.68
set at_sd_shunt 16.315
set at_sd_second 21.95

proc first_half {name x} { mos $name nmos $x $::y_row 4.5 0.13 2 topc 1 botc 0 viagate 0 conn_gates 1 }
proc second_half {name x} { mos $name nmos $x $::y_row 4.5 0.13 16 topc 1 botc 0 viagate 0 conn_gates 1 }
proc shunt {name x} { mos $name nmos $x $::y_row 0.5 0.13 1 topc 1 botc 0 viagate 0 }

# strips of a device on its two nets: even strips first, odd strips second
proc strips {name even odd} {
    global pins
    for {set j 0} {$j <= [dev $name nf]} {incr j} {
        lappend pins([expr {$j % 2 ? $odd : $even}]) [strip $name $j]
    }
}

set top front
load $top

for {set i 0} {$i <= 8} {incr i} {
    set x0 [expr {$i * $slot_pitch}]
    first_half XA$i [expr {$x0 + $at_first}]
    shunt XG$i [expr {$x0 + $at_shunt}]
    second_half XB$i [expr {$x0 + $at_second}]
    if {$i < 8} {
        first_half XL$i [expr {$x0 + $at_copy}]
        set pin fuse$i
    } else {
        first_half XSdA [expr {$x0 + $at_copy}]
        shunt XSdG [expr {$x0 + $at_sd_shunt}]
        second_half XSdB [expr {$x0 + $at_sd_second}]
        set pin rcal
    }
    strips XA$i mid$i ncom
    strips XG$i mid$i vss
    strips XB$i $pin mid$i
    set x_pin($i) [lindex [strip XB$i 8] 0]
    lappend gates(sel$i) [gate_pin XA$i 1] [gate_pin XB$i 1]
    lappend gates(selb$i) [gate_pin XG$i 1]
}
for {set i 0} {$i < 8} {incr i} {
    strips XL$i vss nref
    lappend gates(vss) [gate_pin XL$i 1]
}
strips XSdA dmid nref
strips XSdG dmid vss
strips XSdB rtop dmid
lappend gates(vss) [gate_pin XSdG 1]
lappend gates(vdd) [gate_pin XSdA 1] [gate_pin XSdB 1]
set row_right [expr {8 * $slot_pitch + $at_sd_second + 4.23}]

# ---------------------------------------------------------------------------------------------
# Clamps left of the row, in an n-well on vdd: each a PMOS from its input to vss, gated by the
# other input. Gates go up to short tracks and down again on Metal4 to the other input's track.

set x_clamp_ncom -11.0
set x_clamp_nref -7.0
set x_clamp_gate_ncom -9.0
set x_clamp_gate_nref -5.5
set c_gate_ncom 3.0
set c_gate_nref 3.5
foreach {name x input} [list XCcom $x_clamp_ncom ncom XCref $x_clamp_nref nref] {
    mos $name pmos $x $y_row 2 0.13 1 topc 1 botc 0 viagate 0
    strips $name vss $input
}
net $c_gate_ncom [list [gate_pin XCcom 1]] [list $x_clamp_gate_ncom]
net $c_gate_nref [list [gate_pin XCref 1]] [list $x_clamp_gate_nref]

# ---------------------------------------------------------------------------------------------
# Rref and Rcal: each two series strips of 38.4 um, in the order D A B B A D with A for Rref,
# B for Rcal and a dummy at each end. Both strips of a resistor meet at the far end; the
# near ends carry rtop or rcal and vss, down to the tracks under the row.

set res_l 38.4
set res_pitch 3.5
set res_x0 [expr {$row_right + 7.0}]
box 0 0 0 0
set res_cell [magic::gencell_makecell sg13g2::rppd w 2.5 l $res_l guard 0 bar 0 doports 1]
load $res_cell
set res_far [lindex [label_xy R1] 1]
set res_near [lindex [label_xy R2] 1]
select top cell
lassign [box values] res_bx0 res_by0 res_bx1 res_by1
load $top
set y_res [expr {-1.5 - $res_near}]

set order {XRd1 XRref1 XRcal1 XRcal2 XRref2 XRd2}
set nets {
    XRd1   {vss vss}
    XRref1 {rtop ref_mid}
    XRcal1 {rcal cal_mid}
    XRcal2 {vss cal_mid}
    XRref2 {vss ref_mid}
    XRd2   {vss vss}
}
set k 0
foreach name $order {
    set x [expr {$res_x0 + $k * $res_pitch}]
    box 0 0 0 0
    getcell $res_cell child 0 0 parent [grid $x] [grid $y_res]
    identify $name
    lassign [dict get $nets $name] near far
    lappend res_near_pins($near) [list $x [expr {$y_res + $res_near}]]
    lappend res_far_pins($far) [list $x [expr {$y_res + $res_far}]]
    set res_x($name) $x
    incr k
}
set res_left [expr {$res_x0 + $res_bx0}]
set res_right [expr {$res_x0 + 5 * $res_pitch + $res_bx1}]

# far ends
set y_far [expr {$y_res + $res_far}]
set f_cal [expr {$y_far + 1.0}]
set f_ref [expr {$y_far + 1.5}]
set f_vss [expr {$y_far + 2.5}]
net $f_cal $res_far_pins(cal_mid)
net $f_ref $res_far_pins(ref_mid)

# ---------------------------------------------------------------------------------------------
# Rings and supplies: one ring round the row, one round the array

set ring_left -3.0
set ring_row_right [expr {$row_right + 1.5}]
set ring_row_top 5.5
ring p $ring_left $t_vss $ring_row_right $ring_row_top
set ring_res_left [expr {$res_left - 1.5}]
set ring_res_right [expr {$res_right + 1.5}]
ring p $ring_res_left $t_vss $ring_res_right $f_vss
net $f_vss $res_far_pins(vss) [list $ring_res_left $ring_res_right]
foreach x [list $ring_res_left $ring_res_right] { ring_tap $x $f_vss }

set ring_clamp_left -13.0
set ring_clamp_right -4.8
ring n $ring_clamp_left -2.5 $ring_clamp_right $g_vdd
ring_tap $ring_clamp_right $g_vdd
set x_edge_left [expr {$ring_clamp_left - 1.2}]
set y_top [expr {$f_vss + 1.0}]
set y_bottom [expr {$t_vss - 1.0}]

# ---------------------------------------------------------------------------------------------
# Channel under the row

foreach i {0 1 2 3 4 5 6 7 8} {
    net $t_mid $pins(mid$i)
}
for {set i 0} {$i < 8} {incr i} {
    net $t_fuse $pins(fuse$i)
    # fuse pin straight down from the middle strip of the second half
    set x $x_pin($i)
    rect metal2 [expr {$x - 0.1}] $t_fuse [expr {$x + 0.1}] $y_bottom
    label_on fuse$i metal2 [expr {$x - 0.1}] $y_bottom [expr {$x + 0.1}] [expr {$y_bottom + 0.5}]
}
net $t_dmid $pins(dmid)
net $t_fuse $pins(rcal) [list $res_x(XRcal1)]
stub {*}[lindex $res_near_pins(rcal) 0] $t_fuse
net $t_rtop $pins(rtop) [list $res_x(XRref1)]
stub {*}[lindex $res_near_pins(rtop) 0] $t_rtop

# Both inputs run over the same span, 1.5 um from any other track, since their capacitance
# sets the settling after a select change (shields beside them cost 8 ns at slow_cold).
set x_input_left [expr {$x_clamp_ncom - 0.5}]
set x_input_right [expr {[lindex [strip XSdA 2] 0] + 0.5}]
net $t_ncom $pins(ncom) [list $x_input_left $x_input_right]
net $t_nref $pins(nref) [list $x_input_left $x_input_right]
label_on ncom metal3 $x_input_left $t_ncom $x_input_left $t_ncom
riser $x_clamp_gate_ncom [list $c_gate_ncom $t_nref]
riser $x_clamp_gate_nref [list $c_gate_nref $t_ncom]
label_on nref metal3 $x_input_left $t_nref $x_input_left $t_nref

# vss over the bottom of both rings
set vss_pins $pins(vss)
foreach pin $res_near_pins(vss) { lappend vss_pins $pin }
net $t_vss $vss_pins [list $x_edge_left $ring_res_right]
foreach x [list $ring_left $ring_row_right $ring_res_left $ring_res_right] { ring_tap $x $t_vss }
label_on vss metal3 $x_edge_left $t_vss $x_edge_left $t_vss

# ---------------------------------------------------------------------------------------------
# Gate channel and the pins at the top edge

for {set i 0} {$i <= 8} {incr i} {
    net $g_sel $gates(sel$i)
    lassign [lindex $gates(sel$i) 0] x y
    rect metal2 [expr {$x - 0.1}] $g_sel [expr {$x + 0.1}] $y_top
    label_on sel$i metal2 [expr {$x - 0.1}] [expr {$y_top - 0.5}] [expr {$x + 0.1}] $y_top
    lassign [lindex $gates(selb$i) 0] x y
    rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $y_top
    label_on selb$i metal2 [expr {$x - 0.1}] [expr {$y_top - 0.5}] [expr {$x + 0.1}] $y_top
}
set x_vss_riser [expr {$ring_left + 1.5}]
net $g_vss $gates(vss) [list $x_vss_riser]
riser $x_vss_riser [list $g_vss $t_vss]
net $g_vdd $gates(vdd) [list $ring_clamp_right]
lassign [lindex $gates(vdd) 0] x y
rect metal2 [expr {$x - 0.1}] $g_vdd [expr {$x + 0.1}] $y_top
label_on vdd metal2 [expr {$x - 0.1}] [expr {$y_top - 0.5}] [expr {$x + 0.1}] $y_top

gds write front
lef write front

# Magic's GDS has no EXTBlock over rppd, so it is added here to each resistor cell, 0.18 um
# past its poly. In the top cell it would serve KLayout, but a hierarchical read by Magic would
# then find poly in the resistor cells and no resistors.
exec $env(PYTHON_EXE) -c {
import klayout.db as db
layout = db.Layout()
layout.read("front.gds")
poly = layout.layer(5, 0)
extblock = layout.layer(111, 0)
for cell in layout.each_cell():
    if cell.name.startswith("rppd"):
        cell.shapes(extblock).insert(cell.bbox_per_layer(poly).enlarged(180, 180))
layout.write("front.gds")
}
puts "front: wrote [file join [pwd] front.gds]"
quit -noprompt

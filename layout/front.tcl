# etfuse front end: Rref, Rcal and the fuse mux, drawn from the kit's device generators

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out
cd $out
drc off
snap internal

source [file join $root layout lib.tcl]

# ---------------------------------------------------------------------------------------------
# Floor plan: gates go up to the select pins on the top edge, sources and drains down to the
# channel under the row and on to the fuse pins on the bottom edge. The resistor array sits
# under slot 8, in the middle of the row.

set slot_pitch 8.0
set copy_step 2.32
set at_shunt 1.5
set at_second 3.4

# channel under the row (centre lines)
set y_row 0.0
set y_bar -2.8
set y_exit -3.0
set y_hop -2.7
set y_vss -3.4
set y_nref -4.3
set y_ncom -6.6
set y_jog -7.85
set y_ring_row -8.6

# gate channel and the top edge
set y_sel 3.6
set y_vdd 4.3
set y_ring_top 5.0
set y_top 6.0

# read-path widths: fuse wires, Rcal's run and its return
set w_fuse 1.5
set h_ncom 1.0

# Rref and Rcal strips of 15.36 squares, with the near ends just under the channel. The array's
# ring stands 1.7 um clear of the end strips.
set res_w 3.25
set res_l 49.92
set res_pitch [expr {$res_w + 1.0}]
set res_half [expr {$res_w / 2.0}]
set ring_res_half [expr {2.5 * $res_pitch + $res_half + 1.7}]
set y_near -10.52

# pin stubs on the bottom edge reach past their wire on one side: fuse pins to the right, vss to
# the left
set pin_lip 0.25

# ---------------------------------------------------------------------------------------------
# Drawing helpers of this block

# via area of cuts between two metals, each metal 0.05 past it
proc cuts {via x0 y0 x1 y1} {
    set below [dict get {via1 metal1 via2 metal2 via3 metal3} $via]
    set above [dict get {via1 metal2 via2 metal3 via3 metal4} $via]
    foreach layer [list $below $above] {
        rect $layer [expr {$x0 - 0.05}] [expr {$y0 - 0.05}] [expr {$x1 + 0.05}] [expr {$y1 + 0.05}]
    }
    rect $via $x0 $y0 $x1 $y1
}

# extent of a device's Metal2 strips, bottom and top
proc strip_span {name} {
    set half [expr {$::width($name) / 2.0}]
    set y [expr {[dev $name y] - 0.095}]
    list [expr {$y - $half + 0.03}] [expr {$y + $half - 0.03}]
}

proc strip_x {name j} { lindex [strip $name $j] 0 }

# Metal2 down from strip j to a track at y, on one cut
proc drop {name j y} {
    set x [strip_x $name $j]
    set bottom [lindex [strip_span $name] 0]
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] $bottom
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# a first half's ncom strip: Metal1 out of the device onto ten cuts, Metal2 down to a pad of
# ten cuts on the ncom track
proc drop_ncom {name j} {
    global y_ncom y_exit
    set x [strip_x $name $j]
    set bottom [expr {[lindex [strip_span $name] 0] + 0.04}]
    rect metal1 [expr {$x - 0.13}] [expr {$y_exit + 0.35}] [expr {$x + 0.13}] $bottom
    cuts via1 [expr {$x - 0.92}] [expr {$y_exit - 0.305}] [expr {$x + 0.92}] [expr {$y_exit + 0.305}]
    rect metal2 [expr {$x - 0.1}] [expr {$y_ncom + 0.3}] [expr {$x + 0.1}] $y_exit
    ncom_pad $x
}

proc ncom_pad {x} {
    global y_ncom
    cuts via2 [expr {$x - 0.92}] [expr {$y_ncom - 0.305}] [expr {$x + 0.92}] [expr {$y_ncom + 0.305}]
}

# Metal3 bar over a row of devices, joined to the listed strips by a column of cuts each
proc bar {y0 y1 members} {
    set xs {}
    foreach {name j} $members {
        set x [strip_x $name $j]
        lassign [strip_span $name] bottom top
        # a short strip (the shunt) is carried down to the bar on Metal2
        if {$bottom > $y0} {
            rect metal2 [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] $bottom
            set bottom $y0
        }
        set c0 [expr {max($bottom, $y0) + 0.045}]
        set c1 [expr {min($top, $y1) - 0.045}]
        if {[info exists ::bare($name,$j)]} {
            rect metal2 [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] $y1
            rect via1 [expr {$x - 0.1}] $c0 [expr {$x + 0.1}] $c1
        }
        rect via2 [expr {$x - 0.1}] $c0 [expr {$x + 0.1}] $c1
        lappend xs $x
    }
    rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] $y0 [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] $y1
}

# the even strips of a second half joined on Metal2 under the device; returns the bar's centre
proc comb {name} {
    global y_bar
    set nf [dev $name nf]
    lassign [strip_span $name] bottom top
    set x0 [strip_x $name 0]
    set x1 [strip_x $name $nf]
    for {set j 0} {$j <= $nf} {incr j 2} {
        set x [strip_x $name $j]
        rect metal2 [expr {$x - 0.1}] [expr {$y_bar + 0.2}] [expr {$x + 0.1}] $bottom
    }
    rect metal2 [expr {$x0 - 0.1}] [expr {$y_bar - 0.2}] [expr {$x1 + 0.1}] [expr {$y_bar + 0.2}]
    expr {($x0 + $x1) / 2.0}
}

# a bare strip carried down on Metal1 to one cut under the device, then on Metal2 to a track at y
proc drop_bare {name j y} {
    global y_hop
    set x [strip_x $name $j]
    set bottom [expr {[lindex [strip_span $name] 0] + 0.04}]
    rect metal1 [expr {$x - 0.13}] $y_hop [expr {$x + 0.13}] $bottom
    via1 $x $y_hop
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] $y_hop
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# gate of a copy or of Sd's shunt tied to its own vss strip j, on Metal2 above the device
proc gate_to_strip {name j} {
    lassign [gate_pin $name 1] xg yg
    set xs [strip_x $name $j]
    lassign [strip_span $name] bottom top
    if {[info exists ::bare($name,$j)]} {
        set top [expr {$top - 0.35}]
        via1 $xs [expr {$top + 0.15}]
    }
    rect metal2 [expr {$xs - 0.1}] $top [expr {$xs + 0.1}] [expr {$yg + 0.15}]
    rect metal2 [expr {min($xs, $xg) - 0.1}] [expr {$yg - 0.15}] [expr {max($xs, $xg) + 0.1}] [expr {$yg + 0.15}]
}

# Metal2 riser from a gate pad up to y, with a cut onto a Metal3 track there
proc gate_riser {pad y} {
    lassign $pad x yp
    rect metal2 [expr {$x - 0.1}] $yp [expr {$x + 0.1}] [expr {$y + 0.15}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# A pin is a label on a stub at the block edge. lef write -hide grows the label's box for as long
# as metal of the same net covers it, so a stub must be wider than its wire (on one side at
# least), or the LEF pin runs up the whole wire.
proc pin {name layer x0 y0 x1 y1 class use} {
    rect $layer $x0 $y0 $x1 $y1
    box values [grid $x0] [grid $y0] [grid $x1] [grid $y1]
    label $name c $layer
    port make
    port class $class
    port use $use
}

proc pin_top {name x width class use} {
    global y_top
    pin $name metal2 [expr {$x - $width / 2.0}] [expr {$y_top - 0.5}] [expr {$x + $width / 2.0}] $y_top $class $use
}

# Rcal's and Rref's runs from their second halves: down, along y_jog where the strip is not
# under the comb, and down onto the strip's near end
proc run {x_from x_to width} {
    global y_bar y_jog y_head_top
    set h [expr {$width / 2.0}]
    if {abs($x_from - $x_to) < 0.01} {
        rect metal2 [expr {$x_from - $h}] $y_head_top [expr {$x_from + $h}] $y_bar
        return
    }
    rect metal2 [expr {$x_from - $h}] [expr {$y_jog - 0.2}] [expr {$x_from + $h}] $y_bar
    rect metal2 [expr {min($x_from, $x_to) - $h}] [expr {$y_jog - 0.2}] [expr {max($x_from, $x_to) + $h}] \
        [expr {$y_jog + 0.2}]
    rect metal2 [expr {$x_to - $h}] $y_head_top [expr {$x_to + $h}] [expr {$y_jog + 0.2}]
}

proc device {name model x w nf args} {
    set ::width($name) $w
    mos $name $model $x $::y_row $w 0.13 $nf topc 1 botc 0 viagate 0 {*}$args
}

# A first half is drawn without the generator's Metal2 and vias on its strips. Over the device
# they would couple ncom to the midpoint strips beside it, and a deselected slot holds its
# midpoint at vss, so that coupling loads ncom. The strips are reached from below (ncom) and
# from the midpoint bar.
proc first_half {name x} {
    device $name nmos $x 4.5 2 conn_gates 1 viadrn 0 viasrc 0
    set ::bare($name,0) 1
    set ::bare($name,2) 1
}
# The copies are drawn bare as well: the generator's Metal2 over their strips put 12 fF
# on nref, a third of a nanosecond of front_settle at slow_cold.
proc copy_half {name x} {
    device $name nmos $x 4.5 2 conn_gates 1 viadrn 0 viasrc 0
    foreach j {0 1 2} { set ::bare($name,$j) 1 }
}
proc second_half {name x} { device $name nmos $x 4.5 4 conn_gates 1 }
proc shunt {name x} { device $name nmos $x 0.5 1 }

set top front
load $top

# ---------------------------------------------------------------------------------------------
# Mux row
#
# Each slot is, left to right, the copy on nref, the first half, the shunt and the second half,
# and every slot is drawn alike, so that their own wiring cancels between a fuse's path and
# Rcal's. Calibration moves a fuse's threshold by the wire of Rcal's path less that of the
# fuse's, both from the ncom pin, so slot 8 sits in the middle of the row, where ncom is
# sensed. It holds Sd's first half in the copy's place, with Sd's shunt and second half to its
# left, and its first half is at x = 0.

# Slots 3 and 4 stand clear of the resistor array's ring and return, which are wider than slot 8.
# The array is centred half a pitch right of XB8, so that Rcal's near strip is under it.
set x_first(8) 0.0
set x_res [expr {$x_first(8) + $at_second + $res_pitch / 2.0}]
for {set i 0} {$i < 4} {incr i} {
    set x_first($i) [expr {$x_res - $ring_res_half - 5.95 - (3 - $i) * $slot_pitch}]
}
for {set i 4} {$i < 8} {incr i} {
    set x_first($i) [expr {$x_res + $ring_res_half - 1.5 + ($i - 4) * $slot_pitch}]
}

for {set i 0} {$i <= 8} {incr i} {
    set x $x_first($i)
    first_half XA$i $x
    shunt XG$i [expr {$x + $at_shunt}]
    second_half XB$i [expr {$x + $at_second}]
    if {$i < 8} {
        copy_half XL$i [expr {$x - $copy_step}]
    } else {
        copy_half XSdA [expr {$x - $copy_step}]
    }
}
set x_sd_shunt [expr {$x_first(8) - 3.685}]
set x_sd_second [expr {$x_first(8) - 6.26}]
shunt XSdG $x_sd_shunt
second_half XSdB $x_sd_second

# midpoints on a Metal3 bar over each slot
for {set i 0} {$i <= 8} {incr i} {
    bar -1.0 1.0 [list XA$i 0 XA$i 2 XG$i 0 XB$i 1 XB$i 3]
}
bar -1.0 1.0 {XSdB 1 XSdB 3 XSdG 0 XSdA 0 XSdA 2}

# first halves to the ncom track, copies to nref and vss, shunts to vss
for {set i 0} {$i <= 8} {incr i} {
    drop_ncom XA$i 1
    drop XG$i 1 $y_vss
    if {$i < 8} {
        drop_bare XL$i 1 $y_nref
        drop_bare XL$i 0 $y_vss
        drop_bare XL$i 2 $y_vss
        gate_to_strip XL$i 0
    }
}
drop_bare XSdA 1 $y_nref
drop XSdG 1 $y_vss
gate_to_strip XSdG 1

# second halves: fuse wires straight down, Rcal's and Rref's runs to the array
for {set i 0} {$i <= 8} {incr i} {
    set x_fuse($i) [comb XB$i]
}
set x_rtop [comb XSdB]

# ---------------------------------------------------------------------------------------------
# Clamps in the gap right of slot 8, in an n-well ring on vdd: each a PMOS from its input to
# vss with its gate on vss.

set x_clamp_ncom 7.5
set x_clamp_nref 9.5
device XCcom pmos $x_clamp_ncom 2 1
device XCref pmos $x_clamp_nref 2 1
drop XCcom 0 $y_vss
drop XCref 0 $y_vss
drop XCcom 1 $y_ncom
drop XCref 1 $y_nref
set x_well_left 6.2
set x_well_right 10.8
ring n $x_well_left -2.6 $x_well_right $y_sel
gate_to_strip XCcom 0
gate_to_strip XCref 0

# ---------------------------------------------------------------------------------------------
# Rref and Rcal: each two series strips, in the order D A B B A D with A for Rref,
# B for Rcal and a dummy at each end. The near ends face the row, with Rcal's near strip under
# XB8, and the far ends are joined at the bottom of the array, so Rcal's return runs down
# beside the array to the vss pin much as a fuse wire runs down to its pin.

box 0 0 0 0
set res_cell [magic::gencell_makecell sg13g2::rppd w $res_w l $res_l guard 0 bar 0 doports 1]
load $res_cell
set res_near [lindex [label_xy R1] 1]
set res_far [lindex [label_xy R2] 1]
load $top
set y_res [expr {$y_near - $res_near}]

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
    set x [expr {$x_res + ($k - 2.5) * $res_pitch}]
    box 0 0 0 0
    getcell $res_cell child 0 0 parent [grid $x] [grid $y_res]
    identify $name
    lassign [dict get $nets $name] near far
    lappend near_x($near) $x
    lappend far_x($far) $x
    set res_x($name) $x
    incr k
}
set y_far [expr {$y_res + $res_far}]
set ring_res_left [expr {$x_res - $ring_res_half}]
set ring_res_right [expr {$x_res + $ring_res_half}]
set y_ring_res [expr {$y_far - 2.02}]
set y_bottom [expr {$y_ring_res - 0.7}]

# Each near end gets two rows of cuts above the generator's one, since the near ends of both
# Rcal strips are on its read path.
set y_head_top [expr {$y_near + 1.16}]
foreach name $order {
    set x $res_x($name)
    rect metal1 [expr {$x - $res_half + 0.02}] [expr {$y_near - 0.185}] [expr {$x + $res_half - 0.02}] $y_head_top
    rect metal2 [expr {$x - $res_half + 0.07}] [expr {$y_near - 0.225}] [expr {$x + $res_half - 0.07}] $y_head_top
    rect via1 [expr {$x - $res_half + 0.12}] [expr {$y_near + 0.28}] [expr {$x + $res_half - 0.12}] \
        [expr {$y_head_top - 0.05}]
}

# far ends: Rcal's strips side by side on Metal1 and Metal2, Rref's over them on Metal3
foreach {net} {cal_mid ref_mid} {
    set x0 [expr {[tcl::mathfunc::min {*}$far_x($net)] - $res_half + 0.07}]
    set x1 [expr {[tcl::mathfunc::max {*}$far_x($net)] + $res_half - 0.07}]
    if {$net eq "cal_mid"} {
        rect metal1 [expr {$x0 - 0.05}] [expr {$y_far - 1.12}] [expr {$x1 + 0.05}] [expr {$y_far + 0.185}]
        rect metal2 $x0 [expr {$y_far - 0.145}] $x1 [expr {$y_far + 0.145}]
    } else {
        foreach x $far_x($net) {
            cuts via2 [expr {$x - $res_half + 0.12}] [expr {$y_far - 0.1}] [expr {$x + $res_half - 0.12}] \
                [expr {$y_far + 0.1}]
        }
        rect metal3 $x0 [expr {$y_far - 0.15}] $x1 [expr {$y_far + 0.15}]
    }
}

run $x_fuse(8) $res_x(XRcal1) $w_fuse
run $x_rtop $res_x(XRref1) 0.5

# The vss near ends at the right end of the array share a Metal2 bar onto the return, which
# runs down the array's right side to the vss pin. The leftmost strip goes to the ring on
# Metal1 with the dummies' other ends, and any other vss near end is jumped over on Metal3.
set x_return $ring_res_right
set k [llength $order]
while {$k > 0 && [lindex [dict get $nets [lindex $order [expr {$k - 1}]]] 0] eq "vss"} { incr k -1 }
set x_bar [expr {$res_x([lindex $order $k]) - $res_half + 0.07}]
rect metal2 $x_bar [expr {$y_near - 0.225}] [expr {$x_return + $w_fuse / 2.0}] $y_head_top
rect metal2 [expr {$x_return - $w_fuse / 2.0}] [expr {$y_bottom + 0.5}] [expr {$x_return + $w_fuse / 2.0}] $y_head_top
pin vss metal2 [expr {$x_return - $w_fuse / 2.0 - $pin_lip}] $y_bottom [expr {$x_return + $w_fuse / 2.0}] \
    [expr {$y_bottom + 0.5}] inout ground
set y_jump [expr {$y_near + 0.7}]
for {set j 1} {$j < $k} {incr j} {
    set name [lindex $order $j]
    if {[lindex [dict get $nets $name] 0] ne "vss"} continue
    set x $res_x($name)
    cuts via2 [expr {$x - 0.5}] [expr {$y_jump - 0.1}] [expr {$x + 0.5}] [expr {$y_jump + 0.1}]
    cuts via2 [expr {$x_bar + 0.1}] [expr {$y_jump - 0.1}] [expr {$x_bar + 1.1}] [expr {$y_jump + 0.1}]
    rect metal3 [expr {$x - 0.55}] [expr {$y_jump - 0.15}] [expr {$x_bar + 1.15}] [expr {$y_jump + 0.15}]
}

# dummies' other ends to the ring
foreach name {XRd1 XRd2} {
    set x $res_x($name)
    set ring [expr {$x < $x_res ? $ring_res_left : $ring_res_right}]
    foreach y [list $y_near $y_far] {
        rect metal1 [expr {min($x, $ring)}] [expr {$y - 0.145}] [expr {max($x, $ring)}] [expr {$y + 0.145}]
    }
}

# ---------------------------------------------------------------------------------------------
# Rings: one round the row and its channel, one round the array, sharing a side

set x_row_left [expr {$x_first(0) - $copy_step - 0.66 - 1.5}]
set x_row_right [expr {$x_first(7) + $at_second + 1.17 + 1.5}]
ring p $x_row_left $y_ring_row $x_row_right $y_ring_top
ring p $ring_res_left $y_ring_res $ring_res_right $y_ring_row
foreach x [list $x_row_left $x_row_right] { ring_tap $x $y_vss }

# the return rides on the array ring's right side, joined to it along its length
for {set y [expr {$y_ring_res + 0.3}]} {$y < $y_ring_row - 1.0} {set y [expr {$y + 3.0}]} {
    cuts via1 [expr {$x_return - 0.1}] $y [expr {$x_return + 0.1}] [expr {$y + 1.0}]
}

# ---------------------------------------------------------------------------------------------
# Channel tracks

rect metal3 $x_row_left [expr {$y_vss - 0.2}] $x_row_right [expr {$y_vss + 0.2}]
rect metal3 [expr {$x_first(0) - $copy_step - 0.2}] [expr {$y_nref - 0.2}] \
    [expr {$x_first(7) - $copy_step + 0.2}] [expr {$y_nref + 0.2}]
rect metal3 [expr {$x_first(0) - 0.97}] [expr {$y_ncom - $h_ncom / 2.0}] \
    [expr {$x_first(7) + 0.97}] [expr {$y_ncom + $h_ncom / 2.0}]

# fuse wires to their pins
for {set i 0} {$i < 8} {incr i} {
    set x $x_fuse($i)
    rect metal2 [expr {$x - $w_fuse / 2.0}] [expr {$y_bottom + 0.5}] [expr {$x + $w_fuse / 2.0}] $y_bar
    pin fuse$i metal2 [expr {$x - $w_fuse / 2.0}] $y_bottom [expr {$x + $w_fuse / 2.0 + $pin_lip}] \
        [expr {$y_bottom + 0.5}] inout analog
}

# ---------------------------------------------------------------------------------------------
# Inputs: each a Metal2 riser from its track up through a gap in slot 8 to its pin. The ncom
# riser lands on a pad of its own left of XA8's, so that every first half, XA8's too, is
# reached from the pin through the same cuts.

set x_ncom_riser [expr {$x_first(8) - 1.33}]
set x_ncom_pad [expr {$x_first(8) - 2.2}]
ncom_pad $x_ncom_pad
rect metal2 [expr {$x_ncom_riser - 0.1}] [expr {$y_ncom + 0.3}] [expr {$x_ncom_riser + 0.1}] [expr {$y_top - 0.5}]
pin_top ncom $x_ncom_riser 0.3 inout analog

set x_nref_riser [expr {$x_sd_second + 1.67}]
rect metal2 [expr {$x_nref_riser - 0.1}] [expr {$y_nref - 0.15}] [expr {$x_nref_riser + 0.1}] [expr {$y_top - 0.5}]
rect via2 [expr {$x_nref_riser - 0.1}] [expr {$y_nref - 0.1}] [expr {$x_nref_riser + 0.1}] [expr {$y_nref + 0.1}]
pin_top nref $x_nref_riser 0.3 inout analog

# ---------------------------------------------------------------------------------------------
# Gate channel and the pins on the top edge

for {set i 0} {$i <= 8} {incr i} {
    set first [gate_pin XA$i 1]
    set second [gate_pin XB$i 1]
    gate_riser $first $y_sel
    gate_riser $second $y_sel
    rect metal3 [expr {[lindex $first 0] - 0.15}] [expr {$y_sel - 0.15}] \
        [expr {[lindex $second 0] + 0.15}] [expr {$y_sel + 0.15}]
    lassign $first x y
    rect metal2 [expr {$x - 0.1}] $y_sel [expr {$x + 0.1}] [expr {$y_top - 0.5}]
    pin_top sel$i $x 0.3 input signal
    lassign [gate_pin XG$i 1] x y
    rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$y_top - 0.5}]
    pin_top selb$i $x 0.3 input signal
}

# Sd's halves are always on; the clamps' well is on the same track
set sd_first [gate_pin XSdA 1]
set sd_second [gate_pin XSdB 1]
gate_riser $sd_first $y_vdd
gate_riser $sd_second $y_vdd
ring_tap $x_well_right $y_sel
rect metal3 [expr {$x_well_right - 0.15}] [expr {$y_sel - 0.13}] [expr {$x_well_right + 0.15}] [expr {$y_vdd + 0.15}]
rect metal3 [expr {[lindex $sd_second 0] - 0.15}] [expr {$y_vdd - 0.15}] [expr {$x_well_right + 0.15}] [expr {$y_vdd + 0.15}]
set x_vdd_riser 8.5
rect metal2 [expr {$x_vdd_riser - 0.1}] [expr {$y_vdd - 0.15}] [expr {$x_vdd_riser + 0.1}] [expr {$y_top - 0.5}]
rect via2 [expr {$x_vdd_riser - 0.1}] [expr {$y_vdd - 0.1}] [expr {$x_vdd_riser + 0.1}] [expr {$y_vdd + 0.1}]
pin_top vdd $x_vdd_riser 0.3 inout power

# ---------------------------------------------------------------------------------------------
# Abstract: obstructions over the whole block on Metal1 to Metal5. -hide covers each used
# layer's geometry with one rectangle, so a small obstruction in two opposite corners, clear of
# every metal, stretches each one to the block's outline.

select top cell
lassign [box values] bx0 by0 bx1 by1
tech unlock *
foreach layer {obsm1 obsm2 obsm3 obsm4} {
    box values $bx0 $by0 [expr {$bx0 + 0.3}] [expr {$by0 + 0.3}]
    paint $layer
    box values [expr {$bx1 - 0.3}] [expr {$by1 - 0.3}] $bx1 $by1
    paint $layer
}
box values $bx0 $by0 $bx1 $by1
paint obsm5

gds write front
lef write front -hide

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

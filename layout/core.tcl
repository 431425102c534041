# etfuse sense core: preamp, trim DAC, latch and Seq, drawn from the kit's device generators

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out
cd $out
drc off
# coordinates sit on the 5 nm grid, finer than the default lambda snap
snap internal

source [file join $root layout lib.tcl]

# ---------------------------------------------------------------------------------------------
# Latch: PMOS row over NMOS row in 17 columns, mirrored about the tail; most columns hold a
# PMOS and an NMOS on the same gate. PMOS gates face down and NMOS gates up, into the gate
# channel between the rows; sources and drains leave outwards to a channel above and below.

proc col {i} { expr {2.0 * ($i - 8)} }

proc latch_block {y0} {
    global at

    # rows and tracks from the bottom: down1 and down2 under the NMOS row, g1 to g9 between
    # the rows, up1 to up4 over the PMOS row; the supply tracks run over the rings
    set n_vss $y0
    set yn [expr {$y0 + 2.5}]
    set n_top [expr {$yn + 2.5}]
    set g9 [expr {$n_top + 0.8}]
    for {set k 8} {$k >= 1} {incr k -1} { set g$k [expr {$g9 + (9 - $k) * 0.5}] }
    set p_bot [expr {$g1 + 0.8}]
    set yp [expr {$p_bot + 4.5}]
    set p_vdd [expr {$yp + 4.5}]
    for {set k 1} {$k <= 4} {incr k} { set up$k [expr {$p_vdd + $k * 0.5}] }
    set down1 [expr {$n_vss - 0.5}]
    set down2 [expr {$n_vss - 1.0}]

    # each column: PMOS, its strips left and right, NMOS, its strips
    set columns {
        xq_pmos             1.12 0.13 {q vdd}                    xq_nmos            0.74 0.13 {q vss}
        xstate_up_hold      1    0.13 {state state_stack}        xstate_pull_hold   0.5  0.13 {state vss}
        xstate_up_drive     1    0.13 {state_stack vdd}          xstate_pull_drive  0.5  0.13 {state vss}
        xclr_pmos           0.6  0.13 {clr vdd}                  xclr_nmos          0.3  0.13 {clr vss}
        xclrb_pmos          0.8  0.13 {clrb vdd}                 xclrb_nmos         0.3  0.13 {clrb vss}
        xcrossp_pmos        2    0.4  {outp drainp}              xcrossp_nmos       2    0.5  {outp vss}
        xinputp             6    0.4  {drainp tail}              xreset_drainp      0.3  0.13 {drainp vss}
        xdummyp             1.2  0.4  {clkb clkb}                xreset_outp        0.3  0.13 {outp vss}
        xtail               1.5  0.5  {tail vdd}                 {}                 {}   {}   {}
        xdummyn             1.2  0.4  {clkb clkb}                xreset_outn        0.3  0.13 {vss outn}
        xinputn             6    0.4  {tail drainn}              xreset_drainn      0.3  0.13 {vss drainn}
        xcrossn_pmos        2    0.4  {drainn outn}              xcrossn_nmos       2    0.5  {vss outn}
        xsetb_pmos          0.8  0.13 {vdd setb}                 xsetb_nmos         0.3  0.13 {vss setb}
        xset_pmos           0.6  0.13 {vdd set}                  xset_nmos          0.3  0.13 {vss set}
        xstateb_up_drive    1    0.13 {vdd stateb_stack}         xstateb_pull_drive 0.5  0.13 {vss stateb}
        xstateb_up_hold     1    0.13 {stateb_stack stateb}      xstateb_pull_hold  0.5  0.13 {vss stateb}
        xqb_pmos            1.12 0.13 {vdd qb}                   xqb_nmos           0.74 0.13 {vss qb}
    }
    set i 0
    foreach {p pw pl pnets n nw nl nnets} $columns {
        set x [col $i]
        mos $p pmos $x $yp $pw $pl 1 topc 0 botc 1 viagate 0
        foreach j {0 1} net $pnets { lappend p_pins($net) [sd_pin $p $j 1] }
        lappend p_gate($i) [gate_pin $p -1]
        if {$n ne ""} {
            mos $n nmos $x $yn $nw $nl 1 topc 1 botc 0 viagate 0
            foreach j {0 1} net $nnets { lappend n_pins($net) [sd_pin $n $j -1] }
            lappend n_gate($i) [gate_pin $n 1]
        }
        incr i
    }
    set ends [list [expr {[col 0] - 3.0}] [expr {[col 16] + 3.0}]]
    ring n [lindex $ends 0] $p_bot [lindex $ends 1] $p_vdd
    ring p [lindex $ends 0] $n_vss [lindex $ends 1] $n_top

    # risers between the channels, in the gaps between columns
    set gap [dict create q -1 state 0 clr 2 clrb 3 outp 4 drainp 5 drainn 10 outn 11 setb 12 \
        set 13 stateb 15 qb 16]
    dict for {name g} $gap { set riser_x($name) [expr {[col $g] + 1.0}] }
    set riser_x(clkb) [col 8]
    set riser_x(inp) $at(x_out)
    set riser_x(inn) $at(x_diode)

    # PMOS channel
    net $p_vdd $p_pins(vdd) $ends
    foreach x $ends { ring_tap $x $p_vdd }
    foreach name {q state_stack clrb drainp drainn setb stateb_stack qb} {
        net $up1 $p_pins($name) [expr {[info exists riser_x($name)] ? $riser_x($name) : {}}]
    }
    foreach name {state clr outp outn set stateb} { net $up2 $p_pins($name) $riser_x($name) }
    net $up3 $p_pins(tail)
    net $up4 $p_pins(clkb) $riser_x(clkb)

    # NMOS channel
    net $n_vss $n_pins(vss) $ends
    foreach x $ends { ring_tap $x $n_vss }
    foreach name {q state clr clrb drainp drainn setb set stateb qb} { net $down1 $n_pins($name) $riser_x($name) }
    foreach name {outp outn} { net $down2 $n_pins($name) $riser_x($name) }

    # gate channel: a column whose two gates share a net gets one line through it
    foreach i {0 1 2 3 4 5 11 12 13 14 15 16} {
        lassign [lindex $p_gate($i) 0] x yt
        lassign [lindex $n_gate($i) 0] x yb
        rect metal2 [expr {$x - 0.1}] $yb [expr {$x + 0.1}] $yt
        set gate_line($i) [list $x $yt]
    }
    # outp and outn side by side, an empty track between them and the inputs, and the short
    # control segments and another empty track between them and the state nodes. With state
    # and stateb on the neighbouring tracks the latch kept its last decision by 4.4 mV at its
    # inputs.
    foreach {name y cols} {outp 3 {4 11} outn 4 {5 12} clr 5 {2} clrb 5 {3} setb 5 {13}
                           set 5 {14} stateb 7 {0 1} state 8 {15 16}} {
        set pins {}
        foreach i $cols { lappend pins $gate_line($i) }
        net [set g$y] $pins $riser_x($name)
    }
    net $g1 [list [lindex $p_gate(6) 0] [lindex $p_gate(7) 0]] $riser_x(inp)
    net $g1 [list [lindex $p_gate(9) 0] [lindex $p_gate(10) 0]] $riser_x(inn)
    net $g9 [list [lindex $p_gate(8) 0] [lindex $n_gate(6) 0] [lindex $n_gate(7) 0] \
        [lindex $n_gate(9) 0] [lindex $n_gate(10) 0]] $riser_x(clkb)

    # risers
    foreach name {q qb} { riser $riser_x($name) [list $up1 $down1] }
    riser $riser_x(state) [list $up2 $g8 $down1]
    riser $riser_x(stateb) [list $up2 $g7 $down1]
    foreach name {clr set} { riser $riser_x($name) [list $up2 $g5 $down1] }
    foreach name {clrb setb} { riser $riser_x($name) [list $up1 $g5 $down1] }
    riser $riser_x(outp) [list $up2 $g3 $down2]
    riser $riser_x(outn) [list $up2 $g4 $down2]
    riser $riser_x(drainp) [list $up1 $down1]
    riser $riser_x(drainn) [list $up1 $down1]
    riser $riser_x(clkb) [list $up4 $g9]

    set at(latch_inputs) $g1
    set at(latch_vdd) $p_vdd
    set at(latch_vss) $n_vss
    set at(latch_left) [lindex $ends 0]
    set at(latch_top) [expr {$up4 + 0.5}]
    set at(latch_clkb) [list $riser_x(clkb) [expr {($up4 + $g9) / 2.0}]]
    set at(latch_q) [list $riser_x(q) [expr {($up1 + $down1) / 2.0}]]
    set at(latch_qb) [list $riser_x(qb) [expr {($up1 + $down1) / 2.0}]]
}

# ---------------------------------------------------------------------------------------------
# Steering switches and Seq: one NMOS row, gates up to their port labels, sources and drains
# down to a channel. Each bit's pair shares its DAC node, whose riser sits between the two.

proc switch_block {y0} {
    global at
    # tracks from the bottom: diode, out, the DAC nodes, vss over the ring
    set s3 $y0
    set s2 [expr {$y0 + 0.5}]
    set s1 [expr {$y0 + 1.0}]
    set s0 [expr {$y0 + 1.5}]
    set yrow [expr {$s0 + 2.0}]
    set top [expr {$yrow + 2.0}]

    set row {
        XMo4 1   {out n4}    code4
        XMb4 1   {n4 diode}  codeb4
        XMo3 0.5 {out n3}    code3
        XMb3 0.5 {n3 diode}  codeb3
        XMo2 0.5 {out n2}    code2
        XMb2 0.5 {n2 diode}  codeb2
        XMo1 0.5 {out n1}    code1
        XMb1 0.5 {n1 diode}  codeb1
        XMo0 0.5 {out n0}    code0
        XMb0 0.5 {n0 diode}  codeb0
        XMro 0.5 {diode nr}  round
        XMrd 0.5 {nr vss}    roundb
        XSeqa 1  {out diode} eq
        XSeqb 1  {diode out} eq
        XSeqc 1  {out diode} eq
        XSeqd 1  {diode out} eq
    }
    set j 0
    foreach {name w nets gate} $row {
        set x [expr {2.0 * $j - 11.0}]
        mos $name nmos $x $yrow $w 0.13 1 topc 1 botc 0 viagate 0
        foreach k {0 1} n $nets { lappend pins($n) [sd_pin $name $k -1] }
        lassign [gate_pin $name 1] xg yg
        set yend [expr {$top + 1.2}]
        rect metal2 [expr {$xg - 0.1}] $yg [expr {$xg + 0.1}] $yend
        if {$gate eq "eq"} { lappend seq_gates $xg }
        set ypin [expr {$yend - 0.15}]
        if {$gate eq "codeb1"} {
            # the diode riser passes over this gate, so its pin steps aside on Metal3
            via2 $xg $ypin
            rect metal3 $xg [expr {$ypin - 0.13}] [expr {$xg + 1.0}] [expr {$ypin + 0.13}]
            edge_pin $gate metal3 [expr {$xg + 1.0}] $ypin top input signal
        } elseif {$gate ne "eq" || [llength $seq_gates] == 1} {
            edge_pin $gate metal2 $xg $ypin top input signal
        }
        incr j
    }
    # the four Seq fingers share one gate strap at the top of their risers
    rect metal2 [expr {[lindex $seq_gates 0] - 0.1}] [expr {$yend - 0.3}] \
        [expr {[lindex $seq_gates end] + 0.1}] $yend
    set ends {-14.0 22.0}
    ring p [lindex $ends 0] $s0 [lindex $ends 1] $top

    foreach {n x} {n4 -10 n3 -6 n2 -2 n1 2 n0 6 nr 10} {
        net $s1 $pins($n) $x
        set at(riser_$n) [list $x $s1]
    }
    net $s2 $pins(out) $at(x_out)
    net $s3 $pins(diode) $at(x_diode)
    net $s0 $pins(vss) $ends
    foreach x $ends { ring_tap $x $s0 }

    set at(switch_out) $s2
    set at(switch_diode) $s3
    set at(switch_vss) $s0
    set at(switch_left) [lindex $ends 0]
    set at(switch_top) [expr {$top + 1.2}]
}

# ---------------------------------------------------------------------------------------------
# DAC: 33 unit sources in a 3 x 11 array inside a ring of dummy units. Every bit is placed point
# symmetric about the array's centre, where bit 0 sits, with the fixed and rounding units just
# above and below it. Each column carries its bit lines on vertical Metal4, the drains reach
# them by short Metal3 stubs, and the lines meet on Metal3 collection tracks under the array.

# column offsets of the bit lines, kept clear of the risers to the switches at -10 to 10 um
array set bit_line_x {n4 -7.0 n3 -4.5 n2 -3.0 n1 -1.5 n0 0.0 diode 1.0 nr 4.5}

proc dac_unit {name x y drain} {
    global bit_line_x
    mos $name pmos $x $y 0.5 16 1 conn_gates 1 topc 1 botc 0 viagate 0
    lassign [strip $name 0] xd yd
    set yg [lindex [gate $name 0] 1]
    set xv [expr {$x + 6.0}]
    via1 $xv $yg
    if {$drain eq "vdd"} {
        # dummy: drain and gate strapped to the source line
        rect metal2 [expr {$x - 8.29}] [expr {$yg - 0.13}] [expr {$x + 8.32}] [expr {$yg + 0.13}]
        rect metal2 [expr {$xd - 0.1}] [expr {$yd - 0.22}] [expr {$xd + 0.1}] [expr {$yg + 0.13}]
        return
    }
    rect metal2 [expr {$xd - 0.1}] [expr {$yd - 0.6}] [expr {$xd + 0.1}] [expr {$yd + 0.22}]
    via2 $xd $yd
    set xb [expr {$x + $bit_line_x($drain)}]
    rect metal3 [expr {$xd - 0.15}] [expr {$yd - 0.13}] [expr {$xb + 0.15}] [expr {$yd + 0.13}]
    return [list $xb $yd]
}

proc dac_block {y0} {
    global at bit_line_x
    set pitch_x 18.5
    set pitch_y 2.0

    # collection tracks from the bottom, then the ring with vdd over it
    set nets {diode nr n0 n1 n2 n3 n4}
    set k 0
    foreach n $nets { set y_collect($n) [expr {$y0 + $k * 1.0}]; incr k }
    set y_ring [expr {$y0 + 7.5}]
    set y_first [expr {$y_ring + 2.0}]

    # upper half of the active array, row 0 (the centre row) to row 5, columns -1 to 1;
    # the lower half is its point reflection, except that the rounding unit faces the fixed one
    set upper {
        {n1 n0    n1}
        {n2 diode n2}
        {n4 n3    n4}
        {n4 n4    n3}
        {n3 n4    n4}
        {n4 n3    n4}
    }
    for {set r -5} {$r <= 5} {incr r} {
        for {set c -1} {$c <= 1} {incr c} {
            if {$r >= 0} {
                set n [lindex $upper $r [expr {$c + 1}]]
            } else {
                set n [lindex $upper [expr {-$r}] [expr {1 - $c}]]
            }
            if {$r == -1 && $c == 0} { set n nr }
            set kind($c,$r) $n
        }
    }

    # units and the ring of dummies, columns -2 to 2 and rows -6 to 6
    for {set r -6} {$r <= 6} {incr r} {
        set y [expr {$y_first + ($r + 6) * $pitch_y}]
        for {set c -2} {$c <= 2} {incr c} {
            set x [expr {$c * $pitch_x}]
            set n [expr {[info exists kind($c,$r)] ? $kind($c,$r) : "vdd"}]
            set pin [dac_unit "XDu_[expr {$c + 2}]_[expr {$r + 6}]" $x $y $n]
            if {$n ne "vdd"} { lappend stubs($n,$c) $pin }
        }
    }
    set y_last [expr {$y_first + 12 * $pitch_y}]
    set y_top_active [expr {$y_last - $pitch_y}]
    set y_bottom_active [expr {$y_first + $pitch_y}]

    set cell_half [expr {[dict get [device_cell pmos 0.5 16 1 conn_gates 1 topc 1 botc 0 viagate 0] width] / 2.0}]
    set left [expr {-2 * $pitch_x - $cell_half - 1.0}]
    set right [expr {2 * $pitch_x + $cell_half + 1.0}]
    set top [expr {$y_last + 2.0}]
    ring n $left $y_ring $right $top

    # pbias: a Metal2 line down each active column, joined over the top active row
    set y_pbias [expr {$y_top_active + 1.0}]
    set gate_y [expr {[dev XDu_2_6 gate_y]}]
    set pbias_xs {}
    foreach c {-1 0 1} {
        set xv [expr {$c * $pitch_x + 6.0}]
        rect metal2 [expr {$xv - 0.1}] [expr {$y_bottom_active + $gate_y - 0.15}] \
            [expr {$xv + 0.1}] [expr {$y_pbias + 0.145}]
        via2 $xv $y_pbias
        lappend pbias_xs $xv
    }
    track $y_pbias $pbias_xs
    edge_pin pbias metal3 [lindex $pbias_xs 1] $y_pbias top inout analog

    # vdd: a Metal2 line over each column's sources, down to the track on the ring
    set vdd_xs [list $left $right]
    foreach c {-2 -1 0 1 2} {
        set xs [expr {$c * $pitch_x + 8.19}]
        rect metal2 [expr {$xs - 0.13}] [expr {$y_ring - 0.145}] [expr {$xs + 0.13}] \
            [expr {$y_last + $gate_y + 0.13}]
        via2 $xs $y_ring
        lappend vdd_xs $xs
    }
    track $y_ring $vdd_xs
    foreach x [list $left $right] { ring_tap $x $y_ring }

    # bit lines down each column onto the collection tracks, and risers down to the switches
    foreach n $nets {
        if {$n eq "diode"} {
            set x_down $at(x_diode)
        } else {
            lassign $at(riser_$n) x_down y_switch
        }
        set xs [list $x_down]
        foreach c {-1 0 1} {
            if {![info exists stubs($n,$c)]} continue
            set x_line [lindex $stubs($n,$c) 0 0]
            set ys [list $y_collect($n)]
            foreach pin $stubs($n,$c) { lappend ys [lindex $pin 1] }
            riser $x_line $ys
            lappend xs $x_line
        }
        track $y_collect($n) $xs
        if {$n ne "diode"} { riser $x_down [list $y_collect($n) $y_switch] }
    }

    set at(dac_diode) $y_collect(diode)
    set at(dac_vdd) $y_ring
    set at(dac_left) $left
}

# ---------------------------------------------------------------------------------------------
# Preamp: tail and input pair in one n-well, the mirror load below them. The pair is eight
# two-finger units in the order ABBAABBA (A is XM1 on inp, B is XM2 on inn), each unit's
# fingers sharing its drain, with a dummy finger on the tail at each end. The load is four
# two-finger units in the order ABBA (A is XM3 on diode, B is XM4 on out), each unit's
# fingers sharing its drain, with a dummy finger on vss at each end.

proc preamp_block {y0} {
    global at
    set yload [expr {$y0 + 8.0}]
    set ypair [expr {$yload + 17.0}]

    # load and its dummies, active gates on diode
    mos XM34 nmos 0 $yload 12.5 10 10
    foreach j {0 1 2 3 4 5 6 7 8 9 10} net {vss vss diode vss out vss out vss diode vss vss} {
        lappend load($net) [strip XM34 $j]
    }
    tie_dummy XM34 0 0
    tie_dummy XM34 9 10
    set load_edge [expr {[dev XM34 width] / 2.0 + 1.0}]
    set ends [list -$load_edge $load_edge]
    ring p -$load_edge $y0 $load_edge [expr {$yload + 8.0}]
    set yvss [expr {$yload + 2.0}]
    net $yvss $load(vss) $ends
    foreach x $ends { ring_tap $x $yvss }
    net $yload $load(diode) $at(x_diode)
    net [expr {$yload - 2.0}] $load(out) $at(x_out)
    set gates [list $at(x_diode)]
    for {set i 1} {$i <= 8} {incr i} {
        lassign [gate XM34 $i] xg ygate
        via2 $xg $ygate
        lappend gates $xg
    }
    track $ygate $gates

    # input pair and its dummies
    mos XM12 pmos 0 $ypair 8 2 18
    set units {A B B A A B B A}
    set pins(tail) [list [strip XM12 0] [strip XM12 17] [strip XM12 18]]
    for {set u 0} {$u < 8} {incr u} {
        lappend pins(tail) [strip XM12 [expr {2 * $u + 1}]]
        set unit [lindex $units $u]
        lappend pins([expr {$unit eq "A" ? "diode" : "out"}]) [strip XM12 [expr {2 * $u + 2}]]
        foreach i [list [expr {2 * $u + 1}] [expr {2 * $u + 2}]] {
            if {$unit eq "A"} {
                lappend pins(inp) [gate XM12 $i]
            } else {
                lappend pins(inn) [gate XM12 $i -1]
            }
        }
    }
    tie_dummy XM12 0 0
    tie_dummy XM12 17 18

    # tail, left of the pair
    set tail_width [dict get [device_cell pmos 10 2 8 conn_gates 1 viagate 0] width]
    set xtail [expr {-[dev XM12 width] / 2.0 - 2.0 - $tail_width / 2.0}]
    mos XM5 pmos $xtail $ypair 10 2 8 conn_gates 1 viagate 0
    for {set j 0} {$j <= 8} {incr j} {
        lappend pins([expr {$j % 2 ? "tail" : "vdd"}]) [strip XM5 $j]
    }
    for {set i 0} {$i < 8} {incr i} {
        lassign [gate_tap XM5 $i] xg yvtail
        via2 $xg $yvtail
        lappend vtail $xg
    }
    track $yvtail $vtail
    set xl [expr {[lindex $vtail 0] + 1.0}]
    edge_pin vtail metal3 $xl $yvtail left inout analog

    set well_left [expr {$xtail - $tail_width / 2.0 - 1.0}]
    set well_right [expr {[dev XM12 width] / 2.0 + 1.0}]
    ring n $well_left [expr {$ypair - 6.5}] $well_right [expr {$ypair + 6.5}]

    # the supply bus over the tail shares its height with the out bus over the pair
    set ylow [expr {$ypair - 2.0}]
    net [expr {$ypair + 2.0}] $pins(tail)
    net $ypair $pins(diode) $at(x_diode)
    net $ylow $pins(out) $at(x_out)
    net $ylow $pins(vdd) $well_left
    ring_tap $well_left $ylow
    foreach {name side} {inp 1 inn -1} {
        set y [expr {$ypair + $side * [dev XM12 gate_y]}]
        set xs {}
        foreach pin $pins($name) {
            via2 {*}$pin
            lappend xs [lindex $pin 0]
        }
        track $y $xs
        set xl [expr {[lindex $xs 0] + 0.6}]
        edge_pin $name metal3 $xl $y left input analog
    }

    set at(load_vss) $yvss
    set at(load_gate) $ygate
    set at(load_diode) $yload
    set at(load_out) [expr {$yload - 2.0}]
    set at(load_left) -$load_edge
    set at(pair_vdd) $ylow
    set at(pair_diode) $ypair
    set at(pair_out) $ylow
    set at(pair_left) $well_left
    set at(preamp_top) [expr {$ypair + 6.5}]
}

# ---------------------------------------------------------------------------------------------
# Top cell

set top core
load $top

# out and diode come down the middle on Metal4 (the latch's inp and inn risers)
set at(x_out) -3.0
set at(x_diode) 3.0

latch_block 0
preamp_block [expr {$at(latch_top) + 1.5}]
switch_block [expr {$at(preamp_top) + 2.0}]
dac_block [expr {$at(switch_top) + 1.5}]

riser $at(x_out) [list $at(switch_out) $at(pair_out) $at(load_out) $at(latch_inputs)]
riser $at(x_diode) [list $at(dac_diode) $at(switch_diode) $at(pair_diode) $at(load_gate) \
    $at(load_diode) $at(latch_inputs)]

# supply spines left of the load
set xvdd [expr {$at(load_left) - 3.5}]
set xvss [expr {$xvdd - 3.0}]
spine $xvdd [list $at(latch_vdd) $at(latch_left) $at(pair_vdd) $at(pair_left) $at(dac_vdd) $at(dac_left)]
spine $xvss [list $at(latch_vss) $at(latch_left) $at(load_vss) $at(load_left) \
    $at(switch_vss) $at(switch_left)]

# pins from the risers and spines; out and diode leave at different heights, since each run
# crosses the other's riser
set ymid [expr {($at(pair_out) + $at(switch_out)) / 2.0}]
edge_pin out metal4 $at(x_out) $ymid left output analog
edge_pin diode metal4 $at(x_diode) [expr {$ymid - 1.0}] left output analog
foreach {name class} {clkb input q output qb output} {
    lassign $at(latch_$name) x y
    edge_pin $name metal4 $x $y bottom $class signal
}
foreach {name x y use} [list vdd $xvdd $at(latch_vdd) power vss $xvss $at(latch_vss) ground] {
    foreach dx {-0.6 0 0.6} { foreach dy {-0.3 0.3} { via4 [expr {$x + $dx}] [expr {$y + $dy}] } }
    rect metal5 [expr {$x - 0.8}] [expr {$y - 0.5}] [expr {$x + 0.8}] [expr {$y + 0.5}]
    edge_pin $name metal5 $x $y left inout $use 1.0
}
draw_edge_pins

gds write core
lef write core.lef -pinonly
exec python3 [file join $root layout abstract.py] core.lef
puts "core: wrote [file join [pwd] core.gds]"
quit -noprompt

# Layout helpers shared by the drawn blocks

# Geometry helpers, in microns. Wiring keeps to one plan everywhere: device terminals are
# Metal2, tracks are horizontal Metal3 and risers vertical Metal4.

proc grid {v} { expr {round($v / 0.005) * 0.005} }

proc rect {layer x0 y0 x1 y1} {
    box values [grid [expr {min($x0, $x1)}]] [grid [expr {min($y0, $y1)}]] \
        [grid [expr {max($x0, $x1)}]] [grid [expr {max($y0, $y1)}]]
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.13}] [expr {$x + 0.15}] [expr {$y + 0.13}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.13}] [expr {$x + 0.15}] [expr {$y + 0.13}]
    rect metal4 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Metal3 track through x positions
proc track {y xs} {
    set x0 [tcl::mathfunc::min {*}$xs]
    set x1 [tcl::mathfunc::max {*}$xs]
    rect metal3 [expr {$x0 - 0.15}] [expr {$y - 0.13}] [expr {$x1 + 0.15}] [expr {$y + 0.13}]
}

# terminal to track
proc stub {x y ytrack} {
    set s [expr {$ytrack > $y ? 0.145 : -0.145}]
    rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$ytrack + $s}]
    via2 $x $ytrack
}

# Metal4 riser onto tracks
proc riser {x ys} {
    set y0 [tcl::mathfunc::min {*}$ys]
    set y1 [tcl::mathfunc::max {*}$ys]
    rect metal4 [expr {$x - 0.13}] [expr {$y0 - 0.15}] [expr {$x + 0.13}] [expr {$y1 + 0.15}]
    foreach y $ys { via3 $x $y }
}

# terminals {x y} onto a track at y, which runs on to the extra x positions
proc net {y pins {extra {}}} {
    set xs $extra
    foreach pin $pins {
        lassign $pin x py
        stub $x $py $y
        lappend xs $x
    }
    track $y $xs
}

proc label_on {name layer x0 y0 x1 y1} {
    box values [grid $x0] [grid $y0] [grid $x1] [grid $y1]
    label $name c $layer
    port make
}

# substrate (p) or n-well (n) ring, by the centre lines of its sides
proc ring {kind x0 y0 x1 y1} {
    if {$kind eq "n"} {
        set diff nsd
        set cont nsc
        rect nwell [expr {$x0 - 0.6}] [expr {$y0 - 0.6}] [expr {$x1 + 0.6}] [expr {$y1 + 0.6}]
    } else {
        set diff psd
        set cont psc
    }
    set h 0.18
    foreach layer [list $diff metal1] {
        rect $layer [expr {$x0 - $h}] [expr {$y0 - $h}] [expr {$x1 + $h}] [expr {$y0 + $h}]
        rect $layer [expr {$x0 - $h}] [expr {$y1 - $h}] [expr {$x1 + $h}] [expr {$y1 + $h}]
        rect $layer [expr {$x0 - $h}] [expr {$y0 - $h}] [expr {$x0 + $h}] [expr {$y1 + $h}]
        rect $layer [expr {$x1 - $h}] [expr {$y0 - $h}] [expr {$x1 + $h}] [expr {$y1 + $h}]
    }
    # contacts stop short of the corners, where the generated cuts would crowd
    rect $cont [expr {$x0 + 0.5}] [expr {$y0 - 0.08}] [expr {$x1 - 0.5}] [expr {$y0 + 0.08}]
    rect $cont [expr {$x0 + 0.5}] [expr {$y1 - 0.08}] [expr {$x1 - 0.5}] [expr {$y1 + 0.08}]
    rect $cont [expr {$x0 - 0.08}] [expr {$y0 + 0.5}] [expr {$x0 + 0.08}] [expr {$y1 - 0.5}]
    rect $cont [expr {$x1 - 0.08}] [expr {$y0 + 0.5}] [expr {$x1 + 0.08}] [expr {$y1 - 0.5}]
}

# ring to the Metal3 track over it, Metal2 long enough for its minimum area
proc ring_tap {x y} {
    via1 $x $y
    via2 $x $y
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.4}] [expr {$x + 0.1}] [expr {$y + 0.4}]
}

# Devices

proc label_xy {name} {
    box values -999 -999 -999 -999
    findlabel $name
    lassign [box values] x y
    if {$x == -999} { return "" }
    return [list $x $y]
}

# Generated device cell, made once for each set of parameters. It is measured through the port
# labels that the generator puts on it, since its offsets depend on the contact options.
proc device_cell {model w l nf args} {
    global cells
    set key [list $model $w $l $nf {*}$args]
    if {![info exists cells($key)]} {
        box 0 0 0 0
        set cell [magic::gencell_makecell sg13g2::sg13_lv_$model w $w l $l nf $nf \
            guard 0 doports 1 {*}$args]
        load $cell
        set gate [label_xy G]
        if {$gate eq ""} { set gate [label_xy G0] }
        set strip [label_xy D]
        if {$strip eq ""} { set strip [label_xy D0] }
        select top cell
        lassign [box values] x0 y0 x1 y1
        set cells($key) [dict create name $cell gate_y [lindex $gate 1] strip_y [lindex $strip 1] \
            width [expr {$x1 - $x0}]]
        load $::top
    }
    return $cells($key)
}

# device placed by its origin; strips sit l + 0.38 apart
proc mos {name model x y w l nf args} {
    global devices
    set cell [device_cell $model $w $l $nf {*}$args]
    getcell [dict get $cell name] child 0 0 parent [grid $x] [grid $y]
    identify $name
    set devices($name) [dict merge $cell [dict create x [grid $x] y [grid $y] nf $nf \
        pitch [expr {$l + 0.38}]]]
}

proc dev {name key} { dict get $::devices($name) $key }

proc strip {name j} {
    set x [expr {[dev $name x] + ($j - [dev $name nf] / 2.0) * [dev $name pitch]}]
    list [grid $x] [expr {[dev $name y] + [dev $name strip_y]}]
}

# Gate contact of finger i; side -1 takes the contact opposite the labelled one
proc gate {name i {side 1}} {
    set x [expr {[dev $name x] + ($i + 0.5 - [dev $name nf] / 2.0) * [dev $name pitch]}]
    list [grid $x] [expr {[dev $name y] + $side * [dev $name gate_y]}]
}

# Short-channel terminals. The generator leaves their Metal1 pads under the minimum area and
# puts no via on the gate (its own gate via is too close to the drain via on narrow devices).
# dir is +1 or -1, the way the wiring leaves the device.
proc sd_pin {name j dir} {
    lassign [strip $name $j] x y
    rect metal1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$y + $dir * 0.35}]
    list $x $y
}

proc gate_pin {name dir} {
    lassign [gate $name 0] x y
    set yv [expr {$y + $dir * 0.45}]
    rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $yv
    via1 $x $yv
    list $x $yv
}

# via onto a long-channel gate bar, mid finger
proc gate_tap {name i} {
    lassign [gate $name $i] x y
    rect metal1 [expr {$x - 0.3}] [expr {$y - 0.13}] [expr {$x + 0.3}] [expr {$y + 0.13}]
    via1 $x $y
    rect metal2 [expr {$x - 0.5}] [expr {$y - 0.145}] [expr {$x + 0.5}] [expr {$y + 0.145}]
    list $x $y
}

# Dummy finger i next to strip j: its gate pad is joined to that strip
proc tie_dummy {name i j} {
    lassign [gate $name $i] xg yg
    lassign [strip $name $j] xs ys
    if {$xg > $xs} {
        rect metal2 [expr {$xs - 0.1}] $ys [expr {$xs + 0.5}] [expr {$yg + 0.145}]
    } else {
        rect metal2 [expr {$xs - 0.5}] $ys [expr {$xs + 0.1}] [expr {$yg + 0.145}]
    }
}

# supply spine: wide Metal4 over the supply tracks
proc spine {x tracks} {
    set ys {}
    foreach {y x0} $tracks {
        track $y [list [expr {$x - 0.6}] [expr {$x + 0.6}] $x0]
        foreach dx {-0.6 0 0.6} { via3 [expr {$x + $dx}] $y }
        lappend ys $y
    }
    rect metal4 [expr {$x - 1.0}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] \
        [expr {$x + 1.0}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
}

proc via4 {x y} {
    rect metal4 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    rect metal5 [expr {$x - 0.15}] [expr {$y - 0.13}] [expr {$x + 0.15}] [expr {$y + 0.13}]
    rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Pins at the block's edge. Each pin is a via stack from its net up to Metal5 and a Metal5 run
# to the edge, labelled on its last 0.5 um, so that the abstract shows one shape a pin and no
# net can be tapped along its length. Runs are drawn once the block's extent is known.

proc edge_pin {name layer x y side class use {width 0.3}} {
    lappend ::edge_pins [list $name $layer $x $y $side $class $use $width]
}

proc pad {layer x y} {
    rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc stack_to_metal5 {layer x y} {
    switch $layer {
        metal2 { via2 $x $y; pad metal3 $x $y; via3 $x $y; pad metal4 $x $y; via4 $x $y }
        metal3 { via3 $x $y; pad metal4 $x $y; via4 $x $y }
        metal4 { via4 $x $y }
        metal5 {}
        default { error "edge_pin: no stack from $layer" }
    }
}

proc draw_edge_pins {} {
    select top cell
    lassign [box values] left bottom right top
    foreach pin $::edge_pins {
        lassign $pin name layer x y side class use width
        set h [expr {$width / 2.0}]
        stack_to_metal5 $layer $x $y
        switch $side {
            left   { rect metal5 $left [expr {$y - $h}] [expr {$x + 0.15}] [expr {$y + $h}]
                     set tab [list $left [expr {$y - $h}] [expr {$left + 0.5}] [expr {$y + $h}]] }
            right  { rect metal5 [expr {$x - 0.15}] [expr {$y - $h}] $right [expr {$y + $h}]
                     set tab [list [expr {$right - 0.5}] [expr {$y - $h}] $right [expr {$y + $h}]] }
            bottom { rect metal5 [expr {$x - $h}] $bottom [expr {$x + $h}] [expr {$y + 0.15}]
                     set tab [list [expr {$x - $h}] $bottom [expr {$x + $h}] [expr {$bottom + 0.5}]] }
            top    { rect metal5 [expr {$x - $h}] [expr {$y - 0.15}] [expr {$x + $h}] $top
                     set tab [list [expr {$x - $h}] [expr {$top - 0.5}] [expr {$x + $h}] $top] }
            default { error "edge_pin: no side $side" }
        }
        label_on $name metal5 {*}$tab
        port class $class
        port use $use
    }
}

# Drawing procedures shared by the layout scripts (fg_core, fg_inswitch, fg_outmux, fg_servo).
# Each script loads its cell, sources this file and draws; microns throughout. Globals: bands and
# risers (the stripes drawn so far, by net), arrays (resistor arrays), and ring (the half width of
# a cell's vss ring, set by the script before ring_tie is used).

# drawing primitives
proc ongrid {value} { expr {round($value * 200.0) / 200.0} }

proc rect {layer x1 y1 x2 y2} {
    box values [ongrid [expr {min($x1, $x2)}]]um [ongrid [expr {min($y1, $y2)}]]um \
        [ongrid [expr {max($x1, $x2)}]]um [ongrid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc place {name device x y params} {
    box values 0 0 0 0
    set defaults [sky130::${device}_defaults]
    foreach {key value} $params { dict set defaults $key $value }
    magic::gencell sky130::$device $name {*}$defaults
    # centre on x y
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [ongrid [expr {$x - [magic::i2u [expr {($x1 + $x2) / 2.0}]]}]]
    set dy [ongrid [expr {$y - [magic::i2u [expr {($y1 + $y2) / 2.0}]]}]]
    if {$dx > 0} { move e ${dx}um } elseif {$dx < 0} { move w [expr {-$dx}]um }
    if {$dy > 0} { move n ${dy}um } elseif {$dy < 0} { move s [expr {-$dy}]um }
    select cell $name
    lassign [box values] x1 y1 x2 y2
    select clear
    return [list [magic::i2u $x1] [magic::i2u $y1] [magic::i2u $x2] [magic::i2u $y2]]
}

# stripes
# Bands (metal2) and risers (metal3) are kept by net, and via2 is put wherever a band meets a
# riser of its own net, so a crossing of two nets needs no care.
set bands {}
set risers {}
proc band {net x1 x2 y1 y2} {
    rect metal2 $x1 $y1 $x2 $y2
    lappend ::bands [list $net [expr {min($x1, $x2)}] $y1 [expr {max($x1, $x2)}] $y2]
}
proc riser {net x1 y1 x2 y2} {
    rect metal3 $x1 $y1 $x2 $y2
    lappend ::risers [list $net [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}
# a riser 0.6 um wide centred on x
proc line {net x y1 y2 {half 0.3}} { riser $net [expr {$x - $half}] $y1 [expr {$x + $half}] $y2 }

# metal1 drop into a band
# A via1 narrower than 0.26 um cuts nothing, and via.5a wants metal1 past it, so drops are 0.26 wide.
proc drop {x y extent {half 0.13}} {
    lassign $extent low high
    rect metal1 [expr {$x - $half}] [expr {min($y, $low - 0.1)}] [expr {$x + $half}] [expr {max($y, $high + 0.1)}]
    rect via1 [expr {$x - 0.13}] [expr {$low + 0.07}] [expr {$x + 0.13}] [expr {$high - 0.07}]
}

# MOS row
# One generator cell holds a whole row; the wiring decides which finger belongs to which device.
# columns gives the net of each source/drain column, gates the net of each finger. Gate contacts
# sit on one side only, so that columns can leave by the other side to bands beyond the row.
proc mos {name device w l x y side columns gates ring column_bands gate_bands {offset 0}} {
    set fingers [llength $gates]
    set pitch [expr {$l + 0.29}]
    if {[string match *pfet* $device]} { set contact 0.32; set shift 0.18 } else { set contact 0.275; set shift 0.155 }
    set dir [expr {$side eq "top" ? 1 : -1}]
    set params [list w $w l $l nf $fingers guard 1 viagl 100 viagr 100 topc [expr {$dir > 0}] botc [expr {$dir < 0}]]
    lassign [place $name $device $x [expr {$y + $dir * $shift}] $params] x1 y1 x2 y2
    set column_x {}
    for {set k 0} {$k <= $fingers} {incr k} { lappend column_x [expr {$x + ($k - $fingers / 2.0) * $pitch}] }
    set bar [expr {$y + $dir * ($w / 2.0 + $contact)}]

    # columns
    foreach cx $column_x net $columns {
        if {[dict exists $column_bands $net]} { drop $cx $y [dict get $column_bands $net] }
    }

    # guard ring
    foreach ring_x [list [expr {$x1 + 0.265}] [expr {$x2 - 0.265}]] {
        drop $ring_x [expr {($y1 + $y2) / 2.0}] [dict get $column_bands $ring]
    }

    # gate bars
    for {set f 0} {$f < $fingers} {} {
        set net [lindex $gates $f]
        set first $f
        while {$f < $fingers && [lindex $gates $f] eq $net} { incr f }
        set last [expr {$f - 1}]
        rect metal1 [expr {[lindex $column_x $first] + 0.165}] [expr {$bar - $dir * 0.115}] \
            [expr {[lindex $column_x $f] - 0.165}] [expr {$bar + $dir * 0.4}]
        # A column on the bar's net joins it, unless a bar of another net lies 0.05 um beside it.
        for {set k $first} {$k <= $f} {incr k} {
            if {[lindex $columns $k] ne $net} continue
            if {($k == $first && $first > 0) || ($k == $f && $f < $fingers)} continue
            set cx [lindex $column_x $k]
            rect metal1 [expr {$cx - 0.115}] $y [expr {$cx + 0.115}] $bar
            rect metal1 [expr {$cx - 0.2}] [expr {$bar - $dir * 0.115}] [expr {$cx + 0.2}] [expr {$bar + $dir * 0.4}]
        }
        if {![dict exists $gate_bands $net]} continue
        for {set g $first} {$g <= $last} {incr g} {
            set gx [expr {([lindex $column_x $g] + [lindex $column_x [expr {$g + 1}]]) / 2.0 + $offset}]
            drop $gx $bar [dict get $gate_bands $net] 0.15
        }
    }
    return [list $x1 $y1 $x2 $y2]
}

# resistor arrays
# Segments of one generator cell sit 0.83 um apart; links of metal1 join them end to end.
set arrays [dict create]
proc resistors {name device l x y count} {
    place $name $device $x $y [list l $l nx $count guard 0]
    dict set ::arrays $name [dict create x $x y $y l $l count $count]
}
proc segment {name i} {
    set a [dict get $::arrays $name]
    expr {[dict get $a x] + ($i - ([dict get $a count] - 1) / 2.0) * 0.83}
}
proc segment_end {name side} {
    set a [dict get $::arrays $name]
    expr {[dict get $a y] + ($side eq "top" ? 1 : -1) * ([dict get $a l] / 2.0 + 1.0)}
}
proc chain {name first count {side top}} {
    for {set i 0} {$i < $count - 1} {incr i} {
        set end [segment_end $name [expr {($i % 2 == 0) == ($side eq "top") ? "top" : "bottom"}]]
        set left [segment $name [expr {$first + $i}]]
        rect metal1 [expr {$left - 0.125}] [expr {$end - 0.3}] [expr {$left + 0.955}] [expr {$end + 0.3}]
    }
}
proc tap {name i side extent} { drop [segment $name $i] [segment_end $name $side] $extent 0.15 }

# dummy segments: both ends to vss, so they carry no current and LVS drops them
proc dummy_segment {name i side extent} {
    tap $name $i $side $extent
    set x [segment $name $i]
    set outside [expr {$i ? $x + 0.55 : $x - 0.55}]
    foreach end {top bottom} {
        set y [segment_end $name $end]
        rect metal1 [expr {$x + ($i ? -0.15 : 0.15)}] [expr {$y - 0.3}] [expr {$outside + ($i ? 0.15 : -0.15)}] [expr {$y + 0.3}]
    }
    rect metal1 [expr {$outside - 0.15}] [expr {[segment_end $name bottom] - 0.3}] \
        [expr {$outside + 0.15}] [expr {[segment_end $name top] + 0.3}]
}

# MIM capacitor
# Placed by the centre of its capm, w across and l up. The top plate leaves over its top edge by a
# metal4 handle to a metal3 riser 1.34 um clear of capm (capm.11), on the side away from the
# generator's bottom-plate contact. The bottom plate meets a metal3 stub beyond that contact.
# mirror 1 turns the cell sideways, so the contact and stub face left and the riser right.
# Returns the top plate riser's x and the stub's left and right x.
proc mim {name w l x y net stub_net stub_from stub_to {mirror 0}} {
    set shift [expr {$mirror ? -0.73 : 0.73}]
    place $name sky130_fd_pr__cap_mim_m3_1 [expr {$x + $shift}] $y [list w $w l $l]
    if {$mirror} {
        select cell $name
        sideways
        select clear
    }
    set top [expr {$y + $l / 2.0}]
    set side [expr {$mirror ? 1 : -1}]
    set edge [expr {$x + $side * $w / 2.0}]
    set riser_x [expr {$edge + $side * 1.64}]
    # top plate handle
    set handle [expr {$edge - $side * 0.5}]
    rect metal4 $handle [expr {$top - 1.0}] [expr {$handle - $side * 2.0}] [expr {$top + 1.5}]
    rect metal4 [expr {$riser_x + $side * 0.3}] [expr {$top + 0.9}] [expr {$handle - $side * 2.0}] [expr {$top + 1.5}]
    rect via3 [expr {$riser_x - 0.2}] [expr {$top + 1.0}] [expr {$riser_x + 0.2}] [expr {$top + 1.4}]
    # bottom plate stub
    set far [expr {$x - $side * ($w / 2.0 + 1.6)}]
    riser $stub_net $far $stub_from [expr {$far - $side * 2.4}] $stub_to
    return [list $riser_x [expr {min($far, $far - $side * 2.4)}] [expr {max($far, $far - $side * 2.4)}]]
}

# vss ring
# A p-tap strip with its li, and a metal1 strip on mcon beside it, all round a cell.
proc ring_side {x1 y1 x2 y2 outward} {
    # x1 y1 x2 y2 is the strip, 1.3 um across; the tap takes the 0.6 on the outward side
    if {$outward in {left right}} {
        set out [expr {$outward eq "left" ? $x1 : $x2}]
        set in [expr {$outward eq "left" ? 1 : -1}]
        rect psd $out $y1 [expr {$out + $in * 0.6}] $y2
        rect psc [expr {$out + $in * 0.215}] [expr {$y1 + 1.6}] [expr {$out + $in * 0.385}] [expr {$y2 - 1.6}]
        rect locali $x1 $y1 $x2 $y2
        rect mcon [expr {$out + $in * 0.93}] [expr {$y1 + 1.6}] [expr {$out + $in * 1.1}] [expr {$y2 - 1.6}]
        rect metal1 [expr {$out + $in * 0.8}] $y1 [expr {$out + $in * 1.23}] $y2
    } else {
        set out [expr {$outward eq "bottom" ? $y1 : $y2}]
        set in [expr {$outward eq "bottom" ? 1 : -1}]
        rect psd $x1 $out $x2 [expr {$out + $in * 0.6}]
        rect psc [expr {$x1 + 1.6}] [expr {$out + $in * 0.215}] [expr {$x2 - 1.6}] [expr {$out + $in * 0.385}]
        rect locali $x1 $y1 $x2 $y2
        rect mcon [expr {$x1 + 1.6}] [expr {$out + $in * 0.93}] [expr {$x2 - 1.6}] [expr {$out + $in * 1.1}]
        rect metal1 $x1 [expr {$out + $in * 0.8}] $x2 [expr {$out + $in * 1.23}]
    }
}
# a vss band ending on the ring's metal1 at x = -/+(ring - 1.015), on the side of x
proc ring_tie {x y1 y2} {
    set m [expr {($x < 0 ? -1 : 1) * ($::ring - 1.015)}]
    rect via1 [expr {$m - 0.13}] [expr {$y1 + 0.07}] [expr {$m + 0.13}] [expr {$y2 - 0.07}]
    rect metal1 [expr {$m - 0.215}] [expr {$y1 - 0.1}] [expr {$m + 0.215}] [expr {$y2 + 0.1}]
}


# via2
# Put via2 wherever a band meets a riser of its own net.
proc via2_crossings {} {
    foreach r $::risers {
        lassign $r net rx1 ry1 rx2 ry2
        foreach b $::bands {
            lassign $b name bx1 by1 bx2 by2
            if {$name ne $net} continue
            set x1 [expr {max($rx1, $bx1) + 0.1}]
            set x2 [expr {min($rx2, $bx2) - 0.1}]
            set y1 [expr {max($ry1, $by1) + 0.1}]
            set y2 [expr {min($ry2, $by2) - 0.1}]
            if {$x2 - $x1 >= 0.28 && $y2 - $y1 >= 0.28} { rect via2 $x1 $y1 $x2 $y2 }
        }
    }

}

# a port: a 0.4 um square on a metal layer, labelled in the top cell
proc pin {name layer x y} {
    rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    label $name c $layer
}

# fg_core from the kit's device generators; microns, symmetric about x = 0

drc off
load fg_core
box 0 0 0 0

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
# Metal2 bands run across and metal3 risers run up and down. Both are kept by net, and via2 is
# put wherever a band meets a riser of its own net, so a crossing of two nets needs no care.
set bands {}
set risers {}
proc band {net x1 x2 y1 y2} {
    rect metal2 $x1 $y1 $x2 $y2
    lappend ::bands [list $net $x1 $y1 $x2 $y2]
}
proc riser {net x1 y1 x2 y2} {
    rect metal3 $x1 $y1 $x2 $y2
    lappend ::risers [list $net $x1 $y1 $x2 $y2]
}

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
}

# resistor array
proc resistors {name l x y count} {
    place $name sky130_fd_pr__res_high_po_0p35 $x $y [list l $l nx $count guard 0]
    set ::array [dict create x $x y $y l $l count $count]
}
proc segment {i} { expr {[dict get $::array x] + ($i - ([dict get $::array count] - 1) / 2.0) * 0.83} }
proc segment_end {side} {
    expr {[dict get $::array y] + ($side eq "top" ? 1 : -1) * ([dict get $::array l] / 2.0 + 1.0)}
}
proc chain {first count {side top}} {
    for {set i 0} {$i < $count - 1} {incr i} {
        set end [segment_end [expr {($i % 2 == 0) == ($side eq "top") ? "top" : "bottom"}]]
        set left [segment [expr {$first + $i}]]
        rect metal1 [expr {$left - 0.125}] [expr {$end - 0.3}] [expr {$left + 0.955}] [expr {$end + 0.3}]
    }
}
proc tap {i side extent} { drop [segment $i] [segment_end $side] $extent 0.15 }

# MIM capacitor
# Placed by the centre of its capm. The top plate leaves over its top edge by a metal4 handle to a
# metal3 riser 1.34 um clear of capm (capm.11). The generator puts the bottom plate's via3 and
# metal4 on the right, so no handle runs out that way at plate height.
proc mim {name size x y net riser_x riser_from {riser_to {}}} {
    if {$riser_to eq {}} { set riser_to $riser_from }
    place $name sky130_fd_pr__cap_mim_m3_1 [expr {$x + 0.73}] $y [list w $size l $size]
    set top [expr {$y + $size / 2.0}]
    # top plate handle
    set handle [expr {$riser_x < $x ? $x - $size / 2.0 + 0.5 : $x + $size / 2.0 - 2.5}]
    rect metal4 $handle [expr {$top - 1.0}] [expr {$handle + 2.0}] [expr {$top + 1.5}]
    rect metal4 [expr {min($riser_x - 0.3, $handle)}] [expr {$top + 0.9}] \
        [expr {max($riser_x + 0.3, $handle + 2.0)}] [expr {$top + 1.5}]
    # riser
    rect via3 [expr {$riser_x - 0.2}] [expr {$top + 1.0}] [expr {$riser_x + 0.2}] [expr {$top + 1.4}]
    riser $net [expr {$riser_x - 0.3}] [expr {min($top + 0.9, $riser_from)}] \
        [expr {$riser_x + 0.3}] [expr {max($top + 1.5, $riser_to)}]
}

# trunks
set trunks {tail 135.5 inp -137.5 inn 137.5 outn -139.5 outp 139.5 vbn 141.5 vbp -143.5 vdda 145.5 vss 147.5}
proc reach {net side} {
    set x [dict get $::trunks $net]
    expr {$side eq "left" ? -abs($x) - 0.7 : abs($x) + 0.7}
}


# tail source and bias
# M5 (72 fingers) and the bias diode MB (2 fingers) share one row of 10 um fingers with MB in the
# middle, so the 36:1 mirror sees one gradient on both sides.
set source_y 0
set source [dict create \
    vdda [list [expr {$source_y - 4.7}] [expr {$source_y - 0.4}]] \
    tail [list [expr {$source_y + 0.4}] [expr {$source_y + 4.7}]] \
    vbp  [list [expr {$source_y + 5.25}] [expr {$source_y + 5.95}]] \
    iref [list [expr {$source_y + 6.3}] [expr {$source_y + 6.9}]]]
set columns {vdda}
set gates {vdda}
for {set f 1} {$f <= 74} {incr f} {
    lappend gates [expr {$f == 37 || $f == 38 ? "iref" : "vbp"}]
    lappend columns [expr {$f % 2 ? "vdda" : ($f == 38 ? "iref" : "tail")}]
}
lappend columns vdda vdda
lappend gates vdda
mos m5_mb sky130_fd_pr__pfet_01v8 10 1 0 $source_y top $columns $gates vdda \
    [dict filter $source key vdda tail] [dict filter $source key vbp iref]

# bands
band vdda [reach vdda left] [reach vdda right] {*}[dict get $source vdda]
band tail [reach tail left] [reach tail right] {*}[dict get $source tail]
band vbp [reach vbp left] 62.5 {*}[dict get $source vbp]
band iref -1.5 120 {*}[dict get $source iref]

# RF
resistors rf 10 58 [expr {$source_y - 7.5}] 10
chain 0 10 bottom
tap 0 top [dict get $source iref]
tap 9 top [dict get $source vbp]

# CF
mim cf 30 -70 [expr {$source_y - 4}] vbp -86.95 [lindex [dict get $source vbp] 0]
riser vdda -53.4 [expr {$source_y - 4.9}] -51.0 [expr {$source_y - 0.2}]


# input pair
# Two rows of four 700 um units (28 fingers of 25 um): A is M1 (inp, outn), B is M2 (inn, outp).
# Rows read A B B A and B A A B, so both sides share one centroid in x and y. Units start and end
# on source columns and share their tail diffusion. The rows face each other with their gates,
# over a channel that carries inp and inn.
set upper -31.5
set lower -59.9
set edge [expr {$lower + 12.5}]
set inputs [dict create inp [list [expr {$edge + 1.0}] [expr {$edge + 1.6}]] \
                        inn [list [expr {$edge + 1.8}] [expr {$edge + 2.4}]]]
foreach {row y side pattern offset} [list upper $upper bottom {B A A B} 0.5 lower $lower top {A B B A} -0.5] {
    set outp [list [expr {$y - 12.2}] [expr {$y - 4.4}]]
    set tail [list [expr {$y - 3.6}] [expr {$y + 3.6}]]
    set outn [list [expr {$y + 4.4}] [expr {$y + 12.2}]]
    # dummies
    # A dummy finger at each row end, tied to tail, gives the end units the same neighbours.
    set columns {tail tail}
    set gates {tail}
    foreach unit $pattern {
        for {set f 0} {$f < 28} {incr f} {
            lappend gates [expr {$unit eq "A" ? "inp" : "inn"}]
            lappend columns [expr {$f % 2 ? "tail" : ($unit eq "A" ? "outn" : "outp")}]
        }
    }
    lappend gates tail
    lappend columns tail
    mos pair_$row sky130_fd_pr__pfet_01v8_lvt 25 2 0 $y $side $columns $gates tail \
        [dict create tail $tail outn $outn outp $outp] $inputs $offset
    band outp -131.5 [reach outp right] {*}$outp
    band tail [reach tail left] [reach tail right] {*}$tail
    band outn [reach outn left] 131.5 {*}$outn
}

# input bands
band inp [reach inp left] 131.5 {*}[dict get $inputs inp]
band inn -131.5 [reach inn right] {*}[dict get $inputs inn]

# well fill
# The rows' wells stop 1.2 um apart (nwell.2a wants 1.27); both are tail, so the channel is filled.
set well [expr {57 * 2.29 + 0.835}]
rect nwell -$well [expr {$edge + 0.5}] $well [expr {$edge + 3.0}]


# loads
# M3 (A, outn) and M4 (B, outp) in units of two 24/20 um fingers around a shared drain; rows
# A B A B A and B A B A B put both on one centroid, with a dummy on vss at each row end.
set upper -89.9
set lower -116.4
set edge [expr {$lower + 12}]
set vbn [list [expr {$edge + 0.95}] [expr {$edge + 1.55}]]
foreach {row y side pattern} [list upper $upper bottom {B A B A B} lower $lower top {A B A B A}] {
    set outp [list [expr {$y - 11.7}] [expr {$y - 4.3}]]
    set vss  [list [expr {$y - 3.5}] [expr {$y + 3.5}]]
    set outn [list [expr {$y + 4.3}] [expr {$y + 11.7}]]
    set columns {vss}
    set gates {vss}
    foreach unit $pattern {
        lappend columns vss [expr {$unit eq "A" ? "outn" : "outp"}]
        lappend gates vbn vbn
    }
    lappend columns vss vss
    lappend gates vss
    mos load_$row sky130_fd_pr__nfet_01v8 24 20 0 $y $side $columns $gates vss \
        [dict create vss $vss outn $outn outp $outp] [dict create vbn $vbn]
    band outp -122.5 [reach outp right] {*}$outp
    band vss [reach vss left] [reach vss right] {*}$vss
    band outn [reach outn left] 122.5 {*}$outn
}

# vbn band
band vbn [reach vbn left] [reach vbn right] {*}$vbn

# Miller capacitors
# Both sit over the loads, where metal3 is free, mirrored about the centre line. Their bottom
# plates take vbn from the band between the rows; their risers cross both rows' output bands.
mim ccn 30 -60 [expr {$edge + 1.25}] outn -77.6 [expr {$lower - 11.8}] [expr {$upper + 11.8}]
mim ccp 30 60 [expr {$edge + 1.25}] outp 77.6 [expr {$lower - 11.8}] [expr {$upper + 11.8}]
riser vbn -43.4 [expr {[lindex $vbn 0] - 0.2}] -41.0 [expr {[lindex $vbn 1] + 0.2}]
riser vbn 41.0 [expr {[lindex $vbn 0] - 0.2}] 44.9 [expr {[lindex $vbn 1] + 0.2}]


# common-mode loop
# The resistor array's ends and the devices beside it all meet in one channel of bands below.
set array_y -146
set channel_y [expr {$array_y - 15.1}]
set channel {}
foreach net {s6 s7 etail emir vcm_sense vcm_ref outn outp vbn vdda vss} {
    set i [expr {[llength $channel] / 2}]
    lappend channel $net [list [expr {$channel_y - 0.6 - $i}] [expr {$channel_y - $i}]]
}

# channel bands
dict for {net extent} {s6 {-71.6 -33.9} s7 {-60 35} etail {-77 32.5} emir {-62.5 74} \
                       vcm_sense {-97 97} vcm_ref {-39.5 108.6} outn {-140.2 -30.6} outp {30.6 140.2}} {
    band $net {*}$extent {*}[dict get $channel $net]
}
foreach net {vbn vdda vss} {
    band $net [reach $net left] [reach $net right] {*}[dict get $channel $net]
}

# resistors
# 25 um segments, from the left: dummy, RG6 (4), RSN (20), divider RD (36), RSP (20), RG7 (4),
# dummy. RSN and RSP mirror each other about the centre line.
resistors res 25 0 $array_y 86
foreach {first count} {1 4 5 20 25 36 61 20 81 4} { chain $first $count }
foreach {i net} {1 s6 4 etail 5 outn 24 vcm_sense 25 vdda 60 vss 61 vcm_sense 80 outp 81 etail 84 s7} {
    tap $i bottom [dict get $channel $net]
}

# divider tap
# vcm_ref leaves the bottom link after 26 of the divider's 36 segments, 13 of its 18 units.
drop [expr {([segment 50] + [segment 51]) / 2.0}] [segment_end bottom] [dict get $channel vcm_ref] 0.15

# resistor dummies
# Both ends go to vss, so the end segments carry no current and LVS drops them.
foreach i {0 85} {
    tap $i bottom [dict get $channel vss]
    set x [segment $i]
    set outside [expr {$i ? $x + 0.55 : $x - 0.55}]
    foreach side {top bottom} {
        set end [segment_end $side]
        rect metal1 [expr {$x + ($i ? -0.15 : 0.15)}] [expr {$end - 0.3}] [expr {$outside + ($i ? 0.15 : -0.15)}] [expr {$end + 0.3}]
    }
    rect metal1 [expr {$outside - 0.15}] [expr {[segment_end bottom] - 0.3}] \
        [expr {$outside + 0.15}] [expr {[segment_end top] + 0.3}]
}

# error amplifier
# M6 and M7 read A B B A in three n-wells, as each well sits on its own source; a dummy finger on
# s6 closes each M6 well. M9 and M10 read A B B A in two-finger units with a dummy at each end,
# and M9's gate meets its drain at both of its drain columns.
set y [expr {$channel_y + 1.5}]
set gate_bands [dict create \
    vbp       [list [expr {$channel_y + 7.2}] [expr {$channel_y + 7.8}]] \
    vcm_sense [list [expr {$channel_y + 8.2}] [expr {$channel_y + 8.8}]] \
    vcm_ref   [list [expr {$channel_y + 9.2}] [expr {$channel_y + 9.8}]]]
mos m8 sky130_fd_pr__pfet_01v8 4 1 -75.175 [expr {$y + 2}] top {etail vdda etail} {vbp vbp} vdda $channel $gate_bands
mos m6a sky130_fd_pr__pfet_01v8_lvt 2 4 -66.425 [expr {$y + 1}] top {s6 s6 emir} {s6 vcm_sense} s6 $channel $gate_bands
mos m7 sky130_fd_pr__pfet_01v8_lvt 2 4 -54.775 [expr {$y + 1}] top {vbn s7 vbn} {vcm_ref vcm_ref} s7 $channel $gate_bands
mos m6b sky130_fd_pr__pfet_01v8_lvt 2 4 -43.125 [expr {$y + 1}] top {emir s6 s6} {vcm_sense s6} s6 $channel $gate_bands
mos m9_m10 sky130_fd_pr__nfet_01v8 0.5 4 60.3 [expr {$y + 0.25}] top \
    {vss vss emir vss vbn vss vbn vss emir vss vss} {vss emir emir emir emir emir emir emir emir vss} vss \
    $channel $gate_bands

# gate bands
band vbp [reach vbp left] -74 {*}[dict get $gate_bands vbp]
band vcm_sense -65 -37 {*}[dict get $gate_bands vcm_sense]
band vcm_ref -57.5 -38.5 {*}[dict get $gate_bands vcm_ref]
foreach {net x} {vcm_sense -37.5 vcm_ref -39.0} {
    riser $net [expr {$x - 0.3}] [expr {[lindex [dict get $channel $net] 0] - 0.1}] \
        [expr {$x + 0.3}] [expr {[lindex [dict get $gate_bands $net] 1] + 0.1}]
}

# sense and reference capacitors
# CSN and CSP mirror each other by their capm, and each bottom plate drops a tab to vcm_sense.
mim csn 10 -95 $array_y outn -102.5 [lindex [dict get $channel outn] 0]
mim csp 10 95 $array_y outp 102.5 [lindex [dict get $channel outp] 0]
foreach x {-96 94} {
    riser vcm_sense $x [expr {[lindex [dict get $channel vcm_sense] 0] - 0.1}] [expr {$x + 2}] [expr {$array_y - 5.1}]
}
mim cref 20 120 [expr {$array_y - 3}] vcm_ref 108.06 [lindex [dict get $channel vcm_ref] 0]
riser vss 119 [expr {[lindex [dict get $channel vss] 0] - 0.1}] 121 [expr {$array_y - 13.1}]


# trunks
dict for {net x} $trunks {
    foreach trunk_x [expr {$net in {tail vbn vdda vss} ? [list -$x $x] : [list $x]}] {
        # span of its bands
        set low {}
        set high {}
        foreach b $bands {
            lassign $b name x1 y1 x2 y2
            if {$name ne $net || $x1 > $trunk_x - 0.5 || $x2 < $trunk_x + 0.5} continue
            if {$low eq {} || $y1 < $low} { set low $y1 }
            if {$high eq {} || $y2 > $high} { set high $y2 }
        }
        riser $net [expr {$trunk_x - 0.5}] $low [expr {$trunk_x + 0.5}] $high
    }
}

# via2
foreach r $risers {
    lassign $r net rx1 ry1 rx2 ry2
    foreach b $bands {
        lassign $b name bx1 by1 bx2 by2
        if {$name ne $net} continue
        set x1 [expr {max($rx1, $bx1) + 0.1}]
        set x2 [expr {min($rx2, $bx2) - 0.1}]
        set y1 [expr {max($ry1, $by1) + 0.1}]
        set y2 [expr {min($ry2, $by2) - 0.1}]
        if {$x2 - $x1 >= 0.28 && $y2 - $y1 >= 0.28} { rect via2 $x1 $y1 $x2 $y2 }
    }
}

# ports
foreach {name layer x y} [list vdda metal3 -145.5 -2.5 vss metal3 -147.5 -110 \
        inp metal3 -137.5 [expr {[lindex [dict get $inputs inp] 0] + 0.3}] \
        inn metal3 137.5 [expr {[lindex [dict get $inputs inn] 0] + 0.3}] \
        outn metal3 -139.5 -60 outp metal3 139.5 -60 \
        iref metal2 118 [expr {[lindex [dict get $source iref] 0] + 0.3}]] {
    rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    label $name c $layer
}

# output
select top cell
file mkdir build/layout
gds write build/layout/fg_core.gds
quit -noprompt

# fg_servo from the kit's device generators; microns, y = 0 at the top edge, x = 0 on the centre line
#
# Floorplan, top to bottom:
#   sinks       MSP and MSN in two rows of 2-finger units, checkerboard, facing over their gate
#               bands; beside them the series switches MGFA and MGFB, the clamps, MNB and MNBOFF
#   steer       the tail MT in two rows of 20 um fingers; beside it the input pair MFA and MFB in
#               two rows A B B A over B A A B, a dummy finger at each row end
#   resistors   one row of arrays: RDEG, RB, RM, RNB, RSP and RSN, RFA and RFB
#   integrator  two PMOS rows and one NMOS row: the degenerated pair MIA and MIB and the boost pair
#               MKA and MKB as A B B A, the mirrors, the switches and the enable logic
#   MIM band    CI1 to CI8 in two rows of four, each right-hand one of a pair turned sideways
# Every row has its column bands on one side and its gate bands on the other. Bands are placed
# after the rows: each net of a channel gets a track, and nets that do not overlap share one.
# Metal3 risers join a net's bands across channels. A p-tap ring on vss closes the cell.

drc off
load fg_servo
box 0 0 0 0

source layout/draw.tcl

# vss ring
set ring 70.6
set left [expr {1.9 - $ring}]

# resistor lengths
set rdeg_length 850
set rb_length 200
set rm_length 115
set rnb_length 84
set rs_length 12
set rf_length 11
# Few long segments of the 2 kOhm/sq poly: each one is a slow subcircuit in the simulations.
set rdeg_segments 16
set rb_segments 4
# RM and RNB in few segments too: each segment's head adds about 0.7 kOhm to what the schematic has.
set rm_segments 2
set rnb_segments 3

# the outputs that MIA and MKA sense, and MIB and MKB
set sense_a outn
set sense_b outp


# placement

# usage: channel -> net -> {x1 x2}, the reach of a net's band
set usage [dict create]
proc use {channel net x1 x2} {
    if {[dict exists $::usage $channel $net]} {
        lassign [dict get $::usage $channel $net] a b
        set x1 [expr {min($a, $x1)}]
        set x2 [expr {max($b, $x2)}]
    }
    dict set ::usage $channel $net [list $x1 $x2]
}

# MOS rows
# A unit is {name device w l columns gates}: one generator cell with its own guard ring; {gap X}
# moves the next unit to x = X, beside the risers it needs. Units
# of one device and size overlap their rings; others stand 0.4 um apart. Units of 0.15 um gates
# have one finger, since the generator staggers such gate contacts to both sides.
# Nets between two fingers of one unit need no band.
set internal {ia_s ib_s}
set rows [dict create]
proc unit_width {l fingers} { expr {$fingers * ($l + 0.29) + 1.67} }
proc row {name side column_channel gate_channel x units} {
    set placed {}
    set previous {}
    set wmax 0
    foreach unit $units {
        lassign $unit unit_name device w l columns gates
        # a gap: {gap X} starts the next unit at x = X
        if {$unit_name eq "gap"} {
            set x $device
            set previous {}
            continue
        }
        set width [unit_width $l [llength $gates]]
        if {$previous ne ""} {
            set x [expr {$previous eq [list $device $w $l] ? $x - 0.53 : $x + 0.4}]
        }
        set cx [expr {$x + $width / 2.0}]
        set ring_net [expr {[string match *pfet* $device] ? "vdda" : "vss"}]
        foreach net [concat $columns $ring_net] {
            if {$net ni $::internal} { use $column_channel $net $x [expr {$x + $width}] }
        }
        foreach net $gates { use $gate_channel $net $x [expr {$x + $width}] }
        lappend placed [list $unit_name $device $w $l $cx $columns $gates $ring_net]
        set x [expr {$x + $width}]
        set previous [list $device $w $l]
        set wmax [expr {max($wmax, $w)}]
    }
    dict set ::rows $name [dict create side $side columns $column_channel gates $gate_channel \
        units $placed wmax $wmax]
    return $x
}

# resistor rows
# An array is {name device w l count x}; its segments sit w + 0.48 um apart.
set array_specs [dict create]
proc array_row {name top_channel bottom_channel x list} {
    set placed {}
    set lmax 0
    foreach item $list {
        lassign $item array device w l count
        set pitch [expr {$w + 0.48}]
        set width [expr {($count - 1) * $pitch + $w + 0.83}]
        dict set ::array_specs $array [dict create x [expr {$x + $width / 2.0}] l $l count $count \
            device $device w $w pitch $pitch]
        lappend placed $array
        set x [expr {$x + $width + 1.5}]
        set lmax [expr {max($lmax, $l)}]
    }
    dict set ::rows $name [dict create side resistors columns $bottom_channel gates $top_channel \
        units $placed wmax $lmax]
}
proc segment_x {array i} {
    set a [dict get $::array_specs $array]
    expr {[dict get $a x] + ($i - ([dict get $a count] - 1) / 2.0) * [dict get $a pitch]}
}
# ends: a segment's head to a band, {segment side net}
set ends {}
proc end {array i side net} {
    set channel [dict get $::rows [dict get $::array_rows $array] [expr {$side eq "top" ? "gates" : "columns"}]]
    set x [segment_x $array $i]
    use $channel $net [expr {$x - 0.3}] [expr {$x + 0.3}]
    lappend ::ends [list $array $i $side $net $channel]
}

# risers: {net x channels}, and their reach in each channel
set links {}
proc link {net x channels} {
    foreach channel $channels { use $channel $net [expr {$x - 0.7}] [expr {$x + 0.7}] }
    lappend ::links [list $net $x $channels]
}


# sinks
# Units of two 7 um fingers around a drain: A is MSP (inp, ssp), B is MSN (inn, ssn). The rows
# read A B A B A B over B A B A B A.
set sinks_a {}
set sinks_b {}
for {set i 0} {$i < 6} {incr i} {
    set a [list sp$i sky130_fd_pr__nfet_01v8 7 8 {ssp inp ssp} {nb nb}]
    set b [list sn$i sky130_fd_pr__nfet_01v8 7 8 {ssn inn ssn} {nb nb}]
    if {$i % 2} { lappend sinks_a $b; lappend sinks_b $a } else { lappend sinks_a $a; lappend sinks_b $b }
}
row sinks_a bottom sinks_a_columns sinks_a_gates $left [concat $sinks_a [list \
    {mgfa_0 sky130_fd_pr__nfet_01v8 5 0.15 {dfa inp} {act}} \
    {mgfa_1 sky130_fd_pr__nfet_01v8 5 0.15 {inp dfa} {act}} \
    {mgfa_2 sky130_fd_pr__nfet_01v8 5 0.15 {dfa inp} {act}} \
    {mgfa_3 sky130_fd_pr__nfet_01v8 5 0.15 {inp dfa} {act}} \
    {mgfb_0 sky130_fd_pr__nfet_01v8 5 0.15 {dfb inn} {act}} \
    {mgfb_1 sky130_fd_pr__nfet_01v8 5 0.15 {inn dfb} {act}} \
    {mgfb_2 sky130_fd_pr__nfet_01v8 5 0.15 {dfb inn} {act}} \
    {mgfb_3 sky130_fd_pr__nfet_01v8 5 0.15 {inn dfb} {act}} \
    {mcfa sky130_fd_pr__nfet_01v8 1 0.15 {dfa vss} {actb}} \
    {mcfb sky130_fd_pr__nfet_01v8 1 0.15 {vss dfb} {actb}}]]
row sinks_b top sinks_b_columns sinks_b_gates $left [concat $sinks_b [list \
    {mnb sky130_fd_pr__nfet_01v8 6 4 {snb nb} {nb}} \
    {mnboff sky130_fd_pr__nfet_01v8 0.42 0.15 {nb vss} {actb}}]]

# steer
# MT: 40 fingers of 20 um in two rows, source columns t_s, drain columns tf.
set mt_columns {t_s}
for {set f 0} {$f < 20} {incr f} { lappend mt_columns [expr {$f % 2 ? "t_s" : "tf"}] }
set mt_gates [lrepeat 20 vbp]
# pair units: A is MFA (vi, sfa, dfa), B is MFB (vm, sfb, dfb), four 10 um fingers each
set a_cols {sfa dfa sfa dfa sfa}
set b_cols {sfb dfb sfb dfb sfb}
set pair sky130_fd_pr__pfet_01v8_lvt
row steer_a bottom steer_a_columns steer_a_gates $left [list \
    [list mt_a sky130_fd_pr__pfet_01v8 20 4 $mt_columns $mt_gates] \
    [list fa_0 $pair 10 2 [concat sfa $a_cols] {sfa vi vi vi vi}] \
    [list fb_0 $pair 10 2 $b_cols {vm vm vm vm}] \
    [list fb_1 $pair 10 2 $b_cols {vm vm vm vm}] \
    [list fa_1 $pair 10 2 [concat $a_cols sfa] {vi vi vi vi sfa}]]
row steer_b top steer_b_columns steer_b_gates $left [list \
    [list mt_b sky130_fd_pr__pfet_01v8 20 4 $mt_columns $mt_gates] \
    [list fb_2 $pair 10 2 [concat sfb $b_cols] {sfb vm vm vm vm}] \
    [list fa_2 $pair 10 2 $a_cols {vi vi vi vi}] \
    [list fa_3 $pair 10 2 $a_cols {vi vi vi vi}] \
    [list fb_3 $pair 10 2 [concat $b_cols sfb] {vm vm vm vm sfb}]]

# resistors
# 2 kOhm/sq poly for RDEG and RB, 320 Ohm/sq poly for RM (10), RNB (7) and
# RSP and RSN; RFA and RFB are 1 um wide. A dummy on vss closes each narrow array.
set array_rows [dict create]
foreach array {rdeg rb rm rnb rs rf} { dict set array_rows $array resistors }
array_row resistors resistors_top resistors_bottom $left [list \
    [list rdeg sky130_fd_pr__res_xhigh_po_0p35 0.35 [expr {double($rdeg_length) / $rdeg_segments}] [expr {$rdeg_segments + 2}]] \
    [list rb sky130_fd_pr__res_xhigh_po_0p35 0.35 [expr {double($rb_length) / $rb_segments}] [expr {$rb_segments + 2}]] \
    [list rm sky130_fd_pr__res_high_po_0p35 0.35 [expr {double($rm_length) / $rm_segments}] [expr {$rm_segments + 2}]] \
    [list rnb sky130_fd_pr__res_high_po_0p35 0.35 [expr {double($rnb_length) / $rnb_segments}] [expr {$rnb_segments + 2}]] \
    [list rs sky130_fd_pr__res_high_po_0p35 0.35 $rs_length 4] \
    [list rf sky130_fd_pr__res_high_po_0p69 1 $rf_length 2]]
end rdeg 1 bottom sia
end rdeg $rdeg_segments bottom sib
end rb 1 bottom ska
end rb $rb_segments bottom skb
end rm 1 bottom vm
end rm $rm_segments bottom vss
end rnb 1 bottom vss
end rnb $rnb_segments top snb
end rs 1 top ssp
end rs 2 top ssn
end rs 1 bottom vss
end rs 2 bottom vss
end rf 0 top sfa
end rf 1 top sfb
end rf 0 bottom tf
end rf 1 bottom tf
foreach {array last} [list rdeg [expr {$rdeg_segments + 1}] rb [expr {$rb_segments + 1}] rm [expr {$rm_segments + 1}] rnb [expr {$rnb_segments + 1}] rs 3] {
    foreach i [list 0 $last] { end $array $i bottom vss }
}

# integrator, first PMOS row
# MKA and MKB, then MIA and MIB, as A B B A of 2 um fingers; MIA1, MIA2, MIB2 and MIB1 share one
# diffusion of 20 um gates.
set lvt sky130_fd_pr__pfet_01v8_lvt
set pmos sky130_fd_pr__pfet_01v8
row integrator_a top integrator_a_columns integrator_a_gates $left [list \
    [list ka_0 $lvt 2 2 {ka ska} [list $sense_a]] \
    [list kb_0 $lvt 2 2 {skb kb} [list $sense_b]] \
    [list kb_1 $lvt 2 2 {kb skb} [list $sense_b]] \
    [list ka_1 $lvt 2 2 {ska ka} [list $sense_a]] \
    [list ia_0 $lvt 2 2 {da sia} [list $sense_a]] \
    [list ib_0 $lvt 2 2 {sib db} [list $sense_b]] \
    [list ib_1 $lvt 2 2 {db sib} [list $sense_b]] \
    [list ia_1 $lvt 2 2 {sia da} [list $sense_a]] \
    [list mk $pmos 4 4 {ska i_s skb} {vbp vbp}] \
    [list mthd $pmos 5 4 {i_s thg} {vbp}] \
    [list mswi $pmos 1 0.15 {vdda i_s} {actb}] \
    [list mi $pmos 0.42 20 {sia ia_s i_s ib_s sib} {vbp vbp vbp vbp}]]

# integrator, second PMOS row: mirror outputs, switches, enable logic
row integrator_b bottom integrator_b_columns integrator_b_gates $left [list \
    [list mq $pmos 2 4 {vi vdda nq} {pa pb2}] \
    [list myz $pmos 2 4 {ya vdda vi} {ya ya}] \
    [list mpaoff $pmos 0.42 0.15 {pa vdda} {act}] \
    [list mpboff $pmos 0.42 0.15 {vdda pb2} {act}] \
    [list myoff $pmos 0.42 0.15 {ya vdda} {act}] \
    [list ms $pmos 8 1 {s_s nb} {vbp}] \
    [list mm $pmos 8 1 {vm_s vm} {vbp}] \
    [list msws $pmos 2 0.15 {vdda s_s} {actb}] \
    [list mswm $pmos 2 0.15 {vdda vm_s} {bsb}] \
    {*}[lmap i {0 1 2 3 4 5 6 7} {
        list mswt_$i $pmos 5 0.15 [expr {$i % 2 ? {vdda t_s} : {t_s vdda}}] {actb}
    }] \
    {gap 44.0} \
    [list misp $pmos 0.84 0.15 {sen_b vdda} {servo_en}] \
    [list mb1p $pmos 0.84 0.15 {vdda bs} {bsb}] \
    [list mn1p $pmos 0.84 0.15 {bsb vdda} {en}] \
    [list mn2p $pmos 0.84 0.15 {vdda bsb} {servo_en}] \
    [list mn3p $pmos 0.84 0.15 {actb vdda} {bs}] \
    [list mn4p $pmos 0.84 0.15 {vdda actb} {sel_bridge}] \
    [list ma1p $pmos 0.84 0.15 {act vdda} {actb}]]

# integrator, NMOS row
set nmos sky130_fd_pr__nfet_01v8
row integrator_c top integrator_c_columns integrator_c_gates $left [list \
    [list mo $nmos 2 4 {pa vss pb2} {da db}] \
    [list mnq $nmos 2 4 {nq vss vi} {nq nq}] \
    [list mxa $nmos 2 4 {ka vss ya} {ka ka}] \
    [list mxb $nmos 2 4 {kb vss vi} {kb kb}] \
    [list mtha $nmos 2 8 {ka vss thg} {thg thg}] \
    [list mthb $nmos 2 8 {vss kb} {thg}] \
    [list mrs $nmos 0.42 4 {vi vm} {actb}] \
    [list mosa $nmos 0.42 0.15 {sia vss} {actb}] \
    [list mosb $nmos 0.42 0.15 {vss sib} {actb}] \
    [list moka $nmos 0.42 0.15 {ska vss} {actb}] \
    [list mokb $nmos 0.42 0.15 {vss skb} {actb}] \
    {gap 40.0} \
    [list mkeep $nmos 0.42 2 {servo_en vss} {sen_b}] \
    [list misn $nmos 0.42 0.15 {sen_b vss} {servo_en}] \
    [list mb1n $nmos 0.42 0.15 {vss bs} {bsb}] \
    [list ma1n $nmos 0.42 0.15 {act vss} {actb}] \
    [list mn1n $nmos 0.84 0.15 {bsb n1} {en}] \
    [list mn2n $nmos 0.84 0.15 {n1 vss} {servo_en}] \
    [list mn3n $nmos 0.84 0.15 {actb n2} {bs}] \
    [list mn4n $nmos 0.84 0.15 {n2 vss} {sel_bridge}]]

# integrator, mirror diodes
# The 10:1 mirrors keep the schematic's fingers: ten 2 um fingers against one, since at tens of nA
# a finger of another width falls in another model bin. Each pair of diodes reads A B B A.
row integrator_p bottom integrator_p_columns integrator_p_gates $left [list \
    [list mpa_0 $pmos 2 4 {vdda pa vdda pa vdda pa} {pa pa pa pa pa}] \
    [list mpb_0 $pmos 2 4 {pb2 vdda pb2 vdda pb2 vdda} {pb2 pb2 pb2 pb2 pb2}] \
    [list mpb_1 $pmos 2 4 {vdda pb2 vdda pb2 vdda pb2} {pb2 pb2 pb2 pb2 pb2}] \
    [list mpa_1 $pmos 2 4 {pa vdda pa vdda pa vdda} {pa pa pa pa pa}]]
row integrator_d top integrator_d_columns integrator_d_gates $left [list \
    [list mda_0 $nmos 2 4 {vss da vss da vss da} {da da da da da}] \
    [list mdb_0 $nmos 2 4 {db vss db vss db vss} {db db db db db}] \
    [list mdb_1 $nmos 2 4 {vss db vss db vss db} {db db db db db}] \
    [list mda_1 $nmos 2 4 {da vss da vss da vss} {da da da da da}]]


# risers
link inp -1.0 {sinks_a_columns sinks_b_columns}
link inn 1.0 {sinks_a_columns sinks_b_columns}
link vbp 3.0 {steer_a_gates steer_b_gates integrator_a_gates integrator_b_gates}
link nb -4.0 {sinks_a_gates sinks_b_gates sinks_b_columns integrator_b_columns}
link t_s 10.0 {steer_a_columns steer_b_columns integrator_b_columns}
link tf 17.0 {steer_a_columns steer_b_columns resistors_bottom}
link sfa 21.0 {steer_a_columns steer_b_columns resistors_top}
link sfb 23.0 {steer_a_columns steer_b_columns resistors_top}
link snb 27.0 {sinks_b_columns resistors_top}
link ssp 29.6 {sinks_a_columns sinks_b_columns resistors_top}
link ssn 32.4 {sinks_a_columns sinks_b_columns resistors_top}
link vm 34.14 {steer_a_gates steer_b_gates resistors_bottom integrator_b_columns integrator_c_columns}
link act 45.0 {sinks_a_gates integrator_b_gates integrator_b_columns integrator_c_columns}
link actb 47.0 {sinks_a_gates sinks_b_gates integrator_a_gates integrator_b_gates integrator_b_columns \
    integrator_c_gates integrator_c_columns}
link dfa 49.0 {sinks_a_columns steer_a_columns steer_b_columns}
link dfb 51.0 {sinks_a_columns steer_a_columns steer_b_columns}
link vdda 67.5 {steer_a_columns steer_b_columns integrator_a_columns integrator_b_columns integrator_p_columns}
link vi 0.0 {steer_a_gates steer_b_gates integrator_b_columns integrator_c_columns}
link ska -8.0 {resistors_bottom integrator_a_columns integrator_c_columns}
link skb 6.0 {resistors_bottom integrator_a_columns integrator_c_columns}
link sia -66.0 {resistors_bottom integrator_a_columns integrator_c_columns}
link sib -12.0 {resistors_bottom integrator_a_columns integrator_c_columns}
link da -55.0 {integrator_a_columns integrator_c_gates integrator_c_columns integrator_d_gates integrator_d_columns}
link db -46.5 {integrator_a_columns integrator_c_gates integrator_c_columns integrator_d_gates integrator_d_columns}
link ka -58.0 {integrator_a_columns integrator_c_gates integrator_c_columns}
link kb -61.0 {integrator_a_columns integrator_c_gates integrator_c_columns}
link thg -25.0 {integrator_a_columns integrator_c_gates integrator_c_columns}
link pa -33.0 {integrator_b_columns integrator_b_gates integrator_p_columns integrator_p_gates integrator_c_columns}
link pb2 -30.0 {integrator_b_columns integrator_b_gates integrator_p_columns integrator_p_gates integrator_c_columns}
link nq -20.0 {integrator_b_columns integrator_c_gates integrator_c_columns}
link ya -10.0 {integrator_b_columns integrator_b_gates integrator_c_columns}
link sen_b 52.5 {integrator_b_columns integrator_c_gates integrator_c_columns}
link bs 54.0 {integrator_b_columns integrator_b_gates integrator_c_gates integrator_c_columns}
link bsb 55.5 {integrator_b_columns integrator_b_gates integrator_c_gates integrator_c_columns}
link servo_en 57.0 {integrator_b_gates integrator_c_gates integrator_c_columns}
link en 58.5 {integrator_b_gates integrator_c_gates}
link sel_bridge 60.0 {integrator_b_gates integrator_c_gates}

# vi also leaves by the MIM band's outer risers, vm by its stubs
foreach x {-68.28 68.28} { link vi $x {integrator_c_columns} }
link vm -34.14 {integrator_c_columns}

# ports at the edges
foreach net {outn outp} { use integrator_a_gates $net [expr {-$ring + 0.2}] $left }
use steer_a_columns vdda [expr {$ring - 2.0}] [expr {$ring - 0.2}]
# every vss band reaches the ring on both sides
dict for {channel nets} $usage {
    if {[dict exists $nets vss]} { use $channel vss [expr {0.6 - $ring}] [expr {$ring - 0.6}] }
}


# tracks
# Nets of a channel take tracks 0.8 um apart in the order met from the left; a net shares a track
# whose last band ends 0.6 um before it starts.
proc tracks {channel} {
    set nets [lsort -real -index 1 [lmap {net span} [dict get $::usage $channel] { list $net {*}$span }]]
    set ends {}
    set result [dict create]
    foreach item $nets {
        lassign $item net x1 x2
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] + 0.6 > $x1} { incr track }
        if {$track == [llength $ends]} { lappend ends $x2 } else { lset ends $track $x2 }
        dict set result $net $track
    }
    return [list $result [llength $ends]]
}

# vertical pass
# Rows stack from the top. Column bands start 0.2 um inside a row's centre, gate bands just past
# its tallest gate bars; resistor bands just past the heads.
set bands_y [dict create]
proc channel_at {channel start direction} {
    lassign [tracks $channel] track_of count
    dict for {net track} $track_of {
        set a [expr {$start + $direction * $track * 0.8}]
        set b [expr {$a + $direction * 0.5}]
        dict set ::bands_y $channel $net [list [expr {min($a, $b)}] [expr {max($a, $b)}]]
    }
    expr {$count ? $count * 0.8 - 0.3 : 0}
}

set cursor [expr {-1.9 - 0.8}]
set row_y [dict create]
foreach name {sinks_a sinks_b steer_a steer_b resistors integrator_a integrator_b integrator_p integrator_c integrator_d} {
    set r [dict get $rows $name]
    set wmax [dict get $r wmax]
    set side [dict get $r side]
    if {$side eq "resistors"} {
        set reach [expr {$wmax / 2.0 + 2.4}]
        lassign [tracks [dict get $r gates]] track_of above
        set top [expr {$reach + ($above ? $above * 0.8 - 0.3 : 0)}]
        set y [expr {$cursor - $top}]
        channel_at [dict get $r gates] [expr {$y + $reach}] 1
        set bottom [expr {$reach + [channel_at [dict get $r columns] [expr {$y - $reach}] -1]}]
    } else {
        set dir [expr {$side eq "top" ? 1 : -1}]
        set pfet_row [string match *pfet* [lindex [dict get $r units] 0 1]]
        set gate_box [expr {$wmax / 2.0 + ($pfet_row ? 1.1 : 1.05)}]
        set column_box [expr {$wmax / 2.0 + 0.74}]
        lassign [tracks [dict get $r gates]] track_of gate_count
        lassign [tracks [dict get $r columns]] track_of column_count
        set gate_reach [expr {max($gate_box, $wmax / 2.0 + 0.85 + $gate_count * 0.8 - 0.3)}]
        set column_reach [expr {max($column_box, 0.2 + $column_count * 0.8 - 0.3)}]
        set top [expr {$dir > 0 ? $gate_reach : $column_reach}]
        set bottom [expr {$dir > 0 ? $column_reach : $gate_reach}]
        set y [expr {$cursor - $top}]
        channel_at [dict get $r gates] [expr {$y + $dir * ($wmax / 2.0 + 0.85)}] $dir
        channel_at [dict get $r columns] [expr {$y - $dir * 0.2}] [expr {-$dir}]
    }
    dict set row_y $name $y
    set cursor [expr {$y - $bottom - 1.4}]
}
proc band_y {channel net} { dict get $::bands_y $channel $net }


# MOS rows
foreach name {sinks_a sinks_b steer_a steer_b integrator_a integrator_b integrator_p integrator_c integrator_d} {
    set r [dict get $rows $name]
    set y [dict get $row_y $name]
    set column_bands [dict get $bands_y [dict get $r columns]]
    set gate_bands [dict get $bands_y [dict get $r gates]]
    set boxes {}
    foreach unit [dict get $r units] {
        lassign $unit unit_name device w l cx columns gates ring_net
        lappend boxes [mos $unit_name $device $w $l $cx $y [dict get $r side] $columns $gates $ring_net \
            $column_bands $gate_bands]
    }
    # one n-well over a PMOS row
    if {$ring_net eq "vdda"} {
        rect nwell [lindex $boxes 0 0] [tcl::mathfunc::min {*}[lmap b $boxes { lindex $b 1 }]] \
            [lindex $boxes end 2] [tcl::mathfunc::max {*}[lmap b $boxes { lindex $b 3 }]]
    }
}


# resistor row
set y [dict get $row_y resistors]
dict for {array spec} $array_specs {
    if {[dict get $spec device] eq "sky130_fd_pr__res_high_po_0p69"} {
        # RFA and RFB, 1 um wide: the 0.69 um generator drawn wider
        set w [dict get $spec w]
        place $array [dict get $spec device] [dict get $spec x] $y \
            [list w $w wmin $w wmax $w l [dict get $spec l] nx [dict get $spec count] guard 0]
    } else {
        resistors $array [dict get $spec device] [dict get $spec l] [dict get $spec x] $y [dict get $spec count]
    }
}
foreach {array first count} [list rdeg 1 $rdeg_segments rb 1 $rb_segments rm 1 $rm_segments rnb 1 $rnb_segments] { chain $array $first $count top }
foreach end $ends {
    lassign $end array i side net channel
    set extent [band_y $channel $net]
    set last [expr {[dict get $array_specs $array count] - 1}]
    if {$array eq "rf"} {
        set head [expr {$y + ($side eq "top" ? 1 : -1) * ([dict get $array_specs rf l] / 2.0 + 1.0)}]
        drop [segment_x rf $i] $head $extent 0.15
    } elseif {$net eq "vss" && ($i == 0 || $i == $last)} {
        dummy_segment $array $i $side $extent
    } else {
        tap $array $i $side $extent
    }
}


# MIM band
# Two rows of four 30 x 30 um capacitors; vi rises on the lines at x = 0 and -/+68.28 between
# the pairs, vm on the stubs at x = -/+34.14 inside them.
set mim_top [expr {$cursor - 1.6}]
set upper [expr {$mim_top - 15.0}]
set lower [expr {$upper - 33.5}]
set mim_bottom [expr {$lower - 15.0}]
foreach {name x y mirror} [list \
        ci1 -51.64 $upper 0 ci2 -16.64 $upper 1 ci3 16.64 $upper 0 ci4 51.64 $upper 1 \
        ci5 -51.64 $lower 0 ci6 -16.64 $lower 1 ci7 16.64 $lower 0 ci8 51.64 $lower 1] {
    mim $name 30 30 $x $y vi vm [expr {$y - 15.0}] [expr {$upper + 15.0}] $mirror
}
foreach x {-68.28 0.0 68.28} {
    line vi $x [expr {$lower + 15.8}] [expr {[lindex [band_y integrator_c_columns vi] 1] + 0.1}]
}
foreach x {-34.14 34.14} {
    line vm $x [expr {$upper + 14.0}] [expr {[lindex [band_y integrator_c_columns vm] 1] + 0.1}]
}

# enable inputs
# Each leaves its gate band on metal3 past the last channel, then on metal2 under the MIM band
# to the south edge.
set ring_bottom [expr {$mim_bottom - 1.8}]
set south [expr {$ring_bottom - 1.3}]
set below [expr {$cursor + 0.6}]
foreach {net x} {servo_en 57.0 en 58.5 sel_bridge 60.0} {
    line $net $x [expr {$below - 0.5}] [lindex [band_y integrator_c_gates $net] 1]
    band $net [expr {$x - 0.3}] [expr {$x + 0.3}] $south $below
}


# bands and risers
dict for {channel nets} $usage {
    dict for {net span} $nets {
        lassign $span x1 x2
        band $net $x1 $x2 {*}[band_y $channel $net]
        if {$net eq "vss"} {
            foreach x [list -$ring $ring] { ring_tie $x {*}[band_y $channel $net] }
        }
    }
}
foreach item $links {
    lassign $item net x channels
    set extents [lmap channel $channels { band_y $channel $net }]
    set y1 [tcl::mathfunc::min {*}[lmap e $extents { lindex $e 0 }]]
    set y2 [tcl::mathfunc::max {*}[lmap e $extents { lindex $e 1 }]]
    line $net $x [expr {$y1 - 0.1}] [expr {$y2 + 0.1}]
}
# north ports come down from the edge
foreach {net x channel} {inp -1.0 sinks_a_columns inn 1.0 sinks_a_columns vbp 3.0 steer_a_gates} {
    line $net $x [lindex [band_y $channel $net] 0] -0.05
}

# risers of two nets must stand 0.3 um apart
foreach a $risers {
    foreach b $risers {
        lassign $a net ax1 ay1 ax2 ay2
        lassign $b other bx1 by1 bx2 by2
        if {$net ne $other && $ax1 < $bx2 + 0.3 && $bx1 < $ax2 + 0.3 && $ay1 < $by2 + 0.3 && $by1 < $ay2 + 0.3} {
            error "risers $net and $other meet near $ax1 $ay1"
        }
    }
}


# vss ring
set ring_top -0.6
ring_side -$ring [expr {$ring_top - 1.3}] $ring $ring_top top
ring_side -$ring $south $ring $ring_bottom bottom
ring_side -$ring $south [expr {1.3 - $ring}] $ring_top left
ring_side [expr {$ring - 1.3}] $south $ring $ring_top right


via2_crossings

# ports
foreach {name layer x y} [list \
        inp metal3 -1.0 -0.4 \
        inn metal3 1.0 -0.4 \
        vbp metal3 3.0 -0.4 \
        outn metal2 [expr {0.4 - $ring}] [expr {[lindex [band_y integrator_a_gates outn] 0] + 0.25}] \
        outp metal2 [expr {0.4 - $ring}] [expr {[lindex [band_y integrator_a_gates outp] 0] + 0.25}] \
        vdda metal2 [expr {$ring - 0.4}] [expr {[lindex [band_y steer_a_columns vdda] 0] + 0.25}] \
        vss metal2 [expr {$ring - 0.4}] [expr {[lindex [band_y sinks_a_columns vss] 0] + 0.25}] \
        servo_en metal2 57.0 [expr {$south + 0.4}] \
        en metal2 58.5 [expr {$south + 0.4}] \
        sel_bridge metal2 60.0 [expr {$south + 0.4}]] {
    pin $name $layer $x $y
}

# output
select top cell
file mkdir build/layout
gds write build/layout/fg_servo.gds
quit -noprompt

# fg_inswitch from the kit's device generators; microns, y = 0 at the top edge, x = 0 on the centre line
#
# Floorplan, top to bottom:
#   bridge pair   Mbp and Mbn as twelve single-finger islands A B B A A B B A A B B A, gates up
#   channel       their bands (bridge_p and bridge_n leave west, inp and inn east), then the bands
#                 of the row below
#   switch row    Mref_p, the short and drive switches, Mref_n, gates down, between the vtref
#                 resistors Rref_p (left) and Rref_n (right)
#   drivers       the three break-before-make drivers: PMOS row in one n-well on vddd, NMOS row
#                 under it; selects and vddd leave south
# Metal2 bands run across, metal3 risers run up and down. A p-tap ring on vss closes the cell.

drc off
load fg_inswitch
box 0 0 0 0

source layout/draw.tcl

# vss ring
# The ring's outer edge sits at x = -/+ring.
set ring 22.5

# single-finger islands
# The generator staggers the gate contacts of 0.15 um fingers to both sides and widens their
# pitch, which the mos procedure cannot wire, so those devices are drawn one finger per cell.
# Islands of one width 1.58 um apart share their guard ring sides.
proc islands {name device w l x y side devices ring column_bands gate_bands} {
    set count [llength $devices]
    set boxes {}
    foreach finger $devices {
        lassign $finger columns gate
        set i [llength $boxes]
        lappend boxes [mos ${name}_$i $device $w $l [expr {$x + ($i - ($count - 1) / 2.0) * 1.58}] $y $side \
            $columns [list $gate] $ring $column_bands $gate_bands]
    }
    return $boxes
}

# a band over the given drops and risers
proc band_over {net xs extent} {
    band $net [expr {[tcl::mathfunc::min {*}$xs] - 0.35}] [expr {[tcl::mathfunc::max {*}$xs] + 0.35}] {*}$extent
}

# a riser from one band to another
proc riser_between {net x from to} {
    line $net $x [expr {min([lindex $from 0], [lindex $to 0]) - 0.1}] [expr {max([lindex $from 1], [lindex $to 1]) + 0.1}]
}

# the extent of the i-th band 0.5 um high under top, at a pitch of 0.8 um
proc track {top i} { list [expr {$top - 0.8 * $i - 0.5}] [expr {$top - 0.8 * $i}] }
proc middle {extent} { expr {([lindex $extent 0] + [lindex $extent 1]) / 2.0} }


# bridge pair
# Fingers of 10 um, six per device. The right half mirrors the left, so each device has three
# fingers in each current direction.
set switch_width 10
set pair_nets [dict create A {bridge_p inp} B {bridge_n inn}]
set pair_gate [dict create gate_bridge {-2.1 -1.6}]
set pair_y [expr {-3.1 - $switch_width / 2.0}]
set top [expr {$pair_y - $switch_width / 2.0 - 1.0}]
set upper [dict create vss [track $top 0] bridge_p [track $top 1] inp [track $top 2] inn [track $top 3] bridge_n [track $top 4]]
set pair_x {}
foreach unit {A B B A A B B A A B B A} {
    set k [llength $pair_x]
    set x [expr {($k - 5.5) * 1.58}]
    set columns [dict get $pair_nets $unit]
    if {$k >= 6} { set columns [lreverse $columns] }
    mos bridge_$k sky130_fd_pr__nfet_01v8 $switch_width 0.15 $x $pair_y top $columns {gate_bridge} vss $upper $pair_gate
    lappend pair_x $x
}
set pair_edge [expr {[lindex $pair_x end] + 0.57}]
band_over gate_bridge $pair_x [dict get $pair_gate gate_bridge]
band vss [expr {0.4 - $ring}] [expr {$ring - 0.4}] {*}[dict get $upper vss]
foreach x {-1 1} { ring_tie $x {*}[dict get $upper vss] }
foreach net {bridge_p bridge_n} { band $net -$ring $pair_edge {*}[dict get $upper $net] }
foreach net {inp inn} { band $net -$pair_edge $ring {*}[dict get $upper $net] }


# switch row
# Mref_p, Mdp, Msp | Msn, Mtn, Mref_n, each half the mirror of the other.
set top [expr {$top - 4.3}]
set lower [dict create inp [track $top 0] inn [track $top 0] bridge_p [track $top 1] bridge_n [track $top 1] \
    test_in [track $top 2] vtref [track $top 3] ref_p [track $top 4] ref_n [track $top 4] vss [track $top 5]]
set diffusion_top [expr {[lindex [dict get $lower vss] 0] - 1.3}]
set switch_gate [dict create gate_short [track [expr {$diffusion_top - 9.4}] 0] gate_drive [track [expr {$diffusion_top - 9.4}] 1]]
islands switch sky130_fd_pr__nfet_01v8 8 0.15 0 [expr {$diffusion_top - 4.0}] bottom \
    {{{test_in inp} gate_drive} {{inp vtref} gate_short} {{vtref inn} gate_short} {{inn vtref} gate_drive}} \
    vss $lower $switch_gate
islands mref_p sky130_fd_pr__nfet_01v8 4 0.15 -5.87 [expr {$diffusion_top - 2.0}] bottom \
    {{{ref_p bridge_p} gate_short} {{bridge_p ref_p} gate_drive}} vss $lower $switch_gate
islands mref_n sky130_fd_pr__nfet_01v8 4 0.15 5.87 [expr {$diffusion_top - 2.0}] bottom \
    {{{ref_n bridge_n} gate_drive} {{bridge_n ref_n} gate_short}} vss $lower $switch_gate
band_over gate_short {-6.66 -3.9 -0.79 0.79 6.66} [dict get $switch_gate gate_short]
band_over gate_drive {-5.08 -2.37 2.37 3.9 5.08} [dict get $switch_gate gate_drive]

# vtref resistors
# Each is four 11.5 um segments in series, in an array with a dummy at each end; the right array
# repeats the left one mirrored, with both vtref ends next to the centre.
set length 11.5
set array_y [expr {$diffusion_top - 7.0}]
set head [expr {$length / 2.0 + 1.0}]
foreach {name side ref} {rref_p -1 ref_p rref_n 1 ref_n} {
    set centre [expr {$side * 14.945}]
    resistors $name sky130_fd_pr__res_high_po_1p41 $length $centre $array_y 6
    set xs {}
    for {set i 0} {$i < 6} {incr i} { lappend xs [expr {$centre - $side * ($i - 2.5) * 1.89}] }
    foreach {i end} {1 -1 2 1 3 -1} {
        set y [expr {$array_y + $end * $head}]
        lassign [lsort -real [lrange $xs $i [expr {$i + 1}]]] left right
        rect metal1 [expr {$left - 0.655}] [expr {$y - 0.3}] [expr {$right + 0.655}] [expr {$y + 0.3}]
    }
    drop [lindex $xs 1] [expr {$array_y + $head}] [dict get $lower $ref] 0.15
    drop [lindex $xs 4] [expr {$array_y + $head}] [dict get $lower vtref] 0.15
    # dummies: shorted and on vss
    foreach i {0 5} {
        set x [lindex $xs $i]
        rect metal1 [expr {$x - 0.15}] [expr {$array_y - $head}] [expr {$x + 0.15}] [expr {$array_y + $head}]
        drop $x [expr {$array_y + $head}] [dict get $lower vss] 0.15
    }
    dict set taps $ref [lindex $xs 1]
    dict set taps vtref_$side [lindex $xs 4]
}

# channel bands of the switch row
band_over inp {-2.15 -1.58 -1.01} [dict get $lower inp]
band_over inn {1.01 1.58 2.15} [dict get $lower inn]
band_over bridge_p {-6.44 -5.87 -5.3} [dict get $lower bridge_p]
band_over bridge_n {5.3 5.87 6.44} [dict get $lower bridge_n]
band test_in -$ring -2.24 {*}[dict get $lower test_in]
band_over vtref [list [dict get $taps vtref_-1] [dict get $taps vtref_1]] [dict get $lower vtref]
band_over ref_p [list [dict get $taps ref_p] -4.86] [dict get $lower ref_p]
band_over ref_n [list 4.86 [dict get $taps ref_n]] [dict get $lower ref_n]
band vss [expr {0.4 - $ring}] [expr {$ring - 0.4}] {*}[dict get $lower vss]
foreach x {-1 1} { ring_tie $x {*}[dict get $lower vss] }

# risers to the pair's bands
# Each pair of risers rises alike, both up to the higher of the two bands.
riser_between inp -1.58 [dict get $lower inp] [dict get $upper inp]
riser_between inn 1.58 [dict get $lower inn] [dict get $upper inp]
riser_between bridge_p -5.87 [dict get $lower bridge_p] [dict get $upper bridge_p]
riser_between bridge_n 5.87 [dict get $lower bridge_n] [dict get $upper bridge_p]


# drivers
# PMOS: buffer and pull-up of bridge, buffers of short and drive, the short and drive pull-ups
# (12 um gates). NMOS under them, each clear of the PMOS columns: buffer and select pull-down
# pairs under the pull-up gates, the pull-downs between them.
set top [expr {$array_y - $length / 2.0 - 2.45}]
set p_gate [dict create sel_bridge [track $top 0] bridge_off [track $top 0] short_off [track $top 0] \
    drive_off [track $top 0] sel_short [track $top 1] sel_drive [track $top 2]]
set p_y [expr {[lindex [dict get $p_gate sel_drive] 0] - 1.5}]
set top [expr {$p_y - 1.5}]
set logic [dict create vddd [track $top 0] bridge_off [track $top 1] short_off [track $top 1] sel_drive [track $top 1] \
    gate_bridge [track $top 2] sel_short [track $top 2] gate_drive [track $top 2] \
    sel_bridge [track $top 3] drive_off [track $top 3] gate_short [track $top 4] vss [track $top 5]]
set n_y [expr {[lindex [dict get $logic vss] 0] - 2.05}]
set n_gate [dict create sel_bridge [track [expr {$n_y - 2.3}] 0] bridge_off [track [expr {$n_y - 2.3}] 0] \
    sel_short [track [expr {$n_y - 2.3}] 0] drive_off [track [expr {$n_y - 2.3}] 0] \
    short_off [track [expr {$n_y - 2.3}] 1] sel_drive [track [expr {$n_y - 2.3}] 1]]

set pmos {}
lappend pmos [mos buffer_bridge_p sky130_fd_pr__pfet_01v8 0.84 0.15 -19.645 $p_y top {bridge_off vddd} {sel_bridge} vddd $logic $p_gate]
lappend pmos [mos pullup_bridge sky130_fd_pr__pfet_01v8 0.42 6 -14.11 $p_y top {vddd gate_bridge} {bridge_off} vddd $logic $p_gate]
lappend pmos {*}[islands buffer_p sky130_fd_pr__pfet_01v8 0.84 0.15 -7.785 $p_y top \
    {{{short_off vddd} sel_short} {{vddd drive_off} sel_drive}} vddd $logic $p_gate]
lappend pmos [mos pullup sky130_fd_pr__pfet_01v8 0.42 12 7.685 $p_y top {gate_short vddd gate_drive} {short_off drive_off} vddd $logic $p_gate]
# one n-well on vddd under all PMOS
set x1 [tcl::mathfunc::min {*}[lmap b $pmos {lindex $b 0}]]
set y1 [tcl::mathfunc::min {*}[lmap b $pmos {lindex $b 1}]]
set x2 [tcl::mathfunc::max {*}[lmap b $pmos {lindex $b 2}]]
set y2 [tcl::mathfunc::max {*}[lmap b $pmos {lindex $b 3}]]
rect nwell $x1 $y1 $x2 $y2

mos buffer_select_bridge sky130_fd_pr__nfet_01v8 0.42 2 -14.11 $n_y bottom {bridge_off vss sel_bridge} {sel_bridge bridge_off} vss $logic $n_gate
mos pulldown_bridge sky130_fd_pr__nfet_01v8 2 0.15 -3.0 $n_y bottom {vss gate_bridge} {bridge_off} vss $logic $n_gate
mos buffer_select_short sky130_fd_pr__nfet_01v8 0.42 2 1.8 $n_y bottom {sel_short vss short_off} {short_off sel_short} vss $logic $n_gate
islands pulldown sky130_fd_pr__nfet_01v8 1 0.15 10.09 $n_y bottom {{{gate_short vss} short_off} {{vss gate_drive} drive_off}} vss $logic $n_gate
mos buffer_select_drive sky130_fd_pr__nfet_01v8 0.42 2 15.5 $n_y bottom {drive_off vss sel_drive} {sel_drive drive_off} vss $logic $n_gate

# driver bands
foreach {net xs} {sel_bridge {-19.645 -18.0} bridge_off {-14.11 -13.4} short_off {1.54 2.4} drive_off {12.5 13.83} \
                  sel_short {-8.575 -1.0} sel_drive {-6.995 15.5}} {
    band_over $net $xs [dict get $p_gate $net]
}
foreach {net xs} {bridge_off {-19.865 -16.4 -13.4} short_off {-8.795 2.4 4.09} sel_drive {15.5 17.79} \
                  gate_bridge {-10.965 -8.5 -2.78} sel_short {-1.0 -0.49} gate_drive {3.9 11.1 19.975} \
                  sel_bridge {-18.0 -11.82} drive_off {-6.775 12.5 13.21} gate_short {-4.605 -3.9 9.08}} {
    band_over $net $xs [dict get $logic $net]
}
band vddd -20.785 20.895 {*}[dict get $logic vddd]
band vss [expr {0.4 - $ring}] [expr {$ring - 0.4}] {*}[dict get $logic vss]
foreach x {-1 1} { ring_tie $x {*}[dict get $logic vss] }
foreach {net xs} {sel_bridge {-18.0 -15.255} bridge_off {-13.4 -12.965 -3.0} sel_short {-1.0 2.945} \
                  drive_off {10.88 12.5 16.645} short_off {0.655 2.4 9.3} sel_drive {14.355 15.5}} {
    band_over $net $xs [dict get $n_gate $net]
}

# driver risers
foreach {net x} {bridge_off -13.4 short_off 2.4 drive_off 12.5} {
    riser_between $net $x [dict get $p_gate $net] [dict get $n_gate $net]
}
riser_between gate_bridge -8.5 [dict get $logic gate_bridge] [dict get $pair_gate gate_bridge]
riser_between gate_short -3.9 [dict get $logic gate_short] [dict get $switch_gate gate_short]
riser_between gate_drive 3.9 [dict get $logic gate_drive] [dict get $switch_gate gate_drive]

# vss ring
set ring_bottom [expr {[lindex [dict get $n_gate sel_drive] 0] - 0.7}]
set edge [expr {$ring_bottom - 1.3}]
ring_side -$ring $edge $ring $ring_bottom bottom
ring_side -$ring -1.3 $ring 0 top
ring_side -$ring $edge [expr {1.3 - $ring}] 0 left
ring_side [expr {$ring - 1.3}] $edge $ring 0 right

# selects and vddd down to the south edge
foreach {net x} {sel_bridge -18.0 sel_short -1.0 sel_drive 15.5} {
    line $net $x $edge [expr {[lindex [dict get $p_gate $net] 1] + 0.1}]
}
line vddd 7.0 $edge [expr {[lindex [dict get $logic vddd] 1] + 0.1}]

# vdda connects nothing here; a strap gives the port
band vdda -$ring [expr {2.0 - $ring}] {*}[dict get $logic gate_short]

via2_crossings

# ports
set west [expr {0.2 - $ring}]
set east [expr {$ring - 0.2}]
set south [expr {$edge + 0.2}]
foreach {name layer x y} [list \
        bridge_p metal2 $west [middle [dict get $upper bridge_p]] \
        bridge_n metal2 $west [middle [dict get $upper bridge_n]] \
        test_in metal2 $west [middle [dict get $lower test_in]] \
        inp metal2 $east [middle [dict get $upper inp]] \
        inn metal2 $east [middle [dict get $upper inn]] \
        sel_bridge metal3 -18.0 $south \
        sel_short metal3 -1.0 $south \
        vddd metal3 7.0 $south \
        sel_drive metal3 15.5 $south \
        vss metal2 [expr {$west + 1.0}] [middle [dict get $upper vss]] \
        vdda metal2 $west [middle [dict get $logic gate_short]]] {
    pin $name $layer $x $y
}

# output
select top cell
file mkdir build/layout
gds write build/layout/fg_inswitch.gds
quit -noprompt

# fg_outmux from the kit's device generators; microns, y = 0 at the top edge, x = 0 on the centre line
#
# Floorplan, top to bottom:
#   PMOS row    from the centre out: M2, M3, the disable pull-up, the enable pull-up
#   channel     bands of vddd, *_off, *_disable, *_enable, sel and vss; outp and test_out stubs
#   NMOS row    M1, the enable pull-down, M4 beside the select pull-down
#   gate bands  *_off; the pass NMOS gate and sel
#   long row    the disable pull-down, 0.42/12
#   bottom      *_disable and vss
# The outn channel is the outp channel mirrored about x = 0. test_out runs down the centre line to
# the south edge; outp and outn leave north at x = -/+1.23. A p-tap ring on vss closes the cell.

drc off
load fg_outmux
box 0 0 0 0

source layout/draw.tcl

set ring 15.3

# rows and bands
set top_outer {-2.1 -1.6}
set top_inner {-2.9 -2.4}
set p_y -4.9
set middle [dict create vddd {-7.1 -6.6} off {-7.95 -7.45} disable {-8.8 -8.3} enable {-9.65 -9.15} \
    select {-10.5 -10.0} vss {-11.35 -10.85}]
set n_y -12.95
set gate_outer {-15.4 -14.9}
set gate_inner {-16.2 -15.7}
set long_y -17.4
set bottom [dict create disable {-18.9 -18.4} vss {-19.7 -19.2}]
set ring_bottom -21.2

# mirrored drawing
# Distances d run from the centre line: the outp channel lies at x = -d, the outn channel at x = d.
# Columns and gates are listed from the centre line outward.
proc channel_mos {name device w l d y side columns gates ring column_bands gate_bands} {
    if {$::mirror < 0} {
        set columns [lreverse $columns]
        set gates [lreverse $gates]
    }
    mos $name $device $w $l [expr {$::mirror * $d}] $y $side $columns $gates $ring $column_bands $gate_bands
}
# a band from 0.3 um inside the nearest to 0.3 um beyond the farthest of the given distances
proc channel_band {net extent args} {
    set near [expr {$::mirror * ([tcl::mathfunc::min {*}$args] - 0.3)}]
    set far [expr {$::mirror * ([tcl::mathfunc::max {*}$args] + 0.3)}]
    band $net $near $far {*}$extent
}
proc channel_line {net d y1 y2} { line $net [expr {$::mirror * $d}] $y1 $y2 }

set wells {}
foreach {out mirror} {outp -1 outn 1} {
    set off ${out}_off
    set enable ${out}_enable
    set disable ${out}_disable
    set select sel_$out
    # pass gate nets
    set pass_nmos_gate $enable
    set pass_pmos_gate $disable

    set columns [dict create vddd [dict get $middle vddd] $off [dict get $middle off] \
        $out [dict get $middle off] $disable [dict get $middle disable] \
        $enable [dict get $middle enable] test_out [dict get $middle enable] \
        $select [dict get $middle select] vss [dict get $middle vss]]

    # PMOS row
    # Neighbouring guard rings keep their own sides, 0.44 um apart: rings of unequal height put
    # their mcons out of step, so a shared side breaks mcon spacing.
    set p_gates [dict create $pass_pmos_gate $top_outer $select $top_inner $off $top_outer]
    foreach {name w l d columns_out gate} [list \
            pass_pmos 1 0.15 1.01 [list test_out $out] $pass_pmos_gate \
            inverter_pmos 2 0.15 3.03 [list vddd $off] $select \
            disable_pullup 1 0.15 5.05 [list vddd $disable] $select \
            enable_pullup 0.42 6 9.995 [list vddd $enable] $off] {
        lappend wells [channel_mos ${out}_$name sky130_fd_pr__pfet_01v8 $w $l $d $p_y top \
            $columns_out [list $gate] vddd $columns $p_gates]
    }

    # NMOS row
    set n_gates [dict create $pass_nmos_gate $gate_inner $off $gate_outer $select $gate_inner]
    channel_mos ${out}_pass_nmos sky130_fd_pr__nfet_01v8 2 0.15 1.01 $n_y bottom \
        [list test_out $out] [list $pass_nmos_gate] vss $columns $n_gates
    channel_mos ${out}_enable_pulldown sky130_fd_pr__nfet_01v8 1 0.15 3.03 $n_y bottom \
        [list vss $enable] [list $off] vss $columns $n_gates
    # M4 next to the centre, the select pull-down outside it, on one source
    channel_mos ${out}_inverter_select sky130_fd_pr__nfet_01v8 0.42 2 7.12 $n_y bottom \
        [list $off vss $select] [list $select $off] vss $columns $n_gates

    # long row
    channel_mos ${out}_disable_pulldown sky130_fd_pr__nfet_01v8 0.42 12 6.935 $long_y top \
        [list $disable vss] [list $select] vss \
        [dict create $disable [dict get $bottom disable] vss [dict get $bottom vss]] \
        [dict create $select $gate_inner]

    # bands
    channel_band $pass_pmos_gate $top_outer 1.01 2.4
    channel_band $off $top_outer 5.25 9.995
    channel_band $select $top_inner 3.03 6.2
    channel_band $out [dict get $middle off] 1.23
    channel_band $off [dict get $middle off] 3.25 5.25
    channel_band $disable [dict get $middle disable] 2.4 5.27
    channel_band $enable [dict get $middle enable] 2.4 13.14
    channel_band $select [dict get $middle select] 6.2 [expr {$ring - 0.3}]
    channel_band $off $gate_outer 3.03 8.265
    channel_band $pass_nmos_gate $gate_inner 1.01 3.35
    channel_band $select $gate_inner 5.975 6.935
    channel_band $disable [dict get $bottom disable] 0.79 4.3

    # risers
    # The pass gate risers each cross both the *_disable and the *_enable band; via2 lands on the
    # band of the riser's own net.
    channel_line $out 1.23 [lindex [dict get $middle off] 0] 0
    channel_line $pass_pmos_gate 2.4 [lindex [dict get $columns $pass_pmos_gate] 0] [lindex $top_outer 1]
    channel_line $pass_nmos_gate 3.35 [lindex $gate_inner 0] [lindex [dict get $columns $pass_nmos_gate] 1]
    channel_line $disable 4.3 [lindex [dict get $bottom disable] 0] [lindex [dict get $middle disable] 1]
    channel_line $off 5.25 [lindex $gate_outer 0] [lindex $top_outer 1]
    channel_line $select 6.2 [lindex $gate_inner 0] [lindex $top_inner 1]
}

# one n-well over the PMOS row
set x1 [tcl::mathfunc::min {*}[lmap well $wells { lindex $well 0 }]]
set y1 [tcl::mathfunc::min {*}[lmap well $wells { lindex $well 1 }]]
set x2 [tcl::mathfunc::max {*}[lmap well $wells { lindex $well 2 }]]
set y2 [tcl::mathfunc::max {*}[lmap well $wells { lindex $well 3 }]]
rect nwell $x1 $y1 $x2 $y2

# shared bands
band vddd -$ring $ring {*}[dict get $middle vddd]
band test_out -1.09 1.09 {*}[dict get $middle enable]
foreach extent [list [dict get $middle vss] [dict get $bottom vss]] {
    band vss -$ring $ring {*}$extent
    foreach x [list -$ring $ring] { ring_tie $x {*}$extent }
}
line test_out 0 $ring_bottom [lindex [dict get $middle enable] 1]

# vss ring
ring_side -$ring $ring_bottom $ring [expr {$ring_bottom + 1.3}] bottom
ring_side -$ring -1.3 $ring 0 top
ring_side -$ring $ring_bottom [expr {1.3 - $ring}] 0 left
ring_side [expr {$ring - 1.3}] $ring_bottom $ring 0 right

via2_crossings

# ports
set edge [expr {$ring - 0.2}]
pin outp metal3 -1.23 -0.3
pin outn metal3 1.23 -0.3
pin test_out metal3 0 [expr {$ring_bottom + 0.3}]
pin vddd metal2 -$edge [expr {[lindex [dict get $middle vddd] 0] + 0.25}]
pin sel_outp metal2 -$edge [expr {[lindex [dict get $middle select] 0] + 0.25}]
pin sel_outn metal2 $edge [expr {[lindex [dict get $middle select] 0] + 0.25}]
pin vss metal2 0 [expr {[lindex [dict get $middle vss] 0] + 0.25}]

# output
select top cell
file mkdir build/layout
gds write build/layout/fg_outmux.gds
quit -noprompt

# fg_core from the kit's device generators; microns, y = 0 at the top edge, x = 0 on the centre line
#
# Floorplan, top to bottom:
#   tail band   the tail source M5 with its bias diode in the middle; on its left the enable
#               logic, iref switches and start-up timer; on its right CF; under it CT and RF
#   pair        two rows of the input pair, facing each other over the inp and inn bands
#   loads       two rows of the loads, facing each other over the vbn band
#   MIM band    CR1, CSN, CCN | CCP, CSP, CR2, each right-hand one mirrored sideways
#   loop band   the error amplifier and its switches, CR3 over them, the resistor arrays, a channel
#               of bands
# Metal2 bands run across, metal3 risers run up and down over the rows. Every MIM sits over
# field, with at most metal2 bands under it (capm.10). A p-tap ring on vss closes the core.

drc off
load fg_core
box 0 0 0 0

source layout/draw.tcl

# vss ring
# The ring's outer edge sits at x = -/+ring.
set ring 104.6

set left -103.4


# tail band
# M5 (72 fingers) and the bias diode MB (2 fingers) share one row of 10 um fingers with MB in the
# middle, so the 36:1 mirror sees one gradient on both sides.
set source_y -9.0
set source [dict create \
    vdda  [list [expr {$source_y - 4.7}] [expr {$source_y - 0.4}]] \
    tail  [list [expr {$source_y + 0.4}] [expr {$source_y + 4.7}]] \
    vbp   [list [expr {$source_y + 5.25}] [expr {$source_y + 5.95}]] \
    diode [list [expr {$source_y + 6.3}] [expr {$source_y + 6.9}]]]
set columns {vdda}
set gates {vdda}
for {set f 1} {$f <= 74} {incr f} {
    lappend gates [expr {$f == 37 || $f == 38 ? "diode" : "vbp"}]
    lappend columns [expr {$f % 2 ? "vdda" : ($f == 38 ? "diode" : "tail")}]
}
lappend columns vdda vdda
lappend gates vdda
mos m5_mb sky130_fd_pr__pfet_01v8 10 1 0 $source_y top $columns $gates vdda \
    [dict filter $source key vdda tail] [dict filter $source key vbp diode]

# M5's vdda band runs on under the enable logic and under CF to its stub; vbp runs on as the
# logic's top gate band and to CF's riser.
band vdda $left 96.2 {*}[dict get $source vdda]
band tail -50.5 50.5 {*}[dict get $source tail]
band vbp $left 61.2 {*}[dict get $source vbp]
band diode -1.5 4.6 {*}[dict get $source diode]


# enable logic, iref switches and start-up timer
# PMOS row on top with its gates up, NMOS row under it with its gates down; the columns of both
# meet in one set of bands between them. The NMOS devices sit under MT's long gate, clear of the
# PMOS columns. Risers at x = -56 to -54 join the gate bands of ena, ramp and en above and below
# the rows, and ena's and ramp's column bands; enb's edge riser does the same for enb.
set p_gate [dict create vbp [dict get $source vbp] \
    en [list -4.6 -4.0] enb [list -5.5 -4.9] ena [list -6.4 -5.8] ramp [list -7.3 -6.7]]
set logic [dict create vdda [dict get $source vdda] \
    enb [list -14.5 -14.0] ena [list -15.3 -14.8] iref [list -16.1 -15.6] diode [list -16.9 -16.4] \
    ramp [list -17.7 -17.2] bypass [list -18.5 -18.0] vbp [list -19.3 -18.8] vss [list -20.3 -19.6]]
set n_gate [dict create en [list -25.0 -24.5] enb [list -25.8 -25.3] ena [list -26.6 -26.1] ramp [list -27.4 -26.9]]
set p_y -9.2
set n_y -22.6
# MT 0.42/20 charges CT from vbp; the inverter pairs MI1 and MI2 make enb and ena from en
mos mt sky130_fd_pr__pfet_01v8 0.42 20 -91.0 $p_y top {vdda ramp} {vbp} vdda $logic $p_gate
mos mi1p sky130_fd_pr__pfet_01v8 0.42 2 -76.3 $p_y top {vdda enb} {en} vdda $logic $p_gate
mos mi2p sky130_fd_pr__pfet_01v8 0.84 0.15 -71.9 $p_y top {vdda ena} {enb} vdda $logic $p_gate
mos msp sky130_fd_pr__pfet_01v8 2 0.15 -68.2 $p_y top {iref diode} {enb} vdda $logic $p_gate
mos mpu sky130_fd_pr__pfet_01v8 1 0.15 -64.5 $p_y top {vdda vbp} {ena} vdda $logic $p_gate
mos mi3p sky130_fd_pr__pfet_01v8 0.84 0.5 -60.3 $p_y top {vdda bypass} {ramp} vdda $logic $p_gate
mos mi1n sky130_fd_pr__nfet_01v8 1 0.15 -97.6 $n_y bottom {vss enb} {en} vss $logic $n_gate
mos mi2n sky130_fd_pr__nfet_01v8 0.42 0.15 -94.4 $n_y bottom {vss ena} {enb} vss $logic $n_gate
mos msn sky130_fd_pr__nfet_01v8 2 0.15 -91.2 $n_y bottom {iref diode} {ena} vss $logic $n_gate
mos mr sky130_fd_pr__nfet_01v8 0.42 0.15 -88.0 $n_y bottom {vss ramp} {enb} vss $logic $n_gate
mos mi3n sky130_fd_pr__nfet_01v8 0.42 2 -84.2 $n_y bottom {vss bypass} {ramp} vss $logic $n_gate

foreach net {en enb ena ramp} { band $net $left -53.4 {*}[dict get $p_gate $net] }
foreach net {en enb ena ramp} { band $net -101.3 -53.4 {*}[dict get $n_gate $net] }
foreach net {enb ena iref bypass} { band $net $left -53.4 {*}[dict get $logic $net] }
# diode runs on to MB's riser and RF, ramp to CT's riser, vbp to RF, vss to CT's stub
band diode $left 26.6 {*}[dict get $logic diode]
band ramp $left -47.2 {*}[dict get $logic ramp]
band vbp $left 34.0 {*}[dict get $logic vbp]
band vss -104.2 -11.9 {*}[dict get $logic vss]
ring_tie -104 {*}[dict get $logic vss]
foreach {net x} {ena -56.0 ramp -55.1 en -54.2} {
    line $net $x [expr {[lindex [dict get $n_gate $net] 0] - 0.1}] [expr {[lindex [dict get $p_gate $net] 1] + 0.1}]
}
line diode 4.0 [expr {[lindex [dict get $logic diode] 0] - 0.1}] [expr {[lindex [dict get $source diode] 1] + 0.1}]

# CT, 30 x 16 um under M5's left half
set ct_riser [lindex [mim ct 30 16 -31.0 -23.5 ramp vss -31.4 -15.6] 0]
line ramp $ct_riser [expr {[lindex [dict get $logic ramp] 0] - 0.1}] -14.0

# RF, ten 10 um segments under M5's right half; its top ends meet diode and vbp
resistors rf sky130_fd_pr__res_high_po_0p35 10 30.0 -26.0 10
chain rf 0 10 bottom
tap rf 0 top [dict get $logic diode]
tap rf 9 top [dict get $logic vbp]

# CF, 30 x 30 um right of M5: top plate vbp, bottom plate vdda
set cf_riser [lindex [mim cf 30 30 77.0 -17.5 vbp vdda -31.9 -3.1] 0]
line vbp $cf_riser [expr {[lindex [dict get $source vbp] 0] - 0.1}] -1.0


# input pair
# Two rows of four 560 um units (20 fingers of 28 um): A is M1 (inp, outn), B is M2 (inn, outp).
# Rows read B A A B over A B B A, so both sides share one centroid in x and y. Units start and end
# on source columns and share their tail diffusion. The rows face each other with their gates,
# over a channel that carries inp and inn.
set upper -50.0
set lower [expr {$upper - 31.4}]
set edge [expr {$lower + 14}]
set inputs [dict create inp [list [expr {$edge + 1.0}] [expr {$edge + 1.6}]] \
                        inn [list [expr {$edge + 1.8}] [expr {$edge + 2.4}]]]
set pair {}
foreach {row y side pattern offset} [list upper $upper bottom {B A A B} 0.5 lower $lower top {A B B A} -0.5] {
    set outp [list [expr {$y - 13.7}] [expr {$y - 5.0}]]
    set tail [list [expr {$y - 4.2}] [expr {$y + 4.2}]]
    set outn [list [expr {$y + 5.0}] [expr {$y + 13.7}]]
    # dummies
    # A dummy finger at each row end, tied to tail, gives the end units the same neighbours.
    set columns {tail tail}
    set gates {tail}
    foreach unit $pattern {
        for {set f 0} {$f < 20} {incr f} {
            lappend gates [expr {$unit eq "A" ? "inp" : "inn"}]
            lappend columns [expr {$f % 2 ? "tail" : ($unit eq "A" ? "outn" : "outp")}]
        }
    }
    lappend gates tail
    lappend columns tail
    mos pair_$row sky130_fd_pr__pfet_01v8_lvt 28 2 0 $y $side $columns $gates tail \
        [dict create tail $tail outn $outn outp $outp] $inputs $offset
    band outp -94.8 94.8 {*}$outp
    band tail -94.8 94.8 {*}$tail
    band outn -94.8 94.8 {*}$outn
    dict set pair $row [dict create outp $outp tail $tail outn $outn]
}

# input bands, fed from risers at the centre
band inp -94.8 94.8 {*}[dict get $inputs inp]
band inn -94.8 94.8 {*}[dict get $inputs inn]
line inp -0.9 [expr {[lindex [dict get $inputs inp] 0] - 0.1}] -1.0
line inn 0.9 [expr {[lindex [dict get $inputs inn] 0] - 0.1}] -1.0

# well fill
# The rows' wells stop 1.2 um apart (nwell.2a wants 1.27); both are tail, so the channel is filled.
set well [expr {41 * 2.29 + 0.835}]
rect nwell -$well [expr {$edge + 0.5}] $well [expr {$edge + 3.0}]

# tail risers from M5's tail band to both rows
# They run on across the lower row's outp band, so each output band is crossed twice.
foreach x {-50.0 -10.0 10.0 50.0} {
    riser tail [expr {$x - 0.5}] [expr {[lindex [dict get $pair lower outp] 0] - 0.2}] \
        [expr {$x + 0.5}] [expr {[lindex [dict get $source tail] 1] - 0.2}]
}


# loads
# M3 (A, outn) and M4 (B, outp) in units of two 28/20 um fingers around a shared drain; rows
# B A A B over A B B A put both on one centroid, with a dummy on vss at each row end.
set lupper -112.4
set llower [expr {$lupper - 30.5}]
set edge [expr {$llower + 14}]
set vbn [list [expr {$edge + 0.95}] [expr {$edge + 1.55}]]
foreach {row y side pattern} [list upper $lupper bottom {B A A B} lower $llower top {A B B A}] {
    set outp [list [expr {$y - 13.7}] [expr {$y - 5.0}]]
    set vss  [list [expr {$y - 4.2}] [expr {$y + 4.2}]]
    set outn [list [expr {$y + 5.0}] [expr {$y + 13.7}]]
    set columns {vss}
    set gates {vss}
    foreach unit $pattern {
        lappend columns vss [expr {$unit eq "A" ? "outn" : "outp"}]
        lappend gates vbn vbn
    }
    lappend columns vss vss
    lappend gates vss
    mos load_$row sky130_fd_pr__nfet_01v8 28 20 0 $y $side $columns $gates vss \
        [dict create vss $vss outn $outn outp $outp] [dict create vbn $vbn]
    band outp -102.0 102.0 {*}$outp
    band vss -104.2 104.2 {*}$vss
    band outn -102.0 102.0 {*}$outn
    foreach x {-104 104} { ring_tie $x {*}$vss }
}
band vbn -102.0 102.0 {*}$vbn


# MIM band
# CCN and CCP (outputs to vbn), CSN and CSP (outputs to vcm_sense) and CR1 and CR2 (vcm_ref to
# vss), each right-hand one the left-hand one turned sideways. The Miller capacitors' bottom
# plates meet in one vbn riser on the centre line.
set mim_top -159.2
set mim_vss [list [expr {$mim_top - 21.0}] [expr {$mim_top - 20.4}]]
band vss -104.2 104.2 {*}$mim_vss
foreach x {-104 104} { ring_tie $x {*}$mim_vss }
set mim_y [expr {$mim_top - 15.0}]
set ccn [mim ccn 30 30 -17.5 $mim_y outn vbn $mim_top [expr {$mim_top - 30}]]
set ccp [mim ccp 30 30 17.5 $mim_y outp vbn $mim_top [expr {$mim_top - 30}] 1]
set cr1 [mim cr1 30 27 -55.5 [expr {$mim_top - 13.5}] vcm_ref vss [expr {$mim_top - 27}] [expr {$mim_top - 0.1}]]
set cr2 [mim cr2 30 27 55.5 [expr {$mim_top - 13.5}] vcm_ref vss [expr {$mim_top - 27}] [expr {$mim_top - 0.1}] 1]
set csn [mim csn 10 10 -83.5 [expr {$mim_top - 5.0}] outn vcm_sense [expr {$mim_top - 10}] [expr {$mim_top - 0.1}]]
set csp [mim csp 10 10 83.5 [expr {$mim_top - 5.0}] outp vcm_sense [expr {$mim_top - 10}] [expr {$mim_top - 0.1}] 1]


# loop band
# Two resistor arrays of 25 um segments: 320 Ohm/sq poly (from the left: dummy, RG6 (4), RG7 (4),
# RSN (20), divider RD (36), RSP (20), dummy) and 2 kOhm/sq poly (dummy, filter RR (52), dummy).
# The error amplifier and the switches sit on their left; all meet in a channel of bands below.
set array_y -205.3
resistors res sky130_fd_pr__res_high_po_0p35 25 19.5 $array_y 86
resistors filt sky130_fd_pr__res_xhigh_po_0p35 25 80.5 $array_y 54
set channel_top [expr {[segment_end res bottom] - 0.8}]
set channel {}
set level 0
foreach nets {vtap vcm_ref vcm_sense {outn outp} dtop etail s6 s7 vbn emir vdda vss} {
    set y1 [expr {$channel_top - 0.5 - $level * 0.8}]
    foreach net $nets { dict set channel $net [list $y1 [expr {$y1 + 0.5}]] }
    incr level
}

# arrays
foreach {first count} {1 4 5 4 9 20 29 36 65 20} { chain res $first $count }
foreach {i net} {1 s6 4 etail 5 etail 8 s7 9 outn 28 vcm_sense 29 dtop 64 vss 65 vcm_sense 84 outp} {
    tap res $i bottom [dict get $channel $net]
}
# vtap leaves the bottom link after 26 of the divider's 36 segments, 13 of its 18 units
drop [expr {([segment res 54] + [segment res 55]) / 2.0}] [segment_end res bottom] [dict get $channel vtap] 0.15
chain filt 1 52
tap filt 1 bottom [dict get $channel vtap]
tap filt 52 bottom [dict get $channel vcm_ref]
dummy_segment res 0 bottom [dict get $channel vss]
dummy_segment res 85 bottom [dict get $channel vss]
dummy_segment filt 0 bottom [dict get $channel vss]
dummy_segment filt 53 bottom [dict get $channel vss]

# error amplifier and switches
# From the left: MVS, MBY; M9 and M10 as A A B B with a dummy at each end; M8 and MDS;
# M6 and M7 as A B B A in one n-well on etail, a dummy finger on s6 at each end.
set a_y [expr {$channel_top + 2.9}]
set a_gate [dict create \
    vbp       [list [expr {$a_y + 3.2}] [expr {$a_y + 3.7}]] \
    vcm_sense [list [expr {$a_y + 4.0}] [expr {$a_y + 4.5}]] \
    vcm_ref   [list [expr {$a_y + 4.8}] [expr {$a_y + 5.3}]] \
    enb       [list [expr {$a_y + 5.6}] [expr {$a_y + 6.1}]] \
    bypass    [list [expr {$a_y + 6.4}] [expr {$a_y + 6.9}]] \
    emir      [list [expr {$a_y + 7.2}] [expr {$a_y + 7.7}]]]
mos mvs sky130_fd_pr__nfet_01v8 0.42 0.5 -100.6 $a_y top {vcm_sense vss} {enb} vss $channel $a_gate
mos mby sky130_fd_pr__nfet_01v8 1 0.15 -94.6 $a_y top {vtap vcm_ref} {bypass} vss $channel $a_gate
mos m9_m10 sky130_fd_pr__nfet_01v8 1 4 -78.2 $a_y top \
    {vss vss emir vss vbn vss vss} {vss emir emir emir emir vss} vss $channel $a_gate
set m8 [mos m8 sky130_fd_pr__pfet_01v8 4 1 -61.0 $a_y top {etail vdda etail} {vbp vbp} vdda $channel $a_gate]
set mds [mos mds sky130_fd_pr__pfet_01v8 2 0.5 -56.6 $a_y top {vdda dtop} {enb} vdda $channel $a_gate]
# one n-well under M8 and MDS, both on vdda
rect nwell [lindex $m8 0] [lindex $mds 1] [lindex $mds 2] [lindex $m8 3]
set m6a [mos m6a sky130_fd_pr__pfet_01v8_lvt 2 4 -46.0 $a_y top {s6 s6 emir} {s6 vcm_sense} etail $channel $a_gate]
mos m7 sky130_fd_pr__pfet_01v8_lvt 2 4 -34.3 $a_y top {vbn s7 vbn} {vcm_ref vcm_ref} etail $channel $a_gate
set m6b [mos m6b sky130_fd_pr__pfet_01v8_lvt 2 4 -22.6 $a_y top {emir s6 s6} {vcm_sense s6} etail $channel $a_gate]
rect nwell [lindex $m6a 0] [lindex $m6a 1] [lindex $m6b 2] [lindex $m6b 3]

# Each gate band ends at its last gate, so that no band is a long antenna on a small gate.
dict for {net extent} {vbp {-102.1 -59.5} vcm_sense {-77.2 -24.3} vcm_ref {-72.5 -31.8} enb {-101.2 -55.0} \
                       bypass {-100.3 -94.3} emir {-85.0 -51.2}} {
    band $net {*}$extent {*}[dict get $a_gate $net]
}

# CR3, 30 x 16 um over the field above the error amplifier, under CR1 and on its vcm_ref riser
set cr3_y [expr {[lindex [dict get $a_gate emir] 1] + 10.2}]
mim cr3 30 16 -55.5 $cr3_y vcm_ref vss [expr {$cr3_y - 7.9}] [expr {$cr3_y + 7.9}]
set cr3_vss [list [expr {$cr3_y - 0.3}] [expr {$cr3_y + 0.3}]]
band vss -104.2 -36.2 {*}$cr3_vss
ring_tie -104 {*}$cr3_vss
line emir -51.5 [expr {[lindex [dict get $channel emir] 0] - 0.1}] [expr {[lindex [dict get $a_gate emir] 1] + 0.1}]

# channel bands
dict for {net extent} {vtap {-95.5 60.0} vcm_ref {-95.5 101.9} vcm_sense {-101.2 76.2} outn {-90.6 -8.0} \
                       outp {8.0 90.6} dtop {-57.2 8.6} etail {-62.6 -11.3} s6 {-50.6 -14.6} s7 {-35.0 -8.8} \
                       vbn {-99.4 1.2} emir {-83.0 -21.0} vdda {-103.2 -55.2}} {
    band $net {*}$extent {*}[dict get $channel $net]
}
band vss -104.2 104.2 {*}[dict get $channel vss]
foreach x {-104 104} { ring_tie $x {*}[dict get $channel vss] }


# long risers
# outn and outp leave the pair on the risers of CCN/CCP and CSN/CSP, down past the loads to the
# MIM band and the channel; the centre vbn riser joins the load gates,
# both Miller bottom plates and the channel; vcm_ref and vcm_sense drop from the MIM band.
set out_top [expr {[lindex [dict get $pair upper outn] 1] - 0.2}]
set ch_out [expr {[lindex [dict get $channel outn] 0] - 0.1}]
foreach cap [list $csn $ccn] { line outn [lindex $cap 0] $ch_out $out_top }
foreach cap [list $ccp $csp] { line outp [lindex $cap 0] $ch_out $out_top }
riser vbn -1.0 [expr {[lindex [dict get $channel vbn] 0] - 0.1}] 1.0 [expr {[lindex $vbn 1] + 0.1}]
foreach cap [list $cr1 $cr2] { line vcm_ref [lindex $cap 0] [expr {[lindex [dict get $channel vcm_ref] 0] - 0.1}] [expr {$mim_top + 1.5}] }
# the sense capacitors' stubs run on down to the channel
foreach cap [list $csn $csp] {
    riser vcm_sense [lindex $cap 1] [expr {[lindex [dict get $channel vcm_sense] 0] - 0.1}] [lindex $cap 2] [expr {$mim_top - 9.9}]
}

# power-down clamps
# MCN and MCP hold outn and outp at vss while en is low, mirrored under CSN and CSP; MVN takes vbn
# down beside them. Their enb band runs under the MIMs on metal2, which capm.10 allows.
set clamp_y [expr {$mim_top - 26.8}]
set clamp_gate [dict create enb [list [expr {$clamp_y + 3.2}] [expr {$clamp_y + 3.7}]]]
set clamp [dict create vss [list [expr {$clamp_y - 3.4}] [expr {$clamp_y - 2.9}]] \
                       outn [list [expr {$clamp_y - 4.2}] [expr {$clamp_y - 3.7}]] \
                       outp [list [expr {$clamp_y - 4.2}] [expr {$clamp_y - 3.7}]] \
                       vbn [list [expr {$clamp_y - 5.0}] [expr {$clamp_y - 4.5}]]]
mos mvn sky130_fd_pr__nfet_01v8 0.42 4 -95.0 $clamp_y top {vbn vss} {enb} vss $clamp $clamp_gate
mos mcn sky130_fd_pr__nfet_01v8 1 0.5 -84.0 $clamp_y top {outn vss} {enb} vss $clamp $clamp_gate
mos mcp sky130_fd_pr__nfet_01v8 1 0.5 84.0 $clamp_y top {vss outp} {enb} vss $clamp $clamp_gate
band enb -101.2 84.6 {*}[dict get $clamp_gate enb]
band vss -104.2 -81.0 {*}[dict get $clamp vss]
band vss 81.0 104.2 {*}[dict get $clamp vss]
foreach x {-104 104} { ring_tie $x {*}[dict get $clamp vss] }
band outn -91.0 -82.6 {*}[dict get $clamp outn]
band outp 82.6 91.0 {*}[dict get $clamp outp]
band vbn -99.4 -96.0 {*}[dict get $clamp vbn]
line vbn -98.9 [expr {[lindex [dict get $channel vbn] 0] - 0.1}] [expr {[lindex [dict get $clamp vbn] 1] + 0.1}]

# edge risers: vdda, vbp, enb and bypass from the tail band down to the loop band
set edge_bottom [expr {[lindex [dict get $channel vdda] 0] - 0.1}]
line vdda -102.7 $edge_bottom [expr {[lindex [dict get $source vdda] 1] - 0.2}]
line vbp -101.8 [expr {[lindex [dict get $a_gate vbp] 0] - 0.1}] [expr {[lindex [dict get $source vbp] 1] + 0.1}]
line enb -100.9 [expr {[lindex [dict get $a_gate enb] 0] - 0.1}] [expr {[lindex [dict get $p_gate enb] 1] + 0.1}]
line bypass -100.0 [expr {[lindex [dict get $a_gate bypass] 0] - 0.1}] [expr {[lindex [dict get $logic bypass] 1] + 0.1}]


# vss ring
set ring_top -0.6
set ring_bottom [expr {[lindex [dict get $channel vss] 0] - 0.5}]
ring_side -$ring [expr {$ring_bottom - 1.3}] $ring $ring_bottom bottom
ring_side -$ring [expr {$ring_top - 1.3}] $ring $ring_top top
ring_side -$ring [expr {$ring_bottom - 1.3}] [expr {1.3 - $ring}] $ring_top left
ring_side [expr {$ring - 1.3}] [expr {$ring_bottom - 1.3}] $ring $ring_top right


via2_crossings

# ports
foreach {name layer x y} [list \
        vdda metal2 -103.0 [expr {$source_y - 2.5}] \
        vss metal2 0.0 [expr {[lindex [dict get $channel vss] 0] + 0.25}] \
        inp metal3 -0.9 -1.4 \
        inn metal3 0.9 -1.4 \
        outn metal3 -34.14 [expr {$ch_out + 0.4}] \
        outp metal3 34.14 [expr {$ch_out + 0.4}] \
        iref metal2 -103.0 [expr {[lindex [dict get $logic iref] 0] + 0.25}] \
        en metal2 -103.0 [expr {[lindex [dict get $p_gate en] 0] + 0.3}] \
        vbp metal3 -101.8 [expr {([lindex [dict get $a_gate vbp] 0] + [lindex [dict get $source vbp] 1]) / 2}]] {
    rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    label $name c $layer
}

# output
select top cell
file mkdir build/layout
gds write build/layout/fg_core.gds
quit -noprompt

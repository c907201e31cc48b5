* The top with its core built from the schematic subcells and opened at vbn
* The error amplifier drives vbn_loop; the load gates and the Miller capacitors sit on vbn.
* Only benches that open the loop or probe devices use it; the rows' decks use the top.

.include build/netlist/lvs/fg_core.spice
.include build/netlist/fg_core_wires.spice

.subckt first_gauge_open vdda vddd vss bridge_p bridge_n outp outn iref test_in test_out
+ sel_bridge sel_short sel_drive sel_outp sel_outn en servo_en vbn vbn_loop
xinswitch vdda vddd vss bridge_p bridge_n test_in inp inn sel_bridge sel_short sel_drive fg_inswitch
xbias vdda vss iref en vbp enb bypass fg_bias
xamp vdda vss inp inn outp outn vbp vbn fg_amp
xcmfb vdda vss outp outn vbp vbn_loop enb bypass fg_cmfb
xcore_wires vss vbn vbp outp outn fg_core_wires
xoutmux vddd vss outp outn test_out sel_outp sel_outn fg_outmux
xservo vdda vss outp outn inp inn vbp en servo_en sel_bridge fg_servo
xwires vss inp inn outp outn test_out iref first_gauge_wires
.ends first_gauge_open

* first-gauge analog top

.subckt first_gauge vdda vddd vss bridge_p bridge_n outp outn iref test_in test_out
+ sel_bridge sel_short sel_drive sel_outp sel_outn en servo_en

* blocks
xinswitch vdda vddd vss bridge_p bridge_n test_in inp inn sel_bridge sel_short sel_drive fg_inswitch
xcore vdda vss inp inn outp outn iref en vbp fg_core
xoutmux vddd vss outp outn test_out sel_outp sel_outn fg_outmux
* The offset servo senses the outputs and steers inp and inn in normal mode with servo_en high.
xservo vdda vss outp outn inp inn vbp en servo_en sel_bridge fg_servo
xwires vss inp inn outp outn test_out iref first_gauge_wires

.ends first_gauge

* wire loads between the blocks
.subckt first_gauge_wires vss inp inn outp outn test_out iref
cwire_inp inp vss 120f
cwire_inn inn vss 120f
cwire_outp outp vss 150f
cwire_outn outn vss 150f
cwire_test_out test_out vss 100f
cwire_iref iref vss 50f
.ends first_gauge_wires

gain and output common mode of the whole chain, normal mode

.include build/netlist/fg_core.spice
.include build/netlist/fg_inswitch.spice
.include build/netlist/fg_outmux.spice
.include build/netlist/fg_servo.spice
.include netlist/first_gauge.spice
.include benches/bridge.spice
.include benches/fixture.spice
.include benches/static_mode.spice

xfg vdda vddd 0 bridge_p bridge_n outp outn iref test_in test_out
+ sel_bridge sel_short sel_drive sel_outp sel_outn en servo_en first_gauge

.control
set num_threads=1
op
let vcm_error_mv = ((v(outp) + v(outn))/2 - 0.5)*1000
let vout_cm_v = (v(outp) + v(outn))/2

ac dec 20 1k 1meg
let vout = v(outp) - v(outn)
meas ac gain_db find vdb(vout) at=22.5k

echo "gain_db = $&gain_db"
echo "vcm_error_mv = $&op1.vcm_error_mv"
echo "vout_cm_v = $&op1.vout_cm_v"
.endc
.end

outputs through an en pulse of 1 us low, from a settled operating point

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
alterparam enable_start=1
alterparam enable_final=0
alterparam enable_time=20u
alterparam enable_pulse=1u
reset
tran 0.02u 80u 0 0.02u

* lowest and highest output from the pulse on, each against its rail
meas tran outp_low min v(outp) from=15u to=80u
meas tran outn_low min v(outn) from=15u to=80u
meas tran outp_high max v(outp) from=15u to=80u
meas tran outn_high max v(outn) from=15u to=80u
meas tran vdda_level avg v(vdda) from=10u to=20u
let lowest = min(outp_low, outn_low)
let highest = max(outp_high, outn_high)
let above_vss_mv = lowest*1000
let below_vdda_mv = (vdda_level - highest)*1000
echo "en_pulse_mv = $&above_vss_mv"
echo "en_pulse_mv = $&below_vdda_mv"
.endc
.end

wake-up from power-down: en rising to the output common mode within 10 mV of final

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
alterparam power_up=1
alterparam enable_start=0
alterparam enable_final=1
alterparam enable_time=100u
reset
tran 0.05u 400u 0 0.05u

let vcm = (v(outp) + v(outn))/2
meas tran vcm_final avg vcm from=300u to=400u
let vcm_deviation = abs(vcm - vcm_final)
meas tran t_settled when vcm_deviation=10m fall=last
let wakeup_us = (t_settled - 100u)*1e6
echo "wakeup_us = $&wakeup_us"
.endc
.end

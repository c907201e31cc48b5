supply current from power-up, normal mode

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
reset
tran 0.1u 150u
let idd = -(i(vdda) + i(vddd))
meas tran idd_avg avg idd from=130u to=150u
let idd_ua = idd_avg*1e6
echo "idd_ua = $&idd_ua"
.endc
.end

vdda current in power-down, en low from power-up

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
alterparam enable_final=0
reset
tran 0.1u 400u

* settled: the last 100 us
let idda = -i(vdda)
meas tran idda_avg avg idda from=300u to=400u
let standby_na = idda_avg*1e9
echo "standby_na = $&standby_na"

* outputs in power-down
let vout_cm = (v(outp) + v(outn))/2
meas tran vout_standby avg vout_cm from=300u to=400u
let standby_out_mv = vout_standby*1000
echo "standby_out_mv = $&standby_out_mv"
.endc
.end

input-referred offset: the bridge EMF that nulls the output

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
dc vemf -10m 10m 0.5m
let vout = v(outp) - v(outn)
meas dc emf_null when vout=0
let vos_mv = -emf_null*1000
echo "vos_mv = $&vos_mv"
.endc
.end

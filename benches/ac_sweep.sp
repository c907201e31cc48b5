differential gain of the whole chain from 100 Hz to 10 MHz, normal mode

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
set wr_singlescale
set wr_vecnames
ac dec 20 100 10meg
let gd = v(outp) - v(outn)
wrdata ac_sweep.txt gd
meas ac gain_db find vdb(gd) at=22.5k
echo "gain_db = $&gain_db"
.endc
.end
